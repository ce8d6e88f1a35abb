import re
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

GDS_HEADER = b"\x00\x06\x00\x02"

# only what tcl reads back unchanged: a bare word or a braced word without nested braces
SET_LINE = re.compile(r"set\s+(\w+)\s+(\{[^{}]*\}|[^\s{}\[\]$;\"\\]+)")

LENGTHS = [
    "site_width", "row_height", "m1_pitch", "m1_offset", "m2_pitch", "m2_offset",
    "rail_width", "nwell_bottom", "nwell_top", "nwell_overhang",
    "psd_band_bottom", "psd_band_top", "pmos_active_bottom", "pmos_active_top",
    "nmos_active_bottom", "nmos_active_top", "via1_landing_long", "via1_landing_short",
    "tap_strip_width",
]


class TemplateError(Exception):
    pass


class Template(dict):
    def __init__(self, path):
        super().__init__()
        self.path = path

    def __missing__(self, key):
        raise TemplateError(f"{self.path} has no key '{key}'")

    def number(self, key):
        try:
            return float(self[key])
        except ValueError:
            raise TemplateError(f"{self.path}: {key} is '{self[key]}', not a number") from None

    def integer(self, key):
        try:
            return int(self[key])
        except ValueError:
            raise TemplateError(f"{self.path}: {key} is '{self[key]}', not an integer") from None


def read_template(path):
    template = Template(path)
    first_set = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise TemplateError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TemplateError(f"cannot read {path}: not a text file") from None

    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = SET_LINE.fullmatch(text)
        if not match:
            raise TemplateError(f"{path}:{number}: not a 'set NAME VALUE' line: {text}")
        name, value = match.groups()
        if name in first_set:
            raise TemplateError(f"{path}:{number}: {name} is already set on line {first_set[name]}")
        first_set[name] = number
        template[name] = value[1:-1] if value.startswith("{") else value
    return template


class Cell:
    def __init__(self, layout, template):
        self.layout = layout
        self.top = layout.top_cell()
        self.template = template
        self.size = {key: round(template.number(key) / layout.dbu) for key in LENGTHS}
        self.activ = self.region(ACTIV)
        self.metal1 = self.region(METAL1)
        self.psd = self.region(PSD)
        self.nwell = self.region(NWELL)
        self.box = None

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))

    def um(self, value):
        return f"{value * self.layout.dbu:.6f}".rstrip("0").rstrip(".")

    def extent(self, box):
        return f"x {self.um(box.left)} to {self.um(box.right)}, y {self.um(box.bottom)} to {self.um(box.top)}"

    def check(self):
        faults = self.outline()
        if self.box is None:
            return faults
        return faults + self.rails() + self.well() + self.implant() + self.active() + self.pins()

    def outline(self):
        boundary = self.region(BOUNDARY)
        shapes = list(boundary.each())
        if len(shapes) != 1 or not shapes[0].is_box():
            return [f"{len(shapes)} prBoundary shapes, allowed exactly one box (other rules not checked)"]
        self.box = box = shapes[0].bbox()
        size = self.size
        faults = []
        if box.left != 0 or box.bottom != 0:
            faults.append(f"outline lower left at ({self.um(box.left)}, {self.um(box.bottom)}), allowed (0, 0)")
        if box.height() != size["row_height"]:
            faults.append(f"outline height {self.um(box.height())}, allowed {self.um(size['row_height'])}")
        if box.width() % size["site_width"]:
            faults.append(f"outline width {self.um(box.width())}, allowed a multiple of the site width {self.um(size['site_width'])}")
        return faults

    def rails(self):
        size = self.size
        box = self.box
        height = size["row_height"]
        rail = size["rail_width"]
        faults = []
        rail_boxes = []

        # full-width metal1 band around each rail line
        for net, line, side in ((self.template["ground_net"], 0, "lower"), (self.template["power_net"], height, "upper")):
            bottom = line - rail // 2
            rail_box = db.Box(box.left, bottom, box.right, bottom + rail)
            rail_boxes.append((net, side, rail_box))
            window = db.Box(box.left, line - height // 2, box.right, line + height // 2)
            gaps = [gap.bbox() for gap in (db.Region(window) - self.metal1).each_merged()]
            if any(gap.bottom < line < gap.top for gap in gaps):
                faults.append(f"{net} rail: Metal1 does not cover x {self.um(box.left)} to {self.um(box.right)} at y {self.um(line)}")
                continue
            covered_bottom = max([window.bottom] + [gap.top for gap in gaps if gap.top <= line])
            covered_top = min([window.top] + [gap.bottom for gap in gaps if gap.bottom >= line])
            if (covered_bottom, covered_top) != (rail_box.bottom, rail_box.top):
                faults.append(
                    f"{net} rail covers y {self.um(covered_bottom)} to {self.um(covered_top)}"
                    f" ({self.um(covered_top - covered_bottom)} wide), allowed y {self.um(rail_box.bottom)}"
                    f" to {self.um(rail_box.top)} ({self.um(rail)} wide)")

        # metal1 above or below the outline
        frame = self.metal1.bbox().enlarged(1, 1)
        inside = db.Region(db.Box(frame.left, 0, frame.right, height))
        inside.insert([rail_box for _, _, rail_box in rail_boxes])
        for polygon in (self.metal1 - inside).each_merged():
            faults.append(f"Metal1 outside the outline's y range and the rails at {self.extent(polygon.bbox())}")

        # power labels
        for net, side, rail_box in rail_boxes:
            points = [point for name, layer, point in self.labels() if name == net and layer in (METAL1_TEXT, METAL1_PIN)]
            if not points:
                faults.append(f"no {net} label on Metal1, allowed one on the {side} rail")
            for point in points:
                if not rail_box.contains(point):
                    faults.append(f"{net} label at ({self.um(point.x)}, {self.um(point.y)}) is off the {side} rail ({self.extent(rail_box)})")
        return faults

    def well(self):
        size = self.size
        overhang = size["nwell_overhang"]
        allowed = db.Box(self.box.left - overhang, size["nwell_bottom"], self.box.right + overhang, size["nwell_top"])
        if (self.nwell ^ db.Region(allowed)).is_empty():
            return []
        polygons = list(self.nwell.each_merged())
        if not polygons:
            return [f"no NWell, allowed the box {self.extent(allowed)}"]
        if len(polygons) > 1:
            shape = f"of {len(polygons)} polygons"
        else:
            shape = "box" if polygons[0].is_box() else "polygon"
        return [f"NWell {shape} at {self.extent(self.nwell.bbox())}, allowed the box {self.extent(allowed)}"]

    def implant(self):
        size = self.size
        box = self.box
        faults = []

        band = db.Box(box.left, size["psd_band_bottom"], box.right, size["psd_band_top"])
        for polygon in (db.Region(band) - self.psd).each_merged():
            faults.append(f"pSD band {self.extent(band)} is open at {self.extent(polygon.bbox())}")

        strip = db.Box(box.left, size["nmos_active_top"], box.right, size["psd_band_bottom"])
        for polygon in (self.psd & db.Region(strip)).each_merged():
            faults.append(f"pSD at {self.extent(polygon.bbox())}, allowed none in y {self.um(strip.bottom)} to {self.um(strip.top)}")

        # horizontal psd edges in the upper half
        allowed = (band.bottom, band.top)
        stray = {}
        for edge in self.psd.edges().each():
            if edge.y1 != edge.y2 or edge.y1 < size["row_height"] / 2 or edge.y1 in allowed:
                continue
            left, right = max(min(edge.x1, edge.x2), box.left), min(max(edge.x1, edge.x2), box.right)
            if left < right:
                spans = stray.setdefault(edge.y1, [])
                spans.append((left, right))
        for y, spans in sorted(stray.items()):
            left = min(span[0] for span in spans)
            right = max(span[1] for span in spans)
            faults.append(
                f"pSD edge at y {self.um(y)} (x {self.um(left)} to {self.um(right)}),"
                f" allowed y {self.um(band.bottom)} or {self.um(band.top)} in the upper half")
        return faults

    def active(self):
        size = self.size
        box = self.box
        faults = []

        pmos = self.activ & self.nwell & self.psd
        nmos = self.activ - self.nwell - self.psd
        for kind, region, bottom, top in (
            ("PMOS", pmos, size["pmos_active_bottom"], size["pmos_active_top"]),
            ("NMOS", nmos, size["nmos_active_bottom"], size["nmos_active_top"]),
        ):
            for polygon in region.each_merged():
                extent = polygon.bbox()
                if extent.bottom < bottom or extent.top > top:
                    faults.append(f"{kind} active at {self.extent(extent)}, allowed y {self.um(bottom)} to {self.um(top)}")

        # tap strips on the rail lines
        strip = size["tap_strip_width"]
        ptap = (self.activ & self.psd) - self.nwell
        ntap = (self.activ & self.nwell) - self.psd
        for kind, region, line in (("p+ Activ outside NWell", ptap, 0), ("n+ Activ inside NWell", ntap, size["row_height"])):
            bottom = line - strip // 2
            allowed = db.Box(box.left, bottom, box.right, bottom + strip)
            for polygon in region.each_merged():
                if not polygon.is_box() or polygon.bbox() != allowed:
                    extent = polygon.bbox()
                    faults.append(
                        f"{kind} at {self.extent(extent)} ({self.um(extent.height())} tall) is not a tap strip,"
                        f" allowed {self.extent(allowed)} ({self.um(strip)} tall)")
        return faults

    def labels(self):
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for text in db.Texts(self.top.begin_shapes_rec(index)).each():
                found.append((text.string, (info.layer, info.datatype), db.Point(text.x, text.y)))
        return found

    def pins(self):
        size = self.size
        box = self.box
        supplies = (self.template["power_net"], self.template["ground_net"])
        faults = []

        # via1 landings on the track grid
        pitch, offset = size["m2_pitch"], size["m2_offset"]
        columns = [offset + i * pitch for i in range(-((offset - box.left) // pitch), (box.right - offset) // pitch + 1)]
        first, last = self.template.integer("signal_track_first"), self.template.integer("signal_track_last")
        rows = [size["m1_offset"] + k * size["m1_pitch"] for k in range(first, last + 1)]
        long, short = size["via1_landing_long"], size["via1_landing_short"]
        landings = [
            db.Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)
            for x in columns for y in rows for width, height in ((long, short), (short, long))
        ]
        grid = (
            f"{self.um(long)} x {self.um(short)} via1 landing centred on x {self.um(offset)} + i * {self.um(pitch)}"
            f" and y {self.um(size['m1_offset'])} + k * {self.um(size['m1_pitch'])} (k {first} to {last})")

        for name, layer, point in self.labels():
            where = f"({self.um(point.x)}, {self.um(point.y)})"
            if layer not in (METAL1_TEXT, METAL1_PIN):
                faults.append(f"label {name} at {where} on {layer[0]}/{layer[1]} is not on Metal1")
                continue
            if name in supplies:
                continue
            metal = next((polygon for polygon in self.metal1.each_merged() if polygon.inside(point)), None)
            if metal is None:
                faults.append(f"pin {name}: label at {where} is not on Metal1")
                continue
            shape = db.Region(metal)
            if not any((db.Region(landing) - shape).is_empty() for landing in landings):
                faults.append(f"pin {name}: Metal1 at {self.extent(metal.bbox())} holds no {grid}")
        return faults


def check_file(path, template):
    try:
        with open(path, "rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except OSError as error:
        return [f"cannot read {path}: {error.strerror}"]
    if header != GDS_HEADER:
        return [f"{path} is not a GDS file (no HEADER record)"]

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"cannot read {path}: {str(error).splitlines()[0]}"]

    tops = [cell.name for cell in layout.top_cells()]
    if not tops:
        return [f"{path} has no top cell"]
    if len(tops) > 1:
        return [f"{path} has {len(tops)} top cells ({', '.join(tops)}), allowed one named {path.stem}"]
    if tops[0] != path.stem:
        return [f"{path} has top cell {tops[0]}, allowed {path.stem} as in the file name"]
    return Cell(layout, template).check()


def main(arguments):
    if len(arguments) < 2:
        print("usage: template.py TEMPLATE GDS...", file=sys.stderr)
        return 2
    try:
        template = read_template(arguments[0])
    except TemplateError as error:
        print(f"template: {error}")
        return 1

    failed = False
    for path in map(Path, arguments[1:]):
        try:
            faults = check_file(path, template)
        except TemplateError as error:
            faults = [str(error)]
        for fault in faults:
            print(f"template: {path.stem}: {fault}")
        if faults:
            failed = True
        else:
            print(f"template: {path.stem} passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

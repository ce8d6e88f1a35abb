import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases/template")
WORK = Path("build/tests/template")
TEMPLATE = Path("template/template.tcl")


def strip_comments(text):
    return [line.strip() for line in text.splitlines() if line.strip() and not line.strip().startswith("#")]


def read_shapes(lines, shapes):
    for line in lines:
        words = line.split()
        if words[0] == "box":
            name, layer, *numbers = words[1:]
            shapes[name] = ("box", layer, [float(number) for number in numbers])
        elif words[0] == "text":
            name, layer, string, x, y = words[1:]
            shapes[name] = ("text", layer, string, float(x), float(y))
        elif words[0] == "drop":
            del shapes[words[1]]
        else:
            raise ValueError(f"unknown line: {line}")


def write_gds(path, cell_name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for kind, layer, *values in shapes.values():
        index = layout.layer(*map(int, layer.split("/")))
        if kind == "box":
            cell.shapes(index).insert(db.DBox(*values[0]))
        else:
            string, x, y = values
            cell.shapes(index).insert(db.DText(string, x, y))
    layout.write(str(path))


def write_template(path, edits):
    lines = TEMPLATE.read_text().splitlines()
    for action, argument in edits:
        if action == "insert":
            number, text = argument.split(None, 1)
            lines.insert(int(number) - 1, text)
        elif action == "drop":
            lines = [line for line in lines if line.split()[:2] != ["set", argument]]
        else:
            raise ValueError(f"unknown template edit: {action}")
    path.write_text("\n".join(lines) + "\n")


def run_check(template, *gds):
    result = subprocess.run(
        [sys.executable, "scripts/template.py", str(template), *map(str, gds)],
        capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def run_case(case):
    name = case.stem
    shapes = {}
    read_shapes(strip_comments((CASES / "base.cell").read_text()), shapes)
    top = name
    gds_mode = "write"
    template_edits = []
    expects = []
    edits = []
    for line in strip_comments(case.read_text()):
        keyword, _, rest = line.partition(" ")
        if keyword == "expect":
            expects.append(rest.strip())
        elif keyword == "top":
            top = rest.strip()
        elif keyword == "gds":
            gds_mode = rest.strip()
        elif keyword == "template":
            action, _, argument = rest.strip().partition(" ")
            template_edits.append((action, argument))
        else:
            edits.append(line)
    read_shapes(edits, shapes)
    if len(expects) != 1:
        return f"{case} has {len(expects)} expect lines, allowed one"
    expect = expects[0]

    gds = WORK / f"{name}.gds"
    gds.unlink(missing_ok=True)
    if gds_mode == "write":
        write_gds(gds, top, shapes)
    elif gds_mode == "garbled":
        gds.write_bytes(b"retally\x00\x01")
    elif gds_mode != "missing":
        raise ValueError(f"unknown gds mode: {gds_mode}")
    template = TEMPLATE
    if template_edits:
        template = WORK / f"{name}.tcl"
        write_template(template, template_edits)

    status, output = run_check(template, gds)
    if expect == "pass":
        wanted = f"template: {name} passed\n"
        if status != 0 or output != wanted:
            return f"expected a pass, got status {status}:\n{output}"
    elif expect.startswith("fail "):
        text = expect[len("fail "):]
        if status != 1 or text not in output or f"template: {name} passed" in output:
            return f"expected status 1 and '{text}', got status {status}:\n{output}"
    else:
        return f"{case}: 'expect {expect}' is neither 'expect pass' nor 'expect fail TEXT'"
    return None


def run_real_cells():
    cells = [Path("build/gds/INV_X1.gds"), Path("build/gds/TAP.gds")]
    build = subprocess.run(["make", "gds"], capture_output=True, text=True)
    if build.returncode:
        return f"make gds failed:\n{build.stdout}{build.stderr}"
    status, output = run_check(TEMPLATE, *cells)
    wanted = "".join(f"template: {path.stem} passed\n" for path in cells)
    if status != 0 or output != wanted:
        return f"expected both cells to pass, got status {status}:\n{output}"
    return None


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    cases = sorted(CASES.glob("*.case"))
    if not cases:
        print(f"FAIL no cases in {CASES}")
        return 1

    failures = 0
    runs = [(case.stem, lambda case=case: run_case(case)) for case in cases]
    runs.append(("real_cells", run_real_cells))
    for name, run in runs:
        try:
            problem = run()
        except (ValueError, KeyError, OSError) as error:
            problem = f"cannot run the case: {error!r}"
        if problem:
            failures += 1
            print(f"FAIL {name}: {problem.rstrip()}")
        else:
            print(f"ok   {name}")
    print(f"{len(runs) - failures} of {len(runs)} template cases passed")
    return 1 if failures else 0


if __name__ == "__main__":
    os.chdir(ROOT)
    sys.exit(main())

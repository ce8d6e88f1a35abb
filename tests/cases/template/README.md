# Template check cases

Each `NAME.case` file is one run of `scripts/template.py`. The test starts from the shapes in `base.cell`, applies the case's lines in order, writes `build/tests/template/NAME.gds` with a top cell named `NAME`, and runs the check on it against `template/template.tcl`. The base cell passes the check, so a case changes as little as it can to land just inside or just past one limit.

Lines are whitespace separated. Coordinates are in um and layers are written as `LAYER/DATATYPE`. Blank lines and lines starting with `#` are ignored.

| Line | Effect |
| --- | --- |
| `box NAME LAYER LEFT BOTTOM RIGHT TOP` | adds a box, or replaces the shape called NAME |
| `text NAME LAYER STRING X Y` | adds a label, or replaces the shape called NAME |
| `drop NAME` | removes the shape called NAME |
| `top CELL` | names the top cell CELL instead of NAME |
| `gds missing` | writes no GDS |
| `gds garbled` | writes a few bytes that are not GDS |
| `template insert LINE TEXT` | runs on a copy of the template with TEXT inserted as line LINE |
| `template drop KEY` | runs on a copy of the template without the line that sets KEY |
| `expect pass` | the check must exit 0 and print `template: NAME passed` |
| `expect fail TEXT` | the check must exit 1 and print TEXT |

Every case needs exactly one `expect` line. `base.cell` holds only `box` and `text` lines.

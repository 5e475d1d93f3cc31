import re
import sys
from pathlib import Path

import klayout.db as db

# rectangle lines in nm
RECT = re.compile(r"^(\d+)/(\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$")


def read_case(path):
    rects = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = RECT.match(line)
        if not match:
            raise ValueError(f"{path} line {number}: unparsed '{line}'")
        layer, datatype, x1, y1, x2, y2 = (int(value) for value in match.groups())
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{path} line {number}: empty rectangle '{line}'")
        rects.append(((layer, datatype), db.Box(x1, y1, x2, y2)))
    return rects


def write_gds(path, outdir):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(path.stem)
    for (layer, datatype), box in read_case(path):
        top.shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(str(outdir / f"{path.stem}.gds"))


def main(arguments):
    if len(arguments) < 2:
        print("usage: to_gds.py OUTDIR CASE...", file=sys.stderr)
        return 2
    outdir = Path(arguments[0])
    outdir.mkdir(parents=True, exist_ok=True)
    for case in arguments[1:]:
        try:
            write_gds(Path(case), outdir)
        except (OSError, ValueError) as error:
            print(f"to_gds: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

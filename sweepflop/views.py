# ======================================================================
# views.py  Magic .mag and LEF of a drawn cell
# ======================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from .frame import LAYERS

SCRIPT = Path(__file__).resolve().parent.parent / "magic" / "views.tcl"


class ViewError(RuntimeError):
    pass


def outline(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ViewError(f"{gds} has no cell {cell}")
    box = top.bbox_per_layer(layout.layer(*LAYERS["boundary"])).to_dtype(layout.dbu)
    if box.empty():
        raise ViewError(f"{cell} has no boundary")
    return box


def lef_size(text, cell):
    body = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}\b", text, re.M | re.S)
    match = body and re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", body[1], re.M)
    if not match:
        raise ViewError(f"the LEF of {cell} has no SIZE")
    return float(match[1]), float(match[2])


def write(cell, gds, mag, lef, log):
    box = outline(gds, cell)
    for path in (mag, lef, log):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = dict(os.environ, VIEW_CELL=cell, VIEW_GDS=str(gds), VIEW_MAG=str(mag), VIEW_LEF=str(lef))
    with open(log, "w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)],
                                stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    if result.returncode != 0 or not Path(lef).is_file() or not Path(mag).is_file():
        raise ViewError(f"Magic failed on {cell}; see {log}")

    # The LEF outline must be the slice frame, since arrays abut at it.
    size = lef_size(Path(lef).read_text(), cell)
    if (round(size[0], 3), round(size[1], 3)) != (round(box.width(), 3), round(box.height(), 3)):
        raise ViewError(f"the LEF of {cell} is {size[0]} by {size[1]}, not the outline {box.width()} by {box.height()}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.views")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--mag", required=True)
    parser.add_argument("--lef", required=True)
    options = parser.parse_args(argv)
    try:
        write(options.cell, options.gds, options.mag, options.lef, Path(options.mag).with_suffix(".log"))
    except (ViewError, OSError) as error:
        sys.exit(f"views: {error}")


if __name__ == "__main__":
    main()

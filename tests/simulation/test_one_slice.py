# ======================================================================
# test_one_slice.py  mismatch of the slice benches' one-slice circuit
# ======================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from sweepflop import bench

ROOT     = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS   = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
DEVICES  = ("xnt1", "xpck")


def delvto(slice_number, device):
    kind = "nfet" if device.startswith("xn") else "pfet"
    return f"@m.x{slice_number}.{device}.msky130_fd_pr__{kind}_g5v0d10v5[delvto]"


def printed(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
    assert found, text[-2000:]
    return [float(value) for value in found]


def section(library, name):
    """The cards of a section of the kit's library, with whole paths, as signoff writes a header.

    A .lib line of the library took ngspice about 18 s a circuit here,
    and these cards take under a second.
    """
    body = re.search(rf"(?ms)^\.lib {name}$(.*?)^\.endl", library.read_text())[1]
    cards = [line for line in body.splitlines() if line.startswith((".param", ".include"))]
    return [re.sub(r"^\.include (\S+)", lambda match: f".include {library.parent / match[1]}", card) for card in cards]


def test_one_slice_draws_the_mismatch_of_slice_1(tmp_path):
    """Both circuits load a header with one seed, so slice 1 gets the same draws in each."""
    if not MODELS.exists():
        pytest.fail(f"the kit's models are missing: {MODELS}")
    (tmp_path / "header.spice").write_text("\n".join(section(MODELS, "tt_mm") + [".option seed=3", ".temp 25", ".param vdd=5"]))
    (tmp_path / "cells.spice").write_text((ROOT / "cells" / "flop_r.cdl").read_text())

    deck = bench.deck(bench.CIRCUITS["r"])
    chain = [line for line in deck.splitlines() if re.match(r"X\d ", line)]
    probes = [delvto(number, device) for number in (1, 2) for device in DEVICES]
    lines = ["mismatch of slice 1", *(f".include {name}" for name in bench.RUN_FILES),
             *bench.SOURCES, *chain, ".control", f"print {' '.join(probes)}",
             *bench.one_slice(bench.CIRCUITS["r"]), f"print {' '.join(probes[:len(DEVICES)])}", ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr

    for device in DEVICES:
        in_chain, alone = printed(text, delvto(1, device))
        [second] = printed(text, delvto(2, device))
        assert alone == in_chain
        assert second != in_chain

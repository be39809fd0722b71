# ======================================================================
# test_long_gates.py  drawn long keeper latch through signoff drc and lvs
# ======================================================================

import json
import subprocess
from pathlib import Path

import pytest

from sweepflop import draw

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL  = "long_latch"
NEAR  = "long_latch_near"


# ----------------------------------------------------------------------
# Slices and configuration
# ----------------------------------------------------------------------

def near_plan(folder):
    """The routed latch with XNF's contact moved up to row 5, under XPF's body, and its schematic renamed."""
    schematic = folder / f"{NEAR}.cdl"
    text = (CASES / "long_latch.cdl").read_text()
    schematic.write_text(text.replace(f".subckt {CELL} ", f".subckt {NEAR} ").replace(f".ends {CELL}", f".ends {NEAR}"))

    plan = (CASES / "long_latch_routed.toml").read_text()
    moved = (plan.replace(f'cell      = "{CELL}"', f'cell      = "{NEAR}"')
                 .replace("tests/cases/long_latch.cdl", str(schematic))
                 .replace('n_left    = "VGND"\nn_contact = 0', 'n_left    = "VGND"\nn_contact = 5')
                 .replace('[[track]]\nnet = "A"\nrow = 0\n\n', ""))
    assert moved.count("n_contact = 5") == 1 and 'net = "A"\nrow = 0' not in moved and NEAR in moved
    path = folder / f"{NEAR}.toml"
    path.write_text(moved)
    return path, schematic


def configuration(folder, cells):
    lines = [
        'kind = "cells"',
        'kit  = "sky130"',
        'name = "long_gates"',
        "",
        "[library]",
        f"cells = [{', '.join(repr(name) for name, _, _ in cells)}]",
        "row   = false",
    ]
    for name, schematic, layout in cells:
        lines += ["", "[[cell]]", f'name      = "{name}"', f'schematic = "{schematic}"',
                  'ports     = "D CLK_N Q VPWR VGND"', f'layout    = "{layout}"']
    path = folder / "long_gates.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("long_gates")
    draw.main([str(CASES / "long_latch_routed.toml"), "--gds", str(folder / f"{CELL}.gds")])
    near, near_schematic = near_plan(folder)
    draw.main([str(near), "--gds", str(folder / f"{NEAR}.gds")])
    config = configuration(folder, [(CELL, CASES / "long_latch.cdl", folder / f"{CELL}.gds"),
                                    (NEAR, near_schematic, folder / f"{NEAR}.gds")])

    out = folder / "signoff"
    done = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs", "--out", str(out), "-j", "2"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(done.stdout, done.stderr)
    assert (out / "report.json").is_file(), done.stdout + done.stderr
    return json.loads((out / "report.json").read_text())


def items(report, check, cell):
    found = [item for item in report["checks"][check]["items"]
             if item["name"] == cell or item["name"].startswith(cell + "/")]
    assert found, f"{check} judged nothing of {cell}"
    return found


# ----------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_long_latch_passes_signoff(report, check):
    assert [(item["name"], item["status"]) for item in items(report, check, CELL)
            if item["status"] != "pass"] == []


def test_long_latch_matches_its_five_devices(report):
    assert [item["text"] for item in items(report, "lvs", CELL) if item["name"] == CELL] == [
        "5 devices and 5 ports match"]


def test_contact_a_row_nearer_a_long_body_fails_poly_spacing(report):
    # Row 5 is the first row that the router refuses under a long P body.
    failed = {item["name"] for item in items(report, "drc", NEAR) if item["status"] != "pass"}
    assert failed == {f"{NEAR}/poly.2"}
    assert all(item["status"] == "pass" for item in items(report, "lvs", NEAR))

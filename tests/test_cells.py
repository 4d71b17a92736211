"""Netlist rules of the cells."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = sorted((ROOT / "cells").glob("*.spice"))

# widths that the kit makes for res_high_po, in um
KIT_WIDTHS = {0.35, 0.69, 1.41, 2.85, 5.73}
MOS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")


def instances(path):
    """(name, model, {param: value}) of every instance in the file's subcircuits."""
    found = []
    for _, elements in core.read_subckts([path]).values():
        for name, _, model, params in elements:
            if model.startswith("sky130_fd_pr__"):
                found.append((name, model, {key: float(value) for key, value in params.items()}))
    return found


def rule_breaks(path):
    """Every res_high_po off the kit's widths, and every MOS without its junction areas."""
    breaks = []
    for name, model, params in instances(path):
        if model == "sky130_fd_pr__res_high_po":
            if "w" not in params or round(params["w"], 3) not in KIT_WIDTHS:
                breaks.append(f"{path.name}: {name} w={params.get('w')}")
        if model in MOS:
            missing = [key for key in ("ad", "as", "pd", "ps") if key not in params]
            if missing:
                breaks.append(f"{path.name}: {name} lacks {' '.join(missing)}")
    return breaks


@pytest.mark.parametrize("path", CELLS, ids=[p.name for p in CELLS])
def test_cell_keeps_the_netlist_rules(path):
    print(f"checking {path.name}")
    assert rule_breaks(path) == []


def test_cells_hold_resistors_and_transistors():
    models = {model for path in CELLS for _, model, _ in instances(path)}
    assert "sky130_fd_pr__res_high_po" in models and set(MOS) <= models


def test_off_kit_width_and_missing_areas_are_found():
    breaks = rule_breaks(CASES / "cells_rule_breaks.spice")
    assert breaks == [
        "cells_rule_breaks.spice: xr1 w=1.0",
        "cells_rule_breaks.spice: xr2 w=0.7",
        "cells_rule_breaks.spice: xm2 lacks ad as",
    ]

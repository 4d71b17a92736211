"""Tests of the core layout script"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402

CELLS = [ROOT / "cells" / f for f in ("core.spice", "bias.spice", "softstart.spice", "ota.spice", "edge.spice")]
KIT = re.compile(r"^x\S+ .*(sky130_fd_pr__\w+)", re.I)


def kit_lines():
    """The kit devices written in the four blocks' netlists, counted by hand."""
    count = 0
    for path in CELLS[1:]:
        count += sum(1 for line in path.read_text().splitlines() if KIT.match(line))
    return count


def test_every_device_of_the_netlists_is_read():
    devices = core.flatten(core.read_subckts(CELLS), "core")
    assert len(devices) == kit_lines()
    names = {d.name for d in devices}
    assert {"xota/xm1", "xota/xm2", "xbias/xmn1", "xss/xc1"} <= names
    pair = {d.name: d for d in devices}
    # the OTA's ports are mapped: inp is VFB and inn is REFSS
    assert pair["xota/xm2"].nets[1] == "VFB" and pair["xota/xm1"].nets[1] == "REFSS"


def test_every_shape_is_on_the_grid_and_every_device_is_placed():
    devices = core.flatten(core.read_subckts(CELLS), "core")
    columns = core.plan(devices)
    shapes, rows, _ = core.assemble(columns)
    assert all(v % core.GRID == 0 for r in shapes.rects for v in r[1:])
    assert sum(r.devices for r in rows) >= len(devices)  # rows count dummies as a device of their own
    labels = {text for _, text, _, _ in shapes.labels}
    assert labels == set(core.PORTS)


def test_a_named_device_that_is_gone_stops_the_script():
    subckts = core.read_subckts(CELLS)
    ports, elements = subckts["ota"]
    subckts["ota"] = (ports, [e for e in elements if e[0] != "xm8c"])
    with pytest.raises(SystemExit, match="xota/xm8c is placed by name"):
        core.plan(core.flatten(subckts, "core"))


def test_an_ideal_element_stops_the_script():
    subckts = core.read_subckts(CELLS)
    ports, elements = subckts["ota"]
    subckts["ota"] = (ports, elements + [("cw1", ["tail", "VSS"], "10f", {})])
    with pytest.raises(SystemExit, match="ideal element"):
        core.flatten(subckts, "core")

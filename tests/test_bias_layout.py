# Layout of the level shift and the bias cell

import time

import pytest
import yaml

from clatchgen import cell, devices, library, netlist, place, template
from clatchgen.rules import RuleTable
from conftest import clatchgen
from spice import ROOT


@pytest.mark.parametrize("name", ["clatch_lshift_1", "clatch_vref_1"])
def test_layout_is_quick(table_data, name):
    # one cell, one core, CPU time, with the bias cell's stated currents
    shape = template.load(ROOT / "template/cml.yaml")
    source = library.source(name)
    subckt = library.read_schematic(source)
    start = time.process_time()
    drawn = cell.build(subckt, RuleTable(table_data), shape, library.read_currents(source, subckt))
    spent = time.process_time() - start
    print(f"{name} laid out in {spent:.3f} s of CPU, {drawn.width / 1000:g} x {drawn.height / 1000:g} um")
    assert drawn.width % 480 == 0 and drawn.height == 22680
    assert spent < 10


@pytest.mark.parametrize("length, refused", [("1.015u", False), ("1.0125u", True), ("1.0151u", True)])
def test_offset_resistor_off_the_grid_is_refused(project, length, refused):
    # 1.015 um is the offset resistor drawn 1.5% long, on the 5 nm grid
    path = project / "cells/clatch_lshift_1.spice"
    text = path.read_text()
    assert "XROFS OFS Y_N VEE rppd w=5.5u l=1u" in text
    path.write_text(text.replace("XROFS OFS Y_N VEE rppd w=5.5u l=1u", f"XROFS OFS Y_N VEE rppd w=5.5u l={length}"))
    result = clatchgen(project, "layout", "clatch_lshift_1")
    print(result.stdout, result.stderr)
    gds = project / "build/gds/clatch_lshift_1.gds"
    if refused:
        assert result.returncode == 1
        assert "XROFS" in result.stderr and "grid" in result.stderr
        assert not gds.exists()
    else:
        assert result.returncode == 0, result.stderr
        assert gds.exists()


def restated(project, change):
    # rewrite the bias cell's pin statement and lay the cell out
    path = project / "cells/clatch_vref_1.pins.yaml"
    pins = yaml.safe_load(path.read_text())
    change(pins)
    path.write_text(yaml.safe_dump(pins))
    result = clatchgen(project, "layout", "clatch_vref_1")
    print(result.stderr)
    return result


def test_bias_cell_without_a_stated_current_is_refused(project):
    result = restated(project, lambda pins: pins["currents"].pop("XQ2"))
    assert result.returncode == 1
    assert "XQ2" in result.stderr and "stated current" in result.stderr
    assert not (project / "build/gds/clatch_vref_1.gds").exists()


def test_current_stated_for_no_device_is_refused(project):
    result = restated(project, lambda pins: pins["currents"].update(XQ9=0.3))
    assert result.returncode == 1
    assert "XQ9" in result.stderr


@pytest.mark.parametrize("value", ["fast", 0, -0.2, True])
def test_garbled_stated_current_is_refused(project, value):
    result = restated(project, lambda pins: pins["currents"].update(XQH=value))
    assert result.returncode == 1
    assert "XQH" in result.stderr and "positive number" in result.stderr


def test_currents_stated_for_a_current_mode_cell_are_refused(project):
    (project / "cells/clatch_buf_1.pins.yaml").write_text(
        (project / "cells/clatch_buf_1.pins.yaml").read_text() + "currents: {XQ1: 1.0}\n")
    result = clatchgen(project, "layout", "clatch_buf_1")
    print(result.stderr)
    assert result.returncode == 1
    assert "no HBT drives VREF" in result.stderr


def test_helper_with_base_on_vref_is_refused(project):
    path = project / "cells/clatch_vref_1.spice"
    text = path.read_text()
    assert "XQH HD G VREF VEE npn13G2 Nx=1" in text
    path.write_text(text.replace("XQH HD G VREF VEE npn13G2 Nx=1", "XQH HD VREF VREF VEE npn13G2 Nx=1"))
    result = clatchgen(project, "layout", "clatch_vref_1")
    print(result.stderr)
    assert result.returncode == 1
    assert "XQH" in result.stderr and "beta helper" in result.stderr


def test_directions_behind_resistors():
    # the offset resistor after a follower leaves Y_N an output, and the trim
    # resistor into the reference node leaves VREF_ADJ an input
    shift = netlist.parse(ROOT / "cells/clatch_lshift_1.spice")
    bias = netlist.parse(ROOT / "cells/clatch_vref_1.spice")
    assert library.circuit_directions(shift)["Y_N"] == "output"
    assert library.circuit_directions(bias)["VREF_ADJ"] == "input"
    assert library.circuit_directions(bias)["VREF"] == "output"


def test_resistors_over_the_row_and_the_ring_stand_apart(table_data):
    # the level shift's nine upper resistors push each other apart until every
    # pair clears the implant spaces, and the ring then clears the row's end ties
    builder = cell.Builder(netlist.parse(ROOT / "cells/clatch_lshift_1.spice"), RuleTable(table_data),
                           template.load(ROOT / "template/cml.yaml"))
    builder.build()
    upper = sorted((resistor for resistor in builder.resistors if resistor.band == "upper"),
                   key=lambda resistor: resistor.x)
    clearance = devices.resistor_clearance(builder.rules, "rppd")
    gaps = [right.x - left.x - left.width for left, right in zip(upper, upper[1:])]
    print(len(upper), "upper resistors, gaps", gaps, "clearance", clearance)
    assert len(upper) >= 7 and min(gaps) >= clearance
    terminals = devices.npn13g2_terminals(1)
    apart = terminals["psd"][2] - terminals["tie"][2] + builder.value("pSD_b") + builder.value("npnG2_c")
    row_left = builder.xs[0] + terminals["tie"][0]
    row_right = builder.xs[-1] + devices.NPN_STEP * (builder.hbts[-1].params["Nx"] - 1) - terminals["tie"][0]
    for offset in (row_left - builder.ring_left - builder.ring, builder.ring_right - builder.ring - row_right):
        print("ring side off the row's end tie by", offset, "nm; apart", apart)
        assert offset == 0 or offset >= apart


@pytest.mark.parametrize("name, drawn", [("clatch_buf_2", 2.0), ("clatch_lshift_1", 2.0), ("clatch_vref_1", 1.35)])
def test_cell_current(name, drawn):
    # tails at one unit per Nx; the bias cell's stated currents on VCC:
    # XQHD 1.0 mA, XRGA 0.23 mA and XRCA 0.12 mA
    source = library.source(name)
    subckt = library.read_schematic(source)
    current = place.cell_current(subckt, 1.0, library.read_currents(source, subckt))
    print(name, current, "mA")
    assert current == pytest.approx(drawn)

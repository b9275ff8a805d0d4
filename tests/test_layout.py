# Cell layout from schematic, rule table and template

import json
import time

import pytest

from clatchgen import cell, netlist, template
from clatchgen.rules import RuleTable
from conftest import clatchgen
from spice import ROOT


def test_layout_writes_gds_and_lef(project):
    result = clatchgen(project, "layout")
    assert result.returncode == 0, result.stderr
    for name in ("clatch_buf_1", "clatch_buf_2"):
        assert (project / "build/gds" / f"{name}.gds").stat().st_size > 0
        lef = (project / "build/lef" / f"{name}.lef").read_text()
        for pin in ("A", "A_N", "Y", "Y_N", "VREF", "VCC", "VEE"):
            assert f"PIN {pin}\n" in lef
    assert "SIZE 0.48 BY 22.68" in (project / "build/lef/clatch_site.lef").read_text()


def test_layout_of_one_buffer_is_quick(table_data):
    # one buffer, one core, CPU time
    shape = template.load(ROOT / "template/cml.yaml")
    subckt = netlist.parse(ROOT / "cells/clatch_buf_2.spice")
    start = time.process_time()
    drawn = cell.build(subckt, RuleTable(table_data), shape)
    spent = time.process_time() - start
    print(f"clatch_buf_2 laid out in {spent:.3f} s of CPU")
    assert drawn.width % 480 == 0 and drawn.height == 22680
    assert spent < 10


@pytest.mark.parametrize("name", ["clatch_latch_sym_1", "clatch_latch_asym_1"])
def test_layout_of_a_latch_is_quick(table_data, name):
    # one latch, one core, CPU time
    shape = template.load(ROOT / "template/cml.yaml")
    subckt = netlist.parse(ROOT / "cells" / f"{name}.spice")
    table = RuleTable(table_data)
    start = time.process_time()
    drawn = cell.build(subckt, table, shape)
    spent = time.process_time() - start
    print(f"{name} laid out in {spent:.3f} s of CPU, {drawn.width / 1000:g} x {drawn.height / 1000:g} um")
    assert drawn.width % 480 == 0 and drawn.height == 22680
    assert spent < 10


def built_resistors(table_data, text):
    # the resistors of one built cell, with the guard ring's left and right edges
    builder = cell.Builder(netlist.parse_text(text, "case.spice"), RuleTable(table_data),
                           template.load(ROOT / "template/cml.yaml"))
    builder.build()
    return {resistor.device.name: resistor for resistor in builder.resistors}, builder.ring_left, builder.ring_right


@pytest.mark.parametrize("length, band", [("4.55u", "lower"), ("4.555u", "side"), ("5.26u", "side")])
def test_tail_resistor_too_long_for_the_tie_row_stands_beside_the_ring(table_data, length, band):
    # 4.555u would lift the row and the loads over it past the VCC rail; 5.26u
    # was refused when a tail resistor could only stand under its tail
    text = (ROOT / "tests/cases/layout/case_tail_nx2.spice").read_text().replace("w=6.2u l=18.09u",
                                                                                  f"w=6.2u l={length}")
    resistors, ring_left, ring_right = built_resistors(table_data, text)
    tail = resistors["XRE"]
    print(length, tail.band, tail.x, tail.width, ring_left, ring_right)
    assert tail.band == band
    outside = tail.x >= ring_right or tail.x + tail.width <= ring_left
    assert outside == (band == "side")


def test_loads_wider_than_the_collector_pitch_are_parted(table_data):
    resistors, ring_left, ring_right = built_resistors(
        table_data, (ROOT / "tests/cases/layout/case_wide_loads.spice").read_text())
    left, right = sorted((resistors["XRL1"], resistors["XRL2"]), key=lambda resistor: resistor.x)
    print(left.x, left.width, right.x, ring_left, ring_right)
    assert left.band == right.band == "upper"
    assert left.x + left.width < right.x
    assert ring_left < left.x and right.x + right.width < ring_right


def test_garbled_netlist_line_writes_nothing(project):
    path = project / "cells/clatch_buf_1.spice"
    path.write_text(path.read_text().replace("XQ1 Y_N A E VEE npn13G2 Nx=1", "XQ1 Y_N A E VEE npn13G2 Nx="))
    result = clatchgen(project, "layout", "clatch_buf_1")
    assert result.returncode == 1
    assert "clatch_buf_1.spice:6:" in result.stderr
    assert not (project / "build/gds/clatch_buf_1.gds").exists()
    assert not (project / "build/lef/clatch_buf_1.lef").exists()


def test_unknown_device_is_refused(project):
    path = project / "cells/clatch_buf_1.spice"
    path.write_text(path.read_text().replace("XRE S VEE VEE rppd", "XRE S VEE VEE rhigh"))
    result = clatchgen(project, "layout", "clatch_buf_1")
    assert result.returncode == 1
    assert "rhigh" in result.stderr and "clatch_buf_1.spice:" in result.stderr


@pytest.mark.parametrize("nx", ["0", "11"])
def test_nx_outside_range_is_refused(project, nx):
    path = project / "cells/clatch_buf_1.spice"
    path.write_text(path.read_text().replace("XQT T VREF S VEE npn13G2 Nx=1", f"XQT T VREF S VEE npn13G2 Nx={nx}"))
    result = clatchgen(project, "layout", "clatch_buf_1")
    assert result.returncode == 1
    assert "Nx" in result.stderr


def test_missing_used_rule_key_stops(project):
    path = project / "rules/sg13g2_rules.json"
    data = json.loads(path.read_text())
    del data["rules"]["V1_b1"]
    path.write_text(json.dumps(data))
    result = clatchgen(project, "layout", "clatch_buf_1")
    print(result.stderr)
    assert result.returncode == 1
    assert "V1_b1" in result.stderr
    assert not (project / "build/gds/clatch_buf_1.gds").exists()


def test_non_numeric_used_rule_value_stops(project):
    path = project / "rules/sg13g2_rules.json"
    data = json.loads(path.read_text())
    data["rules"]["Rppd_c"]["value"] = "No value"
    data["rules"]["Rppd_c"]["flag"] = "not a number"
    path.write_text(json.dumps(data))
    result = clatchgen(project, "layout", "clatch_buf_1")
    assert result.returncode == 1
    assert "Rppd_c" in result.stderr


def test_unknown_kit_stops(project):
    result = clatchgen(project, "rules", "--kit", "nokit", "--output", "build/rules.json")
    assert result.returncode == 1
    assert "nokit" in result.stderr
    assert not (project / "build/rules.json").exists()


@pytest.mark.parametrize("per_um, refused", [(0.895, False), (0.89, True)])
def test_resistor_body_current_limit(table_data, per_um, refused):
    # a 3.02 um resistor at 1 mA, 2.7 mA with spread and derating, needs 0.894 mA per um of body;
    # the tail resistor is sized first
    shape = template.load(ROOT / "template/cml.yaml")
    shape["electromigration"]["rppd_ma_per_um"] = per_um
    subckt = netlist.parse(ROOT / "cells/clatch_buf_1.spice")
    if not refused:
        cell.build(subckt, RuleTable(table_data), shape)
        return
    with pytest.raises(cell.LayoutError, match=r"clatch_buf_1.spice:10: XRE: it carries 1 mA .* w=3.02u is under "
                                               r"the 3.034 um that 0.89 mA per um of rppd body allows; "
                                               r"make w at least 3.034u"):
        cell.build(subckt, RuleTable(table_data), shape)

# Bias bench on stand-in cells

import re

import pytest
import yaml

from clatchgen import netlist
from spice import ROOT, bench_deck, renamed_copy, run_ngspice, stopping_copy, stub_port_mismatches

BENCH = ROOT / "benches/bias.sp"
STUBS = ROOT / "tests/cases/bias/stub_cells.spice"
PINS = ROOT / "cells/clatch_vref_1.pins.yaml"
CELLS = ("clatch_vref_1", "clatch_buf_1", "clatch_buf_2")
FIGURES = {"tail_min_ma", "tail_max_ma", "trim_up_min", "trim_down_max", "adj_ua_max", "current_ratio_max", "vref_v"}

# stated current of every HBT of the bias cell, in mA
HBTS = [device.name for device in netlist.parse(ROOT / "cells/clatch_vref_1.spice").devices
        if device.kind == "npn13G2"]
STATED = {name.lower(): yaml.safe_load(PINS.read_text())["currents"][name] for name in HBTS}

# Each buffer draws 1 mA a unit untrimmed, 1.3 mA trimmed up and 0.7 mA
# trimmed down, and every HBT carries its stated current.
NOMINAL = {"tail1_open": "1m", "tail1_up": "1.3m", "tail1_down": "0.7m",
           "tail2_open": "2m", "tail2_up": "2.6m", "tail2_down": "1.4m",
           "adj_up": "160u", "adj_down": "180u"}
NOMINAL |= {f"ic_{device}": f"{current}m" for device, current in STATED.items()}


def bias_deck(work, cells, parameters, bench=BENCH):
    """Write the bias bench around the given cell files, as signoff would."""
    bench_deck(work, bench, cells, parameters, "* bias bench on stand-in cells")


def run(tmp_path, changes=None, cells=STUBS, bench=BENCH):
    parameters = NOMINAL | (changes or {})
    bias_deck(tmp_path, [cells], parameters, bench)
    print("running the bias bench with", changes or "the nominal currents")
    result, figures = run_ngspice(tmp_path, timeout=120)
    print({name: figures[name] for name in sorted(FIGURES & set(figures))})
    return result, figures


def outside(value, least=None, most=None):
    return (least is not None and value < least) or (most is not None and value > most)


def test_nominal_currents_give_the_nominal_figures(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    expected = {"tail_min_ma": 1.0, "tail_max_ma": 1.0, "trim_up_min": 1.3, "trim_down_max": 0.7,
                "adj_ua_max": 180, "current_ratio_max": 1.0, "vref_v": 1.1}
    assert set(figures) == FIGURES
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("worse", ["1", "2"])
def test_worst_buffer_is_picked(tmp_path, worse):
    # The worse buffer has the higher open tail, the lesser trim up and the
    # greater trim down, so a ratio of one buffer's trim over the other's
    # open tail reads differently. The larger trim current is up with buf_1
    # worse and down with buf_2 worse.
    other = "2" if worse == "1" else "1"
    units = {"1": 1, "2": 2}
    changes = {}
    for size, open_ma, up, down in ((worse, 1.05, 1.25, 0.75), (other, 0.95, 1.35, 0.65)):
        scale = units[size]
        changes |= {f"tail{size}_open": f"{open_ma * scale:.6g}m", f"tail{size}_up": f"{open_ma * up * scale:.6g}m",
                    f"tail{size}_down": f"{open_ma * down * scale:.6g}m"}
    changes |= {"adj_up": "200u", "adj_down": "150u"} if worse == "1" else {"adj_up": "150u", "adj_down": "200u"}
    result, figures = run(tmp_path, changes)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["tail_min_ma"] == pytest.approx(0.95, abs=1e-6)
    assert figures["tail_max_ma"] == pytest.approx(1.05, abs=1e-6)
    assert figures["trim_up_min"] == pytest.approx(1.25, abs=1e-6)
    assert figures["trim_down_max"] == pytest.approx(0.75, abs=1e-6)
    assert figures["adj_ua_max"] == pytest.approx(200, abs=1e-4)


@pytest.mark.parametrize("device", list(STATED))
def test_worst_hbt_is_picked(tmp_path, device):
    # every HBT at 1.1 times its stated current but one at 1.2 times
    changes = {f"ic_{name}": f"{current * (1.2 if name == device else 1.1):.6g}m" for name, current in STATED.items()}
    result, figures = run(tmp_path, changes)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["current_ratio_max"] == pytest.approx(1.2, abs=1e-6)


# figure, least, most, and the change that puts the figure just outside and
# just inside its limit
LIMITS = [
    ("tail_min_ma", 0.9, None, {"tail1_open": "0.899m"}, {"tail1_open": "0.901m"}),
    ("tail_max_ma", None, 1.1, {"tail2_open": "2.202m"}, {"tail2_open": "2.198m"}),
    ("trim_up_min", 1.2, None, {"tail2_up": "2.398m"}, {"tail2_up": "2.402m"}),
    ("trim_down_max", None, 0.8, {"tail1_down": "0.801m"}, {"tail1_down": "0.799m"}),
    ("adj_ua_max", None, 250, {"adj_up": "250.1u"}, {"adj_up": "249.9u"}),
    ("current_ratio_max", None, 1.35, {"ic_xqh": f"{STATED['xqh'] * 1.351:.6g}m"},
     {"ic_xqh": f"{STATED['xqh'] * 1.349:.6g}m"}),
]


@pytest.mark.parametrize("figure, least, most, beyond, within", LIMITS, ids=[row[0] for row in LIMITS])
def test_figure_just_past_its_limit_reads_outside(tmp_path, figure, least, most, beyond, within):
    for name, changes, expected in (("beyond", beyond, True), ("within", within, False)):
        work = tmp_path / name
        work.mkdir()
        result, figures = run(work, changes)
        assert result.returncode == 0, result.stdout[-2000:]
        print(f"{figure} = {figures[figure]} against {least} to {most}")
        assert outside(figures[figure], least, most) == expected


def test_missing_hbt_gives_no_figures(tmp_path):
    result, figures = run(tmp_path, cells=renamed_copy(STUBS, tmp_path, "XQH collector", "XQX collector"))
    assert "bias: no figures, 1 readings failed" in result.stdout
    assert not FIGURES & set(figures)


def test_missing_cell_gives_no_figures(tmp_path):
    partial = tmp_path / "partial.spice"
    text = STUBS.read_text()
    partial.write_text(text[:text.index(".subckt clatch_buf_2")])
    result, figures = run(tmp_path, cells=partial)
    assert not FIGURES & set(figures)


def test_overflowing_current_gives_no_figures(tmp_path):
    # 1e308 A reads as INF once it is taken in mA
    result, figures = run(tmp_path, {"tail1_open": "1e308"})
    assert "bias: no figures, 1 readings failed" in result.stdout
    assert not FIGURES & set(figures)


def test_zero_stated_current_gives_no_figures(tmp_path):
    # a stated current of zero can't divide the collector current
    text = BENCH.read_text()
    garbled = tmp_path / "bias.sp"
    garbled.write_text(re.sub(r"stated_xqh=\S+", "stated_xqh=0", text, count=1))
    assert "stated_xqh=0 " in garbled.read_text()
    work = tmp_path / "run"
    work.mkdir()
    result, figures = run(work, bench=garbled)
    assert "bias: no figures, 1 readings failed" in result.stdout
    assert not FIGURES & set(figures)


def test_run_that_stops_early_gives_no_figures(tmp_path):
    result, figures = run(tmp_path, cells=stopping_copy(STUBS, tmp_path))
    assert "Timestep too small" in result.stdout + result.stderr
    assert "bias: no figures, 1 readings failed" in result.stdout
    assert not FIGURES & set(figures)


def test_stated_currents_are_the_pin_statement():
    lines = [line for line in BENCH.read_text().splitlines() if line.startswith(".param stated_")]
    assert len(lines) == 1
    deck = {name: float(value) for name, value in re.findall(r"stated_(\w+)=(\S+)", lines[0])}
    print("deck:", deck)
    print("pin statement:", STATED)
    assert deck == STATED


def test_every_stated_current_reaches_the_control_section():
    text = BENCH.read_text()
    for name in STATED:
        assert f".csparam stated_{name}={{stated_{name}}}" in text, name
        assert f"ratio_{name}" in text, name


def test_stand_ins_have_the_ports_of_the_cells():
    assert not stub_port_mismatches(STUBS, CELLS)

# Headroom bench on stand-in cells

import pytest

from spice import ROOT, headroom_deck, run_ngspice

STUBS = ROOT / "tests/cases/headroom/stub_cells.spice"


def run(tmp_path, nodes, cells=STUBS):
    # the stand-ins hold every node, so only the reference branch needs the kit
    headroom_deck(tmp_path, [cells], nodes)
    print("running the headroom bench with", nodes)
    return run_ngspice(tmp_path, timeout=120)


# pair emitter, tail collector and tail emitter of each stand-in
LOW = {"e1": 2.1, "t1": 1.2, "s1": 0.3, "e2": 2.1, "t2": 1.2, "s2": 0.3}


@pytest.mark.parametrize("worse", ["1", "2"])
def test_highest_and_lowest_vce_in_either_cell(tmp_path, worse):
    nodes = dict(LOW)
    nodes[f"e{worse}"] = 2.5      # on-side pair VCE 2.7 - 2.5 = 0.2 V, the lowest
    nodes[f"t{worse}"] = 2.0      # tail VCE 2.0 - 0.1 = 1.9 V, the highest
    nodes[f"s{worse}"] = 0.1
    result, figures = run(tmp_path, nodes)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["vce_max"] == pytest.approx(1.9, abs=1e-6)
    assert figures["vce_min"] == pytest.approx(0.2, abs=1e-6)


def test_swing_follows_inputs(tmp_path):
    result, figures = run(tmp_path, LOW)
    assert figures["swing_min"] == pytest.approx(0.3, abs=1e-6)
    assert figures["swing_max"] == pytest.approx(0.3, abs=1e-6)


def test_missing_cell_gives_no_figure(tmp_path):
    partial = tmp_path / "one_cell.spice"
    text = STUBS.read_text()
    partial.write_text(text[:text.index(".subckt clatch_buf_2")])
    result, figures = run(tmp_path, LOW, cells=partial)
    assert "vce_max" not in figures

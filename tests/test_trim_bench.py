# Trim bench on stand-in cells

import pytest

from spice import ROOT, bench_deck, renamed_copy, run_ngspice, stopping_copy, stub_port_mismatches
from test_headroom_bench import coverage_gaps

BENCH = ROOT / "benches/trim.sp"
STUBS = ROOT / "tests/cases/trim/stub_cells.spice"
CELLS = ("clatch_vref_1", "clatch_buf_1", "clatch_buf_2", "clatch_lshift_1")

# the node that sets each copy's highest VCE, and the VCE that it gives
# against its fixed emitter (0.3 V) or VEE
NODES = {"c3": 0.0, "t1": 0.3, "t2": 0.3, "c1": 0.3, "c2": 0.3}
NOMINAL = {f"{node}_{trim}": 1.0 + emitter for node, emitter in NODES.items() for trim in ("up", "down")}
FOLLOWER_LOW = 1.18


def run(tmp_path, changes=None, cells=STUBS):
    bench_deck(tmp_path, BENCH, [cells], NOMINAL | (changes or {}), "* trim bench on stand-in cells")
    print("running the trim bench with", changes or "the nominal levels")
    return run_ngspice(tmp_path)


def vce(node, value):
    """The level of NODE that gives its HBT a VCE of VALUE."""
    return f"{value + NODES[node]:.6g}"


def test_nominal_levels_give_the_follower_with_its_input_low(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["vce_max"] == pytest.approx(FOLLOWER_LOW, abs=1e-6)
    assert figures["vce_x5bd_xqf1"] == pytest.approx(FOLLOWER_LOW, abs=1e-6)


@pytest.mark.parametrize("node", list(NODES))
@pytest.mark.parametrize("higher, lower", [("up", "down"), ("down", "up")])
def test_highest_of_either_trim_is_picked(tmp_path, node, higher, lower):
    # one HBT at 1.65 V at one end and 1.55 V at the other, each end in turn the higher
    changes = {f"{node}_{higher}": vce(node, 1.65), f"{node}_{lower}": vce(node, 1.55)}
    result, figures = run(tmp_path, changes)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["vce_max"] == pytest.approx(1.65, abs=1e-6)


@pytest.mark.parametrize("value, outside", [(1.601, True), (1.599, False)])
def test_sink_just_past_the_limit_reads_outside(tmp_path, value, outside):
    result, figures = run(tmp_path, {"c1_down": vce("c1", value)})
    assert result.returncode == 0, result.stdout[-2000:]
    print(f"vce_max = {figures['vce_max']} against 1.6")
    assert (figures["vce_max"] > 1.6) == outside


def test_unreadable_node_gives_no_figure(tmp_path):
    result, figures = run(tmp_path, cells=renamed_copy(STUBS, tmp_path, "BC2 c2 VEE", "BC2 cx VEE"))
    assert "trim: no figures" in result.stdout
    assert "vce_max" not in figures


def test_missing_cell_gives_no_figure(tmp_path):
    partial = tmp_path / "partial.spice"
    text = STUBS.read_text()
    partial.write_text(text[:text.index(".subckt clatch_lshift_1")])
    result, figures = run(tmp_path, cells=partial)
    assert "vce_max" not in figures


def test_run_that_stops_early_gives_no_figure(tmp_path):
    result, figures = run(tmp_path, cells=stopping_copy(STUBS, tmp_path))
    assert "Timestep too small" in result.stdout + result.stderr
    assert "trim: no figures, 1 readings failed" in result.stdout
    assert "vce_max" not in figures


def test_bench_covers_every_hbt_at_both_ends():
    gaps = coverage_gaps(BENCH.read_text(), CELLS, swings=False)
    assert not gaps, "\n".join(gaps)

    # each cell in both input states on the copy trimmed up and on the one trimmed down
    placed = {words[0]: words for words in (line.split() for line in BENCH.read_text().splitlines())
              if words and words[0].startswith("X")}
    for trim, vref in (("U", "VREF_UP"), ("D", "VREF_DOWN")):
        for instance in ("X1A", "X1B", "X2A", "X2B", "X5A", "X5B"):
            assert placed[f"{instance}{trim}"][5] == vref
    assert "VADJ_UP ADJ_UP 0 0" in BENCH.read_text()
    assert "VADJ_DOWN ADJ_DOWN 0 pwl(0 0 5n 1.7)" in BENCH.read_text()


def test_stand_ins_have_the_ports_of_the_cells():
    assert not stub_port_mismatches(STUBS, CELLS)

# Maximum toggle rate of the latches

import dataclasses
import math
import os
import shutil
import stat
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from clatchgen import template, toggle
from spice import PDK_ROOT, ROOT, run_ngspice

CASES = ROOT / "tests/cases/toggle"
SETTINGS = toggle.Settings.from_template(template.load(ROOT / "template/cml.yaml"))
WINDOW = toggle.Window.of(SETTINGS)
FREQUENCY = 20e9
PERIOD = 1 / FREQUENCY
CYCLES = SETTINGS.settle_cycles + SETTINGS.window_cycles + 1
CORNERS = {corner.name: corner for corner in toggle.read_corners(ROOT / "signoff/clatchgen.limits.toml")}


# synthetic outputs

def synthetic(crossings, amplitude=0.28, points=50, cycles=CYCLES):
    """Q and Q_N whose difference crosses zero at CROSSINGS (in periods),
    with plateaus of plus or minus AMPLITUDE and ramps of a fifth of a period."""
    moments = sorted(moment * PERIOD for moment in crossings)
    ramp = PERIOD / 10
    time = [index * PERIOD / points for index in range(cycles * points + 1)]
    q, q_n = [], []
    for now in time:
        sign = -1 if sum(1 for moment in moments if moment <= now) % 2 else 1
        nearest = min((abs(now - moment) for moment in moments), default=math.inf)
        difference = sign * amplitude * min(1.0, nearest / ramp)
        q.append(2.86 + difference / 2)
        q_n.append(2.86 - difference / 2)
    return {"time": time, "v(q)": q, "v(q_n)": q_n}


def half_rate(offset=0.3):
    return [cycle + offset for cycle in range(CYCLES)]


def judged(crossings, **options):
    verdict = toggle.judge(synthetic(crossings, **options), FREQUENCY, WINDOW)
    print(f"  {verdict.reason} (swing {verdict.swing:.3f} V)")
    return verdict


def test_exact_half_rate_divides():
    verdict = judged(half_rate())
    assert verdict.divides and verdict.crossings == SETTINGS.window_cycles


def test_missed_crossing_fails():
    crossings = half_rate()
    crossings.remove(30.3)
    verdict = judged(crossings)
    assert not verdict.divides and verdict.crossings == SETTINGS.window_cycles - 1


def test_extra_crossing_fails():
    verdict = judged(sorted(half_rate() + [30.8]))
    assert not verdict.divides and verdict.crossings == SETTINGS.window_cycles + 1


def test_glitch_pair_fails():
    # a glitch that swings fully adds two crossings
    verdict = judged(sorted(half_rate() + [30.6, 30.9]))
    assert not verdict.divides


def test_wiggle_under_the_least_swing_is_no_crossing():
    # a dip of 0.056 V across zero and back stays inside 0.1 V either side
    verdict = judged(sorted(half_rate() + [30.5, 30.54]))
    assert verdict.divides


@pytest.mark.parametrize("interval", [0.37, 0.8, 1.1, 2.0])
def test_oscillation_unrelated_to_the_clock_fails(interval):
    verdict = judged([0.2 + interval * index for index in range(int(CYCLES / interval) + 1)])
    assert not verdict.divides


def test_nearly_half_rate_with_a_long_gap_fails():
    # 32 crossings 0.96 periods apart, the first 1.3 periods into the window
    start = SETTINGS.settle_cycles + 1.3
    verdict = judged([start + 0.96 * index for index in range(40)])
    assert not verdict.divides and verdict.crossings == SETTINGS.window_cycles
    assert "start of the window" in verdict.reason


@pytest.mark.parametrize("excess, divides", [(-0.01, True), (0.01, False)])
def test_interval_just_inside_and_past_the_tolerance(excess, divides):
    shift = (SETTINGS.interval_tolerance + excess) / 2
    crossings = [cycle + 0.4 + (shift if cycle % 2 else -shift) for cycle in range(CYCLES)]
    assert judged(crossings).divides == divides


@pytest.mark.parametrize("share, divides", [(1.01, True), (0.99, False)])
def test_swing_just_over_and_under_the_least(share, divides):
    verdict = judged(half_rate(), amplitude=SETTINGS.least_swing / 2 * share)
    assert verdict.divides == divides
    if not divides:
        assert verdict.crossings == 0 and "least swing" in verdict.reason


def test_waveform_short_of_the_window_is_an_error():
    with pytest.raises(toggle.ToggleError, match="short of the window"):
        toggle.judge(synthetic(half_rate(), cycles=CYCLES - 2), FREQUENCY, WINDOW)


def write_wrdata(path, wave):
    lines = [" time v(q) v(q_n)"] + [f" {t:.8e} {q:.8e} {q_n:.8e}"
                                      for t, q, q_n in zip(wave["time"], wave["v(q)"], wave["v(q_n)"])]
    path.write_text("\n".join(lines) + "\n")


def test_wrdata_file_is_read_and_judged(tmp_path):
    write_wrdata(tmp_path / "toggle.data", synthetic(half_rate()))
    assert toggle.judge_file(tmp_path / "toggle.data", FREQUENCY, WINDOW).divides


@pytest.mark.parametrize("name, message", [
    ("missing.data", "cannot read"),
    ("empty.data", "empty"),
    ("garbled.data", "values where the header names"),
    ("not_numbers.data", "not a row of numbers"),
    ("no_output.data", "no column v\\(q_n\\)"),
])
def test_bad_wrdata_is_an_error(name, message):
    with pytest.raises(toggle.ToggleError, match=message):
        toggle.judge_file(CASES / name, FREQUENCY, WINDOW)


# bisection

def stand_in(limit, calls):
    def divides(frequency):
        calls.append(frequency)
        return toggle.Verdict(frequency <= limit, f"stand-in limit {limit} GHz", 0, 0.5)
    return divides


@pytest.mark.parametrize("limit", [10.0, 73.3, 106.0, 201.9])
def test_bisection_converges_in_its_steps(limit):
    calls = []
    bisection = toggle.search(stand_in(limit, calls), SETTINGS.low_ghz, SETTINGS.high_ghz, SETTINGS.steps)
    print(f"  limit {limit} GHz: figure {bisection.figure} GHz after {bisection.taken} steps, calls {calls}")
    assert calls[:2] == [SETTINGS.low_ghz, SETTINGS.high_ghz]
    assert len(calls) == SETTINGS.steps + 2 and bisection.taken == SETTINGS.steps
    assert bisection.resolution == pytest.approx((SETTINGS.high_ghz - SETTINGS.low_ghz) / 2 ** SETTINGS.steps)
    assert limit - bisection.resolution < bisection.figure <= limit


def test_bisection_resolution_of_the_template():
    assert SETTINGS.resolution_ghz == pytest.approx(0.75)


def test_low_bound_that_fails_is_an_error():
    with pytest.raises(toggle.SearchError, match="low bound 10 GHz does not divide"):
        toggle.search(stand_in(9.9, []), SETTINGS.low_ghz, SETTINGS.high_ghz, SETTINGS.steps)


def test_high_bound_that_passes_is_an_error():
    with pytest.raises(toggle.SearchError, match="high bound 202 GHz divides"):
        toggle.search(stand_in(202.0, []), SETTINGS.low_ghz, SETTINGS.high_ghz, SETTINGS.steps)


def test_unfinished_search_has_no_figure():
    bisection = toggle.Bisection(10, 202, 8)
    with pytest.raises(toggle.SearchError, match="0 of its 8 steps"):
        bisection.figure
    with pytest.raises(toggle.SearchError, match="not the next step"):
        bisection.record(50.0, toggle.Verdict(True, "", 0, 0.5))


# the pool, with a stand-in for each run

LIMITS = {"clatch_latch_sym_1": 73.3, "clatch_latch_asym_1": 131.0}


def fake_run(limits):
    def run(job, scratch=None):
        cell = next(name for name in limits if job.name.startswith(name + "_"))
        if limits[cell] is None:
            raise toggle.RunError(f"{job.name}: ngspice failed (stand-in)")
        frequency = job.frequency / 1e9
        return toggle.Outcome(job.name, job.frequency, toggle.Verdict(frequency <= limits[cell], "stand-in", 0, 0.5))
    return run


def tasks(cells=LIMITS):
    return [toggle.Task(cell, corner, "", "schematic") for cell in cells for corner in CORNERS.values()]


def pool_measure(monkeypatch, limits):
    monkeypatch.setattr(toggle, "run_job", fake_run(limits))
    with ThreadPoolExecutor(max_workers=2) as executor:
        return toggle.measure(tasks(limits), SETTINGS, "* title\n", "", "", executor=executor)


def test_pool_gives_each_task_its_search(monkeypatch):
    rows = pool_measure(monkeypatch, LIMITS)
    assert [(row["cell"], row["corner"]) for row in rows] == [(task.cell, task.corner.name) for task in tasks()]
    for row in rows:
        expected = toggle.search(stand_in(LIMITS[row["cell"]], []), SETTINGS.low_ghz, SETTINGS.high_ghz,
                                 SETTINGS.steps).figure
        assert float(row["toggle_ghz"]) == pytest.approx(expected)
        assert row["resolution_ghz"] == "0.7500" and row["steps"] == str(SETTINGS.steps)


@pytest.mark.parametrize("failing", list(LIMITS))
def test_pool_stops_on_any_failed_task(monkeypatch, failing):
    limits = {cell: (None if cell == failing else limit) for cell, limit in LIMITS.items()}
    with pytest.raises(toggle.ToggleError, match="2 of 4 measurements failed") as caught:
        pool_measure(monkeypatch, limits)
    assert failing in str(caught.value)


@pytest.mark.parametrize("limit, message", [(5.0, "low bound"), (250.0, "high bound")])
def test_pool_refuses_bounds_that_do_not_bracket(monkeypatch, limit, message):
    with pytest.raises(toggle.ToggleError, match=message):
        pool_measure(monkeypatch, {"clatch_latch_sym_1": limit, "clatch_latch_asym_1": 131.0})


# ngspice runs

def inputs():
    return ((ROOT / "benches/toggle/toggle.sp").read_text(), toggle.read_bias(ROOT / "cells/clatch_vref_1.spice"),
            (PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())


def latch_job(netlist, frequency_ghz, settings=SETTINGS, corner="tt", ngspice="ngspice"):
    task = toggle.Task("clatch_latch_sym_1", CORNERS[corner], toggle.read_latch(netlist, "clatch_latch_sym_1"), "")
    return toggle.make_job(task, settings, *inputs(), frequency_ghz, ngspice)


def run(job, scratch=None):
    print(f"running ngspice on {job.name}")
    outcome = toggle.run_job(job, scratch)
    print(f"  {outcome.verdict}")
    return outcome.verdict


def test_schematic_latch_divides_at_the_low_bound():
    verdict = run(latch_job(ROOT / "cells/clatch_latch_sym_1.spice", SETTINGS.low_ghz))
    assert verdict.divides and verdict.crossings == SETTINGS.window_cycles
    assert verdict.swing > 2 * SETTINGS.least_swing


def test_broken_latch_never_divides(tmp_path):
    verdict = run(latch_job(CASES / "d_pair_miswired.spice", SETTINGS.low_ghz), tmp_path)
    assert not verdict.divides and verdict.crossings == 0
    assert (tmp_path / "clatch_latch_sym_1_tt_10.0000GHz/toggle.data").is_file()


def test_broken_latch_gives_no_figure():
    task = toggle.Task("clatch_latch_sym_1", CORNERS["tt"], (CASES / "d_pair_miswired.spice").read_text(), "schematic")
    with pytest.raises(toggle.ToggleError, match="low bound 10 GHz does not divide"):
        toggle.measure([task], SETTINGS, *inputs(), workers=2)


def test_divider_with_no_clock_oscillates_and_fails():
    # With CLK and CLK_N equal, both latches are half open and the loop rings.
    verdict = run(latch_job(ROOT / "cells/clatch_latch_sym_1.spice", SETTINGS.low_ghz,
                            dataclasses.replace(SETTINGS, clock_pp=0.0)))
    assert not verdict.divides
    assert verdict.crossings > 2 * SETTINGS.window_cycles and verdict.swing > SETTINGS.least_swing


def stub(tmp_path, name):
    path = tmp_path / name
    shutil.copy(CASES / name, path)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


@pytest.mark.parametrize("name, message", [
    ("garbage_ngspice.sh", "not a row of numbers"),
    ("silent_ngspice.sh", "cannot read"),
    ("failing_ngspice.sh", "exit code 3"),
])
def test_ngspice_that_prints_garbage_or_fails_is_an_error(tmp_path, name, message):
    job = latch_job(ROOT / "cells/clatch_latch_sym_1.spice", SETTINGS.low_ghz, ngspice=stub(tmp_path, name))
    with pytest.raises(toggle.RunError, match=message):
        run(job)


def test_ngspice_that_stops_on_the_netlist_is_an_error():
    with pytest.raises(toggle.RunError, match="ngspice failed"):
        run(latch_job(CASES / "unknown_device.spice", SETTINGS.low_ghz))


def test_missing_ngspice_is_an_error(tmp_path):
    job = latch_job(ROOT / "cells/clatch_latch_sym_1.spice", SETTINGS.low_ghz, ngspice=str(tmp_path / "ngspice"))
    with pytest.raises(toggle.RunError, match="did not run to its end"):
        run(job)


def test_latch_with_ports_out_of_order_is_refused():
    with pytest.raises(toggle.ToggleError, match="has the ports CLK D_N D"):
        toggle.read_latch(CASES / "ports_swapped.spice", "clatch_latch_sym_1")


def test_job_carries_the_bias_cell():
    job = latch_job(ROOT / "cells/clatch_latch_sym_1.spice", SETTINGS.low_ghz)
    assert job.files[toggle.BIAS_FILE] == (ROOT / "cells/clatch_vref_1.spice").read_text()
    assert f".include {toggle.BIAS_FILE}" in job.files[toggle.DECK].splitlines()
    assert "XBIAS VREF_ADJ VREF VCC 0 clatch_vref_1" in job.files[toggle.DECK].splitlines()


@pytest.mark.parametrize("change, message", [
    (("VREF_ADJ VREF VCC VEE", "VREF VREF_ADJ VCC VEE"), "has the ports VREF VREF_ADJ VCC VEE"),
    (("VREF_ADJ VREF VCC VEE", "VREF VCC VEE"), "has the ports VREF VCC VEE"),
    (("clatch_vref_1 VREF_ADJ", "clatch_vref_2 VREF_ADJ"), "holds no .subckt clatch_vref_1"),
])
def test_bias_cell_with_other_ports_or_name_is_refused(tmp_path, change, message):
    path = tmp_path / "clatch_vref_1.spice"
    path.write_text((ROOT / "cells/clatch_vref_1.spice").read_text().replace(*change, 1))
    with pytest.raises(toggle.ToggleError, match=message):
        toggle.read_bias(path)


def test_missing_bias_cell_is_refused(tmp_path):
    with pytest.raises(toggle.ToggleError, match="cannot read"):
        toggle.read_bias(tmp_path / "clatch_vref_1.spice")


def test_toggle_rate_agrees_with_clock_to_q(tmp_path):
    # route one: the bisection on the schematic at tt
    task = toggle.Task("clatch_latch_sym_1", CORNERS["tt"], (ROOT / "cells/clatch_latch_sym_1.spice").read_text(),
                       "schematic")
    print("bisecting clatch_latch_sym_1 at tt on the schematic")
    row, = toggle.measure([task], SETTINGS, *inputs(), workers=2)
    figure = float(row["toggle_ghz"])

    # route two: 1 / (2 tcq) from one latch's clock-to-Q delay
    shutil.copy(CASES / "clock_to_q.sp", tmp_path / "bench.sp")
    shutil.copy(ROOT / "cells/clatch_latch_sym_1.spice", tmp_path / "latch.spice")
    shutil.copy(ROOT / "cells/clatch_vref_1.spice", tmp_path / "bias.spice")
    result, figures = run_ngspice(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    estimate = figures["estimate_ghz"]
    print(f"  bisection {figure} GHz, clock-to-Q {figures['tcq_ps']:.3f} ps, estimate {estimate:.2f} GHz, "
          f"ratio {figure / estimate:.3f}")

    # The sine clock measured 1.20 times the estimate, so a factor of 2 either way falls outside.
    assert 0.8 < figure / estimate < 1.6


# template section

def template_with(tmp_path, change):
    data = yaml.safe_load((ROOT / "template/cml.yaml").read_text())
    change(data["toggle"])
    path = tmp_path / "cml.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def setting(key, value):
    return lambda section: section.__setitem__(key, value)


@pytest.mark.parametrize("key, value", [
    ("follower_nx", 10), ("window_cycles", 2), ("interval_tolerance", 0.49), ("points_per_cycle", 16),
    ("least_swing", 0.55), ("high_ghz", 10.5), ("steps", 1),
])
def test_toggle_setting_at_its_limit_is_taken(tmp_path, key, value):
    assert template.load(template_with(tmp_path, setting(key, value)))["toggle"][key] == value


@pytest.mark.parametrize("key, value, message", [
    ("follower_nx", 11, "at most 10"),
    ("window_cycles", 1, "at least 2"),
    ("interval_tolerance", 0.5, "under 0.5"),
    ("points_per_cycle", 15, "at least 16"),
    ("least_swing", 0.56, "under 0.56"),
    ("high_ghz", 10, "above toggle.low_ghz"),
    ("steps", 2.5, "not a positive whole number"),
    ("steps", True, "not a positive whole number"),
    ("settle_cycles", 0, "not a positive whole number"),
    ("low_ghz", -1, "not a positive number"),
    ("clock_pp", "0.28", "not a positive number"),
])
def test_bad_toggle_setting_is_refused(tmp_path, key, value, message):
    with pytest.raises(template.TemplateError, match=f"toggle.{key} is .*{message}"):
        template.load(template_with(tmp_path, setting(key, value)))


def test_missing_and_unknown_toggle_keys_are_refused(tmp_path):
    with pytest.raises(template.TemplateError, match="toggle.steps is missing"):
        template.load(template_with(tmp_path, lambda section: section.pop("steps")))
    with pytest.raises(template.TemplateError, match="toggle.stepz is not a template key"):
        template.load(template_with(tmp_path, setting("stepz", 8)))


# tables

def table_rows(sym_tt="92.5000", resolution="0.7500"):
    base = {"netlist": "extracted", "resolution_ghz": resolution, "steps": "8", "clock_pp_v": "0.28"}
    return [
        {"cell": "clatch_latch_sym_1", "corner": "tt", "toggle_ghz": sym_tt, **base},
        {"cell": "clatch_latch_sym_1", "corner": "slow", "toggle_ghz": "64.7500", **base},
    ]


def write_table(path, rows):
    toggle.write_table(path, rows)
    return path


def test_table_says_what_wrote_it(tmp_path):
    path = write_table(tmp_path / "toggle.csv", table_rows())
    assert path.read_text().splitlines()[0].startswith("# generated by clatchgen toggle")
    assert toggle.read_table(path)[("clatch_latch_sym_1", "tt")]["toggle_ghz"] == 92.5


@pytest.mark.parametrize("text, message", [
    ("", "does not say"),
    ("cell,corner\n", "does not say"),
    ("# generated by clatchgen toggle\ncell,corner\n", "the header is not"),
    ("# generated by clatchgen toggle\n" + ",".join(toggle.FIELDS) + "\n", "holds no row"),
    ("# generated by clatchgen toggle\n" + ",".join(toggle.FIELDS) + "\nclatch_latch_sym_1,tt,extracted,92.5\n",
     "not a whole row"),
    ("# generated by clatchgen toggle\n" + ",".join(toggle.FIELDS) +
     "\nclatch_latch_sym_1,tt,extracted,fast,0.75,8,0.28\n", "toggle_ghz is 'fast'"),
    ("# generated by clatchgen toggle\n" + ",".join(toggle.FIELDS) +
     "\nclatch_latch_sym_1,tt,extracted,0,0.75,8,0.28\n", "toggle_ghz is '0'"),
    ("# generated by clatchgen toggle\n" + ",".join(toggle.FIELDS) +
     "\nclatch_latch_sym_1,tt,extracted,9,0.75,8,0.28\nclatch_latch_sym_1,tt,extracted,9,0.75,8,0.28\n",
     "given twice"),
])
def test_garbled_table_is_refused(tmp_path, text, message):
    path = tmp_path / "toggle.csv"
    path.write_text(text)
    with pytest.raises(toggle.ToggleError, match=message):
        toggle.read_table(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(toggle.ToggleError, match="cannot read"):
        toggle.read_table(tmp_path / "toggle.csv")


def test_committed_table_equal_in_figures_passes(tmp_path):
    built = write_table(tmp_path / "built.csv", table_rows())
    committed = tmp_path / "committed.csv"
    committed.write_text(built.read_text().replace("92.5000", "92.50"))
    assert toggle.check_committed(committed, built) == 2


@pytest.mark.parametrize("committed_rows, built_rows, message", [
    (table_rows("92.5000"), table_rows("93.2500"), "clatch_latch_sym_1 tt: toggle_ghz is 92.5 committed and 93.25"),
    (table_rows("93.2500"), table_rows("92.5000"), "clatch_latch_sym_1 tt: toggle_ghz is 93.25 committed and 92.5"),
    (table_rows(resolution="0.7500"), table_rows(resolution="1.5000"), "clatch_latch_sym_1 tt: resolution_ghz"),
    (table_rows(), table_rows()[:1], "clatch_latch_sym_1 slow: committed, but not in the built table"),
    (table_rows()[:1], table_rows(), "clatch_latch_sym_1 slow: built, but not in the committed table"),
])
def test_committed_table_that_differs_names_the_row(tmp_path, committed_rows, built_rows, message):
    committed = write_table(tmp_path / "committed.csv", committed_rows)
    built = write_table(tmp_path / "built.csv", built_rows)
    with pytest.raises(toggle.ToggleError, match=message):
        toggle.check_committed(committed, built)


def fresh_table(change_ghz, resolution="0.7500"):
    rows = table_rows(f"{92.5 + change_ghz:.4f}", resolution)
    return toggle.table_of(rows)


@pytest.mark.parametrize("change, moved", [
    (0.0, False), (1.5, False), (-1.5, False), (1.5001, True), (-1.5001, True), (2.25, True), (-2.25, True),
])
def test_against_moves_past_two_resolutions_either_way(change, moved):
    clean = toggle.table_of(table_rows())
    lines, result = toggle.compare(clean, fresh_table(change))
    print("\n".join(lines))
    assert result == moved
    assert any("moved" in line for line in lines) == moved


@pytest.mark.parametrize("order", ["clean finer", "fresh finer"])
def test_against_refuses_figures_of_other_settings(order):
    fine, coarse = toggle.table_of(table_rows()), fresh_table(0.0, resolution="1.5000")
    clean, fresh = (fine, coarse) if order == "clean finer" else (coarse, fine)
    with pytest.raises(toggle.ToggleError, match="resolution_ghz is .* cannot be compared"):
        toggle.compare(clean, fresh)


# command line

@pytest.fixture
def project(tmp_path):
    # a copy with the latches, the bias cell, the bench and a coarse search of three steps
    for name in ("cells/clatch_latch_sym_1.spice", "cells/clatch_latch_asym_1.spice", "benches/toggle/toggle.sp",
                 "cells/clatch_vref_1.spice", "signoff/clatchgen.limits.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    template_path = template_with(tmp_path, setting("steps", 3))
    (tmp_path / "template").mkdir()
    shutil.move(template_path, tmp_path / "template/cml.yaml")
    return tmp_path


def clatchgen(project, *arguments):
    print("clatchgen toggle", *arguments)
    result = subprocess.run([sys.executable, "-m", "clatchgen.cli", "toggle", *arguments], cwd=project,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True, timeout=600)
    print(result.stdout[-1500:], result.stderr[-1500:])
    return result


def edit_figure(path, change):
    rows = list(toggle.read_table(path).values())
    for row in rows:
        row["toggle_ghz"] = f"{row['toggle_ghz'] + change:.4f}"
    toggle.write_table(path, rows)


def test_command_measures_and_compares(project):
    # measure the clean figure, then again against it
    result = clatchgen(project, "--schematic", "--corner", "tt", "clatch_latch_sym_1")
    assert result.returncode == 0
    table = project / "build/toggle/toggle.csv"
    row = toggle.read_table(table)[("clatch_latch_sym_1", "tt")]
    assert row["resolution_ghz"] == 24.0 and row["steps"] == 3 and row["netlist"] == "schematic"
    assert "took" in result.stdout and "resolution 24.0000 GHz" in result.stdout
    result = clatchgen(project, "--schematic", "--against", "build/toggle/toggle.csv", "clatch_latch_sym_1")
    assert result.returncode == 0 and toggle.NOT_MOVED in result.stdout

    # a clean figure three resolutions off, above and below
    for change in (72.0, -72.0):
        moved = project / "moved.csv"
        shutil.copy(table, moved)
        edit_figure(moved, change)
        result = clatchgen(project, "--schematic", "--against", "moved.csv", "clatch_latch_sym_1")
        assert result.returncode == 1 and toggle.MOVED in result.stderr

    # the committed copy, equal and then one figure off
    committed = project / "committed.csv"
    shutil.copy(table, committed)
    assert clatchgen(project, "--committed", "committed.csv").returncode == 0
    edit_figure(committed, 24.0)
    result = clatchgen(project, "--committed", "committed.csv")
    assert result.returncode == 1 and "clatch_latch_sym_1 tt: toggle_ghz" in result.stderr


def test_command_without_extraction_fails(project):
    result = clatchgen(project, "clatch_latch_sym_1")
    assert result.returncode == 1
    assert "build/extracted/clatch_latch_sym_1.spice is missing; run signoff extract" in result.stderr
    assert not (project / "build/toggle/toggle.csv").exists()


def test_command_without_the_bias_cell_fails(project):
    result = clatchgen(project, "--schematic", "--bias", "cells/absent.spice", "clatch_latch_sym_1")
    assert result.returncode == 1 and "cells/absent.spice: cannot read" in result.stderr
    assert not (project / "build/toggle").exists()


def test_command_refuses_a_cell_that_is_no_latch(project):
    result = clatchgen(project, "--schematic", "clatch_buf_1")
    assert result.returncode == 1 and "not a latch of the library" in result.stderr


def test_command_against_a_table_without_the_cell_fails(project):
    write_table(project / "clean.csv", table_rows())
    result = clatchgen(project, "--schematic", "--against", "clean.csv", "clatch_latch_asym_1")
    assert result.returncode == 1 and "holds no row of clatch_latch_asym_1" in result.stderr

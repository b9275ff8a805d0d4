# Headroom bench on stand-in cells

import re
import tomllib

import pytest

from clatchgen import library, netlist
from spice import ROOT, headroom_deck, run_ngspice, stub_port_mismatches

BENCH = ROOT / "benches/headroom.sp"
STUBS = ROOT / "tests/cases/headroom/stub_cells.spice"

# The latches stand in the bench ahead of their listing in library.CELLS.
LATCHES = ("clatch_latch_sym_1", "clatch_latch_asym_1")
COVERED = tuple(library.CELLS) + tuple(name for name in LATCHES if name not in library.CELLS)
WRITE = "VWRITE WRITE CLKLOW pwl(0 0 5n 0.6 8n 0.6 10n 0)"


def run(tmp_path, nodes, cells=STUBS, write=WRITE, changes=()):
    # the stand-ins, the bias cell among them, hold every node with ideal sources
    headroom_deck(tmp_path, [cells], nodes)
    deck = tmp_path / "bench.sp"
    text = deck.read_text()
    for old, new in ((WRITE, write), *changes):
        assert old in text
        text = text.replace(old, new)
    deck.write_text(text)
    print("running the headroom bench with", nodes, "and", write)
    return run_ngspice(tmp_path, timeout=120)


# Buffers: pair emitter, tail collector and tail emitter, and the pair's
# multiplier. Latches: data and holding pair emitters, tail collector and
# emitter, the pairs' multiplier, supply current and holding levels. Every
# HBT conducts but the off side of each pair and the clock pair's off side.
LOW = {"e1": 2.1, "t1": 1.2, "s1": 0.3, "q1": 1, "e2": 2.1, "t2": 1.2, "s2": 0.3, "q2": 1,
       "d3": 2.1, "h3": 2.1, "t3": 1.2, "s3": 0.3, "q3": 1, "i3": "1m", "o3": 0, "w3": 0.28, "u3": 0,
       "d4": 2.1, "h4": 2.1, "t4": 1.2, "s4": 0.3, "q4": 1, "i4": "2m", "o4": 0, "w4": 0.28, "u4": 0,
       "oh5": 0.06, "ol5": 0.06, "vref_draw": 0}


def squeezed(worse, multiplier):
    # The on-side pair VCE of cell WORSE falls to 2.72 - 2.5 = 0.22 V with
    # 0.5 V of VBE, where the multiplier times 2.5e-10 A flows; its tail rises to
    # 2.0 - 0.3 = 1.7 V, the highest. Off sides keep 0.5 V.
    nodes = dict(LOW)
    emitters = ["e"] if worse in "12" else ["d", "h"]
    nodes.update({f"{emitter}{worse}": 2.5 for emitter in emitters})
    nodes.update({f"t{worse}": 2.0, f"q{worse}": multiplier})
    return nodes


def idle_floor(worse):
    # A latch holding against the opposite D has a reading device whose base
    # and collector are both low, 0.22 V of VBE and VCE once squeezed: idle.
    # Every other off side keeps 0.5 V.
    return 0.5 if worse in "12" else 0.22


@pytest.mark.parametrize("worse", ["1", "2", "3", "4"])
def test_highest_and_lowest_vce_in_any_cell(tmp_path, worse):
    result, figures = run(tmp_path, squeezed(worse, 1e7))
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["vce_max"] == pytest.approx(1.7, abs=1e-6)
    assert figures["vce_min"] == pytest.approx(0.22, abs=1e-6)
    assert figures["idle_vce_min"] == pytest.approx(idle_floor(worse), abs=1e-6)


@pytest.mark.parametrize("worse", ["1", "3"])
@pytest.mark.parametrize("multiplier, conducting", [(2.2e5, True), (1.8e5, False)])
def test_floor_takes_only_hbts_past_5_percent_of_the_tail(tmp_path, worse, multiplier, conducting):
    # 2.2e5 and 1.8e5 times 2.5e-10 A lie just over and just under 0.05 mA
    result, figures = run(tmp_path, squeezed(worse, multiplier))
    assert result.returncode == 0, result.stdout[-2000:]
    if conducting:
        assert figures["vce_min"] == pytest.approx(0.22, abs=1e-6)
        assert figures["idle_vce_min"] == pytest.approx(idle_floor(worse), abs=1e-6)
    else:
        assert figures["vce_min"] == pytest.approx(0.62, abs=1e-6)
        assert figures["idle_vce_min"] == pytest.approx(0.22, abs=1e-6)


def test_swing_follows_inputs(tmp_path):
    result, figures = run(tmp_path, LOW)
    assert figures["swing_min"] == pytest.approx(0.28, abs=1e-6)
    assert figures["swing_max"] == pytest.approx(0.28, abs=1e-6)


@pytest.mark.parametrize("latch", ["3", "4"])
@pytest.mark.parametrize("offset, width, least, most", [(0.02, 0.28, 0.26, 0.30), (0, 0.24, 0.24, 0.28),
                                                        (0, 0.32, 0.28, 0.32)])
def test_latch_swing_spans_the_states(tmp_path, latch, offset, width, least, most):
    # Holding, the levels are VCC - offset and VCC - offset - width, against
    # VCC and VCC - 0.28 V when transparent. Each high level meets each low one.
    nodes = LOW | {f"o{latch}": offset, f"w{latch}": width}
    result, figures = run(tmp_path, nodes)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["swing_min"] == pytest.approx(least, abs=1e-6)
    assert figures["swing_max"] == pytest.approx(most, abs=1e-6)


@pytest.mark.parametrize("latch, narrowed, other", [("3", "swing_opposite_sym", "swing_opposite_asym"),
                                                     ("4", "swing_opposite_asym", "swing_opposite_sym")])
def test_latch_holding_against_the_opposite_d_is_judged(tmp_path, latch, narrowed, other):
    # Held against the opposite D, each level moves 10 mV in: 0.27 V against
    # a level of the other states and 0.26 V between the two such states. No
    # other state narrows, so only these states give the least swing, and
    # only the narrowed latch's own figure shows it.
    result, figures = run(tmp_path, LOW | {f"u{latch}": 0.02})
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["swing_min"] == pytest.approx(0.26, abs=1e-6)
    assert figures["swing_max"] == pytest.approx(0.28, abs=1e-6)
    assert figures[narrowed] == pytest.approx(0.26, abs=1e-6)
    assert figures[other] == pytest.approx(0.28, abs=1e-6)


def test_holding_latch_left_unwritten_shows_no_swing(tmp_path):
    # A write of 0.1 V never lifts CLK over CLK_N, so the holding
    # stand-ins start with equal outputs and stay on the metastable point.
    result, figures = run(tmp_path, LOW, write="VWRITE WRITE CLKLOW pwl(0 0 5n 0.1 8n 0.1 10n 0)")
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["swing_min"] == pytest.approx(0, abs=1e-6)


def test_write_left_on_gives_no_figure(tmp_path):
    result, figures = run(tmp_path, LOW, write="VWRITE WRITE CLKLOW pwl(0 0 5n 0.6 8n 0.6 10n 0.3)")
    assert "no figures" in result.stdout
    assert "vce_max" not in figures and "swing_min" not in figures


@pytest.mark.parametrize("change", [
    ("VTURNH TURNH 0 pwl(0 0 5n {vdd} 12n {vdd} 14n {vdd - 0.28})", "VTURNH TURNH 0 pwl(0 0 5n {vdd})"),
    ("VWCLK WCLK 0 pwl(0 0 5n {vdd} 8n {vdd} 10n {vdd - 0.28})", "VWCLK WCLK 0 pwl(0 0 5n {vdd})"),
])
def test_opposite_d_left_unturned_gives_no_figure(tmp_path, change):
    # a D that never turns over, or a level shift that never stops writing,
    # leaves the latches of the opposite-D states out of that state
    result, figures = run(tmp_path, LOW, changes=[change])
    assert "no figures" in result.stdout
    assert "vce_max" not in figures and "swing_min" not in figures


@pytest.mark.parametrize("symmetric, asymmetric, least, most", [("1m", "2m", 1.0, 1.0), ("0.9m", "2m", 0.9, 1.0),
                                                                ("1m", "2.2m", 1.0, 1.1), ("1.1m", "1.8m", 0.9, 1.1)])
def test_tail_is_taken_per_unit(tmp_path, symmetric, asymmetric, least, most):
    # the asymmetric latch draws two units
    result, figures = run(tmp_path, LOW | {"i3": symmetric, "i4": asymmetric})
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["tail_min_ma"] == pytest.approx(least, abs=1e-6)
    assert figures["tail_max_ma"] == pytest.approx(most, abs=1e-6)


def test_vref_current_is_taken_per_unit(tmp_path):
    # every cell draws vref_draw a unit, so 10 uA more a unit reads 10 uA/mA more
    figures = {}
    for draw in ("0", "10u"):
        work = tmp_path / draw
        work.mkdir()
        result, figures[draw] = run(work, LOW | {"vref_draw": draw})
        assert result.returncode == 0, result.stdout[-2000:]
    print("vref_ua_per_ma", figures["0"]["vref_ua_per_ma"], "and", figures["10u"]["vref_ua_per_ma"])
    assert figures["10u"]["vref_ua_per_ma"] - figures["0"]["vref_ua_per_ma"] == pytest.approx(10, abs=1e-4)


def test_missing_cell_gives_no_figure(tmp_path):
    partial = tmp_path / "one_cell.spice"
    text = STUBS.read_text()
    partial.write_text(text[:text.index(".subckt clatch_buf_2")])
    result, figures = run(tmp_path, LOW, cells=partial)
    assert "vce_max" not in figures


def test_unreadable_hbt_gives_no_figure(tmp_path):
    renamed = tmp_path / "renamed.spice"
    text = STUBS.read_text()
    latch = text.index(".subckt clatch_latch_asym_1")
    renamed.write_text(text[:latch] + text[latch:].replace("XQH2 ", "XQX2 ", 1))
    result, figures = run(tmp_path, LOW, cells=renamed)
    assert "no figures" in result.stdout
    assert "vce_max" not in figures


def test_stand_ins_have_the_ports_of_the_cells():
    assert not stub_port_mismatches(STUBS, COVERED)


def coverage_gaps(bench, names, swings=True):
    """What the bench misses of the named cells: a placement, an HBT's VCE
    between its own collector and emitter nets, the HBT in the list that the
    figures walk, or, with SWINGS, the swing of a collector-level (L0) output."""
    lines = [" ".join(line.split()) for line in bench.lower().splitlines()]
    instances = [line.split() for line in lines if line.startswith("x")]
    listed = []
    for line in lines:
        if line.startswith("set hbts = ("):
            listed += [word for word in line[line.index("(") + 1:line.rindex(")")].split() if word != "$hbts"]
    walked = set(zip(listed[::2], listed[1::2]))
    swing_lines = " ".join(line for line in lines if line.startswith("let swing["))

    gaps = []
    for name in names:
        subckt = library.read_schematic(library.source(str(ROOT / "cells" / f"{name}.spice")))
        outputs = [port for port in subckt.ports if port not in library.SUPPLIES
                   and any(device.kind == "npn13G2" and terminal == "c"
                           for device, terminal in netlist.devices_on(subckt, port))]
        placed = [words for words in instances if words[-1] == name.lower()]
        if not placed:
            gaps.append(f"{name} is not placed")
        for words in placed:
            instance, top_nets = words[0], dict(zip((port.lower() for port in subckt.ports), words[1:-1]))

            def node(net):
                return top_nets.get(net.lower(), f"{instance}.{net.lower()}")

            for device in subckt.devices:
                if device.kind != "npn13G2":
                    continue
                # ngspice reads no v(0), so an emitter on ground is left out
                emitter = node(device.nets["e"])
                expected = (f"let vce_{instance}_{device.name.lower()} = v({node(device.nets['c'])})"
                            + ("" if emitter == "0" else f" - v({emitter})"))
                if expected not in lines:
                    gaps.append(f"{name} {device.name}: no '{expected}'")
                if (instance, device.name.lower()) not in walked:
                    gaps.append(f"{name} {device.name}: {instance} {device.name.lower()} is not in the hbts list")
            for output in outputs if swings else ():
                if f"v({node(output)})" not in swing_lines:
                    gaps.append(f"{name} {output}: {instance} has no swing line")
    return gaps


def test_bench_covers_every_hbt_and_output():
    # every cell stands in the bench, each HBT's VCE is taken between its
    # own collector and emitter nets, and every L0 output swings
    print("cells:", ", ".join(COVERED))
    gaps = coverage_gaps(BENCH.read_text(), COVERED)
    assert not gaps, "\n".join(gaps)


@pytest.mark.parametrize("change, gap", [
    (lambda text: text.replace("let vce_x4c_xqh2 = v(q4c) - v(x4c.hold)\n", ""), "XQH2: no"),
    (lambda text: text.replace("v(q4c) - v(x4c.hold)", "v(x4c.hold) - v(q4c)"), "XQH2: no"),
    (lambda text: text.replace(" x4d xqt )", " )"), "x4d xqt is not in the hbts list"),
    (lambda text: re.sub(r"(?m)^let swing\[\d+\] = .*v\(q3d_n\).*\n", "", text), "Q_N: x3d has no swing line"),
    (lambda text: re.sub(r"(?m)^X\w+ .* clatch_latch_asym_1\n", "", text), "clatch_latch_asym_1 is not placed"),
])
def test_coverage_finds_each_gap(change, gap):
    text = BENCH.read_text()
    changed = change(text)
    assert changed != text
    gaps = coverage_gaps(changed, COVERED)
    print(gaps)
    assert any(gap in line for line in gaps)


def test_library_list_is_the_signoff_list():
    # the coverage test above walks library.CELLS, so it must name every signed-off cell but the fills, which hold
    # no HBT
    configuration = tomllib.loads((ROOT / "signoff/clatchgen.toml").read_text())
    assert sorted(configuration["library"]["cells"]) == sorted(library.CELLS + tuple(library.FILLS))


@pytest.mark.parametrize("high, low", [(0.05, 0.07), (0.07, 0.05)])
def test_level_shift_offset_takes_both_states(tmp_path, high, low):
    # the offset with A_N high and with it low, each in turn the smaller
    result, figures = run(tmp_path, LOW | {"oh5": high, "ol5": low})
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["lshift_offset_min"] == pytest.approx(0.05, abs=1e-6)
    assert figures["lshift_offset_max"] == pytest.approx(0.07, abs=1e-6)
    assert figures["lshift_y_drop"] == pytest.approx(0.9, abs=1e-6)
    assert figures["lshift_yn_drop"] == pytest.approx(0.9 + high, abs=1e-6)


def test_probe_matches_the_loads_and_the_fixture_holds_the_bias_cell():
    # the bench's probe takes the buffer's load size, and the logic checks'
    # fixture feeds VREF from the library's own bias cell
    subckt = netlist.parse(ROOT / "cells/clatch_buf_1.spice")
    load = next(device for device in subckt.devices if device.name == "XRL1")
    size = f"w={load.params['w'] * 1e6:g}u l={load.params['l'] * 1e6:g}u"
    probe = [line for line in BENCH.read_text().splitlines() if line.startswith("XRPROBE")]
    print(size, probe)
    assert len(probe) == 1 and probe[0].endswith(f"rppd {size}")
    bias = netlist.parse(ROOT / "cells/clatch_vref_1.spice")
    fixture = tomllib.loads((ROOT / "signoff/clatchgen.toml").read_text())["library"]["fixture"]
    instances = [line.split() for line in fixture.strip().splitlines() if not line.startswith("*")]
    print(bias.ports, instances)
    assert len(instances) == 1 and instances[0][-1] == bias.name
    assert dict(zip(bias.ports, instances[0][1:-1]))["VREF"] == "VREF"

# Roles bench of the template prototypes

import re
import shutil

import pytest

from spice import ROOT, run_ngspice

DECK = ROOT / "benches/template/roles.sp"
BIAS = ROOT / "cells/clatch_vref_1.spice"
# The real bias cell found no operating point against the stand-in
# prototypes' ideal sources, so they run on an ideal bias of their own.
STUB_BIAS = ROOT / "tests/cases/roles/clatch_vref_1.spice"
PROTOTYPES = ["buffer", "latch", "follower", "vref", "outpair"]
ROLES_WITH_IDLE = ["buffer", "latch", "outpair"]
STUBS = ROOT / "tests/cases/roles"
HBT_COUNT = 53

# stand-in VCEs and multipliers, where 4e6 is about 1 mA and 1 is idle
STUB_VALUES = {"buffer_tail": 0.9, "buffer_diode": 0.9, "buffer_q1": 0.62, "buffer_q2": 0.9,
               "buffer_m1": 4e6, "buffer_m2": 1, "latch_tail": 0.9, "latch_clock": 0.9, "latch_gain": 0,
               "follower_sink": 0.9, "vref_reference": 0.9, "outpair_q1": 0.9}


def build_tree(tmp_path, source=ROOT / "benches/template", change=None, bias=BIAS):
    # copy the bias cell and the prototypes where the deck's $ROOT will point
    root = tmp_path / "root"
    (root / "benches/template").mkdir(parents=True)
    (root / "cells").mkdir()
    shutil.copy(bias, root / "cells" / BIAS.name)
    for name in PROTOTYPES:
        shutil.copy(source / f"{name}.sp", root / "benches/template")
    if change:
        change(root / "benches/template")
    return root


def run_deck(tmp_path, root, header=(), parameters=None):
    # write the bench at tt, 27 C and 3.0 V with the library buffer from cells/
    lines = ["* roles bench at tt", ".param vdd=3.0"]
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    lines += [".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ"]
    lines += [f".include {path}" for path in [*header, ROOT / "cells/clatch_buf_1.spice"]]
    lines += DECK.read_text().replace("$ROOT", str(root)).splitlines()[1:]
    (tmp_path / "bench.sp").write_text("\n".join(lines) + "\n")
    print("running benches/template/roles.sp from", root)
    return run_ngspice(tmp_path, timeout=120)


def run_stubs(tmp_path, **changes):
    root = build_tree(tmp_path, source=STUBS, bias=STUB_BIAS)
    result, figures = run_deck(tmp_path, root, header=[STUBS / "stub_device.spice"],
                               parameters=STUB_VALUES | changes)
    assert result.returncode == 0, result.stdout[-2000:]
    return figures


def single_devices(tmp_path):
    # 0.28 V's current through one load-size rppd, fed into one diode-connected npn13G2
    width, length = re.search(r"^XRL1 .* w=(\S+) l=(\S+)", (ROOT / "cells/clatch_buf_1.spice").read_text(),
                              re.MULTILINE).groups()
    work = tmp_path / "devices"
    work.mkdir()
    (work / "bench.sp").write_text(f"""* single devices at tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
VCC VCC 0 3.0
VSET SET 0 0.28
XR SET SENSE 0 rppd w={width} l={length}
VSENSE SENSE 0 0
FD VCC B VSENSE 1
XQ B B 0 0 npn13G2 Nx=1
.control
op
let current = i(vsense)
let vbe = v(b)
echo "current = $&current"
echo "vbe = $&vbe"
.endc
.end
""")
    print("running one rppd and one npn13G2 at tt")
    result, figures = run_ngspice(work, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:]
    return figures


def test_latch_tail_by_hand(tmp_path):
    # The latch tail sits under the clock pair, whose base is one follower
    # VBE below VCC, and over the degeneration resistor, where the bias cell
    # holds about 0.28 V. Both VBE are taken at the unit current.
    devices = single_devices(tmp_path)
    hand = 3.0 - 2 * devices["vbe"] - 0.28
    result, figures = run_deck(tmp_path, build_tree(tmp_path))
    assert result.returncode == 0, result.stdout[-2000:]
    print(f"unit current {devices['current'] * 1e3:.4f} mA, VBE {devices['vbe']:.4f} V, "
          f"hand {hand:.4f} V, bench {figures['vce_xl1_xqt']:.4f} V")
    for latch in ("xl1", "xl2", "xl3", "xl4"):
        assert figures[f"vce_{latch}_xqt"] == pytest.approx(hand, abs=0.03)


def test_prototypes_take_the_load_size():
    # each prototype's one .param holds the size of clatch_buf_1's loads
    load = re.search(r"^XRL1 .* w=(\S+) l=(\S+)", (ROOT / "cells/clatch_buf_1.spice").read_text(), re.MULTILINE)
    for name in PROTOTYPES:
        sizes = re.findall(r"^\.param load_w=(\S+) load_l=(\S+)", (ROOT / f"benches/template/{name}.sp").read_text(),
                           re.MULTILINE)
        print(name, sizes, "against", load.groups())
        assert sizes == [load.groups()]


def test_every_hbt_and_role_is_printed(tmp_path):
    result, figures = run_deck(tmp_path, build_tree(tmp_path))
    assert result.returncode == 0, result.stdout[-2000:]
    assert len([name for name in figures if name.startswith("vce_x")]) == HBT_COUNT
    for role in PROTOTYPES:
        print(role, figures[f"{role}_vce_min"], figures[f"{role}_vce_max"], figures.get(f"{role}_idle_vce_min"))
        assert figures[f"{role}_vce_min"] <= figures[f"{role}_vce_max"]
        assert (f"{role}_idle_vce_min" in figures) == (role in ROLES_WITH_IDLE)
    assert figures["latch_swing_min"] == pytest.approx(0.28, abs=0.01)


@pytest.mark.parametrize("tail, diode", [(1.3, 1.2), (1.2, 1.3)])
def test_role_picks_highest_and_lowest_in_either_order(tmp_path, tail, diode):
    figures = run_stubs(tmp_path, buffer_tail=tail, buffer_diode=diode, buffer_q1=1.25, buffer_q2=1.1)
    assert figures["buffer_vce_max"] == pytest.approx(1.3, abs=1e-6)
    assert figures["buffer_vce_min"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("q1, q2", [(0.3, 0.4), (0.4, 0.3)])
def test_idle_floor_picks_lowest_in_either_order(tmp_path, q1, q2):
    figures = run_stubs(tmp_path, buffer_q1=q1, buffer_q2=q2, buffer_m1=1)
    assert figures["buffer_idle_vce_min"] == pytest.approx(0.3, abs=1e-6)
    assert figures["buffer_vce_min"] == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("multiplier, conducting", [(2.2e5, True), (1.8e5, False)])
def test_floor_takes_only_hbts_past_5_percent_of_the_tail(tmp_path, multiplier, conducting):
    # 2.2e5 and 1.8e5 times 2.5e-10 A lie just over and just under 0.05 mA
    figures = run_stubs(tmp_path, buffer_q1=0.2, buffer_m1=multiplier)
    if conducting:
        assert figures["buffer_vce_min"] == pytest.approx(0.2, abs=1e-6)
        assert figures["buffer_idle_vce_min"] == pytest.approx(0.9, abs=1e-6)
    else:
        assert figures["buffer_vce_min"] == pytest.approx(0.9, abs=1e-6)
        assert figures["buffer_idle_vce_min"] == pytest.approx(0.2, abs=1e-6)


def test_roles_are_judged_apart(tmp_path):
    figures = run_stubs(tmp_path, latch_clock=0.3, follower_sink=1.5, vref_reference=1.7, outpair_q1=0.35)
    assert figures["latch_vce_min"] == pytest.approx(0.3, abs=1e-6)
    assert figures["follower_vce_max"] == pytest.approx(1.5, abs=1e-6)
    assert figures["vref_vce_max"] == pytest.approx(1.7, abs=1e-6)
    assert figures["outpair_vce_min"] == pytest.approx(0.35, abs=1e-6)
    assert figures["buffer_vce_min"] == pytest.approx(0.62, abs=1e-6)
    assert figures["buffer_vce_max"] == pytest.approx(0.9, abs=1e-6)
    assert "follower_idle_vce_min" not in figures and "vref_idle_vce_min" not in figures


@pytest.mark.parametrize("gain", [0.5, -0.5])
def test_latch_swing_picks_the_narrower_state(tmp_path, gain):
    # L0 and L1 both swing 0.28 V, so the swing of the transparent latches is
    # 0.28 * (1 + 0.28 * gain) and that of the holding ones 0.28 * (1 - 0.28 * gain)
    figures = run_stubs(tmp_path, latch_gain=gain)
    assert figures["latch_swing_min"] == pytest.approx(0.28 * (1 - 0.28 * 0.5), abs=1e-6)


def cut_sweep(folder):
    # the stand-in latch stops converging once CLK falls 0.1 V under CLK_N,
    # which the holding latches reach before the write is released
    text = (folder / "latch.sp").read_text()
    cut = "BCUT CUT VEE V = v(clk) > v(clk_n) - 0.1 ? 1 : 1/0\nRCUT CUT VEE 1k\n.ends template_latch"
    (folder / "latch.sp").write_text(text.replace(".ends template_latch", cut))


def test_sweep_cut_short_prints_no_figure(tmp_path):
    root = build_tree(tmp_path, source=STUBS, change=cut_sweep, bias=STUB_BIAS)
    result, figures = run_deck(tmp_path, root, header=[STUBS / "stub_device.spice"], parameters=STUB_VALUES)
    print(result.stdout[-600:])
    assert figures == {}
    assert "roles: no figures" in result.stdout


def drop_device(folder):
    text = (folder / "latch.sp").read_text()
    (folder / "latch.sp").write_text(re.sub(r"(?m)^XQH2 .*\n", "", text))


def truncate(folder):
    text = (folder / "latch.sp").read_text()
    (folder / "latch.sp").write_text(text[:len(text) // 2])


def garble(folder):
    text = (folder / "follower.sp").read_text()
    (folder / "follower.sp").write_text(re.sub(r"(?m)^XQS .*$", "XQS C VREF", text))


def remove(folder):
    (folder / "outpair.sp").unlink()


@pytest.mark.parametrize("change", [drop_device, truncate, garble, remove])
def test_broken_prototype_prints_no_figure(tmp_path, change):
    result, figures = run_deck(tmp_path, build_tree(tmp_path, change=change))
    print(result.stdout[-600:])
    assert figures == {}
    assert result.returncode != 0 or "roles: no figures" in result.stdout

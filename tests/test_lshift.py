# Level shift clatch_lshift_1 against a hand calculation

import math

import pytest
import yaml

from clatchgen import netlist
from spice import ROOT, run_ngspice
from test_hand import SWING, rppd_ohm

CELL = ROOT / "cells/clatch_lshift_1.spice"
BIAS = ROOT / "cells/clatch_vref_1.spice"
VCC = 3.0
OFFSET = 0.060           # V, Y over Y_N at tt, the design's 60 ohm at 1 mA

# Y and Y_N of the hand calculation agree with ngspice within 5 mV. They
# differ by the follower current, which the bias cell and the sinks' base
# currents set near the hand's; at tt they came out within 3.5 mV (Y_N high
# and low). 5 mV is under a tenth of the offset, so an offset of half or
# twice its size, or a VBE at half or twice the current (18 mV), fails, and a
# missing VBE (0.88 V) fails by far.
TOLERANCE = 0.005
VT = 0.02585             # V, kT/q at 27 C
VBE_GUESS = 0.88         # V, a follower near one unit at tt, only to place the bleed's node


def sizes(name):
    device = next(device for device in netlist.parse(CELL).devices if device.name == name)
    return device.params["w"] * 1e6, device.params["l"] * 1e6


def ohm(*names):
    return sum(rppd_ohm(*sizes(name)) for name in names)


def sink_current():
    # The bias sets 0.28 V over a load-size rppd at a unit tail's VBE. XRE1
    # is longer than a load, so the sink runs at less current, its VBE is
    # VT ln of the ratio lower, and that much more stands over XRE1.
    buffer = next(device for device in netlist.parse(ROOT / "cells/clatch_buf_1.spice").devices
                  if device.name == "XRL1")
    load = rppd_ohm(buffer.params["w"] * 1e6, buffer.params["l"] * 1e6)
    return (SWING + VT * math.log(ohm("XRE1") / load)) / ohm("XRE1")


def follower_current(level):
    # The sink's current and the bleed's both pass the three XRS, and the
    # bleed takes the collector node's voltage over its two rppd.
    chain, bleed = ohm("XRS1A", "XRS1B", "XRS1C"), ohm("XRB1A", "XRB1B")
    return (sink_current() + level / bleed) / (1 + chain / bleed)


def guessed_levels():
    high = VCC - VBE_GUESS
    return {"y_high": high, "y_low": high - SWING, "y_n_high": high - OFFSET, "y_n_low": high - SWING - OFFSET}


@pytest.fixture(scope="module")
def levels(tmp_path_factory):
    work = tmp_path_factory.mktemp("lshift")
    (work / "bench.sp").write_text(f"""* level shift at tt, A high in XH and low in XL
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include {CELL}
.include {BIAS}
VCC VCC 0 {VCC}
XBIAS VREF_ADJ VREF VCC 0 clatch_vref_1
VHIGH HIGH 0 {VCC}
VLOW LOW 0 {VCC - SWING}
XH HIGH LOW Y_HIGH Y_N_LOW VREF VCC 0 clatch_lshift_1
XL LOW HIGH Y_LOW Y_N_HIGH VREF VCC 0 clatch_lshift_1
.control
op
foreach node y_high y_low y_n_high y_n_low
  let level = v($node)
  echo "$node = $&level"
end
.endc
.end
""")
    print("running ngspice on the level shift at tt")
    result, figures = run_ngspice(work)
    assert result.returncode == 0, result.stderr[-2000:]
    assert {"y_high", "y_low", "y_n_high", "y_n_low"} <= set(figures), result.stdout[-2000:]
    return figures


@pytest.fixture(scope="module")
def vbe(tmp_path_factory):
    # one npn13G2 Nx 1 for each output level, its collector at VCC and its
    # base at the input level, so that it has the follower's VCE and
    # self-heating, and the hand calculation's current drawn from its emitter
    work = tmp_path_factory.mktemp("vbe")
    lines = ["* VBE of one npn13G2 at the follower's current and VCE, tt", ".lib cornerHBT.lib hbt_typ",
             f"VCC VCC 0 {VCC}", f"VLOW LOW 0 {VCC - SWING}"]
    for name, level in guessed_levels().items():
        base = "LOW" if name.endswith("low") else "VCC"
        lines += [f"XQ{name} VCC {base} E{name} 0 npn13G2 Nx=1", f"I{name} E{name} 0 {follower_current(level)}"]
    lines += [".control", "op"]
    for name in guessed_levels():
        base = "low" if name.endswith("low") else "vcc"
        lines += [f"let vbe = v({base}) - v(e{name})", f'echo "vbe_{name} = $&vbe"']
    (work / "bench.sp").write_text("\n".join(lines + [".endc", ".end", ""]))
    currents = ", ".join(f"{follower_current(level) * 1e3:.4f}" for level in guessed_levels().values())
    print(f"running ngspice on one npn13G2 at {currents} mA")
    result, figures = run_ngspice(work)
    assert result.returncode == 0, result.stderr[-2000:]
    assert {f"vbe_{name}" for name in guessed_levels()} <= set(figures), result.stdout[-2000:]
    return figures


def test_levels_match_hand_calculation(levels, vbe):
    hand = {}
    for name, level in guessed_levels().items():
        input_drop = SWING if name.endswith("low") else 0.0
        offset = follower_current(level) * ohm("XROFS") if name.startswith("y_n") else 0.0
        hand[name] = VCC - input_drop - vbe[f"vbe_{name}"] - offset
        print(f"{name}: follower {follower_current(level) * 1e3:.4f} mA, VBE {vbe[f'vbe_{name}']:.4f} V, "
              f"offset {offset * 1e3:.2f} mV, hand {hand[name]:.4f} V, ngspice {levels[name]:.4f} V")
    for name, value in hand.items():
        assert abs(levels[name] - value) < TOLERANCE


def test_offset_lowers_y_n(levels):
    # Y_N drives CLK_N, the holding side, and sits under Y at both levels by
    # the design's 60 mV; half and twice that bound it, whatever XROFS's size
    # in the netlist, so a reversed, missing or doubled offset fails.
    for level in ("high", "low"):
        shift = levels[f"y_{level}"] - levels[f"y_n_{level}"]
        print(f"{level}: Y - Y_N = {shift * 1e3:.2f} mV")
        assert OFFSET / 2 < shift < 2 * OFFSET


def test_offset_resistor_is_drawn_longer_on_grid():
    # A planted fault draws XROFS 1.5% longer, which must stay on the 5 nm grid
    length_nm = sizes("XROFS")[1] * 1000
    for drawn in (length_nm, length_nm * 1.015):
        assert math.isclose(drawn / 5, round(drawn / 5), abs_tol=1e-6)


def test_stated_capacitance_is_the_measured_one(tmp_path_factory):
    # benches/char/capacitance_lshift.sp run in a copy, so that its relative includes resolve
    work = tmp_path_factory.mktemp("capacitance")
    (work / "benches/char").mkdir(parents=True)
    (work / "cells").mkdir()
    (work / "cells/clatch_lshift_1.spice").write_text(CELL.read_text())
    (work / "cells/clatch_vref_1.spice").write_text(BIAS.read_text())
    (work / "benches/char/capacitance_lshift.sp").write_text((ROOT / "benches/char/capacitance_lshift.sp").read_text())
    print("running ngspice on benches/char/capacitance_lshift.sp")
    result, figures = run_ngspice(work / "benches/char", "capacitance_lshift.sp")
    assert result.returncode == 0, result.stderr[-2000:]
    pins = yaml.safe_load((ROOT / "cells/clatch_lshift_1.pins.yaml").read_text())
    for pin, figure in (("A", "lshift_a"), ("A_N", "lshift_a_n")):
        charge, small_signal = figures[f"{figure}_charge_pf"], figures[f"{figure}_ac_pf"]
        print(f"{pin}: charge {charge:.5f} pF, small-signal {small_signal:.5f} pF")
        assert abs(charge - small_signal) / small_signal < 0.1
        assert pins[pin]["capacitance"] == pytest.approx(charge, rel=0.02)
    assert pins["VREF"]["capacitance"] == pytest.approx(figures["lshift_vref_pf"], rel=0.02)


# over the sweep of cornerHBT and cornerRES, -40 C to 150 C and 2.85 V to 3.15 V
CORNERS = [(hbt, res) for hbt in ("typ", "bcs", "wcs") for res in ("typ", "bcs", "wcs")]
POINTS = [(temp, vdd) for temp in (-40, 27, 125, 150) for vdd in (2.85, 3.0, 3.15)]
# each HBT's collector and emitter in the instance XH (A high) or XL (A low)
HBTS = {"XQF1": ("vcc", "y_{x}"), "XQF2": ("vcc", "{x}.ofs"), "XQS1": ("{x}.c1", "{x}.e1"),
        "XQS2": ("{x}.c2", "{x}.e2")}


def deck_head(title, hbt, res):
    """Title, corner, cells, supply and the low input level of a sweep deck."""
    return [f"* {title} at hbt {hbt}, res {res}", f".lib cornerHBT.lib hbt_{hbt}", f".lib cornerRES.lib res_{res}",
            f".include {CELL}", f".include {BIAS}", "VCC VCC 0 3.0", f"VDROP VCC LOW {SWING}", ".option rshunt=1e12"]


def sweep_deck(hbt, res):
    lines = deck_head("level shift", hbt, res)
    lines += ["XBIAS VREF_ADJ VREF VCC 0 clatch_vref_1",
              "XH VCC LOW Y_XH Y_N_XH VREF VCC 0 clatch_lshift_1", "XL LOW VCC Y_XL Y_N_XL VREF VCC 0 clatch_lshift_1",
              ".control"]
    for index, (temp, vdd) in enumerate(POINTS):
        lines += [f"option temp={temp}", f"alter VCC dc={vdd}", "op"]
        for x in ("xh", "xl"):
            for name, (collector, emitter) in HBTS.items():
                lines += [f"let vce = v({collector.format(x=x)}) - v({emitter.format(x=x)})",
                          f'echo "vce_{name}_{x}_{index} = $&vce"']
            # Y less Y_N at the same level: XH's Y and XL's Y_N are high
            other = "xl" if x == "xh" else "xh"
            lines += [f"let offset = v(y_{x}) - v(y_n_{other})", f'echo "offset_{x}_{index} = $&offset"']
            for output in ("y", "y_n"):
                lines += [f"let level = v({output}_{x})", f'echo "{output}_{x}_{index} = $&level"']
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ".end", ""])


def test_headroom_and_offset_over_the_sweep(tmp_path):
    figures = {}
    for hbt, res in CORNERS:
        (tmp_path / "bench.sp").write_text(sweep_deck(hbt, res))
        result, found = run_ngspice(tmp_path)
        assert result.returncode == 0 and len(found) == 14 * len(POINTS), result.stdout[-2000:]
        for name, value in found.items():
            *figure, index = name.split("_")
            temp, vdd = POINTS[int(index)]
            figures.setdefault("_".join(figure), []).append((value, f"hbt {hbt}, res {res}, {temp} C, {vdd} V"))

    for point in ("hbt typ, res typ, 27 C, 3.0 V", "hbt wcs, res wcs, 125 C, 2.85 V"):
        print(f"{point}:", ", ".join(f"{name} {value:.4f}" for name, values in sorted(figures.items())
                                     for value, where in values if where == point))

    # Every HBT conducts, so each is held to the floor and the stretch limit
    for name in HBTS:
        values = sorted(figures[f"vce_{name}_xh"] + figures[f"vce_{name}_xl"])
        print(f"{name}: VCE {values[0][0]:.4f} V ({values[0][1]}) to {values[-1][0]:.4f} V ({values[-1][1]})")
        assert 0.45 <= values[0][0] and values[-1][0] <= 1.4

    # The offset is the follower current times an rppd, about 0.28 V times a
    # ratio of rppd, so it stays near 60 mV; the bound is the rows
    # lshift_offset_low and lshift_offset_high of signoff/headroom.toml
    values = sorted(figures["offset_xh"] + figures["offset_xl"])
    print(f"offset {values[0][0] * 1e3:.1f} mV ({values[0][1]}) to {values[-1][0] * 1e3:.1f} mV ({values[-1][1]})")
    assert 0.05 <= values[0][0] and values[-1][0] <= 0.07


# The bleed's current rises with the supply and the temperature, so the
# hottest and coldest points at the high supply bound it.
BLEED_POINTS = [(-40, 3.15), (150, 3.15)]


def bleed_deck(hbt, res):
    lines = deck_head("level shift's bleed", hbt, res)
    for trim, adjust in (("open", None), ("up", 0.0), ("down", 1.7)):
        if adjust is not None:
            lines.append(f"VADJ_{trim} ADJ_{trim} 0 {adjust}")
        lines.append(f"XBIAS_{trim} ADJ_{trim} VREF_{trim} VCC 0 clatch_vref_1")
        lines.append(f"XH_{trim} VCC LOW YH_{trim} YNH_{trim} VREF_{trim} VCC 0 clatch_lshift_1")
        lines.append(f"XL_{trim} LOW VCC YL_{trim} YNL_{trim} VREF_{trim} VCC 0 clatch_lshift_1")
    lines.append(".control")
    for index, (temp, vdd) in enumerate(BLEED_POINTS):
        lines += [f"option temp={temp}", f"alter VCC dc={vdd}", "op"]
        for trim in ("open", "up", "down"):
            for x in ("xh", "xl"):
                for side in ("1", "2"):
                    # the follower's emitter current less the sink's collector current
                    lines += [f"let bleed = -@q.{x}_{trim}.xqf{side}.qnpn13g2[ie] - @q.{x}_{trim}.xqs{side}.qnpn13g2[ic]",
                              f'echo "bleed_{trim}_{x}{side}_{index} = $&bleed"']
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ".end", ""])


def test_bleed_current_stays_within_its_width(tmp_path):
    # Each bleed's lower rppd carries its whole current, at most the
    # template's current per um of rppd over its derating, untrimmed and at
    # both ends of the trim range.
    budget = yaml.safe_load((ROOT / "template/cml.yaml").read_text())["electromigration"]
    width, _ = sizes("XRB1B")
    assert sizes("XRB2B") == sizes("XRB1B")
    limit = width * budget["rppd_ma_per_um"] / budget["derating"] / 1000
    found = []
    for hbt, res in CORNERS:
        (tmp_path / "bench.sp").write_text(bleed_deck(hbt, res))
        result, figures = run_ngspice(tmp_path)
        assert result.returncode == 0 and len(figures) == 12 * len(BLEED_POINTS), result.stdout[-2000:]
        for name, value in figures.items():
            _, trim, instance, index = name.split("_")
            temp, vdd = BLEED_POINTS[int(index)]
            found.append((value, f"{trim}, {instance}, hbt {hbt}, res {res}, {temp} C, {vdd} V"))
    found.sort()
    print(f"bleed {found[0][0] * 1e3:.4f} mA ({found[0][1]}) to {found[-1][0] * 1e3:.4f} mA ({found[-1][1]}), "
          f"limit {limit * 1e3:.4f} mA")
    assert found[0][0] > 0 and found[-1][0] <= limit

# Device cells against the kit

import os
import re
import shutil
import subprocess

import gdstk
import pytest

from clatchgen import devices
from clatchgen.rules import RuleTable
from spice import PDK_ROOT, ROOT


@pytest.fixture(scope="module")
def table(table_data):
    return RuleTable(table_data)


def test_npn13g2_equals_kit_pcell(table, tmp_path):
    # draw every Nx and compare each layer and label with the kit's PCell
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for nx in range(1, 11):
        library.add(devices.npn13g2(table, nx))
    ours = tmp_path / "npn13G2.gds"
    library.write_gds(str(ours))
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    report = tmp_path / "xor.txt"
    environment = dict(os.environ, KLAYOUT_PATH=str(PDK_ROOT / "ihp-sg13g2/libs.tech/klayout"))
    print("running the kit's npn13G2 PCell for Nx 1 to 10")
    subprocess.run([klayout, "-zz", "-r", str(ROOT / "tests/npn_xor.py"), "-rd", f"ours={ours}",
                    "-rd", f"out={report}"], check=True, env=environment, timeout=300)
    lines = report.read_text().splitlines()
    assert [line.split()[0] for line in lines] == [f"Nx={nx}" for nx in range(1, 11)]
    assert all(line.endswith("PASS") for line in lines), "\n".join(lines)


@pytest.mark.parametrize("nx", [0, 11, 2.0])
def test_npn13g2_refuses_nx(table, nx):
    with pytest.raises(devices.DeviceError, match="Nx"):
        devices.npn13g2(table, nx)


def test_resistor_under_minimum_width(table):
    narrow = devices.nm(table.value("Rppd_a")) - devices.nm(table.grid)
    with pytest.raises(devices.DeviceError, match="Rppd.a"):
        devices.resistor(table, "rppd", narrow, 2000, "narrow")
    devices.resistor(table, "rppd", narrow + devices.nm(table.grid), 2000, "wide_enough")


def test_resistor_head_too_narrow_for_current(table):
    with pytest.raises(devices.DeviceError, match="needs 4") as caught:
        devices.resistor(table, "rppd", 1000, 2000, "starved", needed=4)
    devices.resistor(table, "rppd", 1000, 2000, "fed", needed=3)

    # the width that the message asks for holds the contacts, one grid less does not
    print(caught.value)
    least = devices.nm(float(re.search(r"make w at least ([0-9.]+)u", str(caught.value)).group(1)))
    devices.resistor(table, "rppd", least, 2000, "widened", needed=4)
    with pytest.raises(devices.DeviceError, match="needs 4"):
        devices.resistor(table, "rppd", least - devices.nm(table.grid), 2000, "short", needed=4)


def test_unknown_resistor_kind(table):
    with pytest.raises(devices.DeviceError, match="rhigh"):
        devices.resistor(table, "rhigh", 1000, 2000, "other")

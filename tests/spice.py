# ngspice runs for the tests

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from clatchgen import netlist

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FIGURE = re.compile(r"^(\w+) = (.*)$", re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class UnparsedFigure(AssertionError):
    pass


def run_ngspice(work, deck_name="bench.sp", timeout=300):
    """Run one deck in WORK with the kit's .spiceinit, one thread, and return
    the finished process and every 'name = number' line it printed."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", Path(work) / ".spiceinit")
    result = subprocess.run([ngspice, "-b", deck_name], cwd=work, capture_output=True, text=True, timeout=timeout,
                            env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1"))
    return result, figures_of(result.stdout)


def figures_of(text):
    """Every 'name = number' line; any such line whose value does not read as a number fails."""
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise UnparsedFigure(f"ngspice printed '{name} = {value}', whose value is not a number")
        figures[name] = number
    return figures


def headroom_deck(work, cells, parameters=None):
    """Write benches/headroom.sp at tt around the given cell files."""
    lines = [".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ"]
    bench_deck(work, ROOT / "benches/headroom.sp", cells, parameters, "* headroom bench at tt", lines)


def bench_deck(work, bench, cells, parameters=None, title="* bench at tt", header=()):
    """Write a bench around the given cell files, as signoff would: the
    bench's own title line is replaced, and so is its own definition of any
    cell that the given files define."""
    given = {name.lower() for path in cells for name in SUBCKT.findall(Path(path).read_text())}
    lines = [title, ".param vdd=3.0"]
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    lines += list(header)
    lines += [f".include {path}" for path in cells]

    # signoff gives the bench $ROOT; here the path goes in directly
    for line in Path(bench).read_text().replace("$ROOT", str(ROOT)).splitlines()[1:]:
        include = INCLUDE.match(line)
        if include and Path(include[1]).is_file():
            if given & {name.lower() for name in SUBCKT.findall(Path(include[1]).read_text())}:
                continue
        lines.append(line)
    (Path(work) / "bench.sp").write_text("\n".join(lines) + "\n")


def stub_port_mismatches(stubs, names):
    """The cells among NAMES whose stand-in in the file STUBS lacks their
    schematic's ports in order."""
    found = {words[1]: words[2:] for words in (line.split() for line in Path(stubs).read_text().splitlines())
             if words and words[0] == ".subckt"}
    mismatches = []
    for name in names:
        ports = netlist.parse(ROOT / "cells" / f"{name}.spice").ports
        print(name, ports, found.get(name))
        if found.get(name) != ports:
            mismatches.append(name)
    return mismatches


def stopping_copy(stubs, folder):
    """A copy of the stand-in file STUBS in FOLDER whose clatch_buf_2 stops
    the transient at 20 ns: from there its supply takes the root of a
    negative number, and ngspice gives up with every value still readable."""
    stopping = Path(folder) / "stopping.spice"
    text = Path(stubs).read_text()
    assert ".ends clatch_buf_2" in text
    stopping.write_text(text.replace(".ends clatch_buf_2", "BSTOP VCC VEE I = 1m * sqrt((20n - time) / 20n)\n"
                                     ".ends clatch_buf_2"))
    return stopping


def renamed_copy(stubs, folder, old, new):
    """A copy of the stand-in file STUBS in FOLDER with the first OLD, which it must hold, written as NEW."""
    renamed = Path(folder) / "renamed.spice"
    text = Path(stubs).read_text()
    assert old in text
    renamed.write_text(text.replace(old, new, 1))
    return renamed

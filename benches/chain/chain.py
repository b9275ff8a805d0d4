# Buffer chain bench

import os
import shutil
import sys
from pathlib import Path

from clatchgen import delay
from clatchgen.ngspice import NgspiceError, run_batch

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches/chain/chain.sp"
BIAS = ROOT / "cells/clatch_vref_1.spice"
SCHEMATIC = ROOT / "cells/clatch_buf_1.spice"
WAVEFORM = "chain.data"
PAIRS = [(f"v(y{stage})", f"v(y{stage}_n)") for stage in range(6)]
EDGES = [delay.Edge("rising", 195e-12, 590e-12, True), delay.Edge("falling", 595e-12, 1000e-12, False)]
INNER = [2, 3, 4]


class BenchError(RuntimeError):
    pass


def required(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; signoff sets it (signoff sim signoff/clatchgen.toml chain --corner tt)")
    return value


def simulate(folder, header, cells):
    """Run the chain on one netlist of the buffer and return its delays."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / WAVEFORM).unlink(missing_ok=True)

    # put the models, the buffer and the bias cell in front of the chain
    body = DECK.read_text().splitlines()
    lines = [f"* buffer chain on {cells}", f".include {header}", f".include {cells}", f".include {BIAS}", *body[1:]]
    (folder / "chain.sp").write_text("\n".join(lines) + "\n")

    # run ngspice on one thread and refuse a run that reports an error
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print(f"chain: ngspice on {cells} in {folder}", flush=True)
    try:
        run_batch("ngspice", "chain.sp", folder, environment, 600)
    except NgspiceError as error:
        raise BenchError(f"{cells}: {error}") from None

    # time the inner stages on both edges
    wave = delay.read_wrdata(folder / WAVEFORM, [name for pair in PAIRS for name in pair])
    return delay.chain_delay(wave, PAIRS, EDGES, INNER)


def main():
    try:
        header, extracted, folder = (required(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        schematic = simulate(Path(folder) / "schematic", header, SCHEMATIC)
        layout = simulate(Path(folder) / "extracted", header, extracted)
    except (BenchError, delay.DelayError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    # report both routes; the crossing route carries the spec row
    for route, name in (("crossing", ""), ("midpoint", "_midpoint")):
        before, after = getattr(schematic, route), getattr(layout, route)
        print(f"chain_schematic{name}_ps = {before * 1e12:.4f}")
        print(f"chain_extracted{name}_ps = {after * 1e12:.4f}")
        print(f"chain_ratio{name} = {after / before:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

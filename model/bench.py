import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

from measure import conversion
from measure.wave import MeasureError, column, load

from . import params as parameters
from . import settling, simulate

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = KIT / "libs.tech/ngspice/osdi"

BLOCKS = {
    "loop": ("bench/blocks_model/loop.spice", parameters.LOOP),
    "units": ("bench/blocks_model/units.spice", parameters.UNITS),
    "thresholds": ("bench/blocks_model/thresholds.spice", parameters.THRESHOLDS),
    "windows": ("bench/blocks_model/windows.spice", parameters.WINDOWS),
    "settling": ("bench/blocks_model/settling.spice", settling.FIGURES),
}
THRESHOLD_CM = ".param vcm=0.6"

# The settling deck once more with the op-amp's phase inputs held where bank X amplifies, as the
# loop deck holds them, to compare the static op-amp with the switched one in the same network.
HELD = {
    "Xtx tx 0 phase level={vdd} t1=53.30n t2=103.79n period=100n": "Vtx tx 0 {vdd}",
    "Xty ty 0 phase level={vdd} t1=3.22n t2=53.76n period=100n": "Vty ty 0 0",
    "Xext ext 0 phase level={vdd} t1=3.60n t2=27.75n period=50n": "Vext ext 0 0",
    "Xcm1 cm1_b 0 phase level={vbst} t1=3.04n t2=26.97n period=50n": "Vcm1 cm1_b 0 0",
    "Xcm2 cm2_b 0 phase level={vbst} t1=28.13n t2=51.92n period=50n": "Vcm2 cm2_b 0 {vbst}",
}
SWEEP = ROOT / "bench/model_sweep.spice"
SKIPPED = 1            # conversions left out at the start, where the preset state meets the corner
LEVELS = 7             # conversions compared, one in each code


# SIMULATION
def run_deck(body, folder, header, netlist, replace=None):
    """Run one deck with the corner's header and the cells' netlist, and return its log. Each line
    of the deck named in replace is swapped for its new text, and must be there."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {OSDI}/{name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    init.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    # The kit's stdcell file supplies the cells that the stage and harness use beyond the listed
    # ones. ngspice keeps the first of two definitions, and both are the kit's.
    lines = pathlib.Path(body).read_text().splitlines()
    for old, new in (replace or {}).items():
        if old not in lines:
            raise MeasureError(f"{pathlib.Path(body).name} has no line '{old}'")
        lines = [new if line == old else line for line in lines]
    deck = [lines[0], f".include {header}", f".include {netlist}", f".include {STDCELLS}"] + lines[1:]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{pathlib.Path(body).name}: ngspice exited with {result.returncode}")
    for line in text.splitlines():
        if line.startswith("Error") or "failed!" in line or "simulation(s) aborted" in line:
            raise MeasureError(f"{pathlib.Path(body).name}: {line.strip()}")
    return text


def settling_rates(folder, header, netlist, replace=None, banks=settling.BANKS, phases=settling.PHASES):
    deck, names = BLOCKS["settling"]
    windows = parameters.figures(run_deck(ROOT / deck, folder, header, netlist, replace), names)
    data = load(pathlib.Path(folder) / "settling.txt")
    rates = {}
    for phase in phases:
        rates.update(settling.crossover(data, windows, phase, banks))
    return rates


def block_parameters(folder, header, netlist):
    """Parameters and the figures of every block deck. The loop deck runs first, because the
    comparators' thresholds are taken at its output common mode."""
    found = {}
    for name, (deck, names) in BLOCKS.items():
        if name == "settling":
            found[name] = settling_rates(pathlib.Path(folder) / name, header, netlist)
            continue
        replace = None
        if name == "thresholds":
            replace = {THRESHOLD_CM: f".param vcm={found['loop']['out_cm_hold']:.6f}"}
        found[name] = parameters.figures(run_deck(ROOT / deck, pathlib.Path(folder) / name, header, netlist, replace),
                                         names)
    params = parameters.extract(found["loop"], found["units"], found["thresholds"], found["windows"],
                                found["settling"])
    return params, found


# TRANSISTOR SWEEP
def sweep(data):
    clock = column(data, "clk")
    ready = column(data, "ready")
    time = column(data, "time")
    half = 0.5 * (clock.max() + clock.min())
    conv = conversion.extract(data)
    if len(conv["time"]) < SKIPPED + LEVELS:
        raise MeasureError(f"only {len(conv['time'])} conversions in the sweep")
    # The READY pin read low for the first 2.1 ns of a tt run from the preset state, although the
    # sequencer's own output was high, so it is checked from 40 ns before the first conversion on.
    if ready[time > conv["time"][0] - 40e-9].min() < half:
        raise MeasureError("READY is low during the sweep, so the stage did not run awake")
    return conv


# COMPARISON
def compare(transistor, model):
    """Model against transistors over the sweep, after the first SKIPPED conversions. One common
    offset is removed, because the model has no charge injection of its own."""
    used = slice(SKIPPED, None)
    if not np.array_equal(transistor["bank"], model["bank"]):
        raise MeasureError("the model converted in another bank order")
    difference = transistor["residue"][used] - model["residue"][used]
    offset = difference.mean()
    held = transistor["held"][used] - model["residue"][used]
    return {
        "residue_rms_mv": 1e3 * np.sqrt(np.mean((difference - offset) ** 2)),
        "residue_max_mv": 1e3 * np.abs(difference - offset).max(),
        "common_offset_mv": 1e3 * offset,
        "held_rms_mv": 1e3 * np.sqrt(np.mean((held - held.mean()) ** 2)),
        "code_mismatches": int(np.count_nonzero(transistor["code"][used] != model["code"][used])),
        "conversions": len(difference),
    }


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model bench: {missing} is not set; run it as a signoff command bench", file=sys.stderr)
        return 1
    try:
        params, found = block_parameters(folder / "blocks", header, netlist)
        parameters.write(folder / f"params_{corner}.txt", params, f"block simulations at {corner}")
        held = settling_rates(folder / "blocks/held", header, netlist, HELD, banks=("x",), phases=("amp",))
        run_deck(SWEEP, folder / "sweep", header, netlist)
        transistor = sweep(load(folder / "sweep/sweep.txt"))
        model = simulate.run(folder / "model", params, transistor["vin"],
                             first_bank="x" if transistor["bank"][0] else "y")
        figures = compare(transistor, model)
        figures.update(found["settling"])
        figures["ugf_amp_held_mhz"] = held["ugf_amp_mhz"]
        for phase in ("hold", "amp"):
            figures[f"loop_crossover_{phase}_mhz"] = found["loop"][f"ugf_{phase}_mhz"]
        figures["cpu_minutes"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    except MeasureError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

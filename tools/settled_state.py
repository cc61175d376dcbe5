#!/usr/bin/env python3
"""Write bench/settled_state.spice, the settled-state preset of the mismatch bench and the model sweep.

The preset is taken from a wake-up of the stage netlists at tt: the stage starts in power-down (its
operating point with EN low), EN rises at 10 ns, and the line sits at the level that the mismatch
bench puts on it at t=0. The state is read at the last CLK rise of the run at which bank X ends its
amplify with READY high, which is the state the two benches start from. Every node that ngspice
builds from the included netlists gets an .ic line, except ground and the nodes that an
independent voltage source of the deck holds, so nothing here names a node by hand: after any change
to a netlist (the synthesized sequencer, a drawn block) the preset is written again with
`make settled-state`. The same run compares each node with its value two periods earlier and records
the largest change in each instance of the stage in the file's header, as a measure of how settled
the state is (the booster's regulation decides cycle by cycle, so its nodes do not repeat).

The netlists are those of the sign-off configuration's [library], and for a drawn block the
extraction that its [[cell]] entry names, as the benches simulate it; --cell kb_opamp=PATH takes
another netlist instead. With --check the netlists are hashed (comments left out) and compared with those that the
preset records, and nothing is simulated; tests/test_settled_state.py does the same.
"""
import argparse
import hashlib
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from runblock import OSDI, STDCELLS, corners, header  # noqa: E402

OUT = ROOT / "bench/settled_state.spice"
WORK = ROOT / "build/settled_state"
CONFIG = ROOT / "signoff/kombank.toml"
STAGE = ROOT / "stage/kombank.spice"
SEQUENCER = ROOT / "build/seq/kb_wakeup_syn.spice"
HARNESS = ROOT / "bench/harness.spice"
LINE_FROM = ROOT / "bench/mismatch.spice"
GENERATOR = "tools/settled_state.py (make settled-state)"

PERIOD = 50e-9          # s, CLK period of bench/harness.spice; its rises fall on multiples of it
ENABLE_AT = 10e-9       # s, EN rises here, as in the stage bench
RUN_TO = 1500e-9        # s, end of the wake-up; the state is read at the last rise that fits
COMPARED = 2            # periods back to the same bank's phase, for the settling figure
RAIL_TOLERANCE = 1e-3   # V, a node this close to VDD is written as {vdd} (vdd equals vddd at every corner)
PER_LINE = 4            # .ic entries on one line
QUIET = 1e-5            # V, instances whose nodes all repeat within this are not listed
SWITCHED = 0.1          # share of VDD from which a node's change counts as a change of logic state


def netlists(config=CONFIG, replaced=None):
    """The leaf cells' netlists as the sign-off configuration names them, then the sequencer. replaced
    maps a cell to another netlist of it, for example an extraction that the benches simulate."""
    settings = tomllib.loads(config.read_text())
    library = settings["library"]
    # A drawn block that the configuration simulates from its own extraction takes that netlist.
    drawn = {cell["name"]: ROOT / cell["extracted"] for cell in settings.get("cell", []) if "extracted" in cell}
    replaced = {**drawn, **(replaced or {})}
    unknown = set(replaced) - set(library["cells"])
    if unknown:
        raise SystemExit(f"not a cell of {config.name}: {', '.join(sorted(unknown))}")
    paths = [pathlib.Path(replaced[cell]).resolve() if cell in replaced else ROOT / library["schematic"].format(cell=cell)
             for cell in library["cells"]]
    return paths + [SEQUENCER]


def digest(paths):
    """A short hash of each file's lines other than comments, since xschem writes the schematic's
    absolute path into a comment."""
    found = {}
    for path in paths:
        lines = [l for l in path.read_text().splitlines() if l.strip() and not l.lstrip().startswith("*")]
        name = str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
        found[name] = hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]
    return found


def line_level(deck=LINE_FROM):
    """The two line pins at t=0 in a deck's PWL sources Vinp and Vinn."""
    found = {}
    for line in deck.read_text().splitlines():
        match = re.match(r"^(Vinp|Vinn)\s+\S+\s+\S+\s+pwl\(\s*0\s+([0-9.eE+-]+)", line, re.IGNORECASE)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    if set(found) != {"vinp", "vinn"}:
        raise SystemExit(f"{deck}: no PWL line sources Vinp and Vinn starting at t=0")
    return found["vinp"], found["vinn"]


def held_nodes(texts):
    """Nodes that an independent voltage source holds against ground, in the given deck texts."""
    held = set()
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if len(words) >= 3 and words[0][0] in "vV" and not line.startswith("."):
                plus, minus = words[1].lower(), words[2].lower()
                if minus in ("0", "gnd"):
                    held.add(plus)
                elif plus in ("0", "gnd"):
                    held.add(minus)
    return held


def write_deck(folder, paths, vinp, vinn, run_to):
    start = run_to - (COMPARED + 2) * PERIOD
    deck = [
        "kombank settled state: tt wake-up from power-down, the line at the mismatch bench's first level",
        header(corners()["tt"], None),
        *[f".include {p}" for p in paths],
        f".include {STAGE}",
        f".include {HARNESS}",
        f"Ven en 0 pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + 0.1e-9:g} {{vddd}})",
        f"Vinp vinp_s 0 {vinp}",
        f"Vinn vinn_s 0 {vinn}",
        "* KLU with rshunt and gear as in the stage bench; interp keeps only the CLK rises of the last periods.",
        ".option method=gear klu rshunt=1e12 interp",
        f".tran {PERIOD:g} {run_to:g} {start:g} 0.5n",
        ".control",
        "set num_threads=1",
        "run",
        "set filetype=ascii",
        "write wake.raw",
        ".endc",
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {OSDI}/{f}" for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "wake.sp").write_text("\n".join(deck) + "\n")
    return "\n".join(deck)


def read_ascii_raw(path):
    """Node voltages of an ngspice ASCII raw file: the time points and one array per voltage."""
    lines = pathlib.Path(path).read_text().splitlines()
    count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
    first = lines.index("Variables:") + 1
    variables = [lines[first + k].split() for k in range(count)]
    values = []
    for line in lines[lines.index("Values:") + 1:]:
        words = line.split()
        if words:
            values.append(float(words[-1]))
    data = np.array(values).reshape(points, count)
    time = data[:, 0]
    nodes = {}
    for k, (_, name, kind) in enumerate(variables):
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and match:
            nodes[match.group(1).lower()] = data[:, k]
    return time, nodes


def capture(time, nodes, vdd):
    """Index of the last CLK rise at which bank X ends its amplify with READY high (BANK and READY
    pins high just before the edge), and of the same phase COMPARED periods earlier, READY high there too."""
    half = 0.5 * vdd
    rises = [k for k, t in enumerate(time) if abs(t / PERIOD - round(t / PERIOD)) < 1e-6]
    fits = [k for k in rises if nodes["bank"][k] > half and nodes["ready"][k] > half]
    for k in reversed(fits):
        earlier = [j for j in fits if abs(time[k] - time[j] - COMPARED * PERIOD) < 1e-12]
        if earlier:
            return k, earlier[0]
    raise SystemExit("no CLK rise in the run with bank X ending its amplify and READY high, "
                     f"and the same phase {COMPARED} periods earlier")


def value_text(value, vdd):
    if abs(value - vdd) < RAIL_TOLERANCE:
        return "{vdd}"
    return f"{value:.6f}".rstrip("0").rstrip(".") if abs(value) >= 1e-6 else "0"


def write_preset(out, nodes, now, before, time_now, paths, vinp, vinn, vdd):
    names = sorted(nodes)
    change = {name: nodes[name][now] - nodes[name][before] for name in names}
    switching = [n for n in names if abs(change[n]) >= SWITCHED * vdd]
    worst = {}
    for name in names:
        if name in switching:
            continue
        parts = name.split(".")
        block = ".".join(parts[:2]) if len(parts) > 2 else "top level"
        if block not in worst or abs(change[name]) > abs(change[worst[block]]):
            worst[block] = name
    hashes = digest(paths + [STAGE, HARNESS])
    lines = [
        f"* SETTLED STATE, written by {GENERATOR}. Do not edit: run the generator again after any change to",
        "* the netlists below, the stage netlist or the harness.",
        f"* A tt wake-up from power-down (EN rises at {ENABLE_AT * 1e9:g} ns) with the line at "
        f"{vinp:g} and {vinn:g} V, read at the CLK rise at {time_now * 1e9:g} ns,",
        "* where bank X ends its amplify with READY high. Every node of the run gets its value, except ground",
        "* and the nodes that a voltage source holds; a node at VDD is written as {vdd}.",
        f"* Against the same phase {COMPARED} periods earlier {len(switching)} nodes have switched state (moved by "
        f"{SWITCHED:.0%} of VDD or more).",
        "* The largest change of the other nodes in each instance of the stage and at the top level:",
    ]
    ranked = sorted(worst.items(), key=lambda item: -abs(change[item[1]]))
    lines += [f"*   {block} {1e3 * change[name]:+.3f} mV at {name}" for block, name in ranked
              if abs(change[name]) >= QUIET]
    lines += [
        f"*   every other instance within {1e3 * QUIET:g} mV",
        "* Netlists (sha256, first 16 digits):",
    ]
    lines += [f"*   {path} {h}" for path, h in hashes.items()]
    entries = [f"v({name})={value_text(nodes[name][now], vdd)}" for name in names]
    for k in range(0, len(entries), PER_LINE):
        lines.append(".ic " + " ".join(entries[k:k + PER_LINE]))
    out.write_text("\n".join(lines) + "\n")
    return ranked[:3], change, switching


def recorded_hashes(out=OUT):
    found = {}
    for line in out.read_text().splitlines():
        match = re.match(r"^\*   (\S+) ([0-9a-f]{16})$", line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def check(out=OUT, replaced=None):
    if not out.is_file():
        print(f"{out.relative_to(ROOT)} is missing; run make settled-state")
        return 1
    now = digest(netlists(replaced=replaced) + [STAGE, HARNESS])
    old = recorded_hashes(out)
    stale = sorted(p for p in set(now) | set(old) if now.get(p) != old.get(p))
    for path in stale:
        print(f"{path}: {'changed' if path in now and path in old else 'not in both'} since the preset was written")
    print(f"{out.relative_to(ROOT)} is {'stale' if stale else 'up to date'}")
    return 1 if stale else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="only compare the netlists with those recorded")
    parser.add_argument("--run-to", type=float, default=RUN_TO, help="end of the wake-up in seconds")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--cell", action="append", default=[], metavar="CELL=NETLIST",
                        help="simulate this netlist of a cell in place of its schematic (an extraction the benches use)")
    parser.add_argument("--reuse", action="store_true",
                        help="write the preset from the last wake-up run if its deck is the same, without simulating")
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    replaced = dict(item.split("=", 1) for item in args.cell)
    if args.check:
        return check(out, replaced)

    paths = netlists(replaced=replaced)
    missing = [p for p in paths if not p.is_file()]
    if missing:
        raise SystemExit(f"missing netlists (make build first): {', '.join(map(str, missing))}")
    vinp, vinn = line_level()
    vdd = corners()["tt"]["vdd"]
    previous = (WORK / "wake.sp").read_text() if (WORK / "wake.sp").is_file() else None
    deck = write_deck(WORK, paths, vinp, vinn, args.run_to)
    if args.reuse and deck + "\n" == previous and (WORK / "wake.raw").is_file():
        print(f"reusing {(WORK / 'wake.raw').relative_to(ROOT)} of the same deck")
    else:
        (WORK / "wake.raw").unlink(missing_ok=True)
        with open(WORK / "wake.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "wake.sp"], cwd=WORK, stdout=log, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, ROOT=str(ROOT)))
        if result.returncode != 0 or not (WORK / "wake.raw").is_file():
            raise SystemExit(f"the wake-up run failed, see {WORK / 'wake.log'}")
    time, nodes = read_ascii_raw(WORK / "wake.raw")
    held = held_nodes([deck, HARNESS.read_text(), STAGE.read_text()]) | {"0", "gnd"}
    kept = {name: v for name, v in nodes.items() if name not in held and "#" not in name}
    now, before = capture(time, nodes, vdd)
    worst, change, switching = write_preset(out, kept, now, before, time[now], paths, vinp, vinn, vdd)
    print(f"{out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}: {len(kept)} nodes at {time[now] * 1e9:g} ns; "
          f"against {COMPARED} periods earlier {len(switching)} switched; largest other change by instance: "
          + ", ".join(f"{b} {1e3 * change[n]:+.3f} mV" for b, n in worst))
    return 0


if __name__ == "__main__":
    sys.exit(main())

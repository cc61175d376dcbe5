#!/usr/bin/env python3
"""Simulation netlist of a drawn cell: Magic's extraction with the fingers of each drawn transistor
joined into one instance, and separate schematic instances kept separate."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kb_opamp_layout import STDCELLS, number, subcircuits  # noqa: E402

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
FLOATING_OHMS = 1e15


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def plain(words):
    return [word for word in words if "=" not in word]


def key(model, d, g, s, b, length):
    # Fingers alternate drain and source, so the two channel ends form a set.
    return (model, frozenset((d, s)), g, b, round(length * 1e9))


# SCHEMATIC
def schematic_mos(netlist, top):
    """MOS instances of the schematic by terminal key, with subcircuits opened as x1 -> x1_n."""
    cells = {**subcircuits(STDCELLS), **subcircuits(netlist)}
    ports, lines = cells[top]
    found = defaultdict(list)

    def walk(lines, rename, prefix):
        for words in lines:
            name = prefix + words[0]
            if name[0] in "xX" and words[-1] in cells:
                inner_ports, inner = cells[words[-1]]
                outer = dict(zip(inner_ports, (rename(n) for n in words[1:-1])))
                walk(inner, lambda n, outer=outer, name=name: outer.get(n, f"{name}_{n}").lower(), f"{name}_")
                continue
            nets, model = plain(words[1:]), plain(words)[-1]
            if model not in MOS:
                continue
            values = params(words)
            d, g, s, b = (rename(n) for n in nets[:4])
            mult = int(number(values.get("m", "1")))
            found[key(model, d, g, s, b, number(values["l"]))].append(
                {"name": name, "d": d, "s": s, "w": number(values["w"]), "m": mult})

    walk(lines, lambda n: n.lower(), "")
    return [port.lower() for port in ports], found


def schematic_mims(netlist, top):
    found = defaultdict(lambda: [0, 0.0])
    for words in subcircuits(netlist)[top][1]:
        if plain(words)[-1] == "cap_cmim":
            values = params(words)
            mult = int(number(values.get("m", "1")))
            entry = found[tuple(n.lower() for n in plain(words[1:])[:2])]
            entry[0] += mult
            entry[1] += mult * number(values["w"]) * number(values["l"])
    return found


# EXTRACTION
def extracted(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    header, devices, others = None, defaultdict(list), []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            header = words
        elif words[0].lower() == ".ends":
            break
        elif header is None:
            continue
        elif words[0][0] in "xX" and plain(words)[-1] in MOS:
            nets, values = [n.lower() for n in plain(words[1:])[:4]], params(words)
            model = plain(words)[-1]
            d, g, s, b = nets
            devices[key(model, d, g, s, b, number(values["l"]))].append(values)
        else:
            others.append(words)
    if header is None:
        raise SystemExit(f"{path}: no .subckt")
    return header[1], [p.lower() for p in header[2:]], devices, others


def merged(model, members, gate, bulk, fingers_total, values):
    """One line per schematic instance, each with an equal share of the drawn fingers."""
    count = len(members)
    if fingers_total % count:
        raise SystemExit(f"{members[0]['name']}: {fingers_total} fingers do not divide over {count} instances")
    width = sum(number(v["w"]) for v in values)
    expected = sum(m["w"] * m["m"] for m in members)
    if abs(width - expected) > 0.01 * expected:
        raise SystemExit(f"{members[0]['name']}: drawn width {width * 1e6:.3f} um, schematic {expected * 1e6:.3f} um")
    share = {field: sum(number(v.get(field, "0")) for v in values) / count for field in ("ad", "as", "pd", "ps")}
    lines = []
    for member in members:
        lines.append(f"X{member['name'].lstrip('xX')} {member['d']} {gate} {member['s']} {bulk} {model} "
                     f"w={width / count:.6g} l={number(values[0]['l']):.6g} ng={fingers_total // count} "
                     f"ad={share['ad']:.6g} as={share['as']:.6g} pd={share['pd']:.6g} ps={share['ps']:.6g} "
                     f"pre_layout=0")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extraction")
    parser.add_argument("schematic")
    parser.add_argument("out")
    args = parser.parse_args()

    name, layout_ports, devices, others = extracted(args.extraction)
    ports, wanted = schematic_mos(args.schematic, name)
    if sorted(layout_ports) != sorted(ports):
        raise SystemExit(f"{args.extraction}: ports {layout_ports}, schematic {ports}")

    body, used = [], set()
    for group, values in sorted(devices.items(), key=lambda item: sorted(item[0][1]) + [item[0][2]]):
        model, ends, gate, bulk, _ = group
        members = wanted.get(group)
        if members is None:
            # dummies, which the schematic does not have: one instance for the whole group
            d, s = sorted(ends) if len(ends) == 2 else (next(iter(ends)),) * 2
            members = [{"name": f"dummy_{len(body)}", "d": d, "s": s, "w": sum(number(v["w"]) for v in values), "m": 1}]
        else:
            used.add(group)
        body += merged(model, members, gate, bulk, len(values), values)
    missing = set(wanted) - used
    if missing:
        raise SystemExit(f"schematic transistors not drawn: {sorted(m['name'] for g in missing for m in wanted[g])}")

    # MIM UNITS
    # No unit may be merged with another, since the kit draws one mismatch value per instance; a large
    # MIM may be drawn as several.
    drawn = defaultdict(lambda: [0, 0.0])
    for words in others:
        if plain(words)[-1] == "cap_cmim":
            values = params(words)
            entry = drawn[tuple(n.lower() for n in plain(words[1:])[:2])]
            entry[0] += 1
            entry[1] += number(values["w"]) * number(values["l"])
    wanted_mims = schematic_mims(args.schematic, name)
    for plates in set(drawn) | set(wanted_mims):
        (count, area), (least, expected) = drawn.get(plates, (0, 0.0)), wanted_mims.get(plates, (0, 0.0))
        if count < least or abs(area - expected) > 0.01 * expected:
            raise SystemExit(f"MIM between {plates}: {count} drawn with {area * 1e12:.1f} um2, "
                             f"schematic {least} with {expected * 1e12:.1f} um2")

    # CAPACITANCE AND PASSIVES
    # Magic writes these in an order that varies from run to run, so they are sorted and renumbered,
    # which makes the netlist the same for the same layout.
    nets = set(ports) | {"0"}
    for line in body:
        nets |= set(line.split()[1:5])
    passives, capacitances = [], []
    for words in others:
        if words[0][0] in "cC":
            if number(words[3]) != 0:
                capacitances.append((*sorted(n.lower() for n in words[1:3]), number(words[3]), words[3]))
            continue
        terminals = [n.lower() for n in plain(words[1:])[:-1]]
        passives.append((terminals, words[len(terminals) + 1:]))
        nets |= set(terminals)
    for k, (terminals, rest) in enumerate(sorted(passives)):
        body.append(" ".join([f"XP{k}"] + terminals + rest))
    for k, (a, b, _, value) in enumerate(sorted(capacitances)):
        body.append(f"C{k} {a} {b} {value}")
    floating = sorted({n.lower() for words in others if words[0][0] in "cC" for n in words[1:3]} - nets)
    # Conductors that touch no device get a DC path, or the operating point is singular.
    body += [f"Rfloat{k} {net} 0 {FLOATING_OHMS:g}" for k, net in enumerate(floating)]

    text = [f"* {name}: Magic's extraction with each drawn transistor's fingers merged "
            f"(written by layout/merge_fingers.py)",
            f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}"]

    # The schematic's other subcircuits, which benches may use on their own (the vbc regulator).
    for other, (other_ports, lines) in subcircuits(args.schematic).items():
        if other != name:
            text += ["", f"* {other}, as in the schematic", f".subckt {other} {' '.join(other_ports)}"]
            text += [" ".join(words) for words in lines] + [f".ends {other}"]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(text) + "\n")
    count = sum(1 for line in body if line.startswith("X"))
    print(f"wrote {args.out}: {count} instances from {sum(len(v) for v in devices.values())} extracted devices, "
          f"{len(floating)} floating conductors")


if __name__ == "__main__":
    main()

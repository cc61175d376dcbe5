#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MAGICRC = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
GRID = 0.005

# ROUTING PITCHES (um)
WIRE = 0.38        # signal wire on metal2 and metal3
SPACE = 0.42
SUPPLY_TRACK = 2.0
SUPPLY_SPINE = 4.0
RAIL = 4.0         # height of a row's tap rail, metal1 and metal2
CUT = 0.26         # via1 and via2 areas
ORIGIN = 1000.0    # the generators draw at (0, 0), which must stay empty
ROW_SPAN = 300.0   # longest transistor in one piece
LYING = 40.0       # longest resistor drawn upright

# The cascode gates are charged from vbc at every hold start, so vbc runs on tracks as wide as a supply's.
HEAVY = ("vbc",)

# Nets that a switched line beside them would kick, or that must load both sides alike: the
# first-stage outputs, the outputs, and the switched-capacitor common-mode loop with its reference.
# Their tracks and spines lie between vss shields.
GUARDED = [["o1n", "o1p"], ["voutp", "voutn"], ["cmsense", "cmctl"], ["fap", "fan"], ["fbp", "fbn"],
           ["gap", "gan"], ["gbp", "gbn"], ["vnom"]]

# MOS FOOTPRINT, FROM THE RAIL'S TOP EDGE
STRAP_A = (0.5, 0.88)
STRAP_B = (1.3, 1.68)
DIFF_BOTTOM = 2.3
MARGIN = 0.45


def q(value):
    return round(round(value / GRID) * GRID, 4)


# NETLIST
@dataclass
class Device:
    name: str
    kind: str          # nmos, pmos, cap, res
    nets: list         # mos: d g s; cap: top bottom; res: a b
    w: float = 0.0
    l: float = 0.0
    ng: int = 1


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+\d.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def subcircuits(path):
    found, current = {}, None
    for line in re.sub(r"\n\+", " ", Path(path).read_text()).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found[words[1]] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current[1].append(words)
    return found


def element(name, words, nets):
    values = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    model = plain[-1]
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        d, g, s = (nets(n) for n in plain[:3])
        return Device(name, model[-4:], [d, g, s], number(values["w"]) * 1e6, number(values["l"]) * 1e6,
                      int(values.get("ng", "1")))
    if model == "cap_cmim":
        return Device(name, "cap", [nets(n) for n in plain[:2]], number(values["w"]) * 1e6, number(values["l"]) * 1e6)
    if model == "rppd":
        return Device(name, "res", [nets(n) for n in plain[:2]], number(values["w"]) * 1e6, number(values["l"]) * 1e6)
    raise ValueError(f"{name}: no layout for model {model}")


def read_devices(netlist, top):
    cells = {**subcircuits(STDCELLS), **subcircuits(netlist)}
    ports, lines = cells[top]
    devices = flatten(lines, cells, lambda n: n, "")
    return ports, [unit for device in devices for unit in split(device)]


def flatten(lines, cells, nets, prefix):
    """Devices of a subcircuit with child cells opened in place: x1 with its net a becomes x1_a."""
    devices = []
    for words in lines:
        name = prefix + words[0]
        if name[0] in "xX" and words[-1] in cells:
            inner_ports, inner = cells[words[-1]]
            outer = dict(zip(inner_ports, (nets(n) for n in words[1:-1])))
            devices += flatten(inner, cells, lambda n, outer=outer, name=name: outer.get(n, f"{name}_{n}"), f"{name}_")
        else:
            devices.append(element(name, words[1:], nets))
    return devices


def split(device):
    """TopMetal1 wider than 30 um needs slots (Slt.c), so a larger MIM becomes four equal ones in parallel.
    A transistor longer than a row is drawn as two parallel halves with the schematic's fingers."""
    if device.kind == "cap" and max(device.w, device.l) > 30:
        return [Device(f"{device.name}_{k}", "cap", device.nets, q(device.w / 2), q(device.l / 2))
                for k in range(1, 5)]
    if device.kind in ("nmos", "pmos") and device.ng * (device.l + 0.38) > ROW_SPAN:
        each = device.w / device.ng
        halves = (device.ng - device.ng // 2, device.ng // 2)
        return [Device(f"{device.name}_{k}", device.kind, device.nets, q(each * ng), device.l, ng)
                for k, ng in enumerate(halves, 1)]
    return [device]


# GEOMETRY
class Drawing:
    def __init__(self):
        self.lines = []
        self.hints = {}

    def hint(self, layer, x1, y1, x2, y2):
        self.hints.setdefault(layer, []).extend(round(q(v) / GRID) for v in (x1, y1, x2, y2))

    def box(self, x1, y1, x2, y2):
        x1, x2 = sorted((q(x1), q(x2)))
        y1, y2 = sorted((q(y1), q(y2)))
        self.lines.append(f"box values {x1}um {y1}um {x2}um {y2}um")

    def paint(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.lines.append(f"paint {layer}")

    def square(self, layer, x, y, half):
        self.paint(layer, x - half, y - half, x + half, y + half)

    def generate(self, generator, defaults, params, x, y, reach=40, turn=False):
        # A generator draws at the origin and may leave layers locked, which makes "select area" fail.
        text = " ".join(f"{key} {value}" for key, value in params.items())
        self.lines += ["box values 0 0 0 0",
                       f"sg13g2::{generator} [dict merge [sg13g2::{defaults}] {{{text}}}]",
                       "tech revert",
                       f"box values -{reach}um -{reach}um {reach}um {reach}um",
                       "select area",
                       *(["clockwise 90 -origin"] if turn else []),
                       f"move e {q(x)}um",
                       f"move n {q(y)}um",
                       "select clear"]

    def label(self, text, layer, x, y, port=True):
        self.box(x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.lines += [f"label {text} FreeSans 0.3um 0 0 0 c {layer}"] + (["port make"] if port else [])


@dataclass
class Terminal:
    net: str
    x: float
    y: float
    via: str = "via2"   # via2 onto a metal2 strap, or none where a metal3 pad is drawn


@dataclass
class Placed:
    device: Device
    width: float
    height: float
    terminals: list = field(default_factory=list)


def fingers(device, target):
    # The schematic's fingers are kept where they are short enough, so mirrors keep their finger widths.
    if device.w / device.ng <= target * 1.2:
        return device.ng
    for count in range(max(1, round(device.w / target)), 400):
        each = device.w / count
        if abs(each / GRID - round(each / GRID)) < 1e-6:
            return count
    raise ValueError(f"{device.name}: no finger count")


def mos(draw, device, left, base, rail, target, gate_between=False):
    nf = fingers(device, target)
    wf = q(device.w / nf)
    pitch = device.l + 0.38
    span = nf * device.l + (nf - 1) * 0.38 + 0.68
    d, g, s = device.nets
    even, odd = (s, d) if s == rail and nf % 2 == 0 else (d, s)
    drops = [(net, role) for net, role in ((even, "even"), (odd, "odd")) if net != rail] + [(g, "gate")]
    if gate_between and len(drops) == 3:
        # The gate's drop between its own drain and source, so that no other device's drop runs beside it.
        drops = [drops[0], drops[2], drops[1]]
    if d == s == rail != g:
        # A decoupling transistor's gate bar is tapped every 20 um, so the far fingers reach the channel quickly.
        drops = [(g, "gate")] * max(1, round(span / 20))
    width = q(max(span + 2 * MARGIN, len(drops) * 0.8 + 0.6))
    center = q(left + width / 2)
    diff_left = center - span / 2
    top = DIFF_BOTTOM + wf
    generator = f"sg13_lv_{device.kind}"
    draw.generate(f"{generator}_draw", f"{generator}_defaults",
                  {"w": wf, "l": device.l, "nf": nf, "guard": 0, "topc": 1, "botc": 0, "conn_gates": 1,
                   "viasrc": 0, "viadrn": 0, "viagate": 0, "full_metal": 0, "doports": 0},
                  center, base + DIFF_BOTTOM + wf / 2 + 0.095, reach=q(max(40, span / 2 + 5)))

    # SOURCE AND DRAIN STRIPS
    inner_left, inner_right = left + 0.3, left + width - 0.3
    for index in range(nf + 1):
        x = diff_left + 0.15 + index * pitch
        net = even if index % 2 == 0 else odd
        if net == rail:
            draw.paint("metal1", x - 0.13, base - 0.2, x + 0.13, base + DIFF_BOTTOM + 0.1)
            continue
        strap = STRAP_A if index % 2 == 0 else STRAP_B
        draw.paint("metal1", x - 0.13, base + strap[0], x + 0.13, base + DIFF_BOTTOM + 0.1)
        middle = base + (strap[0] + strap[1]) / 2
        draw.paint("via1", x - 0.1, middle - CUT / 2, x + 0.1, middle + CUT / 2)
    for net, strap in ((even, STRAP_A), (odd, STRAP_B)):
        if net != rail:
            draw.paint("metal2", inner_left, base + strap[0], inner_right, base + strap[1])

    # GATE BAR
    bar = (base + top + 0.14, base + top + 0.62)
    draw.paint("metal1", inner_left, bar[0], inner_right, bar[1])

    # DROPS
    step = (width - 1.2) / max(1, len(drops) - 1)
    places = [q(left + 0.6 + k * step) for k in range(len(drops))] if len(drops) > 1 else [center]
    terminals = []
    for (net, role), x in zip(drops, places):
        if role == "gate":
            y = (bar[0] + bar[1]) / 2
            draw.square("via1", x, y, CUT / 2)
            draw.square("metal2", x, y, 0.22)
        else:
            strap = STRAP_A if role == "even" else STRAP_B
            y = base + (strap[0] + strap[1]) / 2
        terminals.append(Terminal(net, x, q(y)))
    return Placed(device, width, top + 0.62, terminals)


def cap(draw, device, left, base):
    w = device.w
    half = w / 2 + 0.6
    width = q(2 * half + 1.0)
    cx, cy = q(left + width / 2), q(base + 0.5 + half)
    draw.generate("cap_cmim_draw", "cap_cmim_defaults", {"w": w, "l": device.l, "doports": 0}, cx, cy)
    top, bottom = device.nets

    # BOTTOM PLATE: METAL5 TAB AND STACK DOWN TO METAL3
    xb, yb = q(cx - half + 0.8), q(cy + half + 1.6)
    draw.paint("metal5", cx - half, cy + half - 0.5, cx - half + 1.6, yb + 0.8)
    stack(draw, xb, yb)

    # TOP PLATE
    # TopMetal1 may not cross the MIM edge (MIM.e), so the plate leaves on TopMetal2 and comes down
    # through a TopMetal1 island outside the cap.
    xt, yi = q(cx + w / 2 - 1.2), q(cy + half + 2.6)
    draw.square("via6", xt, cy + w / 2 - 1.6, 1.0)
    draw.paint("metal7", xt - 1.1, cy + w / 2 - 2.7, xt + 1.1, yi + 2.4)
    draw.paint("metal6", xt - 1.1, yi - 1.1, xt + 1.1, yi + 2.4)
    draw.square("via6", xt, yi + 1.3, 1.0)
    draw.square("metal5", xt, yi - 0.2, 0.7)
    draw.square("via5", xt, yi - 0.2, 0.45)
    stack(draw, xt, yi - 0.2)
    return Placed(device, width, q(yi + 2.5 - base),
                  [Terminal(bottom, xb, yb, "none"), Terminal(top, xt, q(yi - 0.2), "none")])


def stack(draw, x, y):
    draw.square("metal4", x, y, 0.4)
    draw.square("via4", x, y, 0.2)
    draw.square("via3", x, y, 0.2)
    draw.square("metal3", x, y, 0.3)


def res(draw, device, left, base):
    w, length = device.w, device.l
    a, b = device.nets
    if length > LYING:
        # A long resistor is turned to lie along its row, which keeps the band as low as its capacitors.
        width = q(length + 3.0)
        cx, cy = q(left + width / 2), q(base + 1.2)
        draw.generate("rppd_draw", "rppd_defaults", {"w": w, "l": length, "guard": 0, "doports": 0, "bar": 0},
                      cx, cy, reach=q(length / 2 + 5), turn=True)
        draw.hint("EXTBLOCK", cx - length / 2 - 0.61, cy - w / 2 - 0.18, cx + length / 2 + 0.61, cy + w / 2 + 0.18)
        xa, xb = q(cx - length / 2 - 1.025), q(cx + length / 2 + 1.025)
        draw.paint("metal2", xa - 0.19, cy - WIRE / 2, cx - length / 2 - 0.055, cy + WIRE / 2)
        draw.paint("metal2", cx + length / 2 + 0.055, cy - WIRE / 2, xb + 0.19, cy + WIRE / 2)
        return Placed(device, width, q(cy + 1.2 - base), [Terminal(a, xa, cy), Terminal(b, xb, cy)])

    width = q(w + 3.0)
    cx, cy = q(left + width / 2), q(base + 0.6 + length / 2 + 0.45)
    draw.generate("rppd_draw", "rppd_defaults", {"w": w, "l": length, "guard": 0, "doports": 0, "bar": 0}, cx, cy)
    # Magic writes no EXTBlock (111/0) over an rppd, so the cell carries it as a mask hint.
    draw.hint("EXTBLOCK", cx - w / 2 - 0.18, cy - length / 2 - 0.61, cx + w / 2 + 0.18, cy + length / 2 + 0.61)
    low = (cy - length / 2 - 0.425, cy - length / 2 - 0.055)
    high = (cy + length / 2 + 0.055, cy + length / 2 + 0.425)
    xa, xb = q(left + 0.6), q(left + width - 0.6)
    draw.paint("metal2", xa - 0.19, low[0], cx, low[1])
    draw.paint("metal2", cx, high[0], xb + 0.19, high[1])
    return Placed(device, width, q(high[1] + 0.1 - base),
                  [Terminal(a, xa, q(sum(low) / 2)), Terminal(b, xb, q(sum(high) / 2))])


# FLOORPLAN
@dataclass
class Band:
    kind: str                  # nmos, pmos or passive
    rail: str                  # supply net of the rail, or "" for passives
    groups: list               # lists of device names, placed left to right
    target: float = 10.0       # finger width
    ring: bool = False         # tap ring around the row, not only the rail below it
    gap: float = 0.0           # extra space between groups
    order: list = field(default_factory=list)      # channel tracks bottom to top, None for a vss shield
    placed: list = field(default_factory=list)
    base: float = 0.0
    top: float = 0.0
    tracks: dict = field(default_factory=dict)


# Tracks over the input pairs and the cascodes. Each p net and its n partner have mirrored
# neighbours, and the summing nodes and first-stage outputs lie between static tracks, so a net
# that moves while a bank holds or amplifies couples into both sides alike.
PAIR_TRACKS = ["vss", "vcmi", "srce", "srcx", "srcy", None, "dep", "dyp", "dxp", None, "dxn", "dyn", "den",
               None, "sxp", "sxn", None, "syp", "syn", None]
CASCODE_TRACKS = ["vss", "ns2", "vcs2", "cge", "cgx", "cgy", None, "sp", "voutp", None, "o1n", "dxp", "dyp", "dep",
                  None, "den", "dyn", "dxn", "o1p", None, "voutn", "sn", None]


def pair_order():
    pattern = ["XP", "XN", "YP", "YN", "YN", "YP", "XN", "XP"]
    counts = {key: 0 for key in pattern}
    order = []
    for _ in range(4):
        for key in pattern:
            counts[key] += 1
            order.append(f"XM{key}{counts[key]}")
    return order


def floorplan(devices):
    names = {device.name for device in devices}
    units = {}
    for name in names:
        units.setdefault(re.sub(r"_[1-4]$", "", name) if name.startswith("XC") else name, []).append(name)
    parked = [name for name in names if re.match(r"^(x[5-9]|XMK)", name)]
    bands = [
        Band("nmos", "vss", [
            ["XMTB", "XMTA", "XMSBT", "XMSX", "XMSY", "XMSBE"],
            ["XMNB", "XMNP", "XMFIX", "XMCM", "XMNM", "XMR4", "XMR3", "XMNPC", "XMSVC", "XMSRC", "XMSRB", "XMIB"],
            ["XMGX3", "XMGY3", "XMGE3", "XMST_vpl", "XMST_vpb", "XMST_vpc", "XMST_r2",
             "XMPDN_nbias", "XMPDN_vcs2", "XMPDN_vnom"],
            ["XMFAP1", "XMFAP2", "XMFAP3", "XMFAP4", "XMFAN1", "XMFAN2", "XMFAN3", "XMFAN4",
             "XMFBP1", "XMFBP2", "XMFBP3", "XMFBP4", "XMFBN1", "XMFBN2", "XMFBN3", "XMFBN4"],
            ["x1_XN0", "x2_XN0", "x3_XN0", "x4_XN0"],
        ], target=10.0, gap=4.0),
        Band("nmos", "vss", [["DUMMY_N2", "DUMMY_N1", "XMEP"] + pair_order() + ["XMEN", "DUMMY_N3", "DUMMY_N4"]],
             target=11.0, ring=True, order=PAIR_TRACKS),
        Band("nmos", "vss", [["DUMMY_C1", "XMSBP", "XMSCP", "XMCXP", "XMCYP", "XMCEP",
                              "XMCEN", "XMCYN", "XMCXN", "XMSCN", "XMSBN", "DUMMY_C2"]], target=10.0,
             order=CASCODE_TRACKS),
        Band("pmos", "vdd", [
            ["DUMMY_P1", "XM2P", "XMPCP", "XMPLP", "XMPD", "XMPLN", "XMPCN", "XM2N", "DUMMY_P2"],
            ["XMPB", "XMPR1", "XMPR2", "XMPR3", "XMPR4", "XMPCR", "XMR1", "XMGX2", "XMGY2", "XMGE2",
             "XREG_XMP", "XREG_XMX", "XMPDP_vpb", "XMPDP_vpl", "XMPDP_vpc", "x1_XP0", "x2_XP0", "x3_XP0", "x4_XP0"],
        ], target=10.0, gap=4.0, ring=True),
        # Fingers 20 um wide reach more than 20 um above the rail's tap, the kit's limit from any part
        # of an n+ diffusion to a substrate tie (latch-up), so these rows carry a tap ring.
        Band("nmos", "vss", [["XREG_XMT", "XREG_XMA", "XREG_XMB", "XREG_XMBL"], ["XREG_XMDC_1"]],
             target=20.0, gap=4.0, ring=True),
        Band("nmos", "vss", [["XREG_XMDC_2"]], target=20.0, ring=True),
        Band("passive", "", [["XRZP", "XCCP", "XCCN", "XRZN"],
                             ["XCSEP", "XCSEN", "XCFAP", "XCFAN", "XCFBP", "XCFBN", "XRG"]], gap=4.0),
        Band("passive", "", [["XCDBC", "XCDNB", "XCDCS", "XCDPC"], ["XRSV", "XRPC", "XRC1", "XREG_XRL"]], gap=4.0),
    ]
    # The park and power-down group is still changing, so it goes last in its rows with room around it.
    for band in bands:
        band.groups = [[unit for name in group for unit in sorted(units.get(name, [name]))] for group in band.groups]
    by_name = {device.name: device for device in devices}
    for kind, band in (("nmos", bands[0]), ("pmos", bands[3])):
        group = sorted(name for name in parked if by_name[name].kind == kind)
        band.groups.append(group)
    listed = [name for band in bands for group in band.groups for name in group]
    missing = names - set(listed)
    if missing:
        raise SystemExit(f"devices with no place in the floorplan: {sorted(missing)}")
    unknown = {name for name in listed if name not in names and not name.startswith("DUMMY")}
    if unknown:
        raise SystemExit(f"floorplan names devices that the netlist lacks: {sorted(unknown)}")
    return bands


# BUILD
def add_dummies(bands, by_name):
    for band in bands:
        for name in (name for group in band.groups for name in group if name.startswith("DUMMY")):
            supply = "vss" if band.kind == "nmos" else "vdd"
            if name.startswith("DUMMY_N") and band.target == 11.0:
                size = (by_name["XMXP1"].w, by_name["XMXP1"].l)
            else:
                size = (2 * band.target, 0.5 if band.kind == "nmos" else 0.3)
            by_name[name] = Device(name, band.kind, [supply] * 3, *size)


def offsets(bands, by_name):
    """x of each device from the start of its row, and the terminals of each row with x from the same start."""
    rows, terminals = [], []
    for band in bands:
        x, row, found = 0.0, [], []
        for group in band.groups:
            for name in group:
                placed = place(Drawing(), by_name[name], band, x, 0.0)
                row.append((name, x))
                found += placed.terminals
                x += placed.width
            x += band.gap
        rows.append(row)
        terminals.append(found)
    return rows, terminals


def direct_nets(ports, terminals):
    """Nets that stay in neighbouring channels: these are joined straight up through the rows, not at the spine."""
    where = {}
    for index, found in enumerate(terminals):
        for terminal in found:
            where.setdefault(terminal.net, set()).add(index)
    return {net: sorted(indices) for net, indices in where.items()
            if len(indices) > 1 and max(indices) - min(indices) == len(indices) - 1
            and not wide_net(net) and net not in ports}


def links(direct, terminals, x_rows):
    """x of the metal3 link between two neighbouring channels, clear of the drops of both."""
    chosen = {}
    for net, indices in sorted(direct.items()):
        for low in indices[:-1]:
            drops = [x_rows + t.x for index in (low, low + 1) for t in terminals[index]]
            mine = [x_rows + t.x for index in (low, low + 1) for t in terminals[index] if t.net == net]
            near = [x for (other, pair), x in chosen.items() if abs(pair - low) <= 1]
            target = sum(mine) / len(mine)
            for step in range(4000):
                x = q(target + (step // 2 + 1) * 0.4 * (1 if step % 2 else -1))
                if x > x_rows and all(abs(x - d) >= 0.8 for d in drops + near):
                    chosen[net, low] = x
                    break
            else:
                raise SystemExit(f"no room for a link of {net} above row {low}")
    return chosen


def spines(ports, terminals, direct):
    """x of the vertical metal3 line of each net that several channels carry, and of every port."""
    count = {}
    for found in terminals:
        for net in {terminal.net for terminal in found}:
            count[net] = count.get(net, 0) + 1
    signals = sorted(net for net, n in count.items() if n > 1 and not wide_net(net) and net not in direct)
    signals += sorted(net for net in ports if net not in signals and not wide_net(net))
    guarded = [[net for net in group if net in signals] for group in GUARDED]
    signals = [net for net in signals if not any(net in group for group in guarded)]
    for group in (group for group in guarded if group):
        signals += [None] + group
    if any(guarded):
        signals.append(None)
    where, shields = {"vss": ORIGIN + SUPPLY_SPINE / 2, "vdd": ORIGIN + SUPPLY_SPINE * 1.5 + 1.0}, []
    x = ORIGIN + 2 * SUPPLY_SPINE + 2.0 + WIRE / 2
    for net in signals:
        if net is None:
            shields.append(q(x))
        else:
            where[net] = q(x)
        x += WIRE + SPACE
    return where, shields, q(x + 3.0)


def channel(draw, band, spine_x, spans, reach, named):
    """Tracks above the row, one per net, and the metal3 drops from the devices. Returns the channel's top."""
    terminals = [terminal for item in band.placed for terminal in item.terminals]
    order = []
    for terminal in sorted(terminals, key=lambda t: t.x):
        if terminal.net not in order:
            order.append(terminal.net)
    order.sort(key=lambda net: not wide_net(net))
    for net in (net for group in GUARDED for net in group if net in order):
        index = order.index(net)
        order[index:index + 1] = [None, net, None]
    order = [net for k, net in enumerate(order) if net is not None or (k > 0 and order[k - 1] is not None)]
    if band.order:
        given = [net for net in band.order if net is not None]
        if sorted(given) != sorted(net for net in order if net is not None):
            raise SystemExit(f"track order {given} does not hold the channel's nets {sorted(order)}")
        order = band.order
    shields = []
    y, previous = band.top + 1.2, None
    for net in order:
        width = SUPPLY_TRACK if net is not None and (wide_net(net) or net in HEAVY) else WIRE
        if previous is not None:
            y += previous / 2 + (0.6 if (net is not None and wide_net(net)) or previous > WIRE else SPACE) + width / 2
        if net is None:
            shields.append(q(y))
        else:
            band.tracks[net] = (q(y), width)
        previous = width
    top = y + previous / 2

    if shields:
        right = max(t.x for t in terminals) + 1.0
        for y in shields:
            draw.paint("metal2", spine_x["vss"] - SUPPLY_SPINE / 2, y - WIRE / 2, right, y + WIRE / 2)
            via_array(draw, "via2", spine_x["vss"], y, SUPPLY_SPINE, WIRE)

    for net, (y, width) in band.tracks.items():
        xs = [t.x for t in terminals if t.net == net] + reach.get(net, [])
        left, right = min(xs) - WIRE / 2, max(xs) + WIRE / 2
        if net in spine_x:
            spine = SUPPLY_SPINE if wide_net(net) else WIRE
            left = spine_x[net] - spine / 2
            spans.setdefault(net, []).append(y)
            if wide_net(net):
                via_array(draw, "via2", spine_x[net], y, spine, width)
            else:
                draw.square("via2", spine_x[net], y, CUT / 2)
        draw.paint("metal2", left, y - width / 2, right, y + width / 2)
        # Inner nets carry the schematic's names into the extracted netlist, where benches probe them.
        if net not in named:
            draw.label(net, "metal2", right - WIRE / 2, y, port=False)
            named.add(net)

    for terminal in terminals:
        y, width = band.tracks[terminal.net]
        if terminal.via == "via2":
            draw.square("via2", terminal.x, terminal.y, CUT / 2)
        bottom = terminal.y - (WIRE / 2 if terminal.via == "via2" else 0.3)
        draw.paint("metal3", terminal.x - WIRE / 2, bottom, terminal.x + WIRE / 2, y + width / 2)
        draw.square("via2", terminal.x, y, CUT / 2)
    return top


def build(ports, devices):
    draw = Drawing()
    by_name = {device.name: device for device in devices}
    bands = floorplan(devices)
    add_dummies(bands, by_name)
    rows, terminals = offsets(bands, by_name)
    direct = direct_nets(ports, terminals)
    spine_x, spine_shields, x_rows = spines(ports, terminals, direct)
    joins = links(direct, terminals, x_rows)

    # ROWS AND CHANNELS
    y, spans = ORIGIN, {}
    named = set(ports) | {"vss", "vdd"}
    for index, (band, row) in enumerate(zip(bands, rows)):
        if band.rail:
            y += RAIL
        band.base = q(y)
        band.placed = [place(draw, by_name[name], band, x_rows + offset, band.base) for name, offset in row]
        right = x_rows + row[-1][1] + band.placed[-1].width
        band.top = q(band.base + max(item.height for item in band.placed))
        if band.rail:
            rail(draw, band, x_rows, right, spine_x)
        if band.ring:
            band.top = ring(draw, band, x_rows, right)
        if band.kind == "pmos":
            draw.paint("nwell", x_rows - 3.0, band.base - RAIL - 0.5, right + 3.0, band.top + 0.6)
        reach = {}
        for (net, low), x in joins.items():
            if index in (low, low + 1):
                reach.setdefault(net, []).append(x)
        y = channel(draw, band, spine_x, spans, reach, named) + (2.5 if band.kind == "pmos" else 1.5)

        # Links from the channel below, which is drawn already.
        for (net, low), x in joins.items():
            if low + 1 == index:
                start, width_low = bands[low].tracks[net]
                end, width_high = band.tracks[net]
                draw.paint("metal3", x - WIRE / 2, start - width_low / 2, x + WIRE / 2, end + width_high / 2)
                draw.square("via2", x, start, CUT / 2)
                draw.square("via2", x, end, CUT / 2)

    # SPINES AND PORT LABELS
    for net, x in spine_x.items():
        ys = spans.get(net, []) + [band.base - RAIL / 2 for band in bands if band.rail == net]
        if not ys:
            raise SystemExit(f"port {net} reaches no terminal")
        width = SUPPLY_SPINE if wide_net(net) else WIRE
        top = max(ys) + 1.0
        draw.paint("metal3", x - width / 2, min(ys) - 1.0, x + width / 2, top)
        if net in ports:
            draw.label(net, "metal3", x, top - 0.5)

    # SPINE SHIELDS, TIED TO EVERY VSS RAIL THEY CROSS
    guarded = [net for group in GUARDED for net in group if net in spine_x]
    low = min(band.base - RAIL for band in bands if band.rail == "vss")
    high = max(max(spans[net]) for net in guarded) + 1.0
    for x in spine_shields:
        draw.paint("metal3", x - WIRE / 2, low, x + WIRE / 2, high)
        for band in (band for band in bands if band.rail == "vss" and band.base < high):
            draw.paint("via2", x - 0.13, band.base - RAIL + 0.3, x + 0.13, band.base - 0.5)
    return draw, bands


def wide_net(net):
    return net in ("vss", "vdd")


def via_array(draw, layer, x, y, width, height):
    draw.paint(layer, x - width / 2 + 0.1, y - height / 2 + 0.06, x + width / 2 - 0.1, y + height / 2 - 0.06)


def rail(draw, band, x_rows, right, spine_x):
    base, net = band.base, band.rail
    tap, contact = ("ptap", "ptapc") if band.kind == "nmos" else ("ntap", "ntapc")
    start = spine_x[net] - SUPPLY_SPINE / 2
    draw.paint("metal1", start, base - RAIL, right + 1.0, base)
    draw.paint("metal2", start, base - RAIL, right + 1.0, base - 0.2)
    draw.paint(tap, x_rows - 0.5, base - RAIL + 0.2, right + 0.5, base - 1.4)
    draw.paint(contact, x_rows - 0.3, base - RAIL + 0.4, right + 0.3, base - 1.6)
    draw.paint("via1", x_rows - 0.3, base - 1.0, right + 0.5, base - 0.5)
    draw.paint("via1", start + 0.2, base - RAIL + 0.2, spine_x[net] + SUPPLY_SPINE / 2 - 0.2, base - 0.4)
    draw.paint("via2", start + 0.2, base - RAIL + 0.2, spine_x[net] + SUPPLY_SPINE / 2 - 0.2, base - 0.4)


def ring(draw, band, x_rows, right):
    """Tap strips over the row and at its ends, which close a guard ring with the rail. Returns the new top."""
    tap, contact = ("ptap", "ptapc") if band.kind == "nmos" else ("ntap", "ntapc")
    low, high = band.base - RAIL, band.top + 1.7
    left_side, right_side = (x_rows - 2.0, x_rows - 0.8), (right + 0.8, right + 2.0)
    draw.paint("metal1", left_side[0], high - 1.2, right_side[1], high)
    draw.paint(tap, x_rows - 1.8, high - 1.0, right + 1.8, high - 0.2)
    draw.paint(contact, x_rows - 1.6, high - 0.8, right + 1.6, high - 0.4)
    for x0, x1 in (left_side, right_side):
        draw.paint("metal1", x0, low, x1, high)
        draw.paint(tap, x0 + 0.2, low + 0.2, x1 - 0.2, high - 0.2)
        draw.paint(contact, x0 + 0.4, low + 0.4, x1 - 0.4, high - 0.4)
    return q(high)


def place(draw, device, band, x, base):
    if device.kind in ("nmos", "pmos"):
        return mos(draw, device, x, base, band.rail, band.target, gate_between=bool(band.order))
    if device.kind == "cap":
        return cap(draw, device, x, base)
    return res(draw, device, x, base)


def script(draw, cell):
    # The cap generator leaves a FIXED_BBOX on the cell, which would become a boundary shape at the origin.
    return "\n".join(["crashbackups stop", "drc off", "snap internal", f"load {cell}", "tech unlock *",
                      *draw.lines,
                      "select top cell",
                      "property FIXED_BBOX {}",
                      f"save {cell}",
                      f"gds write {cell}.gds",
                      'puts "LAYOUT SAVED"', "quit -noprompt", ""])


def save_cell(draw, cell, work, timeout):
    """Run the drawing through Magic in work and return the saved .mag text."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.glob(f"{cell}.*"):
        stale.unlink()
    tcl = work / f"{cell}.tcl"
    tcl.write_text(script(draw, cell))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                            cwd=work, capture_output=True, text=True, timeout=timeout)
    (work / "magic.log").write_text(result.stdout + result.stderr)
    if "LAYOUT SAVED" not in result.stdout:
        sys.exit(f"magic stopped early; see {work / 'magic.log'}")
    text = (work / f"{cell}.mag").read_text()
    if "magscale 1 2" not in text or not text.endswith("<< end >>\n"):
        sys.exit("the saved cell is not in 5 nm units or has no end")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/xschem/kb_opamp.spice"))
    parser.add_argument("--out", default=str(ROOT / "layout"))
    parser.add_argument("--work", default=str(ROOT / "build/work/layout/gen"))
    args = parser.parse_args()
    ports, devices = read_devices(args.netlist, "kb_opamp")
    draw, bands = build(ports, devices)
    text = save_cell(draw, "kb_opamp", Path(args.work), timeout=1800)
    # A device wider than the selection box of its move would leave a piece behind at the origin.
    corners, layer = [], ""
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line.split()[1]
        elif line.startswith("rect ") and layer != "checkpaint":
            corners += [int(word) for word in line.split()[1:3]]
    if min(corners) < (ORIGIN - 100) / GRID:
        sys.exit("part of a device was left at the origin")
    # Magic's property command scales mask hints wrongly, so they go into the saved file in its own units.
    hints = "".join(f"string MASKHINTS_{layer} {' '.join(map(str, values))}\n" for layer, values in draw.hints.items())
    if "<< properties >>\n" not in text:
        text = text.replace("<< end >>\n", "<< properties >>\n<< end >>\n")
    text = text.replace("<< properties >>\n", "<< properties >>\n" + hints, 1)
    text = "# generated by layout/kb_opamp_layout.py\n" + text
    Path(args.out).mkdir(parents=True, exist_ok=True)
    out = Path(args.out) / "kb_opamp.mag"
    out.write_text(text)
    for band in bands:
        print(f"{band.kind:8s} base {band.base - ORIGIN:8.2f} top {band.top - ORIGIN:8.2f} devices {len(band.placed)}")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()

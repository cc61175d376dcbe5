#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kb_opamp_layout import (CUT, ORIGIN, RAIL, ROOT, SPACE, WIRE, Drawing, element, mos, q,  # noqa: E402
                             save_cell, stack, subcircuits)

CELL = "kb_banks"

# ARRAY (um)
UNIT = 50.0          # MIM side of one CS or CF unit
PLATE = UNIT / 2 + 0.6
PITCH = 56.0         # unit pitch along the row
LEFT = 40.0          # room for the port labels left of the row
CAP_TO_BAND = 8.0    # MIM edge to the switch row
TRACK_GAP = 1.5      # switch row to the first or last channel track

# X and Y units of one side, left to right; the second half mirrors the first, so every group
# (XS, XF, YS, YF) has its centroid at the middle of the row.
HALF_ROW = ["XS", "YS", "XF1", "YF1", "XS", "YS", "XF2", "YF2"]
SECOND = {"XF1": "XF3", "XF2": "XF4", "YF1": "YF3", "YF2": "YF4"}
ROW = HALF_ROW + [SECOND.get(kind, kind) for kind in reversed(HALF_ROW)]

# CS slots that carry the bank's reset and CS bottom-plate switches (positions in ROW)
RESET_AT = {"x": 4, "y": 10}
HOLD_CS_AT = {"x": 11, "y": 5}

# Summing nodes are labelled on their TopMetal buses and kept out of the channel, where a track beside
# the output would add to CF of one bank only and one beside a DAC gate line would take charge from
# the other bank's DAC at each sampling instant.
SUMMING = {"sxp", "syp", "sxn", "syn"}

WIDE = {"vss": 2.0, "vdd": 2.0, "vcm": 1.0, "vcmi": 1.0, "vrefp": 1.0, "vrefn": 1.0, "voutp": 1.0, "voutn": 1.0}


@dataclass
class Drop:
    net: str
    x: float
    y: float
    side: str          # p: drops go up to the channel, n: down
    via: str = "via2"


# NETLIST
def read_devices(netlist, work):
    # xschem continues long lines with '+', which the op-amp's reader does not join
    joined = re.sub(r"\n\+", " ", Path(netlist).read_text())
    flat = Path(work) / f"{CELL}_joined.spice"
    flat.write_text(joined)
    ports, lines = subcircuits(flat)[CELL]
    devices = []
    for words in lines:
        # The schematic's wire-load estimates are ideal capacitors; the drawn wiring replaces them.
        if words[0][0] in "cC":
            continue
        devices.append(element(words[0], words[1:], lambda n: n))
    return ports, {device.name: device for device in devices}


def units(devices, side):
    """Cap and switches of every slot of one side, left to right."""
    count = {}
    slots = []
    for position, kind in enumerate(ROW):
        bank = kind[0].lower()
        if kind[1] == "S":
            count[kind] = count.get(kind, 0) + 1
            cap = devices[f"XCS{count[kind]}{bank}{side}"]
            switches = []
            if position == RESET_AT[bank]:
                switches = [devices[f"XMrst{bank}{side}"]]
            elif position == HOLD_CS_AT[bank]:
                switches = [devices[f"XMhcs{bank}{side}"]]
        else:
            cap = devices[f"XCF{kind[2]}{bank}{side}"]
            bottom = cap.nets[1]
            switches = [device for device in devices.values() if device.kind in ("nmos", "pmos")
                        and device.nets[0] == bottom]
        slots.append((kind, position == RESET_AT[bank], cap, switches))
    dummies = [devices[f"XCDUM{k}{side}"] for k in (1, 2)]
    return [("D", False, dummies[0], [])] + slots + [("D", False, dummies[1], [])]


# CAPACITOR UNIT
def cap(draw, device, cx, cy, inward, top_inward):
    """One MIM unit. inward is +1 where the switch row lies above the unit, -1 below."""
    draw.generate("cap_cmim_draw", "cap_cmim_defaults", {"w": device.w, "l": device.l, "doports": 0}, cx, cy)
    edge = cy + inward * PLATE
    top, bottom = device.nets
    drops = []

    # BOTTOM PLATE TAB AND STACK DOWN TO METAL3
    xb, yb = q(cx - PLATE + 0.8), q(edge + inward * 1.6)
    draw.paint("metal5", cx - PLATE, edge - inward * 0.5, cx - PLATE + 1.6, yb + inward * 0.8)
    stack(draw, xb, yb)
    drops.append(Drop(bottom, xb, yb, "p" if inward > 0 else "n", "none"))

    # TOP PLATE INTO THE CHANNEL
    # TopMetal1 may not cross the MIM edge, so the plate leaves on TopMetal2 and comes down through a
    # TopMetal1 island outside the unit.
    if top_inward:
        xt, yi = q(cx + UNIT / 2 - 1.2), q(edge + inward * 2.6)
        draw.square("via6", xt, cy + inward * (UNIT / 2 - 1.6), 1.0)
        draw.paint("metal7", xt - 1.1, cy + inward * (UNIT / 2 - 2.7), xt + 1.1, yi + inward * 2.4)
        draw.paint("metal6", xt - 1.1, yi - inward * 1.1, xt + 1.1, yi + inward * 2.4)
        draw.square("via6", xt, yi + inward * 1.3, 1.0)
        draw.square("metal5", xt, yi - inward * 0.2, 0.7)
        draw.square("via5", xt, yi - inward * 0.2, 0.45)
        stack(draw, xt, yi - inward * 0.2)
        if top == bottom:
            # dummy: both plates meet on Metal5 and leave through the tab
            draw.paint("metal5", cx - PLATE, yi - inward * 0.9, xt + 0.7, yi + inward * 0.5)
        else:
            drops.append(Drop(top, xt, q(yi - inward * 0.2), "p" if inward > 0 else "n", "none"))
    return drops


def top_strip(draw, cx, cy, inward, bus_y, bus_layer):
    """TopMetal2 strip from the unit's plate out to its bank's bus beyond the row."""
    x = q(cx - 10.0)
    for k in range(4):
        draw.square("via6", x, cy - inward * (UNIT / 2 - 2.0 - 4.0 * k), 1.0)
    end = bus_y - inward * 1.5 if bus_layer == "metal6" else bus_y
    draw.paint("metal7", x - 2.0, cy - inward * (UNIT / 2 - 16.0), x + 2.0, end)
    if bus_layer == "metal6":
        draw.square("via6", x, bus_y, 1.0)


# SWITCH ROW
def switch_group(draw, devices, left, base, kind):
    """Devices of one kind side by side over their own tap rail. Returns the right edge and the drops."""
    rail_net = "vss" if kind == "nmos" else "vdd"
    drops = [Drop(rail_net, q(left + 0.4), q(base - 2.6), "")]
    x = left + 1.0
    tops = []
    for device in devices:
        placed = mos(draw, device, x, base, rail_net, 10.0)
        drops += [Drop(t.net, t.x, t.y, "") for t in placed.terminals]
        tops.append(base + placed.height)
        x += placed.width
    right = x + 0.2

    # TAP RAIL
    tap, contact = ("ptap", "ptapc") if kind == "nmos" else ("ntap", "ntapc")
    draw.paint("metal1", left, base - RAIL, right, base)
    draw.paint("metal2", left, base - RAIL, right, base - 0.2)
    draw.paint(tap, left + 0.1, base - RAIL + 0.2, right - 0.1, base - 1.4)
    draw.paint(contact, left + 0.3, base - RAIL + 0.4, right - 0.3, base - 1.6)
    draw.paint("via1", left + 0.8, base - 1.0, right - 0.3, base - 0.5)
    if kind == "pmos":
        draw.paint("nwell", left - 1.0, base - RAIL - 0.5, right + 1.0, max(tops) + 0.6)
    return right, drops, max(tops)


def slot_switches(draw, switches, cx, base):
    """The unit's switches between its two plate drops: NMOS on the left, PMOS on the right."""
    x = cx - PLATE + 3.0
    drops, top = [], base
    for kind in ("nmos", "pmos"):
        group = sorted((d for d in switches if d.kind == kind), key=lambda d: (-d.w, d.l))
        if not group:
            continue
        right, found, high = switch_group(draw, group, x, base, kind)
        drops += found
        top = max(top, high)
        x = right + 3.0
    if x > cx + UNIT / 2 - 3.0:
        raise SystemExit(f"switches of the unit at x = {cx - ORIGIN} do not fit under it")
    return drops, top


# CHANNEL
def assign_tracks(drops, ports, x_left):
    """One metal2 track per net, shared by nets whose spans do not overlap; p-only nets lie lowest,
    n-only nets highest, so a p drop and an n drop at the same x never meet."""
    spans, sides = {}, {}
    for drop in drops:
        low, high = spans.get(drop.net, (drop.x, drop.x))
        spans[drop.net] = (min(low, drop.x), max(high, drop.x))
        sides.setdefault(drop.net, set()).add(drop.side)
    for net in ports:
        if net not in spans:
            raise SystemExit(f"port {net} reaches no device")
        spans[net] = (x_left, spans[net][1])
    zones = {"p": [], "both": [], "n": []}
    for net in sorted(spans, key=lambda n: (spans[n][0], n)):
        zones[sides[net].pop() if len(sides[net]) == 1 else "both"].append(net)
    tracks = []   # [width, [nets], right end]
    for zone in ("p", "both", "n"):
        lanes = []
        for net in zones[zone]:
            width = WIDE.get(net, WIRE)
            low, high = spans[net]
            for lane in lanes:
                if net not in WIDE and lane[0] == WIRE and lane[2] + 1.5 < low:
                    lane[1].append(net)
                    lane[2] = high
                    break
            else:
                lanes.append([width, [net], high])
        # Each output lies between VSS or VDD and the local bottom-plate nets of its side, away from the
        # gate lines and the CS bottom plates, and the n side's order mirrors the p side's.
        if zone in ("p", "n"):
            lanes.sort(key=lambda lane: (lane[0] > WIRE, not any(net in ports for net in lane[1])))
            if zone == "n":
                lanes.reverse()
        else:
            lanes.sort(key=lambda lane: (("vss" not in lane[1]) + ("vdd" in lane[1]), lane[0] == WIRE))
        tracks += lanes
    return tracks, spans


def channel(draw, drops, ports, bottom, x_left):
    straps = [drop for drop in drops if drop.net in SUMMING]
    drops = [drop for drop in drops if drop.net not in SUMMING]
    tracks, spans = assign_tracks(drops, ports, x_left)
    where, y, previous = {}, bottom, None
    # A CS bottom plate follows the input while the other bank amplifies, so its track keeps 2 um
    # from its neighbours.
    apart = False
    for width, nets, _ in tracks:
        sampled = any(net.startswith("bcs") for net in nets)
        if previous is None:
            y += width / 2
        elif sampled or apart:
            y += previous / 2 + 2.0 + width / 2
        else:
            y += previous / 2 + (0.6 if max(width, previous) > WIRE else SPACE) + width / 2
        for net in nets:
            where[net] = (q(y), width)
        previous, apart = width, sampled
    top = y + previous / 2

    # A p drop rises to its track and an n drop falls to its own; where both sit at one x, they must
    # not meet.
    for low in (d for d in drops if d.side == "p"):
        for high in (d for d in drops if d.side == "n" and abs(d.x - low.x) < WIRE + 0.25):
            if high.net != low.net and where[low.net][0] + where[low.net][1] / 2 + 0.25 > \
                    where[high.net][0] - where[high.net][1] / 2:
                raise SystemExit(f"drops of {low.net} and {high.net} meet at x = {low.x - ORIGIN}")

    for net, (y, width) in where.items():
        low, high = spans[net]
        draw.paint("metal2", low - WIRE / 2 - 0.1, y - width / 2, high + WIRE / 2 + 0.1, y + width / 2)
        if net in ports:
            draw.label(net, "metal2", x_left + 0.5, y)
        else:
            # inner nets keep the schematic's names in the extracted netlist
            draw.label(net, "metal2", low, y, port=False)
    for drop in drops:
        y, width = where[drop.net]
        if drop.via == "via2":
            draw.square("via2", drop.x, drop.y, CUT / 2)
        reach = WIRE / 2 if drop.via == "via2" else 0.3
        if drop.side == "p":
            draw.paint("metal3", drop.x - WIRE / 2, drop.y - reach, drop.x + WIRE / 2, y + width / 2)
        else:
            draw.paint("metal3", drop.x - WIRE / 2, y - width / 2, drop.x + WIRE / 2, drop.y + reach)
        draw.square("via2", drop.x, y, CUT / 2)

    # SUMMING NODES OFF THE CHANNEL
    # The reset switch meets its unit's top plate on Metal4 in the gap between the switch row and
    # the channel, so no gate line or output track runs beside a summing node.
    for net in sorted({drop.net for drop in straps}):
        mine = [drop for drop in straps if drop.net == net]
        y = bottom - TRACK_GAP / 2 if mine[0].side == "p" else top + TRACK_GAP / 2
        low, high = min(d.x for d in mine), max(d.x for d in mine)
        draw.paint("metal4", low - WIRE / 2 - 0.05, y - WIRE / 2, high + WIRE / 2 + 0.05, y + WIRE / 2)
        for drop in mine:
            if drop.via == "via2":
                draw.square("via2", drop.x, drop.y, CUT / 2)
            reach = WIRE / 2 if drop.via == "via2" else 0.3
            if drop.side == "p":
                draw.paint("metal3", drop.x - WIRE / 2, drop.y - reach, drop.x + WIRE / 2, y + WIRE / 2)
            else:
                draw.paint("metal3", drop.x - WIRE / 2, y - WIRE / 2, drop.x + WIRE / 2, drop.y + reach)
            draw.square("via3", drop.x, y, CUT / 2)
    return top


# BUILD
def side(draw, devices, name, cy, base, inward, buses):
    """Caps, switches and top-plate buses of one side. Returns its drops and the switch row's top."""
    drops, top = [], base
    xs = []
    for slot, (kind, reset, unit, switches) in enumerate(units(devices, name)):
        cx = q(ORIGIN + LEFT + PITCH / 2 + slot * PITCH)
        xs.append(cx)
        dummy = kind == "D"
        found = cap(draw, unit, cx, cy, inward, reset or dummy)
        if not dummy:
            bank = kind[0]
            y_bus, layer = buses[bank]
            top_strip(draw, cx, cy, inward, y_bus, layer)
        found_switches, high = slot_switches(draw, switches, cx, base)
        top = max(top, high)
        for drop in found + found_switches:
            drop.side = name
        drops += found + found_switches

    # TOP-PLATE BUSES: Y ON TOPMETAL1 NEXT TO THE ROW, X ON TOPMETAL2 BEYOND IT
    for bank, (y_bus, layer) in buses.items():
        width = 3.0 if layer == "metal6" else 4.0
        draw.paint(layer, xs[1] - 12.0, y_bus - width / 2, xs[-2] - 8.0, y_bus + width / 2)
        draw.label(f"s{bank.lower()}{name}", layer, xs[1] - 11.0, y_bus)
    return drops, top


def build(ports, devices):
    placed = {item.name for side_name in "pn" for _, _, unit, switches in units(devices, side_name)
              for item in [unit] + switches}
    if set(devices) - placed:
        raise SystemExit(f"devices with no place in the rows: {sorted(set(devices) - placed)}")
    draw = Drawing()
    x_left = ORIGIN + 2.0
    ports = [net for net in ports if net not in SUMMING]

    # P SIDE: BUSES, UNITS, SWITCHES
    cy_p = ORIGIN + 47.5
    buses_p = {"X": (cy_p - 44.5, "metal7"), "Y": (cy_p - 31.5, "metal6")}
    base_p = q(cy_p + UNIT / 2 + CAP_TO_BAND + RAIL)
    drops_p, top_p = side(draw, devices, "p", cy_p, base_p, +1, buses_p)

    # CHANNEL HEIGHT
    # The tracks depend only on the nets and x of the drops, so a trial of the n side at y = 0 gives
    # the channel's height and the n switch row's height before the n side is placed.
    drops_trial, height_n = side(Drawing(), devices, "n", 0.0, 0.0, -1,
                                 {"X": (0.0, "metal7"), "Y": (0.0, "metal6")})
    bottom = q(top_p + TRACK_GAP)
    top = channel(Drawing(), drops_p + drops_trial, ports, bottom, x_left)

    # N SIDE: THE SAME ROW ABOVE THE CHANNEL, ITS UNITS FACING DOWN
    # The n switches keep the p switches' orientation, so their drops fall through their own tap rail.
    base_n = q(top + TRACK_GAP + RAIL)
    cy_n = q(base_n + height_n + CAP_TO_BAND + UNIT / 2)
    buses_n = {"X": (cy_n + 44.5, "metal7"), "Y": (cy_n + 31.5, "metal6")}
    drops_n, _ = side(draw, devices, "n", cy_n, base_n, -1, buses_n)

    channel(draw, drops_p + drops_n, ports, bottom, x_left)
    return draw, {"p switch row top": top_p - ORIGIN, "channel bottom": bottom - ORIGIN, "channel top": top - ORIGIN,
                  "n switch row base": base_n - ORIGIN, "n unit centre": cy_n - ORIGIN,
                  "height": cy_n + 47.5 - ORIGIN}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/xschem/kb_banks.spice"))
    parser.add_argument("--out", default=str(ROOT / "layout"))
    parser.add_argument("--work", default=str(ROOT / "build/work/layout/banks"))
    args = parser.parse_args()
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    ports, devices = read_devices(args.netlist, work)
    draw, sizes = build(ports, devices)
    text = save_cell(draw, CELL, work, timeout=3600)
    out = Path(args.out) / f"{CELL}.mag"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"# generated by layout/{CELL}_layout.py\n" + text)
    for key, value in sizes.items():
        print(f"{key:18s} {value:8.2f} um")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()

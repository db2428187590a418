# ==============================================================================
# tx_driver.py  layout of the driver's output stage
# ==============================================================================
import os
import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GRID = 0.005

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
VIA1, VIA2, VIA3, VIA4 = (19, 0), (29, 0), (49, 0), (66, 0)
TOPVIA1, TM1, TOPVIA2, TM2 = (125, 0), (126, 0), (133, 0), (134, 0)
METALS = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}

# ------------------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------------------
# SG13G2 Process Specification, Section 2.15 (11 years at 105 C): Metal2 to
# Metal5 carry 2 mA/um above 0.3 um of width, Metal1 1 mA/um, TopMetal1
# 15 mA/um, one Via1 to Via4 0.4 mA, one TopVia1 1.4 mA. vss carries the
# 12.1 mA of every tail on Metal4 and Metal5 of 3.5 um each (14 mA), and vdd
# is on TopMetal1. The pad band over the taps carries their 63 units each,
# 4.1 mA, on 2.5 um of Metal5 (5 mA), since the main pair's 8 mA flows only in
# the main section. A tail unit's current moves about 1 % a mV of its
# source, so vss also runs on 10 um of TopMetal2 (11 mOhm/sq, Section 2.13),
# which keeps the taps' sources within about 1.5 mV of the main tail's.
BAND = 3.5
PAD_BAND = 2.5


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, level, x, y, pad=0.2):
    """Via between Metal(level) and Metal(level+1), with square landing pads
    of the minimum area."""
    box(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METALS[level], x - pad, y - pad, x + pad, y + pad)
    box(cell, METALS[level + 1], x - pad, y - pad, x + pad, y + pad)


def stack(cell, low, high, x, y):
    for level in range(low, high):
        via(cell, level, x, y)


def via_array(cell, level, x0, y0, x1, y1, pitch=0.5):
    """Vias filling a rectangle where both metals already lie."""
    nx, ny = int((x1 - x0 - 0.29) / pitch) + 1, int((y1 - y0 - 0.29) / pitch) + 1
    left = (x0 + x1) / 2 - (nx - 1) * pitch / 2
    bottom = (y0 + y1) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            box(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def track(cell, y, x0, x1, height=0.3, layer=M2):
    box(cell, layer, x0, y - height / 2, x1, y + height / 2)


def strap(cell, x, y0, y1, taps, width=0.3):
    """Metal3 riser from y0 to y1, with a Via2 onto each Metal2 track in taps."""
    box(cell, M3, x - width / 2, min(y0, y1) - 0.15, x + width / 2, max(y0, y1) + 0.15)
    for y in taps:
        box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=25))


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
def devices():
    """The kit's PCells, drawn by KLayout, without their pin shapes and labels."""
    path = ROOT / "build" / "layout" / "devices.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-rd", f"out={path}", "-r", str(ROOT / "layout" / "devices.py")],
                   check=True, env=env, stdout=subprocess.DEVNULL)
    found = {}
    for cell in gdstk.read_gds(str(path)).cells:
        clean = gdstk.Cell(cell.name)
        seen = set()
        for polygon in cell.polygons:
            key = (polygon.layer, polygon.datatype, polygon.points.round(4).tobytes())
            if polygon.datatype == 0 and key not in seen:
                seen.add(key)
                clean.add(polygon)
        found[cell.name] = Device(clean)
    return found


class Device:
    """A PCell with the places of its source/drain strips and gate fingers."""

    def __init__(self, cell):
        self.cell = cell

        def boxes(layer):
            return sorted({tuple(map(snap, (*p.bounding_box()[0], *p.bounding_box()[1])))
                           for p in cell.polygons if (p.layer, p.datatype) == layer})

        activ = boxes(ACTIV) or boxes(M1)
        self.bottom, self.top = min(b[1] for b in activ), max(b[3] for b in activ)
        self.strips = [(b[0] + b[2]) / 2 for b in boxes(M1)]
        self.gates = [(b[0], b[2], b[1]) for b in boxes(POLY)]
        self.right = max(b[2] for b in activ)


def row(cell, device, x, y, flip, strips, gates, tracks):
    """Place a device with its active area from y up; wire each strip to the
    Metal2 track of its net on the strip side and each gate to the track of its
    net on the gate side. flip puts the strips below and the gates above.
    A gate given as '<' or '>' is tied to the strip on that side (dummies)."""
    sign = -1 if flip else 1
    base = y - device.bottom if not flip else y + device.top
    cell.add(gdstk.Reference(device.cell, (x, base), x_reflection=flip))

    def v(local):
        return base + sign * local

    def rect(layer, u0, v0, u1, v1):
        box(cell, layer, x + u0, v(v0), x + u1, v(v1))

    def local(absolute):
        return (absolute - base) * sign

    for u, net in zip(device.strips, strips):
        t = local(tracks[net])
        rect(M1, u - 0.08, (device.top + device.bottom) / 2, u + 0.08, t + 0.145)
        rect(M1, u - 0.145, t - 0.145, u + 0.145, t + 0.145)
        rect(VIA1, u - 0.095, t - 0.095, u + 0.095, t + 0.095)

    for index, ((g0, g1, foot), net) in enumerate(zip(device.gates, gates)):
        g = (g0 + g1) / 2
        half = max((g1 - g0) / 2, 0.15)
        edge = device.bottom
        rect(POLY, g0, edge - 0.18, g1, foot + 0.01)
        rect(POLY, g - half, edge - 0.48, g + half, edge - 0.18)
        rect(CONT, g - 0.08, edge - 0.41, g + 0.08, edge - 0.25)
        rect(M1, g - 0.08, edge - 0.46, g + 0.08, edge - 0.20)
        if net in "<>":
            u = device.strips[index + (net == ">")]
            rect(M1, min(u, g) - 0.08, edge - 0.46, max(u, g) + 0.08, edge - 0.20)
            rect(M1, u - 0.08, edge - 0.46, u + 0.08, edge + 0.01)
            continue
        t = local(tracks[net])
        rect(M1, g - 0.08, t - 0.145, g + 0.08, edge - 0.20)
        rect(M1, g - 0.145, t - 0.145, g + 0.145, t + 0.145)
        rect(VIA1, g - 0.095, t - 0.095, g + 0.095, t + 0.095)


def pair_row(cell, device, x, y, flip, drain_y, source_y, gate_y):
    """A tap pair: drains to their track on one side, sources to theirs on the
    other, so that no tail wire runs beside a pad wire, and the gate fingers
    joined by a poly bar on the source side with a contact at either end."""
    sign = -1 if flip else 1
    base = y - device.bottom if not flip else y + device.top
    cell.add(gdstk.Reference(device.cell, (x, base), x_reflection=flip))

    def rect(layer, u0, v0, u1, v1):
        box(cell, layer, x + u0, base + sign * v0, x + u1, base + sign * v1)

    def local(absolute):
        return (absolute - base) * sign

    middle = (device.top + device.bottom) / 2
    for index, u in enumerate(device.strips):
        t = local(drain_y if index % 2 else source_y)
        rect(M1, u - 0.08, middle, u + 0.08, t + 0.145 * (1 if t > middle else -1))
        rect(M1, u - 0.145, t - 0.145, u + 0.145, t + 0.145)
        rect(VIA1, u - 0.095, t - 0.095, u + 0.095, t + 0.095)

    first, last = device.gates[0][0], device.gates[-1][1]
    edge = device.bottom
    rect(POLY, first - 1.0, edge - 0.36, last + 1.0, edge - 0.2)
    for g0, g1, foot in device.gates:
        rect(POLY, g0, edge - 0.21, g1, foot + 0.01)
    t = local(gate_y)
    for g in (first - 0.8, last + 0.8):
        rect(POLY, g - 0.2, edge - 0.5, g + 0.2, edge - 0.2)
        rect(CONT, g - 0.08, edge - 0.43, g + 0.08, edge - 0.27)
        rect(M1, g - 0.08, t - 0.145, g + 0.08, edge - 0.22)
        rect(M1, g - 0.145, t - 0.145, g + 0.145, t + 0.145)
        rect(VIA1, g - 0.095, t - 0.095, g + 0.095, t + 0.095)


def substrate_tie(cell, x0, x1, y0, y1, nwell=False):
    """A ptap (or an ntap in its own n-well) with its Metal1 over it."""
    box(cell, ACTIV, x0, y0, x1, y1)
    if nwell:
        box(cell, NWELL, x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
    else:
        box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    box(cell, M1, x0, y0, x1, y1)
    count = int((x1 - x0 - 0.3) / 0.36) + 1
    left = (x0 + x1) / 2 - (count - 1) * 0.18
    rows = int((y1 - y0 - 0.3) / 0.36) + 1
    low = (y0 + y1) / 2 - (rows - 1) * 0.18
    for i in range(count):
        for j in range(rows):
            cx, cy = left + i * 0.36, low + j * 0.36
            box(cell, CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


# ------------------------------------------------------------------------------
# Tap: pairs, two tail rows, six segments' code logic
# ------------------------------------------------------------------------------
TAP_WIDTH = 80.0
SLOT = 13.3


def centroid_order():
    """Segment of each of the 63 tail units in a row, in common centroid: unit
    31 is segment 0 and the pair at distance j from it belongs to segment 5
    less the number of trailing zeros of j."""
    order = []
    for position in range(63):
        j = abs(position - 31)
        order.append(0 if j == 0 else 5 - ((j & -j).bit_length() - 1))
    return order


def tap_cell(dev):
    cell = gdstk.Cell("driver_tap")
    pair, tail, logic_n, logic_p = dev["pair"], dev["tail_tap"], dev["logic_n"], dev["logic_p"]
    y = {}

    # logic: pmos at the bottom, strips down
    y["vdd_logic"] = 1.5
    y["bit_n_p"] = y["vdd_logic"] + 0.6
    p_active = y["bit_n_p"] + 0.55
    y["c"] = p_active + 0.3 + 0.75
    n_active = y["c"] + 0.6 + 0.75
    y["bit_n_g"] = y["c"] + 0.6
    y["gate_a_l"] = n_active + 0.3 + 0.55
    y["gate_b_l"] = y["gate_a_l"] + 0.6
    y["bit_n_l"] = y["gate_b_l"] + 0.6
    y["vbn"] = y["bit_n_l"] + 0.6
    y["vss_logic"] = y["vbn"] + 0.6

    # tail rows: b below a, gates down
    y["gate_b0"] = y["vss_logic"] + 2.0
    for k in range(1, 6):
        y[f"gate_b{k}"] = y["gate_b0"] + 0.6 * k
    b_active = y["gate_b5"] + 0.75
    y["tail_b_row"] = b_active + 1.5 + 0.55
    y["vss_b"] = y["tail_b_row"] + 0.6
    y["gate_a0"] = y["vss_b"] + 2.0
    for k in range(1, 6):
        y[f"gate_a{k}"] = y["gate_a0"] + 0.6 * k
    a_active = y["gate_a5"] + 0.75
    y["tail_a_row"] = a_active + 1.5 + 0.55
    y["vss_a"] = y["tail_a_row"] + 0.6

    # pairs: vdd pairs flipped below the pad pairs, gate and tail tracks between
    y["vdd"] = y["vss_a"] + 2.2
    v_active = y["vdd"] + 0.55
    y["tail_v"] = v_active + 0.3 + 0.85
    y["x"] = y["tail_v"] + 0.9
    y["tail_p"] = y["x"] + 0.9
    p_row = y["tail_p"] + 0.85
    y["pad"] = p_row + 0.3 + 0.55
    height = y["pad"] + 1.5

    # pad pairs a_pad (x_p) and b_pad (x_n), vdd pairs b_vdd (x_p) and a_vdd (x_n)
    left, right = 2.0, 2.0 + pair.right + 3.0
    for x0 in (left, right):
        pair_row(cell, pair, x0, p_row, False, y["pad"], y["tail_p"], y["x"])
        pair_row(cell, pair, x0, v_active, True, y["vdd"], y["tail_v"], y["x"])
    split = right - 1.5
    for name in ("tail_p", "tail_v", "x"):
        track(cell, y[name], left - 0.8, split - 0.3)
        track(cell, y[name], split + 0.3, right + pair.right + 0.8)
    track(cell, y["pad"], 0, TAP_WIDTH, 0.6)
    track(cell, y["vdd"], 0, TAP_WIDTH, 0.6)

    # tail rows, each 63 units between dummies
    order = centroid_order()
    x_tail = (TAP_WIDTH - tail.right) / 2
    strips = ["vss" if i % 2 else "tail" for i in range(66)]
    strips[0] = "vss"
    strips[65] = "tail"
    for side, active in (("a", a_active), ("b", b_active)):
        gates = ["<"] + [f"gate_{side}{k}" for k in order] + [">"]
        names = {"vss": f"vss_{side}", "tail": f"tail_{side}_row"}
        row(cell, tail, x_tail, active, False, [names[s] for s in strips], gates, y)
        for k in range(6):
            track(cell, y[f"gate_{side}{k}"], 0.6, TAP_WIDTH - 0.6)
        track(cell, y[f"tail_{side}_row"], x_tail, x_tail + tail.right)
        track(cell, y[f"vss_{side}"], 0, TAP_WIDTH)
        substrate_tie(cell, 0.5, TAP_WIDTH - 0.5, y[f"vss_{side}"] + 0.45, y[f"vss_{side}"] + 0.95)
        box(cell, M1, 0.5, y[f"vss_{side}"] - 0.145, TAP_WIDTH - 0.5, y[f"vss_{side}"] + 0.95)

    # code logic, one slot a segment
    slots = []
    for k in range(6):
        x0 = k * SLOT
        local = dict(y, gate_a=y["gate_a_l"], gate_b=y["gate_b_l"], bit_n=y["bit_n_l"], vss=y["vss_logic"],
                     bit_n_gate=y["bit_n_g"])
        row(cell, logic_n, x0 + 2.0, n_active, False,
            ["vss", "gate_a", "vbn", "gate_b", "vss", "bit_n"],
            ["bit_n_gate", "c", "bit_n_gate", "c", "c"], local)
        local_p = dict(y, vdd=y["vdd_logic"], bit_n=y["bit_n_p"])
        row(cell, logic_p, x0 + 6.0, p_active, True, ["vdd", "bit_n"], ["c"], local_p)
        for name in ("gate_a_l", "gate_b_l", "bit_n_l", "bit_n_g", "c", "bit_n_p"):
            track(cell, y[name], x0 + 1.0, x0 + SLOT - 1.0)
        slots.append(x0)
    track(cell, y["vbn"], 0, TAP_WIDTH)
    track(cell, y["vss_logic"], 0, TAP_WIDTH)
    track(cell, y["vdd_logic"], 0, TAP_WIDTH)
    substrate_tie(cell, 0.5, TAP_WIDTH - 0.5, y["vss_logic"] + 0.45, y["vss_logic"] + 0.95)
    box(cell, M1, 0.5, y["vss_logic"] - 0.145, TAP_WIDTH - 0.5, y["vss_logic"] + 0.95)
    substrate_tie(cell, 0.5, TAP_WIDTH - 0.5, y["vdd_logic"] - 0.95, y["vdd_logic"] - 0.45, nwell=True)
    box(cell, M1, 0.5, y["vdd_logic"] - 0.95, TAP_WIDTH - 0.5, y["vdd_logic"] + 0.145)
    box(cell, NWELL, 0, y["vdd_logic"] - 1.35, TAP_WIDTH, p_active + 0.3 + 0.45)

    # risers within each slot
    for k, x0 in enumerate(slots):
        strap(cell, x0 + 4.2, y["bit_n_p"], y["bit_n_l"], [y["bit_n_p"], y["bit_n_g"], y["bit_n_l"]])
        strap(cell, x0 + 8.6, y["gate_a_l"], y[f"gate_a{k}"], [y["gate_a_l"], y[f"gate_a{k}"]])
        strap(cell, x0 + 9.4, y["gate_b_l"], y[f"gate_b{k}"], [y["gate_b_l"], y[f"gate_b{k}"]])
        strap(cell, x0 + 10.2, 0, y["c"], [y["c"]])

    # tails to the pairs: pad pairs a|b, vdd pairs b|a
    for x0 in (14, 20, 26, 32):
        strap(cell, x0, y["tail_a_row"], y["tail_p"], [y["tail_a_row"], y["tail_p"]])
    for x0 in (47, 53, 59, 65):
        strap(cell, x0, y["tail_a_row"], y["tail_v"], [y["tail_a_row"], y["tail_v"]])
    for x0 in (44, 52, 58, 66):
        strap(cell, x0, y["tail_b_row"], y["tail_p"], [y["tail_b_row"], y["tail_p"]])
    for x0 in (17, 24, 30, 37):
        strap(cell, x0, y["tail_b_row"], y["tail_v"], [y["tail_b_row"], y["tail_v"]])

    # ports at the edges, supplies between the rows
    strap(cell, 4.0, y["x"], height, [y["x"]])
    strap(cell, TAP_WIDTH - 4.0, y["x"], height, [y["x"]])
    strap(cell, 11.0, 0, y["vbn"], [y["vbn"]])
    strap(cell, 0.8, y["vdd_logic"], y["vdd"], [y["vdd_logic"], y["vdd"]])
    strap(cell, TAP_WIDTH - 1.0, y["vss_logic"], y["vss_a"], [y["vss_logic"], y["vss_b"], y["vss_a"]], width=0.6)
    for x0 in (5.0, 41.0, 71.0):
        strap(cell, x0, y["vss_b"], y["vss_a"], [y["vss_b"], y["vss_a"]], width=0.6)
    for x0 in range(8, 73, 8):
        stack(cell, 2, 5, x0, y["pad"])
    for x0 in (3, 7, 11, 40.5, 70, 74):
        stack(cell, 2, 5, x0, y["vdd"])
        box(cell, M5, x0 - 0.35, y["vdd"] - 0.35, x0 + 0.35, y["vdd"] + 0.35)
        box(cell, TOPVIA1, x0 - 0.21, y["vdd"] - 0.21, x0 + 0.21, y["vdd"] + 0.21)
    for x0 in (3, 7, 11, 40.5, 70, 74):
        stack(cell, 2, 4, x0, y["vss_b"])
    return cell, y, height


# ------------------------------------------------------------------------------
# Main pair, main tail rows, termination and replica
# ------------------------------------------------------------------------------
MAIN_WIDTH = 124.0
TAIL_ROWS = 5
RESISTOR_PITCH = 5.0


def main_pair(cell, device, x0, y0, gate_label, gate_y, labels):
    """The 20 fingers with Metal2 and Metal3 over every strip, drains up to a
    Metal4 bar, sources down to the tail bar, and the gate fingers joined by
    poly bars with contacts above and below the active area."""
    cell.add(gdstk.Reference(device.cell, (x0, y0)))
    h = device.top
    for index, u in enumerate(device.strips):
        x = x0 + u
        up = index % 2 == 1
        box(cell, M1, x - 0.105, y0, x + 0.105, y0 + h)
        # Metal2 and Metal3 of a drain and of a source overlap only over the
        # middle of the finger, which keeps the pad's coupling to the tail low
        if up:
            m2, m3 = (y0 + 1.5, y0 + h + 1.6), (y0 + 2.75, y0 + h + 1.6)
        else:
            m2, m3 = (y0 - 1.6, y0 + h - 1.5), (y0 - 1.6, y0 + h - 2.75)
        box(cell, M2, x - 0.13, m2[0], x + 0.13, m2[1])
        box(cell, M3, x - 0.13, m3[0], x + 0.13, m3[1])
        for k in range(9):
            yv = y0 + 0.3 + 0.55 * k
            if m2[0] + 0.145 <= yv <= m2[1] - 0.145:
                box(cell, VIA1, x - 0.095, yv - 0.095, x + 0.095, yv + 0.095)
        for k in range(int((m3[1] - m3[0] - 0.6) / 0.5) + 1):
            yv = m3[0] + 0.3 + 0.5 * k
            box(cell, VIA2, x - 0.095, yv - 0.095, x + 0.095, yv + 0.095)
        for yv in ((y0 + h + 0.85, y0 + h + 1.35) if up else (y0 - 1.35, y0 - 0.85)):
            box(cell, VIA3, x - 0.095, yv - 0.095, x + 0.095, yv + 0.095)
    left, right = x0 - 0.8, x0 + device.right
    for base, sign in ((y0 + h, 1), (y0, -1)):
        box(cell, POLY, x0 + device.gates[0][0] - 0.1, base + sign * 0.18, x0 + device.gates[-1][1] + 0.1,
            base + sign * 0.48)
        box(cell, M1, left, base + sign * 0.2, right, base + sign * 0.46)
        for g0, g1, _ in device.gates:
            g = x0 + (g0 + g1) / 2
            box(cell, CONT, g - 0.08, base + sign * 0.25, g + 0.08, base + sign * 0.41)
    box(cell, M1, left, y0 - 0.46, left + 0.3, y0 + h + 0.46)
    box(cell, M4, x0 - 0.3, y0 + h + 0.6, right + 0.3, y0 + h + 1.6)

    # gate out to the block's left edge on Metal4
    stack(cell, 1, 4, left + 0.15, gate_y)
    box(cell, M4, 1.9, gate_y - 0.2, left + 0.35, gate_y + 0.2)
    labels.append((gate_label, M4, 2.1, gate_y))


def main_cell(dev, labels, bands):
    cell = gdstk.Cell("driver_main")
    tail, pair, resistor = dev["tail_main"], dev["main_pair"], dev["resistor"]

    # main tail: five rows of 123 units between dummies, gates down to vbn
    x_tail = 6.0
    strips = ["vss" if i % 2 else "tail" for i in range(126)]
    strips[0], strips[125] = "vss", "tail"
    gates = ["<"] + ["vbn"] * 123 + [">"]
    rows = []
    for k in range(TAIL_ROWS):
        active = 1.5 + 5.85 * k
        y = {"vbn": active - 0.75, "tail": active + 1.5 + 0.75, "vss": active + 1.5 + 1.85}
        row(cell, tail, x_tail, active, False, strips, gates, y)
        track(cell, y["vbn"], 3.0, x_tail + tail.right)
        track(cell, y["tail"], x_tail, x_tail + tail.right, 0.4)
        track(cell, y["vss"], x_tail, x_tail + tail.right, 0.4)
        substrate_tie(cell, x_tail, x_tail + tail.right, y["vss"] + 0.45, y["vss"] + 0.95)
        box(cell, M1, x_tail, y["vss"] - 0.145, x_tail + tail.right, y["vss"] + 0.95)
        rows.append(y)

    # main pair above the pad band, pad side under the termination
    y_pair = 37.0
    main_pair(cell, pair, 12.0, y_pair, "d_n", y_pair + 1.5, labels)
    main_pair(cell, pair, 62.0, y_pair, "d_p", y_pair + 2.5, labels)
    tail_bar = (y_pair - 1.6, y_pair - 0.6)
    box(cell, M4, 7.0, tail_bar[0] - 1.5, 101.0, tail_bar[1])

    # tail risers: 2.4 um (4.8 mA) on either side of each device of the pair,
    # which takes all 8 mA in turn, and 1.6 um between, none more than 25 um
    # from the next, so that a row's 1.6 mA leaves its narrow tracks soon
    for x, width in ((9.0, 2.4), (26.0, 2.4), (41.0, 1.6), (58.0, 2.4), (76.0, 2.4), (100.0, 1.6)):
        half = width / 2
        box(cell, M3, x - half, rows[0]["tail"] - 0.2, x + half, tail_bar[1])
        via_array(cell, 3, x - half, tail_bar[0] - 1.5, x + half, tail_bar[1])
        for y in rows:
            via_array(cell, 2, x - half, y["tail"] - 0.2, x + half, y["tail"] + 0.2)

    # vss risers into the vss band, vbn riser down to the vbn line
    for x in (15.0, 32.0, 49.0, 66.0, 88.0, 110.0):
        box(cell, M3, x - 0.4, rows[0]["vss"] - 0.2, x + 0.4, rows[-1]["vss"] + 0.2)
        via_array(cell, 3, x - 0.4, bands["vss"][0], x + 0.4, bands["vss"][1])
        for y in rows:
            via_array(cell, 2, x - 0.4, y["vss"] - 0.2, x + 0.4, y["vss"] + 0.2)
    strap(cell, 3.5, bands["vbn"][0] + 0.15, rows[-1]["vbn"], [y["vbn"] for y in rows])
    via_array(cell, 3, 3.35, bands["vbn"][0], 3.65, bands["vbn"][1])

    # termination (8 units) and replica (16 units), bottom heads to pad and rep
    y_res = y_pair + pair.top + 3.0
    for k in range(24):
        cell.add(gdstk.Reference(resistor.cell, (2.0 + RESISTOR_PITCH * k, y_res)))
    for k0, k1, layer_plate in ((0, 8, "pad"), (8, 24, "rep")):
        x0, x1 = 2.0 + RESISTOR_PITCH * k0, 2.0 + RESISTOR_PITCH * (k1 - 1) + 4.0
        x0 -= 0.4 if k0 else 0.0
        for head in (-0.28, 6.18):
            box(cell, M2, x0, y_res + head - 0.2, x1, y_res + head + 0.2)
            box(cell, M3, x0, y_res + head - 0.3, x1, y_res + head + 0.3)
        for k in range(k0, k1):
            for i in range(7):
                x = 2.0 + RESISTOR_PITCH * k + 0.5 + 0.5 * i
                for head in (-0.28, 6.18):
                    box(cell, VIA1, x - 0.095, y_res + head - 0.095, x + 0.095, y_res + head + 0.095)
                    box(cell, VIA2, x - 0.095, y_res + head - 0.095, x + 0.095, y_res + head + 0.095)
                box(cell, VIA3, x - 0.095, y_res - 0.28 - 0.095, x + 0.095, y_res - 0.28 + 0.095)
        plate = (x0, y_pair + pair.top + 0.6, x1 if k1 == 24 else x1 + 0.3, y_res - 0.28 + 0.3)
        if layer_plate == "pad":
            box(cell, M4, x0, plate[1], x1, plate[3])
        else:
            box(cell, M4, x0, plate[1], x1, plate[3])
            labels.append(("rep", M4, x1 - 1.0, plate[1] + 1.0))

    # vdd heads up to TopMetal1
    top_head = y_res + 6.18
    x0, x1 = 2.0, 2.0 + RESISTOR_PITCH * 23 + 4.0
    box(cell, M4, x0, top_head - 0.4, x1, top_head + 0.4)
    box(cell, M5, x0, top_head - 0.4, x1, top_head + 0.4)
    for k in range(24):
        for i in range(7):
            x = 2.0 + RESISTOR_PITCH * k + 0.5 + 0.5 * i
            box(cell, VIA3, x - 0.095, top_head - 0.095, x + 0.095, top_head + 0.095)
            box(cell, VIA4, x - 0.095, top_head - 0.095, x + 0.095, top_head + 0.095)
        for i in range(3):
            x = 2.0 + RESISTOR_PITCH * k + 0.8 + 1.2 * i
            box(cell, TOPVIA1, x - 0.21, top_head - 0.21, x + 0.21, top_head + 0.21)
    box(cell, TM1, x0, top_head - 1.0, x1, top_head + 1.0)

    # pad: Metal5 over the Metal4 plate, down its right end to the pad band
    pad_top = y_res - 0.28 + 0.3
    box(cell, M5, 2.0, y_pair + pair.top + 0.6, 2.0 + RESISTOR_PITCH * 7 + 4.0, pad_top)
    via_array(cell, 4, 2.0, y_pair + pair.top + 0.6, 2.0 + RESISTOR_PITCH * 7 + 4.0, pad_top)
    box(cell, M5, 36.0, bands["pad"][0], 41.0, pad_top)

    # pad port on TopMetal1 over the termination
    plate = (2.0, y_pair + pair.top + 0.6, 2.0 + RESISTOR_PITCH * 7 + 4.0, pad_top)
    box(cell, TM1, *plate)
    for i in range(int((plate[2] - plate[0] - 1.3) / 1.0) + 1):
        for y in (plate[1] + 0.65, plate[3] - 0.65):
            x = plate[0] + 0.65 + 1.0 * i
            box(cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    labels.append(("pad", TM1, 3.0, (plate[1] + plate[3]) / 2))

    # vdd: TopMetal1 down the right edge to the vdd band
    box(cell, TM1, MAIN_WIDTH - 5.0, bands["vdd"][0], MAIN_WIDTH - 1.0, top_head + 1.0)
    labels.append(("vdd", TM1, MAIN_WIDTH - 3.0, top_head))
    return cell


TAPS = ("post", "ca0", "ca1", "cb0", "cb1")
TAP_INPUTS = {"post": ("dd_p", "dd_n"), "ca0": ("a_p", "a_n"), "ca1": ("ad_p", "ad_n"),
              "cb0": ("b_p", "b_n"), "cb1": ("bd_p", "bd_n")}


def driver(dev):
    top = gdstk.Cell("tx_driver")
    tap, y, height = tap_cell(dev)
    end = MAIN_WIDTH + TAP_WIDTH * len(TAPS)
    bands = {"pad": (y["pad"] - PAD_BAND / 2, y["pad"] + PAD_BAND / 2), "vdd": (y["vdd"] - 1.5, y["vdd"] + 1.5),
             "vss": (y["vss_b"] - BAND / 2, y["vss_b"] + BAND / 2), "vbn": (-1.5, -0.7)}
    labels = []
    top.add(gdstk.Reference(main_cell(dev, labels, bands), (0, 0)))

    # taps, abutted so that their supply and bias tracks run through
    for index, name in enumerate(TAPS):
        x0 = MAIN_WIDTH + TAP_WIDTH * index
        top.add(gdstk.Reference(tap, (x0, 0)))
        positive, negative = TAP_INPUTS[name]
        labels.append((positive, M3, x0 + 4.0, height))
        labels.append((negative, M3, x0 + TAP_WIDTH - 4.0, height))
        for k in range(6):
            code = f"post{k}" if name == "post" else f"{name}_{k}"
            labels.append((code, M3, x0 + k * SLOT + 10.2, -0.1))
        box(top, M3, x0 + 10.85, bands["vbn"][0], x0 + 11.15, 0.0)
        via_array(top, 3, x0 + 10.85, bands["vbn"][0], x0 + 11.15, bands["vbn"][1])

    # bands: pad on Metal5, vdd on TopMetal1, vss on Metal4 and Metal5, vbn on Metal4
    box(top, M5, 36.0, bands["pad"][0], end - 0.5, bands["pad"][1])
    box(top, TM1, MAIN_WIDTH - 5.0, bands["vdd"][0], end - 0.5, bands["vdd"][1])
    box(top, M4, 2.0, bands["vss"][0], end - 0.5, bands["vss"][1])
    box(top, M5, 2.0, bands["vss"][0], end - 0.5, bands["vss"][1])
    via_array(top, 4, 2.0, bands["vss"][0], end - 0.5, bands["vss"][1], pitch=1.0)
    box(top, M4, 2.0, bands["vbn"][0], end - 0.5, bands["vbn"][1])

    # vss on TopMetal2, reached every 20 um through a TopMetal1 landing
    middle = y["vss_b"]
    box(top, TM2, 2.0, middle - 5.0, end - 0.5, middle + 5.0)
    for x in range(10, int(end) - 5, 20):
        box(top, TM1, x - 2.0, middle - 1.1, x + 2.0, middle + 1.1)
        for dy in (-0.42, 0.42):
            box(top, TOPVIA1, x - 1.41, middle + dy - 0.21, x - 0.99, middle + dy + 0.21)
        box(top, TOPVIA2, x + 0.55, middle - 0.45, x + 1.45, middle + 0.45)
    labels.append(("vss", TM2, 1.0 + MAIN_WIDTH / 2, middle))
    labels.append(("vbn", M4, MAIN_WIDTH / 2, sum(bands["vbn"]) / 2))
    for text, layer, x, y0 in labels:
        label(top, text, layer, x, y0)
    return top


def main():
    """tx_driver.py [GDS] [--png PNG]: writes the GDS, and with --png the
    datasheet's picture of it."""
    args = sys.argv[1:]
    png = args.pop(args.index("--png") + 1) if "--png" in args else None
    out = pathlib.Path(args[0] if args else ROOT / "build" / "layout" / "tx_driver.gds")
    top = driver(devices())
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in [top, *top.dependencies(True)]:
        library.add(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out) + ".new")
    os.replace(str(out) + ".new", out)
    if png:
        subprocess.run(["klayout", "-zz", "-rd", f"gds={out}", "-rd", f"png={png}", "-r",
                        str(ROOT / "layout" / "picture.py")], check=True)
        print(f"tx_driver.py: picture of {out} written to {png}")


if __name__ == "__main__":
    main()

# ==============================================================================
# blockruns.py  block simulations that give the model its parameters
# ==============================================================================
import argparse
import concurrent.futures
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from biaxo import model, spice
from biaxo.measure import UNDECIDED, crossings, digitise, read_wrdata, sample

ROOT = Path(__file__).resolve().parent.parent
LANE_CODES = ROOT / "benches" / "lane_codes.toml"


# ==============================================================================
# Decks
# ==============================================================================
UI = model.UI
CML_SWING = 0.6
MUX_LOAD_CLOCK_OHM = 293
MUXES = ("d", "dd")
# driver step events: mux, slot of the rise, slot of the fall (slot k starts at 1 ns + k UI)
EVENTS = (("d", 2, 5), ("dd", 8, 11))
DRIVER_SLOTS = 14
SHAPE_STEP_PS = 4.0
SHAPE_START_PS = -500.0
SHAPE_STOP_PS = 600.0
TAP_OF_MUX = {"dd": "post", "a": "a0", "ad": "a1", "b": "b0", "bd": "b1"}
PAD_BELOW_VDD = 0.15
TRIM_CODES = (0, 8, 16, 24, 31, 32, 40, 48, 56, 63)
# code laws: zero, either side of each major carry and full scale
TAP_LAW_CODES = (0, 31, 32, 63)


def deck(title, header, netlist, body, control):
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      f".include {spice.pdk_root() / spice.STDCELLS}", *body,
                      ".control", "set num_threads=1", *control,
                      "rusage totiter traniter tranpoints", ".endc", ".end", ""])


def supplies(vdd):
    return ["* supplies", f"vdrv vdd 0 {vdd}", f"vbench vdd_b 0 {vdd}", f"vlogic vdd_l 0 {vdd}"]


def bench_inverter():
    return [".subckt bench_inv a y vb wn=1u wp=2u",
            "xn y a 0 0 sg13_lv_nmos w={wn} l=0.13u",
            "xp y a vb vb sg13_lv_pmos w={wp} l=0.13u",
            ".ends bench_inv"]


def slot_start(slot):
    return 1e-9 + slot * UI


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def mux_inputs(name, bits, vdd):
    """CMOS inputs of a mux that sends bits[k] in slot k, in0 in even slots.

    Each input changes 100 ps into the slot before its own, while the mux
    has it deselected, through inverters sized as the serialiser outputs.
    """
    lines = []
    for side, parity in (("in0", 0), ("in1", 1)):
        level = bits[parity]
        points = [(0.0, vdd * level)]
        for slot in range(parity, len(bits), 2):
            if bits[slot] != level:
                start = slot_start(slot - 1) + 100e-12
                points += [(start, vdd * level), (start + 40e-12, vdd * bits[slot])]
                level = bits[slot]
        lines += [f"v{name}{side} {name}{side}_src 0 {pwl(points)}",
                  f"x{name}{side}n {name}{side}_src {name}{side}_n vdd_b bench_inv wn=1u wp=2u",
                  f"x{name}{side}p {name}{side}_n {name}{side}_p vdd_b bench_inv wn=3u wp=6u"]
    return lines


def cml_clock(name, vdd):
    """CML clock crossing at 1 ns + k UI, ck_p high in even slots, through the clock buffer's load."""
    low, high = vdd - CML_SWING, vdd
    return [f"v{name}ckp {name}ckp_src 0 pulse({low} {high} 0.98n 40p 40p 460p 1n)",
            f"v{name}ckn {name}ckn_src 0 pulse({high} {low} 0.98n 40p 40p 460p 1n)",
            f"r{name}ckp {name}ckp_src {name}ck_p {MUX_LOAD_CLOCK_OHM}",
            f"r{name}ckn {name}ckn_src {name}ck_n {MUX_LOAD_CLOCK_OHM}"]


def bias(trim, vdd):
    nodes, lines = spice.code_pins("ttrim", trim, 6)
    return ["* bias from the bench reference", "iiref vdd_b iref 100u", "riref vdd_b iref 1meg",
            *lines, f"xbias iref {' '.join(nodes)} vbn vbc vdd 0 tx_bias"]


def driver_deck(edge, trim, vdd):
    """Each mux steps once up and once down in turn, the pad held at its mean."""
    body = supplies(vdd) + bench_inverter() + bias(trim, vdd)
    edges, tied = spice.code_pins("edge", edge, 2)
    body += tied
    for name in MUXES:
        bits = [0] * (DRIVER_SLOTS + 1)
        for mux, up, down in EVENTS:
            if mux == name:
                bits[up:down] = [1] * (down - up)
        body += [f"* {name} mux"] + cml_clock(name, vdd) + mux_inputs(name, bits, vdd)
        body.append(f"x{name}mux {name}in0_p {name}in0_n {name}in1_p {name}in1_n "
                    f"{name}ck_p {name}ck_n vbc {' '.join(edges)} {name}_p {name}_n vdd 0 tx_mux_cml")
    # The canceller taps are identical cells to the post tap and rest at x = 0.
    pins = []
    for prefix in ("post", "ca0_", "ca1_", "cb0_", "cb1_"):
        nodes, tied = spice.code_pins(prefix, 63, 6)
        pins += nodes
        body += tied
    body += [f"vxhigh xhigh 0 {vdd}", f"vxlow xlow 0 {vdd - CML_SWING:.4f}"]
    quiet = "xlow xhigh " * 4
    body += ["* driver, every tap at code 63, pad held at its mean",
             f"xdrv d_p d_n dd_p dd_n {quiet}{' '.join(pins)} vbn pad rep vdd 0 tx_driver",
             f"vpad pad 0 dc {vdd - PAD_BELOW_VDD:.4f} ac 1"]
    stop = slot_start(DRIVER_SLOTS)
    vectors = ["i(vpad)"] + [f"v({name}_{side})" for name in MUXES for side in ("p", "n")]
    control = ["ac lin 3 1g 3g",
               "let y1 = i(vpad)[0]", "let y3 = i(vpad)[2]",
               "let g1 = real(y1)", "let b1 = imag(y1)", "let g3 = real(y3)", "let b3 = imag(y3)",
               'echo "admittance $&g1 $&b1 $&g3 $&b3"',
               f"tran 1p {stop * 1e9:.4f}n 0 5p",
               f"wrdata driver{edge}.txt {' '.join(vectors)}"]
    return body, control, vectors


def tail_deck(vdd):
    """Operating points: replica drop at the trim codes, replica resistance, tap laws.

    d is held at 1, so the main tail flows into the replica. The taps sit
    at code 63 with their data at 0, which puts none of their current on
    the pad, and each tap's data is then raised alone. Every code pin is
    driven as the logic drives it.
    """
    high, low = vdd, vdd - CML_SWING
    body = supplies(vdd)
    body += ["* bias from the bench reference", "iiref vdd_b iref 100u", "riref vdd_b iref 1meg"]
    trim, lines = spice.logic_pins("ttrim", 32, 6, vdd)
    body += lines
    body.append(f"xbias iref {' '.join(trim)} vbn vbc vdd 0 tx_bias")
    pins, tap_pins = [], {}
    for prefix, tap in zip(("post", "ca0_", "ca1_", "cb0_", "cb1_"), TAP_OF_MUX.values()):
        nodes, lines = spice.logic_pins(prefix, 63, 6, vdd)
        pins += nodes
        tap_pins[tap] = nodes
        body += lines
    inputs = []
    for name in ("d",) + tuple(TAP_OF_MUX):
        level = 1 if name == "d" else 0
        body += [f"v{name}p {name}_p 0 dc {high if level else low:.4f}",
                 f"v{name}n {name}_n 0 dc {low if level else high:.4f}"]
        inputs.append(f"{name}_p {name}_n")
    body += [f"xdrv {' '.join(inputs)} {' '.join(pins)} vbn pad rep vdd 0 tx_driver",
             f"vpad pad 0 dc {vdd - PAD_BELOW_VDD:.4f}",
             "irep vdd_b rep dc 0"]

    control = []
    for code in TRIM_CODES:
        control += spice.alter_code(trim, code, vdd)
        control += ["op", "let drop = v(vdd) - v(rep)", f'echo "tail {code} $&drop"']
    control += spice.alter_code(trim, 32, vdd)
    control += ["op", "let drop = v(vdd) - v(rep)", "let pad = i(vpad)", 'echo "replica 0 $&drop"',
                'echo "tap 0 $&pad"', "alter irep dc = 1m", "op", "let drop = v(vdd) - v(rep)",
                'echo "replica 1 $&drop"', "alter irep dc = 0"]
    for number, name in enumerate(TAP_OF_MUX, 1):
        control += [f"alter v{name}p dc = {high:.4f}", f"alter v{name}n dc = {low:.4f}", "op",
                    "let pad = i(vpad)", f'echo "tap {number} $&pad"',
                    f"alter v{name}p dc = {low:.4f}", f"alter v{name}n dc = {high:.4f}"]

    # tap laws: pad current with the tap's data low and high at each code
    for number, (name, tap) in enumerate(TAP_OF_MUX.items(), 1):
        for code in TAP_LAW_CODES:
            control += spice.alter_code(tap_pins[tap], code, vdd)
            control += ["op", "let pad = i(vpad)", f'echo "taplaw {number} {code} 0 $&pad"',
                        f"alter v{name}p dc = {high:.4f}", f"alter v{name}n dc = {low:.4f}", "op",
                        "let pad = i(vpad)", f'echo "taplaw {number} {code} 1 $&pad"',
                        f"alter v{name}p dc = {low:.4f}", f"alter v{name}n dc = {high:.4f}"]
        control += spice.alter_code(tap_pins[tap], 63, vdd)
    return body, control


def tail_figures(run):
    drops = spice.echoed(run.log, "tail")
    if [int(row[0]) for row in drops] != list(TRIM_CODES):
        raise spice.SpiceError("tail deck did not give every trim code it ran")
    replica = {int(row[0]): row[1] for row in spice.echoed(run.log, "replica")}
    ohm = (replica[0] - replica[1]) / 1e-3
    taps = {int(row[0]): row[1] for row in spice.echoed(run.log, "tap")}
    # i(vpad) falls as the driver sinks more from the pad
    units = {tap: (taps[0] - taps[number]) / 63 * 1e6
             for number, tap in enumerate(TAP_OF_MUX.values(), 1)}
    # a tap with its sign reversed is kept, so that its rows show it
    if not 15 < ohm < 40 or min(abs(unit) for unit in units.values()) < 1:
        raise spice.SpiceError(f"tail deck: replica {ohm:.2f} ohm, tap units {units}")
    # the trim is binary weighted and nearly linear, so the codes between are interpolated
    drop = np.interp(np.arange(64), TRIM_CODES, [row[1] * 1e3 for row in drops])
    return {"drop_mv": drop, "replica_ohm": ohm, "tap_unit_ua": units,
            "tap_law_ua": tap_laws(run)}


def tap_laws(run):
    """Each tap's sink current with its data high less that with it low, at each law code."""
    rows = spice.echoed(run.log, "taplaw")
    found = {}
    for number, code, data, current in rows:
        key = (int(number), int(code), int(data))
        if key in found:
            raise spice.SpiceError(f"tail deck: tap law row {key} given twice")
        found[key] = current
    laws = {}
    for number, tap in enumerate(TAP_OF_MUX.values(), 1):
        missing = [(code, data) for code in TAP_LAW_CODES for data in (0, 1)
                   if (number, code, data) not in found]
        if missing:
            raise spice.SpiceError(f"tail deck: tap {tap} has no law point at {missing}")
        # i(vpad) falls as the driver sinks more from the pad
        laws[tap] = [[code, (found[(number, code, 0)] - found[(number, code, 1)]) * 1e6]
                     for code in TAP_LAW_CODES]
    return laws


def front_deck(vdd):
    """Operating points of rx_front at every vref code, the pad at the far pad's mean."""
    codes, lines = spice.logic_pins("vc", 0, 5, vdd)
    body = supplies(vdd) + lines
    body += [f"xfront pad vref {' '.join(codes)} cal vdd 0 rx_front", "rcal cal 0 1",
             f"vpad pad 0 dc {vdd - 0.111:.4f}"]
    control = []
    for code in range(32):
        control += spice.alter_code(codes, code, vdd)
        control += ["op", "let below = v(vdd) - v(vref)", "let term = (v(vdd) - v(pad)) / i(vpad)",
                    f'echo "vref {code} $&below $&term"']
    return body, control


def front_figures(run):
    rows = spice.echoed(run.log, "vref")
    if [int(row[0]) for row in rows] != list(range(32)):
        raise spice.SpiceError("rx_front deck did not give every vref code")
    below = [row[1] * 1e3 for row in rows]
    if np.any(np.diff(below) >= 0):
        raise spice.SpiceError("vref does not rise with its code")
    return {"vref_below_vdd_mv": below, "termination_ohm": float(np.mean([row[2] for row in rows]))}


# ------------------------------------------------------------------------------
# Samplers
# ------------------------------------------------------------------------------
SLICER_CYCLES = 24
SLICER_START = 1e-9
# The data samplers are rx_slicer_data, and the error sampler, with its
# threshold DAC, is rx_slicer. A threshold code of None marks a data slicer.
TRIM_LAW_CODES = (0, 31, 32, 63)
THRESHOLD_LAW_CODES = (0, 31, 32, 63, 64, 65, 95, 96, 127)
# The first pass places each threshold code within a wide window about a
# 4.2 mV step. Codes below 64 sit higher, as a DAC that steps back at its
# MSB carry puts them.
THRESHOLD_GUESS_MV = 4.2
THRESHOLD_BELOW_MSB_MV = 20.0
THRESHOLD_WINDOW_MV = 90.0


def threshold_window(code):
    centre = (code - 64) * THRESHOLD_GUESS_MV + (THRESHOLD_BELOW_MSB_MV if code < 64 else 0.0)
    return (centre - THRESHOLD_WINDOW_MV) * 1e-3, (centre + THRESHOLD_WINDOW_MV) * 1e-3


def law_ramps():
    """name: trim code, threshold code, input ramp from, to (V), for every law point."""
    ramps = {"mid": (32, None, -8e-3, 8e-3), "trim0": (0, None, -60e-3, -10e-3),
             "trim31": (31, None, -20e-3, 15e-3), "trim63": (63, None, 10e-3, 60e-3),
             "err_trim0": (0, 64, -60e-3, -10e-3), "err_trim31": (31, 64, -20e-3, 15e-3),
             "err_mid": (32, 64, -8e-3, 8e-3), "err_trim63": (63, 64, 10e-3, 60e-3)}
    for code in THRESHOLD_LAW_CODES:
        if code != 64:
            ramps[f"thr{code}"] = (32, code, *threshold_window(code))
    return ramps


RAMPS = law_ramps()
# The samplers are simulated in two decks a pass, which run at once: the
# trims' law points with the aperture sweeps, and the threshold's law points,
# about the same number of devices and code-pin buffers each.
SAMPLER_GROUPS = ("trim", "thr")


def group_ramps(group, ramps=None):
    """The law points of one sampler group."""
    if group not in SAMPLER_GROUPS:
        raise ValueError(f"no sampler group {group}")
    ramps = RAMPS if ramps is None else ramps
    return {name: ramp for name, ramp in ramps.items() if name.startswith("thr") == (group == "thr")}


def group_apertures(group):
    return APERTURES if group == "trim" else {}
# Input steps sweep past the clock edge. A step from -3a to +a is seen only
# when a quarter or less of the slicer's weighting lies before it, and one
# from -a to +3a when three quarters or less do.
APERTURES = {"quarter": (-15e-3, 5e-3), "three_quarters": (-5e-3, 15e-3)}
STEP_SWEEP_PS = (-30.0, 5.0)
# the second pass ramps this far past the first pass's resolution either side
FINE_MARGIN_V = 4e-3


def slicer_edge(cycle):
    return SLICER_START + cycle * model.PERIOD


def slicer_pins(name, trim, threshold=None, inputs=None, supply="vdd", vdd=None):
    """A data slicer (rx_slicer_data) without a threshold code, else the error sampler.

    With vdd given, the code pins are driven as the logic drives them,
    otherwise tied to the bench rails.
    """
    inputs = inputs or f"{name}_ip {name}_in {name}_ck"
    lines = []

    def pins(prefix, code, width):
        if vdd is None:
            return " ".join("vdd_b" if (code >> k) & 1 else "0" for k in range(width))
        nodes, driven = spice.logic_pins(f"{name}_{prefix}", code, width, vdd)
        lines.extend(driven)
        return " ".join(nodes)

    trims = pins("tr", trim, 6)
    if threshold is None:
        return [f"x{name} {inputs} {trims} q{name} qb{name} {supply} 0 rx_slicer_data", *lines]
    thresholds = pins("th", threshold, 7)
    return [f"x{name} {inputs} {trims} {thresholds} q{name} qb{name} {supply} 0 rx_slicer", *lines]


def slicer_input(name, points, common):
    """Differential input about the pad's common mode, 25 ohm a leg."""
    plus = [(t, common + v / 2) for t, v in points]
    minus = [(t, common - v / 2) for t, v in points]
    return [f"v{name}p {name}_sp 0 {pwl(plus)}", f"v{name}n {name}_sn 0 {pwl(minus)}",
            f"r{name}p {name}_sp {name}_ip 25", f"r{name}n {name}_sn {name}_in 25"]


def ramp_deck(vdd, ramps, apertures, output, driven):
    """Threshold ramps, and input steps swept past the clock edge, on one clock.

    With driven set, the ramped samplers' code pins are driven as the
    logic drives them, otherwise tied to the bench rails.
    """
    common = vdd - PAD_BELOW_VDD
    stop = slicer_edge(SLICER_CYCLES)
    body = supplies(vdd)
    body.append(f"vck ck_src 0 pulse(0 {vdd} {SLICER_START - 20e-12:.6g} 40p 40p 460p 1n)")
    for name, (trim, threshold, low, high) in ramps.items():
        body += slicer_input(name, [(0.0, low), (SLICER_START, low), (stop, high)], common)
        body += [f"r{name}ck ck_src {name}_ck 100",
                 *slicer_pins(name, trim, threshold, vdd=vdd if driven else None),
                 f"cq{name} q{name} 0 15f"]
    for name, (before, after) in apertures.items():
        points = [(0.0, before)]
        for cycle in range(SLICER_CYCLES):
            edge = slicer_edge(cycle)
            step = edge + (STEP_SWEEP_PS[0] + cycle * STEP_SWEEP_PS[1]) * 1e-12
            points += [(step - 5e-12, before), (step + 5e-12, after),
                       (edge + 600e-12, after), (edge + 620e-12, before)]
        body += slicer_input(name, points, common)
        body += [f"r{name}ck ck_src {name}_ck 100", *slicer_pins(name, 32),
                 f"cq{name} q{name} 0 15f"]
    first = next(iter(ramps))
    vectors = [f"v({first}_ck)"] + [f"v(q{name})" for name in list(ramps) + list(apertures)]
    control = [f"tran 2p {stop * 1e9:.4f}n 0 10p", f"wrdata {output} {' '.join(vectors)}"]
    return body, control, vectors


def slicer_deck(vdd, group=None):
    """First pass: every law point of the group in a wide window, and its aperture sweeps.

    The law points' code pins are driven by the logic's buffers here too.
    Tied to the rails, the threshold DAC's pins do not bounce with r and p,
    and the law moves by up to 50 mV (code 63 at tt), far outside the second
    pass's windows.
    """
    if group is None:
        return ramp_deck(vdd, RAMPS, APERTURES, "slicer.txt", driven=True)
    return ramp_deck(vdd, group_ramps(group), group_apertures(group), f"slicer_{group}.txt",
                     driven=True)


def fine_ramps(coarse, first=None):
    """Second pass: each law point ramped across the first pass's resolution about its result.

    first is the first pass's ramps, every law point unless given.
    """
    ramps = {}
    for name, (trim, threshold, low, high) in (RAMPS if first is None else first).items():
        if name not in coarse:
            raise spice.SpiceError(f"slicer first pass gave no threshold for {name}")
        half = (high - low) / SLICER_CYCLES + FINE_MARGIN_V
        ramps[name] = (trim, threshold, coarse[name] - half, coarse[name] + half)
    return ramps


def law_deck(vdd, coarse, group=None):
    if group is None:
        return ramp_deck(vdd, fine_ramps(coarse), {}, "law.txt", driven=True)
    return ramp_deck(vdd, fine_ramps(coarse, group_ramps(group)), {}, f"law_{group}.txt",
                     driven=True)


def switch_point(bits, values, name):
    """Value midway between the last 0 and the first 1 of a run of 0s then 1s.

    The first cycle is left out, because the latch starts at random.
    A slicer near its threshold may toggle for a cycle or two, as its
    last decision pulls the next.
    """
    bits, values = bits[1:], values[1:]
    ones, zeros = np.flatnonzero(bits == 1), np.flatnonzero(bits == 0)
    if len(ones) == 0 or len(zeros) == 0 or ones[0] == 0 or zeros[-1] == len(bits) - 1:
        raise spice.SpiceError(f"slicer {name} decisions do not go from 0 to 1 in the sweep")
    if zeros[-1] - ones[0] > 3:
        raise spice.SpiceError(f"slicer {name} toggles over {zeros[-1] - ones[0] + 1} cycles")
    return float((values[ones[0]] + values[zeros[-1]]) / 2)


def ramp_switches(folder, output, ramps, apertures, vdd):
    """Input at which each ramped sampler switches (V), and each swept step's switch instant (s)."""
    first = next(iter(ramps))
    vectors = [f"v({first}_ck)"] + [f"v(q{name})" for name in list(ramps) + list(apertures)]
    wave = read_wrdata(folder / output, ["time"] + vectors)
    t = wave["time"]
    clock = crossings(t, wave[f"v({first}_ck)"], vdd / 2, "rise")
    clock = clock[clock > SLICER_START - UI][:SLICER_CYCLES]
    if len(clock) != SLICER_CYCLES:
        raise spice.SpiceError(f"{output}: {len(clock)} clock edges, {SLICER_CYCLES} expected")

    def decisions(name):
        held = sample(t, wave[f"v(q{name})"], clock + 900e-12)
        bits = digitise(held, vdd)
        if np.any(bits == UNDECIDED):
            raise spice.SpiceError(f"slicer {name} left a decision undecided")
        return bits

    thresholds = {}
    for name, (trim, threshold, low, high) in ramps.items():
        inputs = low + (high - low) * (clock - SLICER_START) / (slicer_edge(SLICER_CYCLES) - SLICER_START)
        thresholds[name] = switch_point(decisions(name), inputs, name)

    # a step later than the sampling instant is not seen, so decisions go from 1 to 0
    steps = (STEP_SWEEP_PS[0] + np.arange(SLICER_CYCLES) * STEP_SWEEP_PS[1]) * 1e-12
    instants = {name: switch_point(1 - decisions(name), steps, name) for name in apertures}
    return thresholds, instants


def slicer_figures(folder, vdd, fine=None):
    """Sampler figures of the first pass, the law points from the second where it is given.

    The first pass is read from each group's slicer_GROUP.txt. fine is the
    second pass's threshold of every law point (V).
    """
    coarse, instants = {}, {}
    for group in SAMPLER_GROUPS:
        switches = ramp_switches(folder, f"slicer_{group}.txt", group_ramps(group),
                                 group_apertures(group), vdd)
        coarse |= switches[0]
        instants |= switches[1]
    thresholds = coarse if fine is None else fine
    missing = [name for name in RAMPS if name not in thresholds]
    if missing:
        raise spice.SpiceError(f"no threshold for {', '.join(missing)}")

    def law(names):
        return [[code, thresholds[name] * 1e3] for code, name in names]

    data = law((code, "mid" if code == 32 else f"trim{code}") for code in TRIM_LAW_CODES)
    error = law((code, "err_mid" if code == 32 else f"err_trim{code}") for code in TRIM_LAW_CODES)
    threshold = law((code, "err_mid" if code == 64 else f"thr{code}") for code in THRESHOLD_LAW_CODES)
    return {"slicer_offset_mv": thresholds["mid"] * 1e3,
            "trim_step_mv": mean_step(data), "err_trim_step_mv": mean_step(error),
            "threshold_step_mv": mean_step(threshold),
            "trim_low_mv": thresholds["trim0"] * 1e3, "trim_high_mv": thresholds["trim63"] * 1e3,
            "laws": {"trim_data": data, "trim_err": error, "threshold": threshold},
            "aperture_delay_ps": (instants["quarter"] + instants["three_quarters"]) / 2 * 1e12,
            "aperture_width_ps": (instants["three_quarters"] - instants["quarter"]) * 1e12,
            "coarse": coarse}


def mean_step(law):
    """Mean step of a law over its whole code range."""
    return (law[-1][1] - law[0][1]) / (law[-1][0] - law[0][0])


# The final slicer's drain moves by up to 0.7 V between levels 50 mV apart,
# so the levels are 10 mV apart.
NOISE_CLOCK_V = tuple(round(0.40 + 0.01 * step, 2) for step in range(31))


def noise_deck(vdd):
    """Slicer held as a preamplifier by a DC clock, input noise from .noise runs.

    A DC clock level holds the input pair in saturation with p and r part
    way down, as early in a decision. Each level gets its own operating
    point and noise run. The kit's default solver is kept, because KLU
    breaks .noise.
    """
    common = vdd - PAD_BELOW_VDD
    body = supplies(vdd) + [
        f"vck n_ck 0 dc {NOISE_CLOCK_V[0]}",
        f"vip n_sp 0 dc {common:.4f} ac 1", f"vin n_sn 0 dc {common:.4f}",
        "rip n_sp n_ip 25", "rin n_sn n_in 25",
        *slicer_pins("n", 32), "cqn qn 0 15f",
        # a symmetric first guess keeps Newton off a latched state
        f".nodeset v(xn.op)={vdd:.3f} v(xn.on)={vdd:.3f}"]
    control = []
    for number, level in enumerate(NOISE_CLOCK_V):
        control += [f"alter vck dc = {level}", "op",
                    "let balance = v(xn.op) - v(xn.on)", "let drain = v(xn.p)",
                    f'echo "balance {number} $&balance $&drain"',
                    "noise v(xn.op, xn.on) vip dec 20 1meg 100g",
                    # each noise run adds a spectrum plot and a total plot
                    f"setplot noise{2 * number + 1}",
                    "let density = inoise_spectrum", f"wrdata noise{number}.txt density",
                    "setplot const"]
    return body, control


def noise_figures(folder, run, aperture_ps, vdd):
    """White input noise at the clock level that puts p nearest half of vdd.

    The density at 1 GHz, above the flicker corner, is taken over a noise
    bandwidth of 1 / (2 aperture). Slower noise moves the decisions as an
    offset would and is left to the offset trims.
    """
    if "Using KLU" in run.log:
        raise spice.SpiceError("noise deck ran with KLU, which breaks .noise")
    rows = spice.echoed(run.log, "balance")
    usable = [row for row in rows if abs(row[1]) < 1e-3 and 0.2 * vdd < row[2] < 0.8 * vdd]
    if not usable:
        raise spice.SpiceError("noise deck: no clock level holds the slicer balanced and saturated")
    number = int(min(usable, key=lambda row: abs(row[2] - vdd / 2))[0])
    data = np.loadtxt(folder / f"noise{number}.txt", skiprows=1, ndmin=2)
    if data.shape[1] < 2 or not np.all(np.isfinite(data)) or data[-1, 0] < 1e9:
        raise spice.SpiceError(f"noise deck: garbled noise{number}.txt")
    density = float(np.interp(1e9, data[:, 0], data[:, 1]))
    bandwidth = 1 / (2 * aperture_ps * 1e-12)
    return {"noise_mv_rms": density * np.sqrt(bandwidth) * 1e3,
            "noise_density_nv": density * 1e9, "noise_bandwidth_ghz": bandwidth / 1e9,
            "noise_clock_v": NOISE_CLOCK_V[number]}


# ------------------------------------------------------------------------------
# RX clock path
# ------------------------------------------------------------------------------
# input duty (%), duty code; three cycles each, the third one measured
CLOCK_SEGMENTS = ([(50, code) for code in (0, 16, 28, 31, 32, 48, 63)]
                  + [(42, code) for code in (40, 52, 63)] + [(58, code) for code in (0, 8, 20)])
CLOCK_START = 1e-9
CLOCK_EDGE = 50e-12


# the rx_clk testbench's other loads on cks and cksb: duty detector 5 fF,
# rx_des clock buffer 3 fF and wire 10 fF
CLOCK_OTHER_FF = 18
CLOCK_SLICER_INPUT_V = 4e-3


def clock_load(vdd):
    """Even and error samplers on cks and odd on cksb, as in the rx_clk testbench.

    Their inputs sit at the pad's mean level 4 mV apart, so that every
    decision is a small one, and they draw from the bench supply.
    """
    common = vdd - PAD_BELOW_VDD
    lines = ["* samplers on their clocks, trims at 32 and the threshold at 64",
             f"vslp sl_sp 0 dc {common + CLOCK_SLICER_INPUT_V / 2:.4f}",
             f"vsln sl_sn 0 dc {common - CLOCK_SLICER_INPUT_V / 2:.4f}",
             "rslp sl_sp sl_ip 25", "rsln sl_sn sl_in 25"]
    for name, clock, threshold in (("even", "cks", None), ("err", "cks", 64), ("odd", "cksb", None)):
        lines += slicer_pins(name, 32, threshold, f"sl_ip sl_in {clock}", "vdd_b")
    lines += ["* duty detector, deserialiser and wire on each clock",
              f"ccks cks 0 {CLOCK_OTHER_FF}f", f"ccksb cksb 0 {CLOCK_OTHER_FF}f"]
    return lines


def clock_deck(vdd):
    """rx_clk with its dividers held in reset, the forwarded clock through 100 ohm."""
    body = supplies(vdd)
    points = [(0.0, 0.0)]
    codes = [[(0.0, 0.0)] for _ in range(6)]
    for number, (duty, code) in enumerate(CLOCK_SEGMENTS):
        for cycle in range(3):
            start = CLOCK_START + (3 * number + cycle) * model.PERIOD
            high = start + duty / 100 * model.PERIOD
            points += [(start, 0.0), (start + CLOCK_EDGE, vdd),
                       (high, vdd), (high + CLOCK_EDGE, 0.0)]
        change = CLOCK_START + 3 * number * model.PERIOD - 250e-12
        for bit in range(6):
            level = vdd * ((code >> bit) & 1)
            codes[bit] += [(change, codes[bit][-1][1]), (change + 40e-12, level)]
    # one more period, as the last measured cksb comes about one UI after its ck_in edge
    stop = CLOCK_START + (3 * len(CLOCK_SEGMENTS) + 1) * model.PERIOD
    body += [f"vfwd fwd_src 0 {pwl(points)}", "rfwd fwd_src ck_fwd 100",
             f"vrst rst 0 dc {vdd}"]
    # duty code pins driven as the logic drives them
    for bit in range(6):
        body += [f"vdu{bit}_in du{bit}_in 0 {pwl(codes[bit][1:] if len(codes[bit]) > 1 else codes[bit])}",
                 f"xdu{bit}_buf du{bit} du{bit}_in vdd_l 0 sg13g2_buf_1",
                 f"cdu{bit}_load du{bit} 0 {spice.LOGIC_LOAD_FF}f"]
    body += [f"xclk ck_fwd rst {' '.join(f'du{bit}' for bit in range(6))} cks cksb ck500 ck250 "
             "vdd 0 rx_clk"]
    body += clock_load(vdd)
    control = [f"tran 2p {stop * 1e9:.4f}n 0 10p", "wrdata clock.txt v(cks) v(cksb)"]
    return body, control


def clock_figures(folder, vdd):
    wave = read_wrdata(folder / "clock.txt", ["time", "v(cks)", "v(cksb)"])
    t = wave["time"]
    duty = {"42": [], "50": [], "58": []}
    delay = []
    delay_in = {"42": [], "58": []}
    for number, (percent, code) in enumerate(CLOCK_SEGMENTS):
        start = CLOCK_START + (3 * number + 2) * model.PERIOD
        window = (t > start) & (t < start + model.PERIOD + 200e-12)
        cks = crossings(t[window], wave["v(cks)"][window], vdd / 2, "rise")
        later = (t > start + 200e-12) & (t < start + model.PERIOD + 400e-12)
        cksb = crossings(t[later], wave["v(cksb)"][later], vdd / 2, "rise")
        if len(cks) < 1 or len(cksb) < 1:
            raise spice.SpiceError(f"clock deck: no sampling edge at {percent} % and code {code}")
        cksb = cksb[cksb > cks[0]]
        if len(cksb) < 1:
            raise spice.SpiceError(f"clock deck: cksb lost at {percent} % and code {code}")
        duty[str(percent)].append([code, float((cksb[0] - cks[0]) / model.PERIOD * 100)])
        # from the source's mid-swing point, as the lane places the clock lane
        after = [code, float((cks[0] - start - CLOCK_EDGE / 2) * 1e12)]
        (delay if percent == 50 else delay_in[str(percent)]).append(after)
    return {"duty_pct": duty, "delay_ps": delay, "delay_in_ps": delay_in}


def pair_crossing(t, wave, name, near):
    """Crossing of a CML pair nearest to the given time."""
    difference = wave[f"v({name}_p)"] - wave[f"v({name}_n)"]
    window = (t > near - UI / 2) & (t < near + UI / 2)
    times = crossings(t[window], difference[window], 0.0, "both")
    if len(times) != 1:
        raise spice.SpiceError(f"{name} crosses {len(times)} times near {near * 1e9:.2f} ns")
    return float(times[0])


def step_shape(t, current, crossing):
    """Current step from 0 to 1 around an input crossing, and its height.

    The window opens before the mux's deselected input changes, whose kick
    on the output then belongs to the step. At the slow edge codes the
    current starts to move more than 100 ps ahead of the input crossing.
    """
    grid = crossing + np.arange(SHAPE_START_PS, SHAPE_STOP_PS + SHAPE_STEP_PS / 2,
                                SHAPE_STEP_PS) * 1e-12
    before = np.mean(np.interp(crossing + np.arange(-520, -479, 2) * 1e-12, t, current))
    after = np.mean(np.interp(crossing + np.arange(500, 601, 2) * 1e-12, t, current))
    return (np.interp(grid, t, current) - before) / (after - before), after - before


def driver_steps(folder, edge):
    vectors = ["i(vpad)"] + [f"v({name}_{side})" for name in MUXES for side in ("p", "n")]
    wave = read_wrdata(folder / f"driver{edge}.txt", ["time"] + vectors)
    t = wave["time"]
    # sink current of the driver into the pad, less a constant
    sink = -wave["i(vpad)"]
    found = {}
    for name, up, down in EVENTS:
        for slot, direction in ((up, "rise"), (down, "fall")):
            crossing = pair_crossing(t, wave, name, slot_start(slot) + 50e-12)
            shape, height = step_shape(t, sink, crossing)
            found[(name, direction)] = (shape, height, crossing - slot_start(slot))

    # data 1 steers the main tail off the pad, a tap's data 1 puts its code on it
    main = -(found[("d", "rise")][1] - found[("d", "fall")][1]) / 2
    unit = (found[("dd", "rise")][1] - found[("dd", "fall")][1]) / 2 / 63
    if not (main > 0 and unit > 0):
        raise spice.SpiceError(f"driver steps of the wrong sign at edge code {edge}: "
                               f"main {main * 1e3:.3f} mA, tap unit {unit * 1e6:.2f} uA")
    post = (found[("dd", "rise")][0] + found[("dd", "fall")][0]) / 2
    delay = {name: np.mean([found[(name, d)][2] for d in ("rise", "fall")]) for name in MUXES}
    return {"main_rise": found[("d", "rise")][0], "main_fall": found[("d", "fall")][0],
            "post": post, "main_ma": main * 1e3, "post_unit_ua": unit * 1e6,
            "dd_lag_ps": (delay["dd"] - delay["d"]) * 1e12, "mux_delay_ps": delay["d"] * 1e12}


# ==============================================================================
# Parameter set
# ==============================================================================
def deck_outputs(name):
    """The files that a block run writes beside its log."""
    if name == "noise":
        return tuple(f"noise{number}.txt" for number in range(len(NOISE_CLOCK_V)))
    if name in ("tail", "front"):
        return ()
    return (f"{name}.txt",)


def measure(folder, header, netlist, vdd, corner, workers=1, command=None, shared=None):
    """Block runs at the corner and the model's parameter set from them.

    The set is written to folder/model_params.json and returned. Every
    run is one ngspice thread in folder. The sampler passes take one of
    `workers` and run their two groups at once; the other runs go on the
    other workers, or after them with one worker. With
    shared (a folder), a block run already made there on the same deck and
    cells is copied, not simulated again (spice.shared_run).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: not found")
    spice.spiceinit(folder)

    decks = {f"driver{edge}": driver_deck(edge, 32, vdd)[:2] for edge in range(4)}
    decks["tail"] = tail_deck(vdd)
    decks["front"] = front_deck(vdd)
    decks["noise"] = noise_deck(vdd)
    decks["clock"] = clock_deck(vdd)
    texts = {name: deck(f"* biaxo model block run {name} at {corner}", header, netlist, *parts)
             for name, parts in decks.items()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        samplers = pool.submit(sampler_passes, folder, header, netlist, vdd, corner, shared)
        futures = {name: pool.submit(spice.run, folder, name, text, shared, deck_outputs(name))
                   for name, text in texts.items()}
        runs = {name: future.result() for name, future in futures.items()}
        fine, sampler_runs = samplers.result()
    runs |= sampler_runs

    # driver
    steps = [driver_steps(folder, edge) for edge in range(4)]
    admittance = spice.echoed(runs["driver0"].log, "admittance")[0]
    conductance = -(admittance[0] + admittance[2]) / 2
    capacitance = -(admittance[1] / (2 * np.pi * 1e9) + admittance[3] / (2 * np.pi * 3e9)) / 2
    tail = tail_figures(runs["tail"])
    front = front_figures(runs["front"])
    slicer = slicer_figures(folder, vdd, fine)
    noise = noise_figures(folder, runs["noise"], slicer["aperture_width_ps"], vdd)
    clock = clock_figures(folder, vdd)

    params = {
        "format": model.FORMAT,
        "generated": (f"generated by {command or 'biaxo.blockruns.measure'} from block "
                      f"simulations at {corner} on the schematic; do not edit"),
        "corner": corner,
        "vdd_v": vdd,
        "clock_after_crossing_ps": clock_after_crossing_ps(),
        "driver": {
            "trim_code": 32,
            "main_ma": float(np.mean([step["main_ma"] for step in steps])),
            "output_ohm": 1 / conductance,
            "output_ff": capacitance * 1e15,
            "shape_start_ps": SHAPE_START_PS,
            "shape_step_ps": SHAPE_STEP_PS,
            "tap_unit_ua": tail["tap_unit_ua"],
            "tap_law_ua": {tap: [[code, round(value, 4)] for code, value in law]
                           for tap, law in tail["tap_law_ua"].items()},
            # the canceller taps are cells identical to the post tap, and their
            # bench sources reproduce the data mux's edge
            "edges": [{"main_rise": _rounded(step["main_rise"]),
                       "main_fall": _rounded(step["main_fall"]),
                       "taps": {tap: _rounded(step["post"]) for tap in model.TAPS},
                       "dd_lag_ps": step["dd_lag_ps"], "mux_delay_ps": step["mux_delay_ps"],
                       "post_unit_ua": step["post_unit_ua"]} for step in steps],
        },
        "tail": {
            "tail_ma": _rounded(np.asarray(tail["drop_mv"]) / tail["replica_ohm"]),
            "replica_drop_mv": _rounded(tail["drop_mv"], 3),
            "replica_ohm": tail["replica_ohm"],
            # The comparator is not simulated here. Its reference stands for iref
            # in 80 replica units, and its step for the tx_calcmp testbench's
            # 0.8 to 0.9 mV, so the logic's searches take a few more codes.
            "reference_drop_mv": 8.0 * tail["replica_ohm"],
            "comparator_offset_mv": 0.0,
            "comparator_trim_step_mv": 1.0,
            "comparator_noise_mv_rms": noise["noise_mv_rms"],
        },
        "receiver": {
            "termination_ohm": front["termination_ohm"],
            "vref_below_vdd_mv": _rounded(front["vref_below_vdd_mv"], 3),
            **{name: slicer[name] for name in ("slicer_offset_mv", "trim_step_mv",
                                               "err_trim_step_mv", "threshold_step_mv",
                                               "aperture_delay_ps", "aperture_width_ps",
                                               "trim_low_mv", "trim_high_mv", "laws")},
            **noise,
            "duty_pct": clock["duty_pct"],
            "delay_ps": clock["delay_ps"],
            "delay_in_ps": clock["delay_in_ps"],
        },
        "runs": {name: {"cpu_s": round(run.cpu_s, 2), "iterations": run.iterations,
                        "points": run.points, "reused": run.reused} for name, run in runs.items()},
    }
    params = json.loads(json.dumps(params, default=float))
    model.validate(params)
    slice_ = model.Slice(params)
    params["receiver"]["vref_minus_pad_mv"] = _rounded(
        [slice_.vref_offset_v(code, 32) * 1e3 for code in range(32)], 3)
    (folder / "model_params.json").write_text(dump(params))
    return params


def sampler_passes(folder, header, netlist, vdd, corner, shared=None):
    """Both passes of the sampler laws: the second pass's thresholds and the four runs.

    The two groups run at once, one ngspice thread each.
    """
    def passes(group):
        first, second = f"slicer_{group}", f"law_{group}"
        runs = {first: spice.run(folder, first, deck(f"* biaxo model block run {first} at {corner}",
                                                     header, netlist, *slicer_deck(vdd, group)[:2]),
                                 shared, deck_outputs(first))}
        ramps = group_ramps(group)
        coarse, _ = ramp_switches(folder, f"{first}.txt", ramps, group_apertures(group), vdd)
        runs[second] = spice.run(folder, second, deck(f"* biaxo model block run {second} at {corner}",
                                                      header, netlist,
                                                      *law_deck(vdd, coarse, group)[:2]),
                                 shared, deck_outputs(second))
        fine, _ = ramp_switches(folder, f"{second}.txt", fine_ramps(coarse, ramps), {}, vdd)
        return fine, runs

    fine, runs = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SAMPLER_GROUPS)) as pool:
        for group_fine, group_runs in pool.map(passes, SAMPLER_GROUPS):
            fine |= group_fine
            runs |= group_runs
    return fine, runs


def sampler_laws(folder, header, netlist, vdd, corner, command=None):
    """The samplers' code laws alone, as a test case of the logic bench takes them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    fine, runs = sampler_passes(folder, Path(header).resolve(), Path(netlist).resolve(), vdd, corner)
    figures = slicer_figures(folder, vdd, fine)
    return {
        "generated": (f"generated by {command or 'biaxo.blockruns.sampler_laws'} from block "
                      f"simulations at {corner} on the schematic; do not edit"),
        "corner": corner,
        "vdd_v": vdd,
        "laws": {name: [[code, round(value, 4)] for code, value in rows]
                 for name, rows in figures["laws"].items()},
        "runs": {name: {"cpu_s": round(run.cpu_s, 2), "iterations": run.iterations,
                        "points": run.points} for name, run in runs.items()},
    }


def clock_after_crossing_ps():
    """Forwarded clock's rising edge after the far pad's mean crossing, a bench setting."""
    with open(LANE_CODES, "rb") as source:
        table = tomllib.load(source)
    for section in ("bench", "codes"):
        if "clock_after_crossing_ps" in table.get(section, {}):
            return float(table[section]["clock_after_crossing_ps"])
    raise KeyError(f"{LANE_CODES} holds no clock_after_crossing_ps")


def kit_header(folder, corner):
    """A header as the sign-off command writes it, from the locked corner table."""
    with open(ROOT / "signoff" / "biaxo.limits.toml", "rb") as source:
        corners = {entry["name"]: entry for entry in tomllib.load(source)["corner"]}
    if corner not in corners:
        raise KeyError(f"corner {corner} is not in the limits file")
    entry = corners[corner]
    process = entry["process"]
    models = spice.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f"* run at {process}, {entry['vdd']} V, {entry['temp']} C",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}",
             f".lib {models}/cornerHBT.lib hbt_{entry.get('hbt', 'typ')}",
             f".lib {models}/cornerDIO.lib dio_{process}",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    header = Path(folder) / "header.sp"
    header.write_text("\n".join(lines) + "\n")
    netlist = Path(folder) / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))))
    return header, netlist, float(entry["vdd"])


# ==============================================================================
# Nominal set from the datasheet's block figures
# ==============================================================================
# Block figures at tt from the block sections of the datasheet (schematic).
# The Norton current edges stand in for the driver fed by the data mux at
# each edge code until the block runs give them.
NOMINAL = {
    "main_ma":            7.98,
    "tap_unit_ua":        13.1,
    "output_ohm":         50.0,
    "output_ff":          150.0,
    "current_edge_ps":    (25.0, 45.0, 65.0, 85.0),
    "rise_delay_ps":      1.6,
    "fall_delay_ps":      16.5,
    "dd_lag_ps":          16.0,
    "termination_ohm":    49.94,
    "slicer_offset_mv":   -1.88,
    "trim_step_mv":       0.87,
    "threshold_step_mv":  3.07,
    "noise_mv_rms":       0.6,
    "aperture_delay_ps":  10.0,
    "aperture_width_ps":  15.0,
    "duty_lsb_pct":       0.374,
    "duty_codes":         {"42": 51, "50": 29, "58": 8},
    "delay_code32_ps":    271.8,
    "tail_code_ma":       ((0, 5.72), (32, 7.98), (63, 10.11)),
    "replica_ohm":        24.9,
    "clock_after_crossing_ps": 250.0,
}


def raised_cosine(edge_20_80_ps, delay_ps, step_ps, start_ps):
    """Step shape from 0 to 1 with the given 20-80 % time, centred on delay."""
    full = edge_20_80_ps / 0.4097
    times = start_ps + np.arange(int((full + 2 * abs(start_ps)) / step_ps) + 2) * step_ps
    phase = np.clip((times - delay_ps) / full + 0.5, 0.0, 1.0)
    return 0.5 - 0.5 * np.cos(np.pi * phase)


def nominal(corner="tt", vdd=1.2):
    figures = NOMINAL
    step, start = 2.0, -100.0
    edges = []
    for edge in figures["current_edge_ps"]:
        tap = raised_cosine(edge, 0.0, step, start)
        edges.append({
            "main_rise": _rounded(raised_cosine(edge, figures["rise_delay_ps"], step, start)),
            "main_fall": _rounded(raised_cosine(edge, figures["fall_delay_ps"], step, start)),
            "taps": {name: _rounded(tap) for name in model.TAPS},
            "dd_lag_ps": figures["dd_lag_ps"],
        })
    codes = np.arange(64)
    tail_codes, tail_ma = zip(*figures["tail_code_ma"])
    duty = {}
    for key, centre in figures["duty_codes"].items():
        duty[key] = [[code, round(50.0 + (code - centre) * figures["duty_lsb_pct"], 3)]
                     for code in (0, 16, 32, 48, 63)]
    delay = [[code, round(figures["delay_code32_ps"] - 1.87 * (code - 32), 2)]
             for code in (0, 32, 63)]
    vref = [round((71.5 - code) * vdd / 0.6, 3) for code in range(32)]
    return {
        "format": model.FORMAT,
        "generated": ("generated by python3 -m biaxo.blockruns --nominal from the block figures "
                      "of the datasheet at tt (schematic) and the channel network, not from "
                      "block runs; do not edit"),
        "corner": corner,
        "vdd_v": vdd,
        "clock_after_crossing_ps": figures["clock_after_crossing_ps"],
        "driver": {
            "trim_code": 32,
            "main_ma": figures["main_ma"],
            "output_ohm": figures["output_ohm"],
            "output_ff": figures["output_ff"],
            "shape_start_ps": start,
            "shape_step_ps": step,
            "tap_unit_ua": {name: figures["tap_unit_ua"] for name in model.TAPS},
            "tap_law_ua": {name: [[0, -63 * figures["tap_unit_ua"]], [63, 63 * figures["tap_unit_ua"]]]
                           for name in model.TAPS},
            "edges": edges,
        },
        "tail": {
            "tail_ma": _rounded(np.interp(codes, tail_codes, tail_ma)),
            "replica_ohm": figures["replica_ohm"],
            "reference_drop_mv": round(8.0 * figures["replica_ohm"], 3),
            "comparator_offset_mv": 0.0,
            "comparator_trim_step_mv": 1.0,
            "comparator_noise_mv_rms": figures["noise_mv_rms"],
        },
        "receiver": {
            "termination_ohm": figures["termination_ohm"],
            "vref_below_vdd_mv": vref,
            "slicer_offset_mv": figures["slicer_offset_mv"],
            "trim_step_mv": figures["trim_step_mv"],
            "threshold_step_mv": figures["threshold_step_mv"],
            "laws": {"threshold": [[code, (code - 64) * figures["threshold_step_mv"]]
                                   for code in (0, 64, 127)],
                     "trim_data": [[code, (code - 32) * figures["trim_step_mv"]] for code in (0, 32, 63)],
                     "trim_err": [[code, (code - 32) * figures["trim_step_mv"]] for code in (0, 32, 63)]},
            "noise_mv_rms": figures["noise_mv_rms"],
            "aperture_delay_ps": figures["aperture_delay_ps"],
            "aperture_width_ps": figures["aperture_width_ps"],
            "duty_pct": duty,
            "delay_ps": delay,
        },
    }


def dump(params):
    """JSON text with every list of numbers on one line."""
    text = json.dumps(params, indent=1)
    return re.sub(r"\[[-0-9.,\se+]*\]", lambda match: " ".join(match.group(0).split()), text) + "\n"


def _rounded(values, digits=5):
    return [round(float(value), digits) for value in values]


# ==============================================================================
# Command line
# ==============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biaxo.blockruns")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--folder", type=Path, help="run folder, build/model/CORNER by default")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--nominal", action="store_true",
                        help="datasheet figures in place of block runs")
    parser.add_argument("--laws", action="store_true", help="the samplers' code laws alone")
    args = parser.parse_args(argv)

    if args.nominal:
        params = nominal(args.corner)
        model.validate(params)
        args.out.write_text(dump(params))
        return 0

    folder = args.folder or ROOT / "build" / "model" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    command = (f"python3 -m biaxo.blockruns --corner {args.corner}{' --laws' if args.laws else ''} "
               f"--out {args.out}")
    if "SIGNOFF_HEADER" in os.environ and "SIGNOFF_NETLIST" in os.environ:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        command += " (sign-off header and netlist)"
    else:
        header, netlist, vdd = kit_header(folder, args.corner)
        command += " (header from the kit's corner libraries, cells/*.spice)"
    try:
        if args.laws:
            params = sampler_laws(folder, header, netlist, vdd, args.corner, command)
        else:
            params = measure(folder, header, netlist, vdd, args.corner, args.workers, command)
    except (spice.SpiceError, model.ParameterError, ValueError, OSError) as failure:
        sys.exit(f"blockruns: {failure}")
    args.out.write_text(dump(params))
    total = sum(run["cpu_s"] for run in params["runs"].values())
    points = sum(run["points"] for run in params["runs"].values())
    iterations = sum(run["iterations"] for run in params["runs"].values())
    print(f"blockruns at {args.corner}: {total:.1f} CPU s, {iterations} Newton iterations, "
          f"{points} time points")
    return 0


if __name__ == "__main__":
    sys.exit(main())

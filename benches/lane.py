#!/usr/bin/env python3
# ==============================================================================
# lane.py  whole-lane PRBS bench on transistors
# ==============================================================================
import argparse
import math
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from biaxo import measure, prbs, spice  # noqa: E402
from biaxo.model import INPUT_DUTY_RANGE  # noqa: E402
from biaxo.spice import code_pins  # noqa: E402

UI = 500e-12
PERIOD = 2 * UI
WORD = 8
START_NS = 0.5
RESET_NS = 2.25
COMPARE_FROM_NS = 9.0
WORDS_WANTED = 16
# a deserialiser word holds bits sampled up to 5 ns before its edge
WORD_LAG_NS = 4.0
WORD_LAUNCH = 300e-12
CML_SWING = 0.6
CML_EDGE = 60e-12
CODES = ROOT / "benches" / "lane_codes.toml"
LADDER = ROOT / "channel" / "ladder.sp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LAUNCH_NS = 10.0
# bias and reference voltages of the launch run help the lane's operating point
SETTLED = {"v(vbn)": ["vbn", "navbn", "nbvbn"], "v(vbc)": ["vbc", "navbc", "nbvbc"],
           "v(vref)": ["vref"]}
CODE_NAMES = ("edge", "tail_trim", "post", "a0", "a1", "b0", "b1", "vref", "duty",
              "trim_even", "trim_odd", "trim_err", "threshold")
TAPS = (("post", "post"), ("ca0_", "a0"), ("ca1_", "a1"), ("cb0_", "b0"), ("cb1_", "b1"))
FORWARDED_EDGE = 50e-12
# the model bench's extra bring-ups at other input duties of the forwarded clock
INPUT_DUTIES = {"slow": (42.0, 58.0)}


class LaneError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bench sources
# ------------------------------------------------------------------------------
def transitions(times, bits, high, low, edge):
    """PWL points of an NRZ stream whose edges are centred on the given times."""
    level = bits[0]
    points = [(0.0, high if level else low)]
    for time, bit in zip(times[1:], bits[1:]):
        if bit != level:
            start = time - edge / 2
            points += [(start, high if level else low), (start + edge, high if bit else low)]
            level = bit
    return " ".join(f"{t:.6g} {v:.4f}" for t, v in points)


def cml_source(name, times, bits, vdd, source):
    """CML pair with the data mux's output edge at the lane's edge code.

    Each side is a 60 ps step through the mux's load resistance into the
    capacitance that the mux adds beside the driver's gates at that code,
    as the tx_driver testbench fits them at the corner.
    """
    inverted = [1 - bit for bit in bits]
    return [
        f"v{name}p {name}_sp 0 pwl({transitions(times, bits, vdd, vdd - CML_SWING, CML_EDGE)})",
        f"v{name}n {name}_sn 0 pwl({transitions(times, inverted, vdd, vdd - CML_SWING, CML_EDGE)})",
        f"r{name}p {name}_sp {name}_p {source['ohm']}",
        f"r{name}n {name}_sn {name}_n {source['ohm']}",
        f"c{name}p {name}_p 0 {source['ff']}f",
        f"c{name}n {name}_n 0 {source['ff']}f",
    ]


def mux_source(codes, corner):
    """The mux's equivalent source at the corner and edge code."""
    table = codes["source"][corner]
    return {"ohm": table["ohm"], "ff": table["ff"][codes["edge"]]}


def source_lag(codes, corner):
    """Extra 50 % delay of the bench sources' RC at the edge code over code 0.

    The taps' and neighbours' timing was set at code 0, and d itself is
    measured at the code, so the sources start earlier by what their own
    added capacitance delays them.
    """
    table = codes["source"][corner]
    return math.log(2) * table["ohm"] * (table["ff"][codes["edge"]] - table["ff"][0]) * 1e-15


def supplies(vdd):
    return [
        "* supplies, the slice's own apart from the bench's",
        f"vslice vdd 0 {vdd}",
        f"vbench vdd_b 0 {vdd}",
        "* bench 1 GHz clock and resets through kit buffers",
        f"vckraw ckraw 0 pulse(0 {vdd} {START_NS + 0.5}n 40p 40p {UI - 40e-12:.6g} {PERIOD:.6g})",
        "xckb1 ckb1 ckraw vdd_b 0 sg13g2_buf_2",
        "xckb2 ck1g_in ckb1 vdd_b 0 sg13g2_buf_4",
        f"vrst rst_src 0 pwl(0 0 {START_NS}n {vdd} {RESET_NS}n {vdd} {RESET_NS + 0.04}n 0)",
        "xrstt rst_tx rst_src vdd_b 0 sg13g2_buf_1",
        "xrstr rst_rx rst_src vdd_b 0 sg13g2_buf_1",
        "* reference current with finite output resistance",
        "iiref vdd_b iref 100u",
        "riref vdd_b iref 1meg",
    ]


def data_sources(word_times, words, vdd):
    """Parallel words through kit buffers, changing mid-way between ck250 edges."""
    lines = ["* parallel data through kit buffers"]
    for k in range(WORD):
        bits = [int(word[k]) for word in words]
        lines.append(f"vdsrc{k} dsrc{k} 0 pwl({transitions(word_times, bits, vdd, 0.0, 40e-12)})")
        lines.append(f"xdbuf{k} dat{k} dsrc{k} vdd_b 0 sg13g2_buf_1")
    return lines


# ------------------------------------------------------------------------------
# Slice and neighbours
# ------------------------------------------------------------------------------
def transmitter(codes):
    dat = " ".join(f"dat{k}" for k in range(WORD))
    trim, lines = code_pins("ttrim", codes["tail_trim"], 6)
    edge_pins, tied = code_pins("edg", codes["edge"], 2)
    edge = " ".join(edge_pins)
    lines += tied
    pins = []
    for prefix, key in TAPS:
        nodes, tied = code_pins(f"v{prefix}", codes[key], 6)
        pins += nodes
        lines += tied
    return ["* victim transmitter",
            "xtxclk ck1g_in rst_tx vbc ck1g_p ck1g_n ck1g ck1gb ck500 ck500b ck250 ck250b vdd 0 tx_clkgen",
            f"xtxser {dat} ck250 ck250b ck500 ck500b ck1g ck1gb e_p e_n o_p o_n ep_p ep_n op_p op_n "
            "vdd 0 tx_ser",
            f"xmuxd e_p e_n o_p o_n ck1g_p ck1g_n vbc {edge} d_p d_n vdd 0 tx_mux_cml",
            f"xmuxdd op_p op_n ep_p ep_n ck1g_p ck1g_n vbc {edge} dd_p dd_n vdd 0 tx_mux_cml",
            f"xtxbias iref {' '.join(trim)} vbn vbc vdd 0 tx_bias",
            "xtxdrv d_p d_n dd_p dd_n a_p a_n ad_p ad_n b_p b_n bd_p bd_n "
            f"{' '.join(pins)} vbn pad_v_tx rep vdd 0 tx_driver"] + lines


def neighbour(name, codes, vdd):
    """A neighbour's driver on the bench supply; its own canceller taps are idle."""
    trim, lines = code_pins(f"{name}trim", codes["tail_trim"], 6)
    pins = []
    for prefix, key in TAPS:
        nodes, tied = code_pins(f"{name}{prefix}", codes["post"] if key == "post" else 32, 6)
        pins += nodes
        lines += tied
    idle = f"{name}idle_p {name}idle_n " * 4
    return [f"* neighbour {name}",
            f"x{name}bias {name}iref {' '.join(trim)} {name}vbn {name}vbc vdd_b 0 tx_bias",
            f"i{name}iref vdd_b {name}iref 100u",
            f"r{name}iref vdd_b {name}iref 1meg",
            f"v{name}idlep {name}idle_p 0 {vdd}",
            f"v{name}idlen {name}idle_n 0 {vdd - CML_SWING}",
            f"x{name}drv {name}d_p {name}d_n {name}dd_p {name}dd_n {idle}"
            f"{' '.join(pins)} {name}vbn pad_{name}_tx {name}rep vdd_b 0 tx_driver"] + lines


def receiver(codes):
    vcode, lines = code_pins("vc", codes["vref"], 5)
    duty, tied = code_pins("du", codes["duty"], 6)
    lines += tied
    body = ["* victim receiver",
            f"xrxfront pad_v_rx vref {' '.join(vcode)} cal vdd 0 rx_front",
            "rcal cal 0 1",
            f"xrxclk ck_fwd rst_rx {' '.join(duty)} cks cksb ck500r ck250r vdd 0 rx_clk"]
    # data samplers without a threshold DAC, the error sampler with its own
    for name, clock in (("even", "cks"), ("odd", "cksb"), ("err", "cks")):
        trim, tied = code_pins(f"{name}tr", codes[f"trim_{name}"], 6)
        lines += tied
        pins = trim
        cell = "rx_slicer_data"
        if name == "err":
            thr, tied = code_pins(f"{name}th", codes["threshold"], 7)
            lines += tied
            pins = trim + thr
            cell = "rx_slicer"
        body.append(f"xsl{name} pad_v_rx vref {clock} {' '.join(pins)} "
                    f"q{name} q{name}b vdd 0 {cell}")
    rd = " ".join(f"rd{k}" for k in range(8))
    re = " ".join(f"re{k}" for k in range(4))
    body.append(f"xrxdes qeven qodd qerr cks cksb ck500r ck250r rst_rx {rd} {re} vdd 0 rx_des")
    return body + lines


def channel(far_loads):
    lines = ["* channel",
             "xch pad_na_tx pad_v_tx pad_nb_tx pad_na_rx pad_v_rx pad_nb_rx biaxo_channel",
             "rterma pad_na_rx vdd_b 50",
             "rtermb pad_nb_rx vdd_b 50"]
    return lines + far_loads


def forwarded_clock(vdd, rising, duty_in=50.0):
    """Forwarded 1 GHz clock with a mid-swing rising edge at the given time.

    It is high for duty_in % of the period between its mid-swing points.
    """
    high = duty_in / 100 * PERIOD - FORWARDED_EDGE
    start = rising - FORWARDED_EDGE / 2
    edge = f"{FORWARDED_EDGE * 1e12:g}p"
    return ["* forwarded clock through 100 ohm",
            f"vfwd fwd_src 0 pulse(0 {vdd} {start:.6g} {edge} {edge} {high:.6g} {PERIOD:.6g})",
            "rfwd fwd_src ck_fwd 100"]


def input_duty(environ):
    """Input duty of the forwarded clock (%), from sign-off's duty_in parameter, 50 without it."""
    text = environ.get("SIGNOFF_DUTY_IN", "").strip()
    if not text:
        return 50.0
    try:
        duty = float(text)
    except ValueError:
        raise LaneError(f"duty_in = {text!r} is not a number") from None
    low, high = INPUT_DUTY_RANGE
    if not low <= duty <= high:
        raise LaneError(f"duty_in = {text} % lies outside the forwarded clock's {low:g} to {high:g} %")
    return duty


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
def deck(title, header, netlist, body, stop, vectors, output):
    saves = " ".join(vectors)
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {spice.pdk_root() / STDCELLS}",
        f".include {LADDER}",
        *body,
        ".option reltol=1e-3",
        ".control",
        "set num_threads=1",
        f"save {saves}",
        f"tran 20p {stop * 1e9:.4f}n 0 40p",
        "rusage totiter traniter tranpoints",
        f"wrdata {output} {saves}",
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(folder, name, text):
    """One ngspice run; its cost as CPU seconds, Newton iterations and time points."""
    result = spice.run(folder, name, text)
    if result.iterations == 0 or result.points == 0:
        raise LaneError(f"{name}: ngspice printed no iteration or time-point count")
    return {"cpu": result.cpu_s, "iterations": result.iterations, "points": result.points}


def circular_phase(times, period):
    """Mean phase of event times modulo the period."""
    if len(times) == 0:
        raise LaneError("no events to take a phase from")
    angles = 2 * np.pi * (np.asarray(times) % period) / period
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return (mean % (2 * np.pi)) * period / (2 * np.pi)


def signed_phase(difference):
    """A phase difference folded into half a UI either side, in ps."""
    return ((difference + UI / 2) % UI - UI / 2) * 1e12


def pair_crossings(t, wave, name, window):
    """Zero crossings of a CML pair inside the window."""
    difference = wave[f"v({name}_p)"] - wave[f"v({name}_n)"]
    return measure.crossings(t[window], difference[window], 0.0, "both")


def midlevel_crossings(t, v, window):
    part = v[window]
    return measure.crossings(t[window], part, 0.5 * (part.max() + part.min()), "both")


def clock_after_pad(t, pad, clock, vdd):
    """Forwarded clock's mid-swing rising edges after the pad's mean crossings, in ps."""
    everywhere = np.ones(len(t), dtype=bool)
    far = circular_phase(midlevel_crossings(t, pad, everywhere), UI)
    rising = circular_phase(measure.crossings(t, clock, vdd / 2, "rise"), UI)
    return ((rising - far) % UI) * 1e12


# ------------------------------------------------------------------------------
# Launch phases
# ------------------------------------------------------------------------------
def launch(folder, header, netlist, codes, vdd, corner):
    """Victim transmitter alone sending 0101 from its operating point.

    Gives the phases of ck250, d and the far pad, and the bias and reference
    voltages, which the lane takes as nodesets.
    """
    load = mux_source(codes, corner)
    quiet = [0, 0]
    body = supplies(vdd) + transmitter(codes)
    for k in range(WORD):
        body.append(f"rdat{k} dat{k} {'vdd_b' if k % 2 else '0'} 1")
    for name in ("a", "ad", "b", "bd"):
        body += cml_source(name, [0.0, 1.0], quiet, vdd, load)
    vcode, tied = code_pins("vc", codes["vref"], 5)
    body += tied + [f"xrxfront pad_v_rx vref {' '.join(vcode)} cal vdd 0 rx_front", "rcal cal 0 1"]
    body += channel(["rneara pad_na_tx vdd_b 50", "rnearb pad_nb_tx vdd_b 50"])
    vectors = ["v(ck250)", "v(d_p)", "v(d_n)", "v(pad_v_rx)"] + list(SETTLED)
    cost = run_ngspice(folder, "launch",
                      deck("* biaxo launch phases", header, netlist, body, LAUNCH_NS * 1e-9, vectors,
                           "launch.txt"))
    wave = measure.read_wrdata(folder / "launch.txt", ["time"] + vectors)

    t = wave["time"]
    late = t > (LAUNCH_NS - 5) * 1e-9
    ck250 = measure.crossings(t, wave["v(ck250)"], vdd / 2, "rise")
    ck250 = ck250[ck250 > RESET_NS * 1e-9]
    d_cross = pair_crossings(t, wave, "d", late)
    if len(ck250) < 2 or len(d_cross) < 6:
        raise LaneError("launch run: the transmitter did not toggle")
    return {
        "ck250": ck250[0],
        "d": circular_phase(d_cross, UI),
        "far": circular_phase(midlevel_crossings(t, wave["v(pad_v_rx)"], late), UI),
        "settled": {vector: float(np.mean(wave[vector][late])) for vector in SETTLED},
        "cost": cost,
    }


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------
def lane(folder, header, netlist, codes, vdd, corner, stop_ns, params, duty_in=50.0):
    phases = launch(folder, header, netlist, codes, vdd, corner)
    stop = stop_ns * 1e-9
    load = mux_source(codes, corner)

    # victim: one contiguous PRBS7, each word launched just after a rising edge of ck250
    edges = phases["ck250"] + np.arange(int((stop - phases["ck250"]) / (4 * PERIOD)) + 2) * 4 * PERIOD
    sent = prbs.prbs(7, len(edges) * WORD)
    words = [sent[WORD * w: WORD * (w + 1)] for w in range(len(edges))]
    word_times = [0.0] + list(edges[:-1] + WORD_LAUNCH)

    # neighbours: taps switch with d, their own drivers half a UI later
    times = (phases["d"] + codes["tap_shift_ps"] * 1e-12 - source_lag(codes, corner)
             + np.arange(int(stop / UI) + 2) * UI)
    launches = times + UI / 2 + codes["neighbour_shift_ps"] * 1e-12
    neighbour_a = prbs.prbs(9, len(times) + 1)
    neighbour_b = prbs.prbs(11, len(times) + 1)
    body = supplies(vdd) + data_sources(word_times, words, vdd) + transmitter(codes)
    body += neighbour("na", codes, vdd) + neighbour("nb", codes, vdd)
    body += channel([]) + receiver(codes)
    body += forwarded_clock(vdd, phases["far"] + codes["clock_after_crossing_ps"] * 1e-12, duty_in)
    body.append(".nodeset " + " ".join(f"v({node})={phases['settled'][vector]:.4f}"
                                  for vector, nodes in SETTLED.items() for node in nodes))
    for name, stream in (("a", neighbour_a), ("b", neighbour_b)):
        body += cml_source(name, times, stream[1:], vdd, load)
        body += cml_source(f"{name}d", times, stream[:-1], vdd, load)
        body += cml_source(f"n{name}d", launches, stream[1:], vdd, load)
        body += cml_source(f"n{name}dd", launches, stream[:-1], vdd, load)

    vectors = (["v(pad_v_rx)", "v(vref)", "v(ck_fwd)", "v(cks)", "v(cksb)", "v(qeven)", "v(qodd)",
                "v(ck250r)", "i(vslice)", "v(pad_v_tx)", "v(pad_na_tx)", "v(pad_nb_tx)",
                "v(d_p)", "v(d_n)", "v(a_p)", "v(a_n)", "v(nad_p)", "v(nad_n)", "v(b_p)", "v(b_n)",
                "v(nbd_p)", "v(nbd_n)"] + [f"v(rd{k})" for k in range(8)])
    cost = run_ngspice(folder, "lane",
                       deck(f"* biaxo lane at {corner}", header, netlist, body, stop, vectors, "lane.txt"))
    wave = measure.read_wrdata(folder / "lane.txt", ["time"] + vectors)
    total = {key: cost[key] + phases["cost"][key] for key in cost}
    taps = {"times": times, "a": neighbour_a[1:], "b": neighbour_b[1:]}
    return evaluate(folder, wave, sent, codes, vdd, corner, total, params, taps, duty_in)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def evaluate(folder, wave, sent, codes, vdd, corner, cost, params, taps, duty_in=50.0):
    t = wave["time"]
    slicer_input = wave["v(pad_v_rx)"] - wave["v(vref)"]
    start = COMPARE_FROM_NS * 1e-9
    late = t > start
    periodic = np.tile(sent[:127], len(sent) // 127 + 2)

    # sampling instants at the slicer pins, one UI clear of either end
    even = measure.sampling_times(t, wave["v(cks)"], vdd, "rise")
    odd = measure.sampling_times(t, wave["v(cksb)"], vdd, "rise")
    instants = np.sort(np.concatenate([even, odd]))
    instants = instants[(instants > start) & (instants < t[-1] - 2 * UI)]
    nodes = np.where(np.isin(instants, even), "v(qeven)", "v(qodd)")
    held = [measure.sample(t, wave[node], [instant + 0.9 * UI])[0]
            for instant, node in zip(instants, nodes)]
    slicer = measure.compare(periodic, measure.digitise(np.array(held), vdd))
    if not slicer.found:
        raise LaneError(f"slicer decisions do not align with the PRBS7 sent "
                        f"({slicer.errors} of {slicer.bits})")
    aligned = periodic[slicer.offset: slicer.offset + len(instants)]

    # words from the deserialiser
    word_edges = measure.sampling_times(t, wave["v(ck250r)"], vdd, codes["des_edge"])
    word_edges = word_edges[(word_edges > start + WORD_LAG_NS * 1e-9) & (word_edges < t[-1] - 2 * PERIOD)]
    stream = []
    for edge in word_edges:
        at = [edge + codes["des_sample_ps"] * 1e-12]
        stream += [measure.sample(t, wave[f"v(rd{k})"], at)[0] for k in range(WORD)]
    words = measure.compare(periodic, measure.digitise(np.array(stream), vdd))

    # eye at the slicer input
    samples = measure.sample(t, slicer_input, instants)
    height = measure.eye_height(samples, aligned)
    width = measure.eye_width(t, slicer_input, 0.0, instants, aligned, UI)
    centre = 0.5 * (samples[aligned == 1].min() + samples[aligned == 0].max())
    crossing = circular_phase(measure.crossings(t[late], slicer_input[late], 0.0, "both"), UI)
    sample_after = ((circular_phase(instants, UI) - crossing) % UI) * 1e12

    # energy over the compared window
    energy = measure.energy_pj_per_bit(t, -wave["i(vslice)"], vdd, 1 / UI, instants[0], instants[-1])

    # neighbours at the transmit pads, and the taps' lead at the driver pins
    victim = circular_phase(midlevel_crossings(t, wave["v(pad_v_tx)"], late), UI)
    data_phase = circular_phase(pair_crossings(t, wave, "d", late), UI)
    figures = {"errors": words.errors, "bits": words.bits,
               "slicer_errors": slicer.errors, "slicer_bits": slicer.bits,
               "eye_height_mv": height * 1e3, "eye_width_ui": width,
               "energy_pj_per_bit": energy}
    for name in ("a", "b"):
        own = circular_phase(midlevel_crossings(t, wave[f"v(pad_n{name}_tx)"], late), UI)
        figures[f"skew_{name}_ps"] = ((own - victim) % UI) * 1e12
        tap = circular_phase(pair_crossings(t, wave, name, late), UI)
        own_launch = circular_phase(pair_crossings(t, wave, f"n{name}d", late), UI)
        figures[f"tap_lead_{name}_ps"] = ((own_launch - tap) % UI) * 1e12
        figures[f"tap_after_d_{name}_ps"] = signed_phase(tap - data_phase)
    for name in ("v", "na", "nb"):
        figures[f"pad_edge_{name}_ps"] = measure.edge_time(t[late], wave[f"v(pad_{name}_tx)"][late]) * 1e12
    figures["vref_minus_centre_mv"] = -centre * 1e3
    figures["sample_after_crossing_ps"] = sample_after
    figures["sample_offset_ps"] = sample_after - codes["sample_after_crossing_tt_ps"]
    figures["clock_after_pad_ps"] = clock_after_pad(t[late], wave["v(pad_v_rx)"][late],
                                                    wave["v(ck_fwd)"][late], vdd)

    # forwarded clock's duty at rx_clk's input and the duty at the slicer pins
    figures["forwarded_duty_pct"] = measure.spacing_pct(t[late], wave["v(ck_fwd)"][late],
                                                        wave["v(ck_fwd)"][late], vdd / 2, PERIOD, "fall")
    figures["pin_duty_pct"] = measure.spacing_pct(t[late], wave["v(cks)"][late], wave["v(cksb)"][late],
                                                  vdd / 2, PERIOD)

    # the model at the lane's own sampling phase, same pattern and codes
    model_height, model_centre = model_eye(t, wave, periodic, taps, codes, params, instants,
                                           sample_after)
    figures["model_eye_height_mv"] = model_height * 1e3
    figures["model_vref_minus_centre_mv"] = model_centre * 1e3
    figures["model_eye_error_pct"] = abs(model_height - height) / height * 100

    # cost: ngspice's counts compare between machines, the CPU time is a benchmark only
    figures["newton_iterations_per_bit"] = cost["iterations"] / words.bits
    figures["timepoints_per_bit"] = cost["points"] / words.bits
    figures["cpu_s_per_bit"] = cost["cpu"] / words.bits

    plot_eye(folder, t, slicer_input, instants, corner, duty_in)
    return figures


def model_eye(t, wave, periodic, taps, codes, params, instants, sample_after):
    """Model's eye height and vref less its centre over the UIs that the lane compared.

    The victim's bit beside each tap bit is read from d at the driver pins
    half a UI after the taps switch, and placed in the PRBS7 sent.
    """
    from biaxo import model

    times = taps["times"]
    history = model.POST
    inside = np.flatnonzero((times > instants[0] - (history + 1) * UI) & (times + UI < instants[-1]))
    if len(inside) < history + 16:
        raise LaneError("too few tap bits inside the compared window for the model's eye")
    d_diff = wave["v(d_p)"] - wave["v(d_n)"]
    at_d = (measure.sample(t, d_diff, times[inside] + UI / 2) > 0).astype(int)
    match = measure.compare(periodic, at_d)
    if not match.found:
        raise LaneError("d at the driver pins does not follow the PRBS7 sent")
    victim = periodic[match.offset: match.offset + len(inside)]
    pattern = (params, codes, victim, taps["a"][inside], taps["b"][inside], sample_after)
    return (model.eye_height_at(*pattern, first=history),
            model.vref_minus_centre_at(*pattern, first=history))


def plot_eye(folder, t, signal, instants, corner, duty_in=50.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for instant in instants:
        window = (t > instant - UI) & (t < instant + UI)
        axes.plot((t[window] - instant) * 1e12, signal[window] * 1e3, color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    axes.axvline(0, color="black", linewidth=0.6)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("time from the sampling edge (ps)")
    axes.set_ylabel("pad minus vref (mV)")
    lane = "transistor lane" if duty_in == 50 else f"{duty_in:g} % clock"
    axes.set_title(f"Slicer input, {lane}, {corner}, extracted driver")
    figure.tight_layout()
    figure.savefig(folder / "eye.png")
    plt.close(figure)

    # a 64-colour palette keeps the committed plot small
    from PIL import Image
    Image.open(folder / "eye.png").convert("RGB").quantize(64).save(folder / "eye.png", optimize=True)


def model_stage(folder, header, netlist, vdd, corner, settings, duty_in=50.0, other_duties=()):
    """Block runs at the corner, the model built from them, and the logic trained on it.

    Each of other_duties gets its own bring-up on the same model with that
    input duty, and its eye and suppression join the figures.
    """
    from biaxo import blockruns, harness, model

    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    params = blockruns.measure(blocks, header, netlist, vdd, corner, shared=spice.SHARED)
    result = harness.run(blocks / "model_params.json", folder / "logic", case="bringup",
                         duty_in_pct=duty_in)
    figures = model.report(params, result, folder, corner,
                           fixed_edge_code=settings["fixed_edge_code"], duty_in_pct=duty_in)
    for duty in other_duties:
        other = harness.run(blocks / "model_params.json", folder / f"logic_duty{duty:g}",
                            case="bringup", duty_in_pct=duty)
        figures |= model.input_duty_figures(params, other, duty, figures)
    return params, result, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true",
                        help="stop before the transistor deck, as the bench model")
    parser.add_argument("--stop-ns", type=float, default=None,
                        help="shorter run while debugging; never used by sign-off")
    args = parser.parse_args()

    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        sys.exit(f"lane: environment variable {missing} is not set")
    for path in (header, netlist, LADDER, CODES):
        if not path.is_file():
            sys.exit(f"lane: missing file {path}")

    with open(CODES, "rb") as source:
        settings = tomllib.load(source)["bench"]
    stop_ns = args.stop_ns or COMPARE_FROM_NS + WORD_LAG_NS + WORDS_WANTED * 4 * PERIOD * 1e9 + 2.5
    spice.spiceinit(folder)
    try:
        duty_in = input_duty(os.environ)
        others = INPUT_DUTIES.get(corner, ()) if args.model and duty_in == 50 else ()
        params, result, figures = model_stage(folder, header, netlist, vdd, corner, settings,
                                              duty_in, others)
        if not args.model:
            codes = settings | {name: int(value) for name, value in result["codes"].items()}
            # the drawn driver's own wiring on the pad, which the schematic estimated
            wiring = measure.net_capacitance(netlist.read_text(), "tx_driver", "pad")
            figures = {f"code_{name}": codes[name] for name in CODE_NAMES}
            figures |= lane(folder, header, netlist, codes, vdd, corner, stop_ns, params, duty_in)
            figures["driver_pad_wiring_ff"] = wiring * 1e15
    except (RuntimeError, ValueError, FileNotFoundError) as failure:
        sys.exit(f"lane: {failure}")

    # the script's own time and every finished ngspice and Icarus run's
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(part.ru_utime + part.ru_stime for part in usage)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

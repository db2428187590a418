# ==============================================================================
# departures.py  changes from the 10GBASE-T canceller, costed on the model
# ==============================================================================
import argparse
import math
import os
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
import scipy.optimize

from biaxo import harness, model

UI = model.UI
PRE = model.PRE

# the sequencer's margins and the logic's reset accumulator limits
STEP_MARGIN = 12
LMS_LIMIT = 32
LEVEL_LIMIT = 16
FREEZE_UPDATES = 16

PAM_LEVELS = 16
PAM_PERIOD = 4 * UI
PAM_PRE, PAM_POST = 1, 6

# Full LMS moves a code by this much per mV of error and per gated sample,
# and follows the '1' level with a time constant of LEVEL_SAMPLES samples.
LMS_STEPS = (1 / 32, 1 / 128)
LEVEL_SAMPLES = 64
TRAINING_UI = 2 * 65536
PASS_UI = 65536
TRAINING_SEED = 1

FFE_DELAYS = {"none": (), "post": (1,), "ffe": (-1, 1, 2, 3)}
CANCELLER_OFFSETS = {2: (0, 1), 8: tuple(range(-2, 6)), 16: tuple(range(-2, 14))}

# model_agreement row: the model's eye within 20 % of the transistor lane's
MODEL_ERROR_PCT = 20.0


# ==============================================================================
# Codes that training reaches
# ==============================================================================
def calibrated_codes(slice_):
    """Tail, duty and vref codes where their searches end, every trim at mid code."""
    tail = slice_.tail
    drops = np.array([slice_.tail_ma(code) * tail["replica_ohm"] for code in range(64)])
    tail_trim = int(np.argmin(np.abs(drops - tail["reference_drop_mv"])))
    duty = int(np.argmin([abs(slice_.duty_pct(code, 50.0) - 50.0) for code in range(64)]))
    vref = int(np.argmin([abs(slice_.vref_offset_v(code, tail_trim)) for code in range(32)]))
    codes = dict(edge=0, tail_trim=tail_trim, cmp_trim=32, post=32, vref=vref, duty=duty,
                 trim_even=32, trim_odd=32, trim_err=32, threshold=64)
    return dict(codes, **{name: 32 for name in model.CANCELLERS})


def optimum_codes(slice_):
    """Post and canceller codes at the model's optimum, edge code as the sequencer steps it.

    The sequencer starts at edge code 0 and moves to the next slower code
    while a canceller code ends within STEP_MARGIN codes of an end code.
    """
    codes = calibrated_codes(slice_)
    for edge in range(4):
        codes = dict(codes, edge=edge)
        # the sampling phase follows the post code, so settle the pair
        for _ in range(3):
            codes = model.optimum_codes(slice_, codes, slice_.sampling_phase_s(codes))
        if model.end_margin(codes) >= STEP_MARGIN:
            break
    return codes


def trained_codes(slice_, noise):
    """Codes after sign-sign LMS passes of PASS_UI each, stepped through the edge codes.

    Each pass starts from the codes of the one before, and the next slower
    edge code follows while a canceller code ends within STEP_MARGIN codes
    of an end code, as the sequencer does. The passes' early ends are left
    out, so every pass runs in full.
    """
    codes = calibrated_codes(slice_)
    for edge in range(4):
        codes, _ = train(slice_, dict(codes, edge=edge), "sign", noise, count=PASS_UI,
                         start=codes)
        if model.end_margin(codes) >= STEP_MARGIN:
            break
    return codes


def sampling_phases(slice_, codes):
    even = slice_.sampling_phase_s(codes)
    return even, even + slice_.odd_shift_s(codes, 50.0)


# ==============================================================================
# Cursors
# ==============================================================================
def symbol_cursors(slice_, edge, name, phase, period, pre, post):
    """Cursors of one source per unit weight for symbols `period` long, lags -pre to post."""
    rise, fall, offset = slice_.steps(edge)[name]
    step = (rise + fall) / 2
    times = np.arange(model.WINDOW) * model.STEP - model.ORIGIN
    when = phase + np.arange(-pre, post + 1) * period - offset
    return (np.interp(when, times, step, left=0.0, right=step[-1])
            - np.interp(when - period, times, step, left=0.0, right=step[-1]))


def shifted(values, lags):
    """Cursor vector of the same source on a bit `lags` later, zero filled."""
    values = np.asarray(values, dtype=float)
    result = np.zeros_like(values)
    if lags >= 0:
        result[lags:] = values[:len(values) - lags]
    else:
        result[:lags] = values[-lags:]
    return result


def quantised(weight):
    """Nearest tap weight 2P - 63 of a 6-bit code P."""
    code = int(np.clip(round((weight + 63) / 2), 0, 63))
    return 2 * code - 63


def jitter_rows():
    """Phase offsets and Gaussian weights for the model's random jitter."""
    offsets = model.JITTER_GRID
    weights = np.exp(-0.5 * (offsets / (model.JITTER_PS_RMS * 1e-12)) ** 2)
    return offsets, weights / weights.sum()


# ==============================================================================
# Eyes of two adjacent levels
# ==============================================================================
def worst_height(spacing, binary=(), uniform=()):
    """Worst-case opening of two levels `spacing` apart.

    Every interfering cursor swings its symbol over the whole drive range,
    so it closes the opening by its own size whether its symbol takes two
    values or is spread evenly (a precoded symbol).
    """
    return float(spacing - np.sum(np.abs(binary)) - np.sum(np.abs(uniform)))


def statistical_height(rows, noise, target=model.BER_TARGET):
    """Opening at `target` of two levels, averaged over rows of (weight, spacing, binary, uniform).

    The density of the interference is the inverse transform of the product
    of cos(w c / 2) over two-valued cursors and sinc(w c / 2) over evenly
    spread ones, times the Gaussian noise's exp(-(w sigma)^2 / 2), as in
    the model's statistical eye. The rate at a threshold is half the chance
    of the upper level below it and half that of the lower level above it.
    """
    count = 8192
    volts = (np.arange(count) - count // 2) * model.VOLT_STEP
    omega = 2 * np.pi * np.fft.rfftfreq(count, model.VOLT_STEP)
    rate = np.zeros(count)
    for weight, spacing, binary, uniform in rows:
        characteristic = np.exp(-0.5 * (omega * noise) ** 2)
        for value in np.atleast_1d(binary):
            characteristic = characteristic * np.cos(omega * value / 2)
        for value in np.atleast_1d(uniform):
            characteristic = characteristic * np.sinc(omega * value / (2 * np.pi))
        density = np.fft.fftshift(np.fft.irfft(characteristic, count))
        below = np.clip(np.cumsum(density) - density / 2, 0.0, 1.0)
        upper = np.interp(volts - spacing / 2, volts, below, left=0.0, right=1.0)
        lower = np.interp(volts + spacing / 2, volts, below, left=0.0, right=1.0)
        rate += weight * (0.5 * upper + 0.5 * (1 - lower))
    rate = np.clip(rate, model.RATE_FLOOR, 0.5)
    return model.opening(volts, rate, 0.0, target)


# ==============================================================================
# NRZ against PAM16 with Tomlinson-Harashima precoding
# ==============================================================================
def nrz_rows(slice_, codes, phase, cancel=True):
    """Jitter rows of the lane's NRZ eye: main cursor, other cursors."""
    rows = []
    for offset, weight in zip(*jitter_rows()):
        cursors = lane_cursors(slice_, codes, phase + offset, cancel)
        others = np.concatenate([np.delete(cursors["victim"], PRE), cursors["a"], cursors["b"]])
        rows.append((weight, cursors["victim"][PRE], others, ()))
    return rows


def lane_cursors(slice_, codes, phase, cancel=True):
    result = {name: np.zeros(model.PRE + model.POST + 1) for name in ("victim", "a", "b")}
    for name, (stream, weight) in model.source_weights(codes, slice_).items():
        if name in model.CANCELLERS and not cancel:
            continue
        result[stream] += weight * model.source_cursors(slice_, codes["edge"], name, phase)
    return result


def pam_cursors(slice_, codes, phase, cancel):
    """Sub-eye spacing and evenly spread cursors of PAM16 after ideal precoding.

    The precoder removes every post-cursor of the victim, and its output
    spreads evenly over the whole drive range, so the remaining pre-cursors
    and each neighbour's FEXT (its own precoded symbols through its main
    pair) act as evenly spread cursors. With `cancel` the FEXT is removed
    whole, the paper's canceller at its best.
    """
    scale = slice_.scale(codes["tail_trim"])
    edge = codes["edge"]
    main = scale * symbol_cursors(slice_, edge, "main", phase, PAM_PERIOD, PAM_PRE, PAM_POST)
    uniform = [main[:PAM_PRE]]
    if not cancel:
        for name in ("a_main", "b_main"):
            uniform.append(scale * symbol_cursors(slice_, edge, name, phase, PAM_PERIOD,
                                                  PAM_PRE, PAM_POST))
    return main[PAM_PRE] / PAM_LEVELS, np.concatenate(uniform)


def pam_rows(slice_, codes, phase, cancel):
    """Jitter rows of one PAM16 sub-eye."""
    rows = []
    for offset, weight in zip(*jitter_rows()):
        spacing, uniform = pam_cursors(slice_, codes, phase + offset, cancel)
        rows.append((weight, spacing, (), uniform))
    return rows


def modulation(slice_, codes, noise):
    """Eye of NRZ at 2 Gb/s and of PAM16 at 500 MBd, same swing, same neighbours."""
    even, _ = sampling_phases(slice_, codes)
    figures = {}
    centre = len(model.JITTER_GRID) // 2
    for label, cancel in (("open", False), ("cancelled", True)):
        rows = nrz_rows(slice_, codes, even, cancel)
        weight, spacing, binary, uniform = rows[centre]
        figures[f"nrz_height_{label}_mv"] = worst_height(spacing, binary) * 1e3
        figures[f"nrz_stat_{label}_mv"] = statistical_height(rows, noise) * 1e3

        # PAM16 at its own best instant over the symbol
        crossing = slice_.crossing_s(codes["edge"], codes["post"])
        scan = crossing + np.arange(0, PAM_PERIOD, 10e-12)
        heights = []
        for at in scan:
            spacing, uniform = pam_cursors(slice_, codes, at, cancel)
            heights.append(worst_height(spacing, uniform=uniform))
        best = scan[int(np.argmax(heights))]
        rows = pam_rows(slice_, codes, best, cancel)
        figures[f"pam_height_{label}_mv"] = max(heights) * 1e3
        figures[f"pam_stat_{label}_mv"] = statistical_height(rows, noise) * 1e3
        figures[f"pam_sample_{label}_ps"] = (best - crossing) * 1e12

    # swing and crosstalk that both carry
    scale = slice_.scale(codes["tail_trim"])
    main = slice_.steps(codes["edge"])["main"]
    figures["swing_far_mv"] = scale * (main[0][-1] + main[1][-1]) / 2 * 1e3
    figures["main_cursor_mv"] = nrz_rows(slice_, codes, even)[centre][1] * 1e3
    figures["fext_ratio_pct"] = min(model.fext_ratio_pct(slice_, codes["edge"], name)
                                    for name in ("a", "b"))
    cursors = lane_cursors(slice_, codes, even, cancel=False)
    figures["fext_open_rms_mv"] = math.sqrt(
        (np.sum(cursors["a"] ** 2) + np.sum(cursors["b"] ** 2)) / 4) * 1e3
    return figures


# ==============================================================================
# One post tap against a longer FFE
# ==============================================================================
def zero_forcing(target, unit, delays):
    """Tap weights that zero the cursors at the taps' own lags, on the 6-bit grid.

    target holds the cursors to equalise, unit the cursors of a tap on bit
    k - 1 per unit weight, and delays the bits (k - d) that the taps carry.
    """
    if not delays:
        return {}
    basis = np.column_stack([shifted(unit, delay - 1) for delay in delays])
    rows = [PRE + delay for delay in delays]
    weights = np.linalg.solve(basis[rows], -np.asarray(target)[rows])
    return {delay: quantised(weight) for delay, weight in zip(delays, weights)}


def residual_isi(cursors):
    """Worst-case sum and rms of every cursor but the main one."""
    others = np.delete(cursors, PRE)
    return float(np.sum(np.abs(others))), float(math.sqrt(np.sum(others ** 2) / 4))


def feedforward(slice_, codes, noise, delays):
    """Residual ISI and eye with TX FFE taps on the given bits, cancellers refitted.

    The neighbours carry the same FFE, and each neighbour's two canceller
    taps are fitted to its FEXT by least squares, as optimum_codes does.
    """
    scale = slice_.scale(codes["tail_trim"])
    edge = codes["edge"]
    even, _ = sampling_phases(slice_, codes)

    def cursors_at(phase):
        return {name: scale * model.source_cursors(slice_, edge, name, phase)
                for name in ("main", "post") + model.CANCELLERS
                + ("a_main", "a_post", "b_main", "b_post")}

    unit = cursors_at(even)
    weights = zero_forcing(unit["main"], unit["post"], delays)
    taps = {}
    for name in ("a", "b"):
        fext = unit[f"{name}_main"] + sum(
            weight * shifted(unit[f"{name}_post"], delay - 1) for delay, weight in weights.items())
        basis = np.column_stack([unit[f"{name}0"], unit[f"{name}1"]])
        fitted, *_ = np.linalg.lstsq(basis, -fext, rcond=None)
        taps[name] = [quantised(value) for value in fitted]

    def lane_at(phase):
        unit = cursors_at(phase)
        victim = unit["main"] + sum(weight * shifted(unit["post"], delay - 1)
                                    for delay, weight in weights.items())
        fext = []
        for name in ("a", "b"):
            cursor = unit[f"{name}_main"] + sum(
                weight * shifted(unit[f"{name}_post"], delay - 1)
                for delay, weight in weights.items())
            cursor = cursor + taps[name][0] * unit[f"{name}0"] + taps[name][1] * unit[f"{name}1"]
            fext.append(cursor)
        return victim, np.concatenate(fext)

    victim, fext = lane_at(even)
    worst, rms = residual_isi(victim)
    rows = []
    for offset, weight in zip(*jitter_rows()):
        shifted_victim, shifted_fext = lane_at(even + offset)
        rows.append((weight, shifted_victim[PRE],
                     np.concatenate([np.delete(shifted_victim, PRE), shifted_fext]), ()))
    return {
        "isi_worst_mv": worst * 1e3,
        "isi_rms_mv": rms * 1e3,
        "height_mv": worst_height(victim[PRE], np.delete(victim, PRE), fext) * 1e3,
        "stat_mv": statistical_height(rows, noise) * 1e3,
        "largest_weight": max([abs(value) for value in weights.values()], default=0),
    }


# ==============================================================================
# Two canceller taps against a longer least-squares canceller
# ==============================================================================
def canceller_fit(fext, tap0, tap1, offsets):
    """Least-squares canceller weights within the taps' range, left unrounded.

    The taps carry bits k - m for m in offsets. tap0 and tap1 are the
    lane's taps on bits k and k - 1, and a tap on another bit is the nearer
    of them moved by whole UIs. The paper's filters have fine coefficients,
    and a 6-bit balanced tap never reaches weight 0, so on the code grid
    every tap that should be off would add one unit of error.
    """
    basis = np.column_stack([tap_cursors(tap0, tap1, offset) for offset in offsets])
    return list(scipy.optimize.lsq_linear(basis, -np.asarray(fext), bounds=(-63, 63)).x)


def tap_cursors(tap0, tap1, offset):
    return shifted(tap0, offset) if offset <= 0 else shifted(tap1, offset - 1)


def canceller_residual(fext, tap0, tap1, offsets, weights):
    cursor = np.asarray(fext, dtype=float).copy()
    for offset, weight in zip(offsets, weights):
        cursor = cursor + weight * tap_cursors(tap0, tap1, offset)
    return cursor


def canceller_suppression(rows, offsets):
    """Suppression in dB of a canceller on bits k - m, m in offsets.

    rows holds, for each neighbour, a list over the sampling phases of
    (fext, tap0, tap1) cursors. The weights are fitted at the first phase
    and judged at all of them, against the lane's two taps at mid code
    (weight +1), the reference of the model's suppression.
    """
    reference = residual = 0.0
    for phases in rows:
        fext, tap0, tap1 = phases[0]
        weights = canceller_fit(fext, tap0, tap1, offsets)
        for fext, tap0, tap1 in phases:
            reference += np.sum((np.asarray(fext) + tap0 + tap1) ** 2)
            residual += np.sum(canceller_residual(fext, tap0, tap1, offsets, weights) ** 2)
    if residual == 0:
        return math.inf
    return 10 * math.log10(reference / residual)


def pattern_suppression(slice_, codes, offsets, count=4094):
    """Suppression of a least-squares canceller on the model's own measure (Section 1.5).

    The taps are fitted to the FEXT samples themselves, PRBS9 and PRBS11
    at the even and odd instants, so the neighbours' unequal rising and
    falling edges, which no linear canceller removes, stay in.
    """
    streams = model.data_streams(count)
    steps = slice_.steps(codes["edge"])
    scale = slice_.scale(codes["tail_trim"])
    post = slice_.tap_weight("post", codes["post"])
    phases = sampling_phases(slice_, codes)

    def levels(entry, stream):
        return scale * np.concatenate([model._levels(entry, streams[stream], phase, model.POST)
                                       for phase in phases])

    fext = 0.0
    columns, mid = [], []
    for name in ("a", "b"):
        fext = fext + levels(steps[f"{name}_main"], name) + post * levels(steps[f"{name}_post"], name)
        for offset in offsets:
            rise, fall, delay = steps[f"{name}0"] if offset <= 0 else steps[f"{name}1"]
            moved = offset if offset <= 0 else offset - 1
            columns.append(levels((rise, fall, delay + moved * UI), name))
            if offset in (0, 1):
                mid.append(columns[-1])
    if len(mid) != 4:
        raise ValueError(f"canceller offsets {offsets} leave out the lane's own taps")
    columns = np.column_stack(columns)
    columns = columns - columns.mean(axis=0)
    fext = fext - np.mean(fext)
    weights = scipy.optimize.lsq_linear(columns, -fext, bounds=(-63, 63)).x
    reference = fext + np.sum(mid, axis=0) - np.mean(np.sum(mid, axis=0))
    residual = fext + columns @ weights
    return 10 * math.log10(np.mean(reference ** 2) / np.mean(residual ** 2))


def within_two_ui_pct(fexts):
    """Share of the FEXT cursors' power on the bits that the two taps carry (k, k - 1)."""
    fexts = [np.asarray(fext, dtype=float) for fext in fexts]
    total = sum(np.sum(fext ** 2) for fext in fexts)
    if total == 0:
        raise ValueError("no FEXT to share")
    return float(100 * sum(np.sum(fext[PRE:PRE + 2] ** 2) for fext in fexts) / total)


def cancellers(slice_, codes):
    scale = slice_.scale(codes["tail_trim"])
    edge = codes["edge"]
    post = slice_.tap_weight("post", codes["post"])
    rows, share = [], []
    for name in ("a", "b"):
        phases = []
        for phase in sampling_phases(slice_, codes):
            unit = {source: scale * model.source_cursors(slice_, edge, source, phase)
                    for source in (f"{name}_main", f"{name}_post", f"{name}0", f"{name}1")}
            phases.append((unit[f"{name}_main"] + post * unit[f"{name}_post"],
                           unit[f"{name}0"], unit[f"{name}1"]))
        rows.append(phases)
        share.append(phases[0][0])
    figures = {}
    for count, offsets in CANCELLER_OFFSETS.items():
        figures[f"suppression_{count}_db"] = canceller_suppression(rows, offsets)
        figures[f"pattern_{count}_db"] = pattern_suppression(slice_, codes, offsets)
    figures["within_two_ui_pct"] = within_two_ui_pct(share)
    figures["model_suppression_db"] = model.suppression_db(slice_, codes,
                                                           sampling_phases(slice_, codes))

    # eye with the residual FEXT of each canceller
    even, _ = sampling_phases(slice_, codes)
    victim = lane_cursors(slice_, codes, even)["victim"]
    for count, offsets in CANCELLER_OFFSETS.items():
        residual = [canceller_residual(fext, tap0, tap1, offsets,
                                       canceller_fit(fext, tap0, tap1, offsets))
                    for fext, tap0, tap1 in (phases[0] for phases in rows)]
        figures[f"height_{count}_mv"] = worst_height(
            victim[PRE], np.delete(victim, PRE), np.concatenate(residual)) * 1e3
    return figures


# ==============================================================================
# Sign-sign LMS against full LMS
# ==============================================================================
def training_samples(slice_, codes, count=TRAINING_UI):
    """Slicer input of the gated training samples as base + sum of weight x unit.

    Training uses only even UIs that carry a victim 1, and each sample is
    linear in the five tap weights: base holds the main pairs, units the
    input per unit weight of post, a0, a1, b0 and b1, and inputs each tap's
    data as +-1 (post: victim k-1, a0: a k, a1: a k-1, b0: b k, b1: b k-1).
    Samples follow each source's own rising and falling step, as the
    model's lane does.
    """
    scale = slice_.scale(codes["tail_trim"])
    steps = slice_.steps(codes["edge"])
    even, _ = sampling_phases(slice_, codes)
    first = model.POST
    streams = model.training_streams(count + first)
    index = np.arange(first, count + first)
    gated = (index % 2 == 0) & (streams["victim"][index] == 1)
    index = index[gated]

    def levels(stream, source):
        return scale * model._levels(steps[source], streams[stream], even, first)[gated]

    base = levels("victim", "main") + levels("a", "a_main") + levels("b", "b_main")
    units = np.column_stack([
        levels("victim", "post") + levels("a", "a_post") + levels("b", "b_post"),
        levels("a", "a0"), levels("a", "a1"), levels("b", "b0"), levels("b", "b1")])
    signs = {name: 2 * streams[name] - 1 for name in ("victim", "a", "b")}
    inputs = np.column_stack([signs["victim"][index - 1], signs["a"][index], signs["a"][index - 1],
                              signs["b"][index], signs["b"][index - 1]])
    return index - first, base, units, inputs


def train(slice_, codes, rule, noise, step=LMS_STEPS[0], count=TRAINING_UI, seed=TRAINING_SEED,
          start=None):
    """Training of the five taps from mid code, or from the codes in `start`, on the model.

    rule "sign" is the logic's sign-sign LMS: an accumulator per tap adds
    +1 where the error sample equals the tap's data and -1 otherwise, and
    steps the code at +-LMS_LIMIT, while the threshold follows the '1'
    level by its own accumulator. The codes freeze at the value most
    frequent over each tap's last 16 updates. rule "full" is LMS on the
    error's value, each code moving by `step` codes per mV of error and
    per sample, held as a real number and rounded into the DAC, and frozen
    at its last value rounded. Both see the same samples and the same
    noise.
    """
    if rule not in ("sign", "full"):
        raise ValueError(f"training rule {rule!r} is neither sign nor full")
    ui, base, units, inputs = training_samples(slice_, codes, count)
    noise_draws = np.random.default_rng(seed).normal(0.0, noise, len(ui))
    threshold_step = slice_.receiver["threshold_step_mv"] * 1e-3
    names = model.TAPS
    current = np.array([32 if start is None else int(start[name]) for name in names])
    values = current.astype(float)
    level = float(np.mean(base + units @ (2 * current - 63)))
    totals = np.zeros(len(names), dtype=int)
    level_total = 0
    history = [[] for _ in names]
    trace = {"ui": [0], "edge": [codes["edge"]],
             **{name: [int(code)] for name, code in zip(names, current)}}

    for number in range(len(ui)):
        weights = 2 * current - 63
        sample = base[number] + units[number] @ weights + noise_draws[number]
        error = sample - level
        if rule == "sign":
            high = 1 if error > 0 else -1
            level_total += high
            if abs(level_total) >= LEVEL_LIMIT:
                level += math.copysign(threshold_step, level_total)
                level_total = 0
            totals += high * inputs[number].astype(int)
            for tap in np.flatnonzero(np.abs(totals) >= LMS_LIMIT):
                values[tap] = np.clip(values[tap] + np.sign(totals[tap]), 0, 63)
                history[tap] = (history[tap] + [int(values[tap])])[-FREEZE_UPDATES:]
                totals[tap] = 0
        else:
            level += error / LEVEL_SAMPLES
            values = np.clip(values + step * error * 1e3 * inputs[number], 0, 63)
        rounded = np.rint(values).astype(int)
        if np.any(rounded != current):
            current = rounded
            trace["ui"].append(int(ui[number]))
            trace["edge"].append(codes["edge"])
            for tap, name in enumerate(names):
                trace[name].append(int(current[tap]))

    if rule == "sign":
        frozen = [_most_frequent(history[tap], current[tap]) for tap in range(len(names))]
    else:
        frozen = list(current)
    result = dict(codes, **{name: int(value) for name, value in zip(names, frozen)})
    end = int(ui[-1])
    return result, harness.converged_ui(trace, 0, end)


def _most_frequent(updates, current):
    """Most frequent code of the updates, a tie to the newer one."""
    if not updates:
        return int(current)
    counts = {}
    for code in updates:
        counts[code] = counts.get(code, 0) + 1
    best = max(counts.values())
    return int(next(code for code in reversed(updates) if counts[code] == best))


def lms_rules(slice_, codes, noise):
    figures = {}
    phases = sampling_phases(slice_, codes)
    runs = [("sign", "sign", None)] + [(f"full{round(1 / step)}", "full", step) for step in LMS_STEPS]
    for label, rule, step in runs:
        trained, converged = train(slice_, codes, rule, noise, step or LMS_STEPS[0])
        figures[f"{label}_suppression_db"] = model.suppression_db(slice_, trained, phases)
        figures[f"{label}_training_ui"] = converged
        cursors = lane_cursors(slice_, trained, phases[0])
        figures[f"{label}_height_mv"] = worst_height(
            cursors["victim"][PRE], np.delete(cursors["victim"], PRE),
            np.concatenate([cursors["a"], cursors["b"]])) * 1e3
        for name in model.TAPS:
            figures[f"{label}_code_{name}"] = trained[name]
    figures["full_height_mv"] = max(figures[f"{label}_height_mv"] for label, rule, _ in runs
                                    if rule == "full")
    return figures


# ==============================================================================
# Table
# ==============================================================================
def departures(params, skew=model.NEIGHBOUR_SKEW):
    """Every figure of the departures table at one parameter set."""
    slice_ = model.Slice(params, skew=skew)
    noise = params["receiver"]["noise_mv_rms"] * 1e-3
    codes = trained_codes(slice_, noise)
    figures = {"corner": params["corner"], "noise_mv_rms": noise * 1e3}
    for name in ("edge", "post") + model.CANCELLERS:
        figures[f"code_{name}"] = codes[name]
    figures.update({f"modulation_{key}": value
                    for key, value in modulation(slice_, codes, noise).items()})
    for label, delays in FFE_DELAYS.items():
        figures.update({f"ffe_{label}_{key}": value
                        for key, value in feedforward(slice_, codes, noise, delays).items()})
    figures.update({f"canceller_{key}": value for key, value in cancellers(slice_, codes).items()})
    figures.update({f"lms_{key}": value for key, value in lms_rules(slice_, codes, noise).items()})

    # each departure's eye against the paper's choice
    costs = {
        "modulation": ("modulation_nrz_stat_cancelled_mv", "modulation_pam_stat_cancelled_mv"),
        "ffe": ("ffe_post_height_mv", "ffe_ffe_height_mv"),
        "canceller": ("canceller_height_2_mv", "canceller_height_8_mv"),
        "lms": ("lms_sign_height_mv", "lms_full_height_mv"),
    }
    for name, (ours, theirs) in costs.items():
        figures[f"{name}_cost_pct"] = eye_cost_pct(figures[ours], figures[theirs])
    return figures


def eye_cost_pct(ours, theirs):
    """Eye lost by the departure, in % of the departure's own eye (negative: a gain)."""
    if ours <= 0:
        return math.inf
    return 100 * (theirs - ours) / ours


# rows: figure, label, unit format, True where larger is better
ROWS = (
    ("code_edge", "Edge code after sign-sign LMS passes", "{:.0f}", None),
    ("code_post", "Post code after sign-sign LMS passes", "{:.0f}", None),
    ("noise_mv_rms", "Sampler noise (mV rms)", "{:.2f}", None),
    ("modulation_swing_far_mv", "1. Far-pad swing, both lines (mV)", "{:.1f}", None),
    ("modulation_main_cursor_mv", "1. NRZ main cursor (mV)", "{:.1f}", None),
    ("modulation_fext_ratio_pct", "1. Neighbour's FEXT over its far swing (%)", "{:.1f}", None),
    ("modulation_fext_open_rms_mv", "1. FEXT at the sample, uncancelled (mV rms)", "{:.2f}", None),
    ("modulation_nrz_height_open_mv", "1. NRZ eye, FEXT uncancelled (mV)", "{:.1f}", True),
    ("modulation_nrz_stat_open_mv", "1. NRZ eye at 1e-12, FEXT uncancelled (mV)", "{:.1f}", True),
    ("modulation_nrz_height_cancelled_mv", "1. NRZ eye, trained cancellers (mV)", "{:.1f}", True),
    ("modulation_nrz_stat_cancelled_mv", "1. NRZ eye at 1e-12, trained cancellers (mV)", "{:.1f}",
     True),
    ("modulation_pam_height_open_mv", "1. PAM16 sub-eye, FEXT uncancelled (mV)", "{:.1f}", True),
    ("modulation_pam_stat_open_mv", "1. PAM16 sub-eye at 1e-12, FEXT uncancelled (mV)", "{:.1f}",
     True),
    ("modulation_pam_height_cancelled_mv", "1. PAM16 sub-eye, FEXT removed (mV)", "{:.1f}", True),
    ("modulation_pam_stat_cancelled_mv", "1. PAM16 sub-eye at 1e-12, FEXT removed (mV)", "{:.1f}",
     True),
    ("modulation_cost_pct", "1. Eye at 1e-12 lost by NRZ (%)", "{:.0f}", False),
    ("ffe_none_isi_worst_mv", "2. Residual ISI, no FFE tap, worst-case (mV)", "{:.1f}", False),
    ("ffe_post_isi_worst_mv", "2. Residual ISI, one post tap, worst-case (mV)", "{:.1f}", False),
    ("ffe_ffe_isi_worst_mv", "2. Residual ISI, 1 pre and 3 post taps, worst-case (mV)", "{:.1f}",
     False),
    ("ffe_post_isi_rms_mv", "2. Residual ISI, one post tap (mV rms)", "{:.2f}", False),
    ("ffe_ffe_isi_rms_mv", "2. Residual ISI, 1 pre and 3 post taps (mV rms)", "{:.2f}", False),
    ("ffe_none_height_mv", "2. Eye, no FFE tap (mV)", "{:.1f}", True),
    ("ffe_post_height_mv", "2. Eye, one post tap (mV)", "{:.1f}", True),
    ("ffe_ffe_height_mv", "2. Eye, 1 pre and 3 post taps (mV)", "{:.1f}", True),
    ("ffe_post_stat_mv", "2. Eye at 1e-12, one post tap (mV)", "{:.1f}", True),
    ("ffe_ffe_stat_mv", "2. Eye at 1e-12, 1 pre and 3 post taps (mV)", "{:.1f}", True),
    ("ffe_ffe_largest_weight", "2. Largest FFE tap weight of 63", "{:.0f}", None),
    ("ffe_cost_pct", "2. Eye lost to one post tap (%)", "{:.1f}", False),
    ("canceller_within_two_ui_pct", "3. FEXT power on bits k and k-1 (%)", "{:.1f}", True),
    ("canceller_suppression_2_db", "3. Suppression, 2 taps, least squares on cursors (dB)",
     "{:.1f}", True),
    ("canceller_suppression_8_db", "3. Suppression, 8 taps, least squares on cursors (dB)",
     "{:.1f}", True),
    ("canceller_pattern_2_db", "3. Suppression, 2 taps, least squares on samples (dB)",
     "{:.1f}", True),
    ("canceller_pattern_8_db", "3. Suppression, 8 taps, least squares on samples (dB)",
     "{:.1f}", True),
    ("canceller_pattern_16_db", "3. Suppression, 16 taps, least squares on samples (dB)",
     "{:.1f}", True),
    ("canceller_model_suppression_db", "3. Suppression, trained codes, Section 1.5 (dB)",
     "{:.1f}", True),
    ("canceller_height_2_mv", "3. Eye, 2 taps (mV)", "{:.1f}", True),
    ("canceller_height_8_mv", "3. Eye, 8 taps (mV)", "{:.1f}", True),
    ("canceller_cost_pct", "3. Eye lost to 2 taps (%)", "{:.1f}", False),
    ("lms_sign_suppression_db", "4. Suppression, sign-sign LMS (dB)", "{:.1f}", True),
    ("lms_full32_suppression_db", "4. Suppression, full LMS, step 1/32 (dB)", "{:.1f}", True),
    ("lms_full128_suppression_db", "4. Suppression, full LMS, step 1/128 (dB)", "{:.1f}", True),
    ("lms_sign_training_ui", "4. Training until converged, sign-sign LMS (UI)", "{:.0f}", False),
    ("lms_full32_training_ui", "4. Training until converged, full LMS, 1/32 (UI)", "{:.0f}",
     False),
    ("lms_full128_training_ui", "4. Training until converged, full LMS, 1/128 (UI)", "{:.0f}",
     False),
    ("lms_sign_height_mv", "4. Eye, sign-sign LMS codes (mV)", "{:.1f}", True),
    ("lms_full_height_mv", "4. Eye, full LMS codes, the better step (mV)", "{:.1f}", True),
    ("lms_cost_pct", "4. Eye lost to sign-sign LMS (%)", "{:.1f}", False),
)


def worst_corner(values, larger_is_better):
    """Corner of the worst value, or "equal" where the worst is shared."""
    numbers = list(values.values())
    worst = min(numbers) if larger_is_better else max(numbers)
    found = [corner for corner, value in values.items() if value == worst]
    return found[0] if len(found) == 1 else "equal"


def table(results):
    """Printed table of figure rows against corners, with the worst corner of each."""
    corners = [result["corner"] for result in results]
    if len(set(corners)) != len(corners):
        raise ValueError(f"corners repeat: {corners}")
    width = max(len(label) for _, label, _, _ in ROWS)
    lines = [f"{'Figure (model)':<{width}}  " + "".join(f"{corner:>9}" for corner in corners)
             + "    worst"]
    for key, label, form, larger in ROWS:
        values = {result["corner"]: result[key] for result in results}
        cells = "".join(f"{form.format(value):>9}" for value in values.values())
        worst = worst_corner(values, larger) if larger is not None and len(values) > 1 else ""
        lines.append(f"{label:<{width}}  {cells}    {worst}")
    lines.append("")
    for name, label in (("modulation", "1. NRZ in place of PAM16"),
                        ("ffe", "2. One post tap in place of the FFE and FBE"),
                        ("canceller", "3. Two canceller taps in place of long filters"),
                        ("lms", "4. Sign-sign LMS in place of full LMS")):
        worst = max(result[f"{name}_cost_pct"] for result in results)
        lines.append(f"{label}: {verdict(worst)}")
    return "\n".join(lines)


def verdict(cost_pct):
    if cost_pct > MODEL_ERROR_PCT:
        return f"costs {cost_pct:.0f} % of the eye, more than the model's {MODEL_ERROR_PCT:.0f} % error"
    if cost_pct < -MODEL_ERROR_PCT:
        return f"gains {-cost_pct:.0f} % of the eye, more than the model's {MODEL_ERROR_PCT:.0f} % error"
    return f"within the model's {MODEL_ERROR_PCT:.0f} % error ({cost_pct:+.1f} % of the eye)"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biaxo.departures")
    parser.add_argument("params", nargs="+", help="model_params.json of each corner")
    args = parser.parse_args(argv)
    try:
        sets = [model.load_params(path) for path in args.params]
        corners = [params["corner"] for params in sets]
        if len(set(corners)) != len(corners):
            raise ValueError(f"corners repeat: {corners}")
        print(table([departures(params) for params in sets]))
    except (OSError, ValueError) as failure:
        sys.exit(f"departures: {failure}")


if __name__ == "__main__":
    main()

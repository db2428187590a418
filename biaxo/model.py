# ==============================================================================
# model.py  pulse-response model of the lane, eye and FEXT
# ==============================================================================
import functools
import hashlib
import json
import math
import os
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
import scipy.ndimage
from scipy.special import erfc

from biaxo import channel, prbs

FORMAT = 1
UI = 500e-12
PERIOD = 2 * UI
STEP = 1e-12
WINDOW = 16384
ORIGIN = 1e-9
NEIGHBOUR_SKEW = 250e-12
PRE, POST = 3, 24
TAPS = ("post", "a0", "a1", "b0", "b1")
CANCELLERS = ("a0", "a1", "b0", "b1")
CODE_NAMES = ("edge", "tail_trim", "cmp_trim", "post", "a0", "a1", "b0", "b1", "vref", "duty",
              "trim_even", "trim_odd", "trim_err", "threshold")
CODE_LIMITS = {"edge": 3, "vref": 31, "threshold": 127}
NEIGHBOUR_FAR_OHM = 50.0

# Assumed, not simulated: random jitter of the forwarded clock against the
# data at the slicer pins, and the bit error rate at which eyes are read.
JITTER_PS_RMS = 2.0
BER_TARGET = 1e-12

JITTER_HALF = 8
JITTER_GRID = np.arange(-JITTER_HALF, JITTER_HALF + 1) * STEP
RATE_FLOOR = 1e-15
VOLT_STEP = 0.1e-3


class ParameterError(ValueError):
    pass


# ==============================================================================
# Parameters
# ==============================================================================
REQUIRED = {
    "format": int,
    "generated": str,
    "corner": str,
    "vdd_v": float,
    "clock_after_crossing_ps": float,
    "driver": dict,
    "tail": dict,
    "receiver": dict,
}
DRIVER = {"trim_code": int, "main_ma": float, "output_ohm": float, "output_ff": float,
          "shape_start_ps": float, "shape_step_ps": float, "tap_unit_ua": dict,
          "tap_law_ua": dict, "edges": list}
EDGE = {"main_rise": list, "main_fall": list, "taps": dict, "dd_lag_ps": float}
TAIL = {"tail_ma": list, "replica_ohm": float, "reference_drop_mv": float,
        "comparator_offset_mv": float, "comparator_trim_step_mv": float,
        "comparator_noise_mv_rms": float}
RECEIVER = {"termination_ohm": float, "vref_below_vdd_mv": list, "slicer_offset_mv": float,
            "trim_step_mv": float, "threshold_step_mv": float, "noise_mv_rms": float,
            "aperture_delay_ps": float, "aperture_width_ps": float, "duty_pct": dict,
            "delay_ps": list, "laws": dict}
# code laws of the samplers: full-scale code
SAMPLER_LAWS = {"threshold": 127, "trim_data": 63, "trim_err": 63}


def _check(table, fields, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where} is not a table")
    for name, kind in fields.items():
        if name not in table:
            raise ParameterError(f"{where}.{name} is missing")
        value = table[name]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{where}.{name} = {value!r} is not a finite number")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise ParameterError(f"{where}.{name} = {value!r} is not an integer")
        elif not isinstance(value, kind):
            raise ParameterError(f"{where}.{name} is not a {kind.__name__}")


def _numbers(values, where, count=None, positive=False):
    array = np.asarray(values, dtype=float) if isinstance(values, list) else None
    if array is None or array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{where} is not a list of finite numbers")
    if count is not None and array.size != count:
        raise ParameterError(f"{where} holds {array.size} values, {count} expected")
    if positive and np.any(array <= 0):
        raise ParameterError(f"{where} holds a value that is not positive")
    return array


def _shape(values, where):
    shape = _numbers(values, where)
    if shape.size < 8 or abs(shape[0]) > 0.05 or abs(shape[-1] - 1) > 0.05:
        raise ParameterError(f"{where} is not a step shape from 0 to 1")
    return shape


def validate(params):
    """Raises ParameterError unless params holds every field the model reads."""
    _check(params, REQUIRED, "params")
    if params["format"] != FORMAT:
        raise ParameterError(f"parameter format {params['format']}, the model reads {FORMAT}")
    driver, tail, receiver = params["driver"], params["tail"], params["receiver"]
    _check(driver, DRIVER, "driver")
    _check(tail, TAIL, "tail")
    _check(receiver, RECEIVER, "receiver")
    for name in ("main_ma", "output_ohm", "shape_step_ps"):
        if driver[name] <= 0:
            raise ParameterError(f"driver.{name} must be positive")
    if driver["output_ff"] < 0:
        raise ParameterError("driver.output_ff must not be negative")
    if len(driver["edges"]) != 4:
        raise ParameterError(f"driver.edges holds {len(driver['edges'])} edge codes, 4 expected")
    for code, edge in enumerate(driver["edges"]):
        where = f"driver.edges[{code}]"
        _check(edge, EDGE, where)
        _shape(edge["main_rise"], f"{where}.main_rise")
        _shape(edge["main_fall"], f"{where}.main_fall")
        for tap in TAPS:
            if tap not in edge["taps"]:
                raise ParameterError(f"{where}.taps.{tap} is missing")
            _shape(edge["taps"][tap], f"{where}.taps.{tap}")
    for tap in TAPS:
        if tap not in driver["tap_unit_ua"]:
            raise ParameterError(f"driver.tap_unit_ua.{tap} is missing")
        # a unit below zero is a tap wired with its sign reversed, which the rows must show
        if _numbers([driver["tap_unit_ua"][tap]], f"driver.tap_unit_ua.{tap}")[0] == 0:
            raise ParameterError(f"driver.tap_unit_ua.{tap} is zero")
        if tap not in driver["tap_law_ua"]:
            raise ParameterError(f"driver.tap_law_ua.{tap} is missing")
        _law_table(driver["tap_law_ua"][tap], 63, f"driver.tap_law_ua.{tap}")
    for name, full in SAMPLER_LAWS.items():
        if name not in receiver["laws"]:
            raise ParameterError(f"receiver.laws.{name} is missing")
        _law_table(receiver["laws"][name], full, f"receiver.laws.{name}")
    _numbers(tail["tail_ma"], "tail.tail_ma", 64, positive=True)
    _numbers(receiver["vref_below_vdd_mv"], "receiver.vref_below_vdd_mv", 32)
    for duty in ("42", "50", "58"):
        if duty not in receiver["duty_pct"]:
            raise ParameterError(f"receiver.duty_pct.{duty} is missing")
        _table(receiver["duty_pct"][duty], f"receiver.duty_pct.{duty}")
    _table(receiver["delay_ps"], "receiver.delay_ps")
    # delays at 42 and 58 % input came later, so a set without them is still read
    if "delay_in_ps" in receiver:
        for duty in ("42", "58"):
            if duty not in receiver["delay_in_ps"]:
                raise ParameterError(f"receiver.delay_in_ps.{duty} is missing")
            _table(receiver["delay_in_ps"][duty], f"receiver.delay_in_ps.{duty}")
    for name in ("termination_ohm", "trim_step_mv", "threshold_step_mv", "aperture_width_ps"):
        if receiver[name] <= 0:
            raise ParameterError(f"receiver.{name} must be positive")
    # The error sampler's own trim step came with the data variant of the
    # slicer. A set without it gives the error sampler the data step.
    if "err_trim_step_mv" in receiver:
        _check(receiver, {"err_trim_step_mv": float}, "receiver")
        if receiver["err_trim_step_mv"] <= 0:
            raise ParameterError("receiver.err_trim_step_mv must be positive")
    if receiver["noise_mv_rms"] < 0:
        raise ParameterError("receiver.noise_mv_rms must not be negative")
    return params


def _table(rows, where):
    """Rows of (code, value) with rising codes, as two arrays."""
    if not isinstance(rows, list) or len(rows) < 2:
        raise ParameterError(f"{where} needs at least two (code, value) rows")
    try:
        array = np.array(rows, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{where} is not a list of (code, value) rows") from None
    if array.ndim != 2 or array.shape[1] != 2 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{where} is not a list of (code, value) rows")
    if np.any(np.diff(array[:, 0]) <= 0):
        raise ParameterError(f"{where} codes must rise")
    return array[:, 0], array[:, 1]


def _law_table(rows, full, where):
    """A code law's table, which must run from code 0 to full scale."""
    codes, values = _table(rows, where)
    if codes[0] != 0 or codes[-1] != full:
        raise ParameterError(f"{where} spans codes {codes[0]:g} to {codes[-1]:g}, not 0 to {full}")
    return codes, values


def law(rows, code):
    """Output of a code law at a code, linear between its measured (code, value) rows."""
    codes, values = _table(rows, "law")
    if isinstance(code, bool) or not codes[0] <= code <= codes[-1]:
        raise ValueError(f"code {code!r} lies outside the law's codes {codes[0]:g} to {codes[-1]:g}")
    return float(np.interp(code, codes, values))


def load_params(path):
    """Parameter set written by biaxo.blockruns.measure(); raises on a bad file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: model parameter file not found")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a JSON file ({error})") from None
    try:
        return validate(params)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def check_codes(codes, names=CODE_NAMES):
    for name in names:
        if name not in codes:
            raise KeyError(f"code {name} is missing")
        value = codes[name]
        if isinstance(value, bool) or int(value) != value:
            raise ValueError(f"code {name} = {value!r} is not an integer")
        if not 0 <= value <= CODE_LIMITS.get(name, 63):
            raise ValueError(f"code {name} = {value} is out of range")


def tap_weight(code):
    """Ideal signed tap current in units u: x = 1 puts P u on the pad, x = 0 (63 - P) u."""
    return 2 * code - 63


# ==============================================================================
# Slice: channel network, drivers and receiver of one parameter set
# ==============================================================================
class Slice:
    """Far-pad step responses and receiver laws of one parameter set."""

    def __init__(self, params, coupling=1.0, skew=NEIGHBOUR_SKEW):
        self.params = validate(params)
        self.coupling = float(coupling)
        self.skew = float(skew)
        self.driver = params["driver"]
        self.receiver = params["receiver"]
        self.tail = params["tail"]
        self.time = (np.arange(WINDOW) * STEP) - ORIGIN
        self.impedance = _transimpedance(self.driver["output_ohm"], self.driver["output_ff"],
                                         self.receiver["termination_ohm"])
        self.aperture = _aperture_kernel(self.receiver["aperture_width_ps"] * 1e-12)
        self._steps = {}

    # ------------------------------------------------------------------------
    # Driver currents
    # ------------------------------------------------------------------------
    def tail_ma(self, trim):
        return float(self.tail["tail_ma"][int(trim)])

    def scale(self, trim):
        """Tail and taps follow vbn, so every current scales with the trimmed tail."""
        reference = self.tail_ma(self.driver["trim_code"])
        return self.tail_ma(trim) / reference

    def tap_weight(self, tap, code):
        """Signed tap current in units u, from the tap's measured law."""
        return law(self.driver["tap_law_ua"][tap], code) / self.driver["tap_unit_ua"][tap]

    def _current(self, shape):
        start = self.driver["shape_start_ps"] * 1e-12
        step = self.driver["shape_step_ps"] * 1e-12
        times = start + np.arange(len(shape)) * step
        return np.interp(self.time, times, shape, left=0.0, right=1.0)

    def _far(self, current, row, column):
        """Voltage at pad `row` for a sink current into pad `column`."""
        spectrum = np.fft.rfft(np.diff(current, prepend=0.0))
        return -np.cumsum(np.fft.irfft(self.impedance[:, row, column] * spectrum, WINDOW))

    def steps(self, edge):
        """Step responses at the victim's slicer per unit rise of each source's data.

        Every entry is (rise, fall, offset): the slicer input's change for
        a data step 0 to 1 with the rising and the falling current shape,
        and the source's delay after the victim's d crossing of the same
        bit. Main and neighbour entries are in volts at the reference
        trim, tap entries in volts per unit of tap weight (2P - 63).
        """
        if edge in self._steps:
            return self._steps[edge]
        table = self.driver["edges"][edge]
        main_amps = self.driver["main_ma"] * 1e-3
        lag = table["dd_lag_ps"] * 1e-12

        def slicer(current, column, sign):
            return sign * _smooth(self._far(current, 4, column), self.aperture)

        rise = self._current(table["main_rise"])
        fall = self._current(table["main_fall"])
        result = {"main": (slicer(rise, 1, -main_amps), slicer(fall, 1, -main_amps), 0.0)}
        for tap in TAPS:
            unit = self.driver["tap_unit_ua"][tap] * 1e-6
            shape = slicer(self._current(table["taps"][tap]), 1, unit)
            offset = UI + lag if tap == "post" else (UI if tap.endswith("1") else 0.0)
            result[tap] = (shape, shape, offset)

        # neighbours' own main and post taps, launched `skew` after the victim
        post_unit = self.driver["tap_unit_ua"]["post"] * 1e-6
        post_shape = self._current(table["taps"]["post"])
        for name, column in (("a", 0), ("b", 2)):
            result[f"{name}_main"] = (slicer(rise, column, -main_amps * self.coupling),
                                      slicer(fall, column, -main_amps * self.coupling),
                                      self.skew)
            shape = slicer(post_shape, column, post_unit * self.coupling)
            result[f"{name}_post"] = (shape, shape, self.skew + UI + lag)
        self._steps[edge] = result
        return result

    def near_step(self, edge, port=1):
        """Near-pad voltage for a data rise on the main pair of line `port`."""
        table = self.driver["edges"][edge]
        amps = self.driver["main_ma"] * 1e-3
        return [-amps * self._far(self._current(table[key]), port, port)
                for key in ("main_rise", "main_fall")]

    # ------------------------------------------------------------------------
    # Levels and receiver laws
    # ------------------------------------------------------------------------
    def pad_mean_v(self, trim):
        """Far pad's mean against vdd, every line's driver at its mean current."""
        scale = self.scale(trim)
        unit = np.mean([abs(self.driver["tap_unit_ua"][tap]) for tap in TAPS]) * 1e-6
        mean = scale * (self.driver["main_ma"] * 1e-3 + 5 * 63 * unit) / 2
        return float(-mean * np.real(self.impedance[0, 4, :3]).sum())

    def vref_offset_v(self, vref, trim):
        """vref minus the far pad's mean."""
        below = law(list(enumerate(self.receiver["vref_below_vdd_mv"])), vref) * 1e-3
        return float(-below - self.pad_mean_v(trim))

    def duty_pct(self, code, duty_in):
        """Duty at the slicer pins, linear between the tables of 42, 50 and 58 % input."""
        values = [_interpolate(code, *_table(self.receiver["duty_pct"][key], "duty"))
                  for key in ("42", "50", "58")]
        return _interpolate(duty_in, np.array([42.0, 50.0, 58.0]), np.array(values))

    def clock_delay_s(self, code, duty_in=50.0):
        """RX clock path's delay at the code, moved toward its 42 or 58 % input table.

        The 50 % table spans every code. A table at another input duty spans
        only the codes near that input's correction, so its difference from
        the 50 % table is held at its end values beyond them, and scaled
        linearly in the input duty between 50 % and the table's duty.
        """
        codes, delay = _table(self.receiver["delay_ps"], "delay")
        base = _interpolate(code, codes, delay)
        if duty_in == 50 or "delay_in_ps" not in self.receiver:
            return base * 1e-12
        key = "58" if duty_in > 50 else "42"
        other_codes, other = _table(self.receiver["delay_in_ps"][key], "delay")
        difference = other - np.array([_interpolate(c, codes, delay) for c in other_codes])
        weight = abs(duty_in - 50) / 8
        return (base + weight * float(np.interp(code, other_codes, difference))) * 1e-12

    def threshold_v(self, sampler, codes, offsets=None):
        """Slicer threshold at its input (pad minus vref), its offset at trim 32 and threshold 64."""
        laws = self.receiver["laws"]
        offset = self.receiver["slicer_offset_mv"] if offsets is None else offsets[sampler]
        trim = laws["trim_err" if sampler == "err" else "trim_data"]
        volts = offset + law(trim, codes[f"trim_{sampler}"]) - law(trim, 32)
        if sampler == "err":
            volts += law(laws["threshold"], codes["threshold"]) - law(laws["threshold"], 64)
        return volts * 1e-3

    # ------------------------------------------------------------------------
    # Timing
    # ------------------------------------------------------------------------
    def crossing_s(self, edge, post):
        """Far pad's mean crossing after d for a 0101 pattern, as the clock lane sees it.

        The falling and the rising crossing are averaged.
        """
        bits = np.tile([0, 1], 24)
        phases = np.arange(0, UI, STEP)[:, None]
        steps = self.steps(edge)
        pad = _levels(steps["main"], bits, phases, 40) + self.tap_weight("post", post) * _levels(
            steps["post"], bits, phases, 40)
        times = []
        for column, falling in ((0, True), (1, False)):
            wave = -pad[:, column] if falling else pad[:, column]
            index = int(np.argmax(wave > 0))
            if index == 0:
                raise RuntimeError("far pad does not cross its mean within a UI of d")
            v0, v1 = wave[index - 1], wave[index]
            times.append(phases[index - 1, 0] + v0 / (v0 - v1) * STEP)
        return float(np.mean(times))

    def sampling_phase_s(self, codes, duty_in=50.0):
        """Even sampler's instant after the victim's d crossing of the sampled bit."""
        crossing = self.crossing_s(codes["edge"], codes["post"])
        after = (self.params["clock_after_crossing_ps"] * 1e-12
                 + self.clock_delay_s(codes["duty"], duty_in)
                 + self.receiver["aperture_delay_ps"] * 1e-12) % UI
        return crossing + after

    def odd_shift_s(self, codes, duty_in):
        return PERIOD * self.duty_pct(codes["duty"], duty_in) / 100 - UI


def duty_trips(values):
    """Pin duty (%) at which the detector toggles with swap low and with swap high.

    A detector that reads the spacing o % high trips at (50 - o, 50 + o).
    """
    try:
        trips = tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise ValueError(f"duty trips must be two numbers, got {values!r}") from None
    if len(trips) != 2 or not all(0.0 < trip < 100.0 for trip in trips):
        raise ValueError(f"duty trips must be two duties between 0 and 100 %, got {values!r}")
    return trips


def detector_sense(value):
    """+1 for a detector whose q rises with the spacing (swap low), -1 for one whose q falls."""
    if isinstance(value, bool) or value not in (1, -1):
        raise ValueError(f"duty sense must be +1 or -1, got {value!r}")
    return int(value)


def _interpolate(code, codes, values):
    """Piecewise linear in the code, straight-line extension past the table's ends."""
    if codes[0] <= code <= codes[-1]:
        return float(np.interp(code, codes, values))
    if code < codes[0]:
        slope = (values[1] - values[0]) / (codes[1] - codes[0])
        return float(values[0] + slope * (code - codes[0]))
    slope = (values[-1] - values[-2]) / (codes[-1] - codes[-2])
    return float(values[-1] + slope * (code - codes[-1]))


def _smooth(wave, kernel):
    half = len(kernel) // 2
    return np.convolve(np.pad(wave, half, mode="edge"), kernel, mode="valid")


def _aperture_kernel(width):
    """Gaussian window whose quartiles lie `width` apart, unit area."""
    sigma = max(width / 1.349, STEP)
    half = int(4 * sigma / STEP)
    t = np.arange(-half, half + 1) * STEP
    kernel = np.exp(-0.5 * (t / sigma) ** 2)
    return kernel / kernel.sum()


@functools.lru_cache(maxsize=8)
def _transimpedance(output_ohm, output_ff, termination_ohm):
    """Z = Y^-1 of the channel network with both ends' terminations, on the model grid.

    Near pads carry the driver's output resistance and capacitance, the
    victim's far pad the receiver's termination and the neighbours' far
    pads the lane bench's 50 ohm resistors.
    """
    frequency = np.fft.rfftfreq(WINDOW, STEP)
    # the network at 1 kHz stands for DC
    network = channel.network(np.concatenate([[1e3], frequency[1:]]))
    admittance = network.y
    omega = 2j * np.pi * frequency
    ends = np.array([1 / output_ohm] * 3
                    + [1 / NEIGHBOUR_FAR_OHM, 1 / termination_ohm, 1 / NEIGHBOUR_FAR_OHM])
    admittance = admittance + np.eye(6) * ends
    admittance[:, :3, :3] += omega[:, None, None] * output_ff * 1e-15 * np.eye(3)
    return np.linalg.inv(admittance)


# ==============================================================================
# Samples over a pattern
# ==============================================================================
def _levels(entry, bits, phases, first=0):
    """Slicer input of one source at the sampling instants of bits[first:].

    phases holds each instant after the victim's d crossing of its own bit
    (one value, or one per sample, or a column of several phases). Bits
    before the pattern repeat its first bit and bits after it its last, so
    the pattern carries no transition outside itself.
    """
    rise, fall, offset = entry
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    padded = np.concatenate([np.full(POST + 1, bits[0]), bits, np.full(PRE, bits[-1])])
    change = np.diff(padded)
    times = np.arange(WINDOW) * STEP - ORIGIN
    settled = rise[-1]

    samples = np.arange(first, count)
    lags = np.arange(-PRE, POST + 1)
    # change j of padded sits before bit j - POST
    steps = change[samples[:, None] - lags[None, :] + POST]
    when = np.asarray(phases, dtype=float)[..., None] + lags * UI - offset
    up = np.interp(when, times, rise, left=0.0, right=settled)
    down = np.interp(when, times, fall, left=0.0, right=settled)
    response = (np.where(steps > 0, up, down) * steps).sum(axis=-1)
    return response + padded[samples] * settled - settled / 2


def source_weights(codes, slice_):
    """Weight and data stream of every source for the given codes."""
    scale = slice_.scale(codes["tail_trim"])
    post = slice_.tap_weight("post", codes["post"])
    return {
        "main": ("victim", scale),
        "post": ("victim", scale * post),
        "a0": ("a", scale * slice_.tap_weight("a0", codes["a0"])),
        "a1": ("a", scale * slice_.tap_weight("a1", codes["a1"])),
        "b0": ("b", scale * slice_.tap_weight("b0", codes["b0"])),
        "b1": ("b", scale * slice_.tap_weight("b1", codes["b1"])),
        "a_main": ("a", scale),
        "a_post": ("a", scale * post),
        "b_main": ("b", scale),
        "b_post": ("b", scale * post),
    }


def slicer_samples(slice_, codes, streams, phases, first=0, only=None):
    """Pad deviation from its mean at the sampling instants, summed over sources."""
    steps = slice_.steps(codes["edge"])
    total = 0.0
    for name, (stream, weight) in source_weights(codes, slice_).items():
        if only is not None and name not in only:
            continue
        if weight == 0:
            continue
        total = total + weight * _levels(steps[name], streams[stream], phases, first)
    return total


FEXT_SOURCES = ("a0", "a1", "b0", "b1", "a_main", "a_post", "b_main", "b_post")


# ==============================================================================
# Word-level lane for the logic bench
# ==============================================================================
class Lane:
    """Samplers' and detectors' decisions of the slice, word by word."""

    HISTORY = POST + 2

    def __init__(self, params, *, coupling=1.0, duty_in_pct=50.0, seed=1,
                 comparator_offset_mv=None, sampler_offset_mv=None, skew=NEIGHBOUR_SKEW,
                 duty_trip_pct=(50.0, 50.0), duty_sense=1):
        self.slice = Slice(params, coupling, skew)
        self.duty_in = float(duty_in_pct)
        self.duty_trips = duty_trips(duty_trip_pct)
        self.duty_sense = detector_sense(duty_sense)
        self.rng = np.random.default_rng(seed)
        tail = params["tail"]
        self.comparator_offset = (tail["comparator_offset_mv"] if comparator_offset_mv is None
                                  else float(comparator_offset_mv)) * 1e-3
        offset = params["receiver"]["slicer_offset_mv"]
        if sampler_offset_mv is None:
            self.offsets = {name: offset for name in ("even", "odd", "err")}
        elif isinstance(sampler_offset_mv, dict):
            self.offsets = {name: float(sampler_offset_mv.get(name, offset))
                            for name in ("even", "odd", "err")}
        else:
            self.offsets = {name: float(sampler_offset_mv) for name in ("even", "odd", "err")}
        self.noise = params["receiver"]["noise_mv_rms"] * 1e-3
        self.comparator_noise = tail["comparator_noise_mv_rms"] * 1e-3
        self.jitter = JITTER_PS_RMS * 1e-12
        self.history = {name: np.zeros(self.HISTORY) for name in ("victim", "a", "b")}
        self._timing = {}
        self._source_tables = {}
        self._stream_tables = {}

    def comparator(self, tail_trim, cmp_trim, cal):
        """tx_calcmp: 1 when its input plus offset and trim is positive."""
        tail = self.slice.tail
        trim = (cmp_trim - 32) * tail["comparator_trim_step_mv"] * 1e-3
        noise = self.rng.normal(0.0, self.comparator_noise)
        if cal:
            return int(self.comparator_offset + trim + noise > 0)
        drop = self.slice.tail_ma(tail_trim) * 1e-3 * tail["replica_ohm"]
        return int(drop - tail["reference_drop_mv"] * 1e-3 + self.comparator_offset + trim + noise > 0)

    def duty_detector(self, duty, swap=0):
        """rx_dutydet: 1 above its straight trip, or with swap high below its swapped trip.

        With a duty sense of -1 (q falling as the spacing grows) every answer
        is inverted, and the trips stay the pin duties at which q toggles.
        """
        pins = self.slice.duty_pct(duty, self.duty_in)
        straight, swapped = self.duty_trips
        if swap not in (0, 1):
            raise ValueError(f"swap must be 0 or 1, got {swap!r}")
        decision = int(pins < swapped) if swap else int(pins > straight)
        return decision if self.duty_sense > 0 else 1 - decision

    def _phases(self, codes):
        key = (codes["edge"], codes["post"], codes["duty"])
        if key not in self._timing:
            even = self.slice.sampling_phase_s(codes, self.duty_in)
            self._timing[key] = (even, even + self.slice.odd_shift_s(codes, self.duty_in))
        return self._timing[key]

    def _tables(self, codes):
        """Each source's rising and falling step at the even and odd instants, per lag.

        Rows are the jitter offsets of JITTER_GRID; the step shapes do not
        depend on the codes, so only the weights are applied per word.
        """
        key = (codes["edge"], codes["post"], codes["duty"])
        if key not in self._source_tables:
            phases = np.array(self._phases(codes))[:, None, None] + JITTER_GRID[None, :, None]
            lags = np.arange(-PRE, POST + 1) * UI
            times = np.arange(WINDOW) * STEP - ORIGIN
            tables = {}
            for name, (rise, fall, offset) in self.slice.steps(codes["edge"]).items():
                when = phases + lags - offset
                tables[name] = (np.interp(when, times, rise, left=0.0, right=rise[-1]),
                                np.interp(when, times, fall, left=0.0, right=fall[-1]),
                                rise[-1])
            self._source_tables[key] = tables
        return self._source_tables[key]

    def _streams(self, codes):
        """Rising and falling step tables and settled level of each stream, weighted."""
        key = tuple(codes[name] for name in ("edge", "tail_trim", "post", "duty") + CANCELLERS)
        if key not in self._stream_tables:
            tables = self._tables(codes)
            combined = {}
            for name, (stream, weight) in source_weights(codes, self.slice).items():
                rise, fall, settled = tables[name]
                if stream not in combined:
                    combined[stream] = [0.0, 0.0, 0.0]
                combined[stream][0] = combined[stream][0] + weight * rise
                combined[stream][1] = combined[stream][1] + weight * fall
                combined[stream][2] += weight * settled
            if len(self._stream_tables) > 256:
                self._stream_tables.clear()
            self._stream_tables[key] = combined
        return self._stream_tables[key]

    def word(self, victim, a, b, codes):
        check_codes(codes)
        words = {}
        for name, bits in (("victim", victim), ("a", a), ("b", b)):
            bits = np.asarray(bits, dtype=float)
            if bits.shape != (8,) or not np.all((bits == 0) | (bits == 1)):
                raise ValueError(f"{name} must be 8 bits of 0 and 1")
            words[name] = bits
        # Bits of the next word are not known yet, so the last UIs' pre-cursors
        # see no transition after this word.
        parity = np.arange(8) % 2
        jitter = np.clip(np.rint(self.rng.normal(0.0, self.jitter, 8) / STEP).astype(int)
                         + JITTER_HALF, 0, 2 * JITTER_HALF)
        signal = np.zeros(8)
        lags = np.arange(-PRE, POST + 1)
        # bit i of this word sits at HISTORY + i, and change n leads into bit n + 1
        rows = np.arange(8)[:, None] - lags[None, :] + self.HISTORY - 1
        before = np.arange(8) + self.HISTORY - POST - 1
        for name, (rise, fall, settled) in self._streams(codes).items():
            bits = np.concatenate([self.history[name], words[name], np.full(PRE, words[name][-1])])
            self.history[name] = bits[8:8 + self.HISTORY]
            steps = np.diff(bits)[rows]
            up, down = rise[parity, jitter], fall[parity, jitter]
            signal += (np.where(steps > 0, up, down) * steps).sum(axis=1)
            signal += bits[before] * settled - settled / 2
        if codes.get("cal", 0):
            signal = np.zeros(8)
        else:
            signal -= self.slice.vref_offset_v(codes["vref"], codes["tail_trim"])

        noise = self.rng.normal(0.0, self.noise, (2, 8))
        data = np.zeros(8, dtype=int)
        for sampler, lanes in (("even", slice(0, 8, 2)), ("odd", slice(1, 8, 2))):
            threshold = self.slice.threshold_v(sampler, codes, self.offsets)
            data[lanes] = signal[lanes] + noise[0, lanes] > threshold
        threshold = self.slice.threshold_v("err", codes, self.offsets)
        error = (signal[0::2] + noise[1, 0::2] > threshold).astype(int)
        return [int(bit) for bit in data], [int(bit) for bit in error]


# ==============================================================================
# Eye over a pattern
# ==============================================================================
@functools.lru_cache(maxsize=4)
def _cached_slice(key, text, skew):
    return Slice(json.loads(text), skew=skew)


def slice_of(params, skew=NEIGHBOUR_SKEW):
    text = json.dumps(params, sort_keys=True)
    return _cached_slice(hashlib.sha1(text.encode()).hexdigest(), text, float(skew))


def _streams(victim_bits, a_bits, b_bits):
    streams = {}
    for name, bits in (("victim", victim_bits), ("a", a_bits), ("b", b_bits)):
        bits = np.asarray(bits)
        if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
            raise ValueError(f"{name} bits must hold only 0 and 1")
        streams[name] = bits.astype(float)
    if len({len(bits) for bits in streams.values()}) != 1:
        raise ValueError("victim, a and b patterns differ in length")
    return streams


def crossing_phase_s(slice_, codes, streams, first):
    """Mean crossing of the slicer input at its reference, after d, over the pattern."""
    phases = np.arange(0, UI, 2 * STEP)
    pad = slicer_samples(slice_, codes, streams, phases[:, None], first)
    signal = (pad - slice_.vref_offset_v(codes["vref"], codes["tail_trim"])).T.ravel()
    times = (np.arange(pad.shape[1])[:, None] * UI + phases[None, :]).ravel()
    above = signal >= 0
    index = np.flatnonzero(above[:-1] != above[1:])
    if len(index) == 0:
        raise ValueError("the slicer input never crosses its reference over the pattern")
    v0, v1 = signal[index], signal[index + 1]
    crossings = times[index] + v0 / (v0 - v1) * (times[index + 1] - times[index])
    angles = np.exp(2j * np.pi * crossings / UI)
    return float((np.angle(angles.mean()) % (2 * np.pi)) * UI / (2 * np.pi))


def _lane_samples(params, codes, victim_bits, a_bits, b_bits, phase_ps, first):
    """Pad minus vref at one phase after the crossing at vref, and which bits were 1."""
    slice_ = slice_of(params)
    check_codes(codes)
    streams = _streams(victim_bits, a_bits, b_bits)
    if not 0 <= first < len(streams["victim"]) - 1:
        raise ValueError(f"first sample {first} outside a pattern of {len(streams['victim'])} bits")
    crossing = crossing_phase_s(slice_, codes, streams, first)
    phase = crossing + (phase_ps * 1e-12) % UI
    pad = slicer_samples(slice_, codes, streams, phase, first)
    signal = pad - slice_.vref_offset_v(codes["vref"], codes["tail_trim"])
    sent = streams["victim"][first:] == 1
    if sent.all() or not sent.any():
        raise ValueError("the judged bits must hold both a 1 and a 0")
    return signal, sent


def eye_height_at(params, codes, victim_bits, a_bits, b_bits, phase_ps, *, first=POST):
    """Eye height (V) of pad minus vref at the given sampling phase over the pattern.

    phase_ps is the sampling instant after the mean crossing of the slicer
    input at its reference, as the lane measures it, and is the same for
    every bit. Samples from bit `first` on are judged, so that each has
    its whole ISI history inside the pattern. Noise and jitter are not
    added.
    """
    signal, sent = _lane_samples(params, codes, victim_bits, a_bits, b_bits, phase_ps, first)
    return float(signal[sent].min() - signal[~sent].max())


def vref_minus_centre_at(params, codes, victim_bits, a_bits, b_bits, phase_ps, *, first=POST):
    """vref less the eye's centre (V) where eye_height_at reads the eye."""
    signal, sent = _lane_samples(params, codes, victim_bits, a_bits, b_bits, phase_ps, first)
    return -float(signal[sent].min() + signal[~sent].max()) / 2


def pattern_eye(slice_, codes, streams, phase, first=POST):
    """Eye height of the pad deviation at one phase after d, reference at the centre."""
    pad = slicer_samples(slice_, codes, streams, np.atleast_1d(phase)[:, None], first)
    sent = streams["victim"][first:] == 1
    return pad[:, sent].min(axis=1) - pad[:, ~sent].max(axis=1)


def vref_minus_centre_v(slice_, codes, streams, phase, first=POST):
    """vref less the eye's centre at one phase after d, as the lane bench reads it."""
    pad = slicer_samples(slice_, codes, streams, phase, first)
    signal = pad - slice_.vref_offset_v(codes["vref"], codes["tail_trim"])
    sent = streams["victim"][first:] == 1
    if not sent.any() or sent.all():
        raise ValueError("the pattern needs both 1s and 0s for an eye centre")
    return -float(signal[sent].min() + signal[~sent].max()) / 2


def data_streams(count):
    """Data mode: victim PRBS7, neighbours PRBS9 and PRBS11."""
    return {"victim": prbs.prbs(7, count).astype(float),
            "a": prbs.prbs(9, count).astype(float),
            "b": prbs.prbs(11, count).astype(float)}


def training_streams(count=prbs.period(15)):
    """Training: PRBS15 on every lane, the neighbours a third of the period ahead."""
    victim = prbs.prbs(15, prbs.period(15))
    streams = {"victim": victim}
    for name, offset in prbs.TRAINING_OFFSETS.items():
        streams[name] = np.roll(victim, -offset)
    return {name: np.resize(bits, count).astype(float) for name, bits in streams.items()}


# ==============================================================================
# Cursors, FEXT and codes
# ==============================================================================
def source_cursors(slice_, edge, name, phase):
    """Linear cursors of one source per unit weight at a phase after d, lags -PRE to POST.

    The source's step is the mean of its rising and falling step, so the
    cursors leave out the driver's duty-cycle distortion.
    """
    rise, fall, offset = slice_.steps(edge)[name]
    step = (rise + fall) / 2
    times = np.arange(WINDOW) * STEP - ORIGIN
    when = phase + np.arange(-PRE, POST + 1) * UI - offset
    return (np.interp(when, times, step, left=0.0, right=step[-1])
            - np.interp(when - UI, times, step, left=0.0, right=step[-1]))


def cursors(slice_, codes, phase):
    """Cursors of the victim's and each neighbour's data at a phase after d."""
    result = {name: np.zeros(PRE + POST + 1) for name in ("victim", "a", "b")}
    for name, (stream, weight) in source_weights(codes, slice_).items():
        result[stream] += weight * source_cursors(slice_, codes["edge"], name, phase)
    return result


def fext_power(slice_, codes, phases, count=4094):
    """Mean square of the FEXT at the victim's instants, PRBS9 and PRBS11 on the neighbours."""
    streams = data_streams(count)
    streams["victim"] = np.zeros(count)
    values = [slicer_samples(slice_, codes, streams, phase, POST, only=FEXT_SOURCES)
              for phase in phases]
    values = np.concatenate(values)
    return float(np.mean((values - values.mean()) ** 2))


def mid_codes(codes):
    return dict(codes, **{name: 32 for name in CANCELLERS})


def suppression_db(slice_, codes, phases):
    """FEXT power with every canceller at mid code over that with the given codes."""
    return 10 * math.log10(fext_power(slice_, mid_codes(codes), phases)
                           / fext_power(slice_, codes, phases))


def end_margin(codes):
    return min(min(codes[name], 63 - codes[name]) for name in CANCELLERS)


def optimum_codes(slice_, codes, phase):
    """Post code that zeroes the first post-cursor, canceller codes by least squares.

    This is the optimum that training approaches, not a training result.
    """
    edge = codes["edge"]
    scale = slice_.scale(codes["tail_trim"])
    unit = {name: scale * source_cursors(slice_, edge, name, phase) for name in
            ("main",) + TAPS + ("a_main", "a_post", "b_main", "b_post")}
    first = PRE + 1
    best = dict(codes)

    def nearest(tap, weight):
        return int(np.argmin([abs(slice_.tap_weight(tap, code) - weight) for code in range(64)]))

    best["post"] = nearest("post", -unit["main"][first] / unit["post"][first])
    for name in ("a", "b"):
        fext = unit[f"{name}_main"] + slice_.tap_weight("post", best["post"]) * unit[f"{name}_post"]
        basis = np.column_stack([unit[f"{name}0"], unit[f"{name}1"]])
        weights, *_ = np.linalg.lstsq(basis, -fext, rcond=None)
        for tap, weight in zip((f"{name}0", f"{name}1"), weights):
            best[tap] = nearest(tap, weight)
    return best


def fext_ratio_pct(slice_, edge, name):
    """Peak FEXT at the victim's far pad over the aggressor's own far-pad swing."""
    column = {"a": 0, "b": 2}[name]
    table = slice_.driver["edges"][edge]
    ratios = []
    for key in ("main_rise", "main_fall"):
        current = slice_._current(table[key])
        victim = slice_._far(current, 4, column)
        own = slice_._far(current, column + 3, column)
        ratios.append(np.max(np.abs(victim)) / abs(own[-1]))
    return float(100 * max(ratios))


def pad_edge_ps(slice_, edge):
    """20-80 % time of the victim's near pad, mean of rise and fall."""
    times = np.arange(WINDOW) * STEP
    edges = []
    for wave in slice_.near_step(edge):
        final = wave[-1]
        fraction = wave / final
        low = times[np.argmax(fraction >= 0.2)]
        high = times[np.argmax(fraction >= 0.8)]
        edges.append(high - low)
    return float(np.mean(edges) * 1e12)


# ==============================================================================
# Statistical eye
# ==============================================================================
def statistical_eye(slice_, codes, phases, noise, jitter):
    """Bit error rate over sampling phase and threshold (of the pad deviation).

    ISI and FEXT come from the linear cursors of every stream, with random
    independent data, and their density is found from the characteristic
    function, the product of cos(w c / 2) over every cursor but the main
    one. Gaussian noise multiplies it by exp(-(w sigma)^2 / 2). Gaussian
    random jitter averages the error rate over neighbouring phases.
    """
    count = 8192
    volts = (np.arange(count) - count // 2) * VOLT_STEP
    omega = 2 * np.pi * np.fft.rfftfreq(count, VOLT_STEP)
    phases = np.asarray(phases, dtype=float)
    main = np.zeros(len(phases))
    characteristic = np.ones((len(phases), len(omega)))
    zero = PRE
    for row, phase in enumerate(phases):
        values = cursors(slice_, codes, phase)
        main[row] = values["victim"][zero]
        others = np.concatenate([np.delete(values["victim"], zero), values["a"], values["b"]])
        characteristic[row] = np.prod(np.cos(np.outer(others, omega) / 2), axis=0)
    characteristic *= np.exp(-0.5 * (omega * noise) ** 2)
    density = np.fft.fftshift(np.fft.irfft(characteristic, count, axis=1), axes=1)
    below = np.clip(np.cumsum(density, axis=1) - density / 2, 0.0, 1.0)

    # error rate: a 1 below the threshold or a 0 above it
    rate = np.empty((len(phases), count))
    for row in range(len(phases)):
        ones = np.interp(volts - main[row] / 2, volts, below[row], left=0.0, right=1.0)
        zeros = np.interp(volts + main[row] / 2, volts, below[row], left=0.0, right=1.0)
        rate[row] = 0.5 * ones + 0.5 * (1 - zeros)
    if jitter > 0 and len(phases) > 1:
        spacing = phases[1] - phases[0]
        half = int(8 * jitter / spacing) + 1
        kernel = np.exp(-0.5 * (np.arange(-half, half + 1) * spacing / jitter) ** 2)
        kernel /= kernel.sum()
        rate = scipy.ndimage.convolve1d(rate, kernel, axis=0, mode="nearest")
    # the transform leaves a floor near 1e-16, so lower rates are not resolved
    return volts, np.clip(rate, RATE_FLOOR, 0.5)


def opening(axis, rate, centre, target=BER_TARGET):
    """Width of the open region around the centre where the rate stays below target."""
    index = int(np.argmin(np.abs(axis - centre)))
    if rate[index] > target:
        return 0.0
    low, high = index, index
    while low > 0 and rate[low - 1] <= target:
        low -= 1
    while high < len(rate) - 1 and rate[high + 1] <= target:
        high += 1
    return float(axis[high] - axis[low])


def gaussian_tail(x, sigma):
    return 0.5 * erfc(x / (sigma * math.sqrt(2)))


# ==============================================================================
# Figures
# ==============================================================================
def correlations(streams=None):
    """Largest |correlation| of each tap's gated input with the victim's cursors and other taps.

    Errors count only where the even data decision is 1, so the taps'
    inputs are taken at even UIs that carry a victim 1. Inputs are +-1.
    """
    streams = streams or training_streams()
    signs = {name: 2 * bits - 1 for name, bits in streams.items()}
    count = len(signs["victim"])
    index = np.arange(12, count - 3)
    gated = index[(index % 2 == 0) & (streams["victim"][index] == 1)]
    inputs = {"post": signs["victim"][gated - 1],
              "a0": signs["a"][gated], "a1": signs["a"][gated - 1],
              "b0": signs["b"][gated], "b1": signs["b"][gated - 1]}

    def correlation(first, second):
        first, second = first - first.mean(), second - second.mean()
        return abs(float(np.mean(first * second) / (first.std() * second.std())))

    victim = 0.0
    for tap, values in inputs.items():
        for lag in range(-2, 11):
            if lag == 0 or (tap == "post" and lag == 1):
                continue
            victim = max(victim, correlation(values, signs["victim"][gated - lag]))
    taps = max(correlation(inputs[first], inputs[second])
               for number, first in enumerate(TAPS) for second in TAPS[number + 1:])
    return victim, taps


def budget(slice_, codes, phase, noise):
    """Lines of the eye budget at the sampling instant, in mV, worst-case sums."""
    lines = {}
    victim = cursors(slice_, codes, phase)
    lines["main_cursor_mv"] = victim["victim"][PRE] * 1e3
    lines["isi_mv"] = -np.sum(np.abs(np.delete(victim["victim"], PRE))) * 1e3
    lines["fext_mv"] = -(np.sum(np.abs(victim["a"])) + np.sum(np.abs(victim["b"]))) * 1e3
    lines["wiring_allowance_mv"] = -20.0

    def height(at):
        values = cursors(slice_, codes, at)
        return (values["victim"][PRE] - np.sum(np.abs(np.delete(values["victim"], PRE)))
                - np.sum(np.abs(values["a"])) - np.sum(np.abs(values["b"])))

    lines["drift_10ps_mv"] = -max(height(phase) - height(phase + shift)
                                  for shift in (-10e-12, 10e-12)) * 1e3
    lines["eye_height_mv"] = sum(lines[name] for name in
                                 ("main_cursor_mv", "isi_mv", "fext_mv", "wiring_allowance_mv",
                                  "drift_10ps_mv"))
    lines["half_eye_mv"] = lines["eye_height_mv"] / 2
    lines["vref_mv"] = -abs(slice_.vref_offset_v(codes["vref"], codes["tail_trim"])) * 1e3
    lines["offset_mv"] = -max(abs(slice_.threshold_v(name, codes)) for name in ("even", "odd")) * 1e3
    lines["kickback_allowance_mv"] = -3.0
    lines["noise_3sigma_mv"] = -3 * noise * 1e3
    lines["margin_mv"] = lines["half_eye_mv"] + sum(lines[name] for name in (
        "vref_mv", "offset_mv", "kickback_allowance_mv", "noise_3sigma_mv"))
    return {f"budget_{name}": value for name, value in lines.items()}


def report(params, result, folder, corner, *, fixed_edge_code=None, zero_coupling=None,
           duty_in_pct=50.0):
    """Model figures after training, without the 'model.' prefix.

    result is the training result of the logic bench: codes, trace, stops
    and training_ui. fixed_edge_code is the edge code chosen at tt, for
    the fixed-RC case kept at slow. zero_coupling is the training result
    with the coupling set to zero. duty_in_pct is the forwarded clock's
    duty, which places the odd sampler.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    slice_ = slice_of(params)
    for key in ("codes", "stops", "training_ui"):
        if key not in result:
            raise KeyError(f"training result has no {key}")
    codes = {name: int(result["codes"][name]) for name in CODE_NAMES}
    check_codes(codes)
    if len(result["stops"]) != 16:
        raise ValueError(f"training result holds {len(result['stops'])} stops, 16 expected")

    noise = params["receiver"]["noise_mv_rms"] * 1e-3
    jitter = JITTER_PS_RMS * 1e-12
    even, odd = sampling_instants(slice_, codes, duty_in_pct)
    crossing = slice_.crossing_s(codes["edge"], codes["post"])
    figures = {
        "noise_mv_rms": noise * 1e3,
        "jitter_ps_rms": JITTER_PS_RMS,
        "ber_target": BER_TARGET,
        "training_ui": float(result["training_ui"]),
        "sample_after_crossing_ps": (even - crossing) * 1e12,
    }
    for name in CODE_NAMES:
        figures[f"code_{name}"] = codes[name]

    # FEXT suppression, trained and at the 16 stops
    phases = (even, odd)
    figures["fext_suppression_db"] = suppression_db(slice_, codes, phases)
    stops = [suppression_db(slice_, dict(codes, **{name: int(stop[name]) for name in CANCELLERS}),
                            phases) for stop in result["stops"]]
    figures["fext_suppression_worst_stop_db"] = min(stops)
    figures["canceller_margin_codes"] = end_margin(codes)
    for name in CANCELLERS:
        figures[f"{name}_margin_codes"] = min(codes[name], 63 - codes[name])

    # edge code and FEXT at the chosen edge
    figures["edge_code"] = codes["edge"]
    figures["pad_edge_ps"] = pad_edge_ps(slice_, codes["edge"])
    for name in ("a", "b"):
        figures[f"fext_ratio_{name}_pct"] = fext_ratio_pct(slice_, codes["edge"], name)
    figures["fext_ratio_pct"] = min(figures["fext_ratio_a_pct"], figures["fext_ratio_b_pct"])

    # eye over the data-mode patterns and its phase scan
    streams = data_streams(2047 + POST)
    shifts = np.arange(-100, 101, 5) * 1e-12
    heights = pattern_eye(slice_, codes, streams, even + shifts)
    centre = int(np.argmin(np.abs(shifts)))
    figures["eye_height_mv"] = heights[centre] * 1e3
    figures["eye_loss_early_25ps_mv"] = (heights[centre] - heights[centre - 5]) * 1e3
    figures["eye_loss_late_25ps_mv"] = (heights[centre] - heights[centre + 5]) * 1e3
    figures["eye_best_shift_ps"] = shifts[int(np.argmax(heights))] * 1e12
    figures["vref_minus_centre_mv"] = vref_minus_centre_v(slice_, codes, streams, even) * 1e3

    # statistical eye and bathtub
    eye = sampled_stat_eye(slice_, codes, even, crossing, noise, jitter)
    figures["stat_eye_height_mv"] = eye["height_mv"]
    figures["stat_eye_width_ui"] = eye["width_ui"]
    figures["ber_at_sample"] = eye["ber"]

    # R3
    figures["corr_victim_max"], figures["corr_taps_max"] = correlations()
    if zero_coupling is not None:
        figures["zero_coupling_max_step"] = max(abs(int(zero_coupling["codes"][name]) - 32)
                                                for name in CANCELLERS)

    # R11
    figures.update(budget(slice_, codes, even, noise))

    # R17: the edge fixed where tt chose it
    if corner == "slow" and fixed_edge_code is not None:
        fixed = dict(codes, edge=int(fixed_edge_code))
        at = slice_.sampling_phase_s(fixed, duty_in_pct)
        fixed = optimum_codes(slice_, fixed, at)
        figures["fixed_rc_edge_code"] = int(fixed_edge_code)
        figures["fixed_rc_pad_edge_ps"] = pad_edge_ps(slice_, fixed["edge"])
        figures["fixed_rc_fext_ratio_pct"] = min(fext_ratio_pct(slice_, fixed["edge"], name)
                                                 for name in ("a", "b"))
        figures["fixed_rc_margin_codes"] = end_margin(fixed)
        figures["fixed_rc_suppression_db"] = suppression_db(
            slice_, fixed, (at, at + slice_.odd_shift_s(fixed, duty_in_pct)))

    if corner == "tt":
        plot(folder / "eye_model.png", eye["scan"] - even, eye["volts"], eye["rate"],
             eye["threshold"], corner, noise, jitter)
    (folder / "model_figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def sampling_instants(slice_, codes, duty_in_pct):
    """Even and odd sampling instants after d for the codes and the input duty."""
    even = slice_.sampling_phase_s(codes, duty_in_pct)
    return even, even + slice_.odd_shift_s(codes, duty_in_pct)


def sampled_stat_eye(slice_, codes, even, crossing, noise, jitter):
    """Statistical eye over 1.2 UI from the crossing, read at the even instant and threshold."""
    scan = crossing + np.arange(-0.1 * UI, 1.1 * UI, 2 * STEP)
    volts, rate = statistical_eye(slice_, codes, scan, noise, jitter)
    threshold = (slice_.vref_offset_v(codes["vref"], codes["tail_trim"])
                 + slice_.threshold_v("even", codes))
    middle = int(np.argmin(np.abs(scan - even)))
    column = int(np.argmin(np.abs(volts - threshold)))
    return {"height_mv": opening(volts, rate[middle], threshold) * 1e3,
            "width_ui": opening(scan, rate[:, column], even) / UI,
            "ber": float(rate[middle, column]),
            "scan": scan, "volts": volts, "rate": rate, "threshold": threshold}


INPUT_DUTY_RANGE = (42.0, 58.0)


def input_duty_figures(params, result, duty_in_pct, reference):
    """Eye and FEXT suppression of a bring-up at another input duty of the forwarded clock.

    result is the logic's bring-up at that duty, so its codes were found
    with the duty detector at that duty and trained at the phase that
    the duty code gives. reference holds report()'s figures of the
    bring-up at 50 % input, from whose sampling instant the shift is
    taken. Each figure is defined as report() defines it at 50 %, and its
    name carries the duty (eye_58_mv).
    """
    duty = float(duty_in_pct)
    low, high = INPUT_DUTY_RANGE
    if not low <= duty <= high:
        raise ValueError(f"input duty {duty_in_pct!r} % lies outside {low:g} to {high:g} %")
    reference_ps = float(reference["sample_after_crossing_ps"])
    if not math.isfinite(reference_ps):
        raise ValueError(f"reference instant {reference_ps!r} ps is not a number")
    if "codes" not in result:
        raise KeyError("bring-up result has no codes")
    slice_ = slice_of(params)
    codes = {name: int(result["codes"][name]) for name in CODE_NAMES}
    check_codes(codes)

    noise = params["receiver"]["noise_mv_rms"] * 1e-3
    even, odd = sampling_instants(slice_, codes, duty)
    crossing = slice_.crossing_s(codes["edge"], codes["post"])
    after = (even - crossing) * 1e12
    eye = sampled_stat_eye(slice_, codes, even, crossing, noise, JITTER_PS_RMS * 1e-12)
    height = pattern_eye(slice_, codes, data_streams(2047 + POST), even)[0]

    tag = f"{duty:g}".replace(".", "p")
    return {
        f"code_duty_{tag}":                 codes["duty"],
        f"pin_duty_{tag}_pct":              slice_.duty_pct(codes["duty"], duty),
        f"edge_code_{tag}":                 codes["edge"],
        f"canceller_margin_{tag}_codes":    end_margin(codes),
        f"sample_after_crossing_{tag}_ps":  after,
        f"sample_shift_{tag}_ps":           after - reference_ps,
        f"fext_suppression_{tag}_db":       suppression_db(slice_, codes, (even, odd)),
        f"eye_{tag}_mv":                    height * 1e3,
        f"stat_eye_height_{tag}_mv":        eye["height_mv"],
        f"stat_eye_width_{tag}_ui":         eye["width_ui"],
    }


def plot(path, shifts, volts, rate, threshold, corner, noise, jitter):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    keep = np.abs(volts) < 0.16
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    levels = [-12, -9, -6, -3]
    contour = left.contour(shifts * 1e12, volts[keep] * 1e3, np.log10(rate[:, keep]).T,
                           levels=levels, cmap="viridis")
    left.clabel(contour, fmt="%d", fontsize=7)
    left.axhline(threshold * 1e3, color="black", linewidth=0.6)
    left.axvline(0, color="black", linewidth=0.6)
    left.set_xlabel("time from the sampling edge (ps)")
    left.set_ylabel("pad minus its mean (mV)")
    left.set_title("statistical eye, log10 BER (estimate)", fontsize=9)

    column = int(np.argmin(np.abs(volts - threshold)))
    right.semilogy(shifts * 1e12, rate[:, column], color="tab:blue")
    right.axhline(BER_TARGET, color="black", linewidth=0.6, linestyle="--")
    right.set_ylim(RATE_FLOOR / 10, 1)
    right.set_xlabel("time from the sampling edge (ps)")
    right.set_ylabel("BER at the slicer threshold")
    right.set_title(f"bathtub, {noise * 1e3:.2f} mV and {jitter * 1e12:.1f} ps rms", fontsize=9)
    right.grid(True, alpha=0.3)
    figure.suptitle(f"Model at {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # a 64-colour palette keeps the committed plot small
    Image.open(path).convert("RGB").quantize(64).save(path, optimize=True)

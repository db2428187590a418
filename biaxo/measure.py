# ==============================================================================
# measure.py  lane measurements on simulated waveforms
# ==============================================================================

import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

UNDECIDED = -1

HIGH_FRACTION = 0.7
LOW_FRACTION  = 0.3
ALIGN_LIMIT   = 1 / 8


# ==============================================================================
# Waveform files
# ==============================================================================

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays keyed by 'time' and by every requested
    vector name. Names are matched exactly as the header spells them
    (for example 'v(xrx.q)' or 'i(vdd_slice)'). Any defect in the file
    raises ValueError, and a missing file raises FileNotFoundError.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: waveform file not found")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # header
    header_number, header = lines[0]
    if header[0] != "time":
        raise ValueError(f"{path}:{header_number}: header missing, first line must start with 'time'")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}:{header_number}: header repeats a vector name")
    wanted = ["time"] + [name for name in names if name != "time"]
    absent = [name for name in wanted if name not in header]
    if absent:
        raise ValueError(f"{path}: vector(s) {', '.join(absent)} not in header ({' '.join(header)})")

    # rows
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data rows")
    for number, fields in rows:
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        _find_bad_field(path, header, rows)

    time = data[:, 0]
    if len(time) < 2:
        raise ValueError(f"{path}: a waveform needs at least two time points")
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{path}:{rows[row][0]}: time not strictly increasing at {time[row]:.6e} s")

    return {name: data[:, header.index(name)].copy() for name in wanted}


def _find_bad_field(path, header, rows):
    for number, fields in rows:
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: non-finite value '{field}' in {header[column]}")
    raise ValueError(f"{path}: unreadable data")


# ==============================================================================
# Edges and sampling
# ==============================================================================

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value arrays must be one-dimensional and of equal length")
    if len(t) < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time not strictly increasing")
    return t, v


def crossings(t, v, level, direction="both"):
    """Return the linearly interpolated times where v crosses level.

    A point exactly at the level counts as above it, so a waveform that
    only touches the level from below gives a rise and a fall at the
    same instant. direction is 'rise', 'fall' or 'both'; the times are
    returned in increasing order.
    """
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be 'rise', 'fall' or 'both', got {direction!r}")
    t, v = _waveform(t, v)
    offset = v - level
    above = offset >= 0

    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    if direction == "rise":
        index = np.flatnonzero(rise)
    elif direction == "fall":
        index = np.flatnonzero(fall)
    else:
        index = np.flatnonzero(rise | fall)

    before = offset[index]
    after  = offset[index + 1]
    return t[index] + before / (before - after) * (t[index + 1] - t[index])


def sample(t, v, times):
    """Return v linearly interpolated at times, which must lie within t."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ValueError("sampling times contain NaN or inf")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sampling time outside the waveform ({t[0]:.6e} to {t[-1]:.6e} s)")
    return np.interp(times, t, v)


def sampling_times(t, clock, vdd, direction="both"):
    """Return the clock's crossings of vdd/2 in the given direction."""
    return crossings(t, clock, vdd / 2, direction)


def digitise(values, vdd):
    """Turn sampled logic levels into 1, 0 or UNDECIDED.

    A value above 0.7 vdd is a 1 and below 0.3 vdd a 0. Anything between,
    the thresholds included, is UNDECIDED, which compare() counts as an
    error.
    """
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("sampled values contain NaN or inf")
    bits = np.full(values.shape, UNDECIDED, dtype=np.int8)
    bits[values > HIGH_FRACTION * vdd] = 1
    bits[values < LOW_FRACTION * vdd] = 0
    return bits


# ==============================================================================
# Bit compare
# ==============================================================================

class Comparison(NamedTuple):
    errors: int
    bits:   int
    offset: int

    @property
    def found(self):
        return self.offset >= 0


def compare(sent, received, skip=0):
    """Compare received decisions with the sent sequence at the best alignment.

    The first `skip` decisions are dropped. The rest, received[skip + k],
    is compared with sent[offset + k] for every offset from 0 to
    len(sent) - len(compared), with no polarity inversion, and the
    offset with the fewest errors is kept. Any received value other than
    0 or 1 (an UNDECIDED mark) is an error at every offset.

    The alignment is found when the fewest errors are at most 1/8 of the
    bits compared and every offset that reaches it sees the same sent
    window (offsets a whole number of periods apart of a repeated
    sequence are one alignment). The lowest such offset is returned.
    When the alignment is not found, every compared bit is reported as
    an error and the offset is -1.

    Returns Comparison(errors, bits, offset).
    """
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.ndim != 1 or received.ndim != 1:
        raise ValueError("sent and received must be one-dimensional")
    if not np.all((sent == 0) | (sent == 1)):
        raise ValueError("sent sequence must hold only 0 and 1")
    if not np.all((received == 0) | (received == 1) | (received == UNDECIDED)):
        raise ValueError(f"received decisions must be 0, 1 or {UNDECIDED}")
    skip = int(skip)
    if skip < 0:
        raise ValueError(f"skip must not be negative, got {skip}")

    compared = received[skip:].astype(np.int8)
    bits = len(compared)
    if bits == 0:
        raise ValueError("no received decisions to compare")
    if bits > len(sent):
        raise ValueError(f"{bits} decisions to compare but only {len(sent)} bits sent")

    # errors at every offset
    windows = np.lib.stride_tricks.sliding_window_view(sent.astype(np.int8), bits)
    errors = np.count_nonzero(windows != compared, axis=1)
    best = int(errors.min())
    ties = np.flatnonzero(errors == best)

    # one alignment or none
    unique = all(np.array_equal(windows[ties[0]], windows[other]) for other in ties[1:])
    if best <= ALIGN_LIMIT * bits and unique:
        return Comparison(best, bits, int(ties[0]))
    return Comparison(bits, bits, -1)


# ==============================================================================
# Eye opening
# ==============================================================================

def _bit_array(bits, length):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) != length:
        raise ValueError(f"{len(bits)} sent bits for {length} samples")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("sent bits must hold only 0 and 1")
    return bits.astype(bool)


def eye_height(sample_values, bits):
    """Return the vertical eye opening at the sampling instants.

    sample_values is the slicer input (pad minus vref) at each instant and
    bits the sent bit there. The height is the lowest value of a 1 minus
    the highest value of a 0, and is negative for a closed eye.
    """
    values = np.asarray(sample_values, dtype=float)
    if values.ndim != 1:
        raise ValueError("sample values must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError("sample values contain NaN or inf")
    ones = _bit_array(bits, len(values))
    if not ones.any():
        raise ValueError("no sent 1 among the samples")
    if ones.all():
        raise ValueError("no sent 0 among the samples")
    return float(values[ones].min() - values[~ones].max())


def eye_width(t, v, reference, sample_times, bits, ui):
    """Return the horizontal eye opening at the reference level in UI.

    reference is a number or a waveform on the same grid as v. At every
    sampling instant t_k, v must be on its bit's side of the reference
    (above for 1, below for 0), or the width is 0. The left
    margin is the time since v last crossed the reference before t_k, and
    the right margin the time to its next crossing after t_k, each capped
    at one UI. The width is the smallest left margin plus the smallest
    right margin. For a clean NRZ signal whose crossings all fall at one
    phase, this is the folded-eye width. Every sampling instant must be
    at least one UI from both ends of the waveform.
    """
    t, v = _waveform(t, v)
    times = np.asarray(sample_times, dtype=float)
    if times.ndim != 1 or len(times) == 0:
        raise ValueError("sampling times must be a non-empty one-dimensional array")
    ones = _bit_array(bits, len(times))
    if not ui > 0:
        raise ValueError(f"UI must be positive, got {ui}")
    if times.min() - ui < t[0] or times.max() + ui > t[-1]:
        raise ValueError("a sampling instant lies within one UI of the waveform ends")

    reference = np.asarray(reference, dtype=float)
    if reference.shape not in ((), v.shape):
        raise ValueError("reference must be a number or a waveform on the same time grid")
    difference = v - reference

    # wrong side at any instant closes the eye
    offset = sample(t, difference, times)
    right_side = np.where(ones, offset > 0, offset < 0)
    if not right_side.all():
        return 0.0

    # margins to the nearest crossings
    edges = crossings(t, difference, 0.0, "both")
    before = np.searchsorted(edges, times, side="left") - 1
    after  = np.searchsorted(edges, times, side="right")
    left = np.full(len(times), float(ui))
    right = np.full(len(times), float(ui))
    has_before = before >= 0
    has_after = after < len(edges)
    left[has_before] = np.minimum(ui, times[has_before] - edges[before[has_before]])
    right[has_after] = np.minimum(ui, edges[after[has_after]] - times[has_after])

    return float((left.min() + right.min()) / ui)


# ==============================================================================
# Clock duty
# ==============================================================================

def spacing_pct(t, first, second, level, period, to="rise"):
    """Mean spacing from each rise of `first` to the next crossing of `second`, in % of period.

    `to` is the direction of the crossing of `second` that ends a spacing:
    'rise' gives the duty at a pair of sampler pins (cks to cksb), and
    'fall' with `second` equal to `first` the duty of one clock. Rises of
    `first` with no such crossing within a period after them are not counted.
    """
    if to not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', got {to!r}")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    starts = crossings(t, first, level, "rise")
    ends = crossings(t, second, level, to)
    spacings = []
    for start in starts:
        later = ends[ends > start]
        if later.size and later[0] - start < period:
            spacings.append(later[0] - start)
    if not spacings:
        raise ValueError("no rise followed by its crossing within a period")
    return float(np.mean(spacings) / period * 100)


# ==============================================================================
# Supply energy
# ==============================================================================

def energy_pj_per_bit(t, current, vdd, bit_rate, t_start, t_stop):
    """Return the supply energy per bit in pJ over [t_start, t_stop].

    current is the current the supply delivers, positive when it delivers
    power (pass -i(vsource) from ngspice). Its mean over the window is
    found by trapezoidal integration on the simulator's own time grid,
    with the window ends interpolated, and times vdd over bit_rate gives
    the energy.
    """
    t, current = _waveform(t, current)
    if not (vdd > 0 and bit_rate > 0):
        raise ValueError("vdd and bit rate must be positive")
    if not t_start < t_stop:
        raise ValueError(f"energy window start {t_start} not before stop {t_stop}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"energy window {t_start:.6e} to {t_stop:.6e} s outside the data "
                         f"({t[0]:.6e} to {t[-1]:.6e} s)")

    inside = (t > t_start) & (t < t_stop)
    window_time = np.concatenate(([t_start], t[inside], [t_stop]))
    window_current = np.interp(window_time, t, current)
    charge = np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time))
    mean = charge / (t_stop - t_start)
    if mean < 0:
        raise ValueError(f"mean supply current {mean:.3e} A is negative, check the sign")

    return float(mean * vdd / bit_rate * 1e12)


# ------------------------------------------------------------------------------
# Edge time
# ------------------------------------------------------------------------------
def edge_time(t, v, low=0.2, high=0.8):
    """Median 20-80 % transition time of an NRZ waveform, rises and falls together.

    The 0 % and 100 % levels are the medians of the samples below and above
    the mid-range. A rise is timed from its crossing of the low level to the
    next crossing of the high level, and counts only if the waveform does not
    fall back through the low level in between; falls likewise.
    """
    t, v = _waveform(t, v)
    if not 0 < low < high < 1:
        raise ValueError(f"edge fractions must satisfy 0 < low < high < 1, got {low}, {high}")
    middle = 0.5 * (v.max() + v.min())
    if not (np.any(v > middle) and np.any(v < middle)):
        raise ValueError("the waveform does not switch")
    bottom = np.median(v[v < middle])
    top = np.median(v[v > middle])
    level_low = bottom + low * (top - bottom)
    level_high = bottom + high * (top - bottom)

    durations = []
    for direction, first, second in (("rise", level_low, level_high),
                                     ("fall", level_high, level_low)):
        back = "fall" if direction == "rise" else "rise"
        starts = crossings(t, v, first, direction)
        ends = crossings(t, v, second, direction)
        returns = crossings(t, v, first, back)
        for start in starts:
            later = ends[ends > start]
            if not later.size:
                continue
            if np.any((returns > start) & (returns < later[0])):
                continue
            durations.append(later[0] - start)
    if not durations:
        raise ValueError("no complete transition between the 20 and 80 % levels")
    return float(np.median(durations))


# ------------------------------------------------------------------------------
# Wiring capacitance of an extracted netlist
# ------------------------------------------------------------------------------
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE value such as 1.5f, 2e-15 or 0.3pF, in base units."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: '{text}'")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def net_capacitance(text, subckt, net):
    """Sum of the capacitors on one net of a subcircuit, in farads.

    Every C element with a terminal on the net counts, to ground or coupling.
    A net with no capacitor at all fails, because a schematic netlist has none
    and must not pass for an extracted one.
    """
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    inside, found, total, count = False, False, 0.0, 0
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == subckt.lower():
            inside, found = True, True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("c"):
            if len(fields) < 4:
                raise ValueError(f"capacitor line too short: '{line}'")
            value = fields[3].split("=", 1)[1] if fields[3].lower().startswith("c=") else fields[3]
            if net.lower() in (fields[1].lower(), fields[2].lower()):
                total += spice_number(value)
                count += 1
    if not found:
        raise ValueError(f"subcircuit {subckt} not found")
    if inside:
        raise ValueError(f"subcircuit {subckt} has no .ends")
    if count == 0:
        raise ValueError(f"no capacitor on net {net} of {subckt}: not an extracted netlist")
    return total

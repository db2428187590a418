# ==============================================================================
# dcc.py  duty corrector decks and sampling-edge spacing
# ==============================================================================
import re

import numpy as np

from biaxo import model, spice
from biaxo.measure import crossings

PERIOD = model.PERIOD
SOURCE_OHM = 100
CLOCK_EDGE = 50e-12
CODE_EDGE = 40e-12
RESET_RELEASE = 1.5e-9
SWEEP_START = 2e-9
FINAL_PERIODS = 4
PAD_BELOW_VDD = 0.15
SLICER_INPUT_V = 0.05
SLICER_TRIM = 32
SLICER_THRESHOLD = 64
DESERIALISER_PIN_FF = 3
WIRE_FF = 10

# Every eighth code, both sides of the carry from 31 to 32 and code 63 are
# swept, two periods each, and the first period after each change is read.
# The model fills the codes between by straight lines, which the final run at
# the chosen code then checks. The codes change 250 ps before the period's
# rising source edge, while the set ramp is being precharged, so both ramps of
# the period read start with the new units in place. The second period's cksb
# edge may fall after the next change, which is why it is not read.
SWEPT_CODES = (0, 8, 16, 24, 31, 32, 40, 48, 56, 63)
PERIODS_PER_CODE = 2
CODE_LEAD = 250e-12

# two periods read at the chosen code must agree this closely
SETTLED_PCT = 0.2
# a rail within 15 % of the supply counts as reached
RAIL_FRACTION = 0.15


class DutyError(RuntimeError):
    pass


# ==============================================================================
# Decks
# ==============================================================================
def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def forwarded_clock(duty_in_pct, start, periods, vdd):
    """Forwarded clock at the input duty, 50 ps edges, through 100 ohm.

    Edges are centred on the nominal instants, so the duty holds at mid-supply.
    """
    if not 0 < duty_in_pct < 100:
        raise ValueError(f"input duty {duty_in_pct} % lies outside 0 to 100")
    points = [(0.0, 0.0)]
    for k in range(periods):
        rise = start + k * PERIOD
        fall = rise + duty_in_pct / 100 * PERIOD
        points += [(rise - CLOCK_EDGE / 2, 0.0), (rise + CLOCK_EDGE / 2, vdd),
                   (fall - CLOCK_EDGE / 2, vdd), (fall + CLOCK_EDGE / 2, 0.0)]
    return [f"vfwd fwd_src 0 {pwl(points)}", f"rfwd fwd_src ck_fwd {SOURCE_OHM}"]


def code_sources(changes, vdd):
    """Duty code pins from (time, code) changes; the first code holds from 0."""
    lines = []
    for bit in range(6):
        level = vdd * ((changes[0][1] >> bit) & 1)
        points = [(0.0, level)]
        for time, code in changes[1:]:
            new = vdd * ((code >> bit) & 1)
            if new != level:
                points += [(time, level), (time + CODE_EDGE, new)]
                level = new
        lines.append(f"vdu{bit} du{bit} 0 {pwl(points) if len(points) > 1 else f'dc {level:.4g}'}")
    return lines


def has_detector(netlist_text):
    return re.search(r"^\s*\.subckt\s+rx_dutydet\b", netlist_text, re.I | re.M) is not None


def clock_path(vdd):
    """rx_clk with its slicers, deserialiser pins and duty detector on cks and cksb."""
    common = vdd - PAD_BELOW_VDD
    lines = ["* supplies", f"vclk vdd 0 {vdd}", f"vbench vdd_b 0 {vdd}",
             "* reset released before the sweep, so that ck250 clocks the detector",
             f"vrst rst_src 0 pwl(0 {vdd} {RESET_RELEASE:.6g} {vdd} "
             f"{RESET_RELEASE + 40e-12:.6g} 0)",
             "rrst rst_src rst 1k",
             "xclk ck_fwd rst du0 du1 du2 du3 du4 du5 cks cksb ck500 ck250 vdd 0 rx_clk",
             "* slicer inputs about the pad's common mode, 25 ohm a leg",
             f"vinp in_sp 0 dc {common + SLICER_INPUT_V / 2:.4f}",
             f"vinn in_sn 0 dc {common - SLICER_INPUT_V / 2:.4f}",
             "rinp in_sp in_p 25", "rinn in_sn in_n 25"]

    # even and odd data slicers, the error sampler with its threshold DAC
    for name, clock in (("even", "cks"), ("err", "cks"), ("odd", "cksb")):
        pins, tied = spice.code_pins(f"{name}tr", SLICER_TRIM, 6)
        lines += tied
        cell = "rx_slicer_data"
        if name == "err":
            threshold, tied = spice.code_pins(f"{name}th", SLICER_THRESHOLD, 7)
            lines += tied
            pins = pins + threshold
            cell = "rx_slicer"
        lines += [f"xsl{name} in_p in_n {clock} {' '.join(pins)} q{name} q{name}b vdd 0 {cell}",
                  f"cq{name} q{name} 0 5f"]

    lines += ["* duty detector at the slicer pins, inputs straight",
              "rswap swap 0 1",
              "xdet cks cksb ck250 swap qdet vdd 0 rx_dutydet",
              "cqdet qdet 0 5f",
              "* deserialiser clock inputs and the wire to the detector, as in the rx_clk testbench",
              f"cdescks cks 0 {DESERIALISER_PIN_FF + WIRE_FF}f",
              f"cdescksb cksb 0 {DESERIALISER_PIN_FF + WIRE_FF}f"]
    return lines


def deck(title, header, netlist, body, stop, output):
    return "\n".join([
        title, f".include {header}", f".include {netlist}", *body,
        ".control", "set num_threads=1", "save v(cks) v(cksb) v(ck_fwd)",
        f"tran 2p {stop * 1e9:.4f}n 0 10p",
        "rusage totiter traniter tranpoints",
        f"wrdata {output} v(cks) v(cksb) v(ck_fwd)",
        ".endc", ".end", ""])


def segment_start(index):
    return SWEEP_START + index * PERIODS_PER_CODE * PERIOD


def table_stop():
    return segment_start(len(SWEPT_CODES)) + 0.5 * PERIOD


def final_stop():
    return SWEEP_START + (FINAL_PERIODS + 0.5) * PERIOD


def table_deck(header, netlist, vdd, duty_in_pct, corner):
    """Every code in turn at one input duty."""
    periods = len(SWEPT_CODES) * PERIODS_PER_CODE
    changes = [(0.0, SWEPT_CODES[0])] + [(segment_start(index) - CODE_LEAD, code)
                                         for index, code in enumerate(SWEPT_CODES) if index > 0]
    body = clock_path(vdd) + ["* forwarded clock"]
    body += forwarded_clock(duty_in_pct, SWEEP_START, periods + 1, vdd)
    body += ["* duty code, stepped"] + code_sources(changes, vdd)
    stop = table_stop()
    return deck(f"* biaxo dcc table at {corner}, input duty {duty_in_pct:g} %", header, netlist,
                body, stop, "table.txt")


def final_deck(header, netlist, vdd, duty_in_pct, code, corner):
    """The chosen code held from the start."""
    body = clock_path(vdd) + ["* forwarded clock"]
    body += forwarded_clock(duty_in_pct, SWEEP_START, FINAL_PERIODS + 1, vdd)
    body += ["* duty code"] + code_sources([(0.0, code)], vdd)
    stop = final_stop()
    return deck(f"* biaxo dcc at {corner}, input duty {duty_in_pct:g} %, code {code}", header,
                netlist, body, stop, "final.txt")


# ==============================================================================
# Edge spacing
# ==============================================================================
def rising_edges(t, clock, vdd):
    return crossings(t, clock, vdd / 2, "rise")


def spacing_pct(t, cks, cksb, vdd, start, period=PERIOD):
    """Duty of the period whose cks rising edge lies in [start, start + period).

    The duty is the spacing from that cks rising edge to the next cksb rising
    edge over the spacing to the next cks rising edge, all at mid-supply.
    Each clock must reach both rails inside the period.
    """
    if not vdd > 0:
        raise DutyError(f"supply {vdd} V is not positive")
    rises = rising_edges(t, cks, vdd)
    first = rises[(rises >= start) & (rises < start + period)]
    if len(first) != 1:
        raise DutyError(f"{len(first)} cks rising edges in the period from {start * 1e9:.3f} ns")
    opening = first[0]
    later = rises[rises > opening]
    if len(later) == 0:
        raise DutyError(f"no cks rising edge after {opening * 1e9:.3f} ns")
    closing = later[0]
    if abs(closing - opening - period) > 0.1 * period:
        raise DutyError(f"cks period {(closing - opening) * 1e12:.1f} ps at {opening * 1e9:.3f} ns, "
                        f"{period * 1e12:.0f} ps expected")
    others = rising_edges(t, cksb, vdd)
    between = others[(others > opening) & (others < closing)]
    if len(between) != 1:
        raise DutyError(f"{len(between)} cksb rising edges between cks edges at "
                        f"{opening * 1e9:.3f} and {closing * 1e9:.3f} ns")

    window = (t >= opening) & (t <= closing)
    for name, wave in (("cks", cks), ("cksb", cksb)):
        if wave[window].max() < (1 - RAIL_FRACTION) * vdd or wave[window].min() > RAIL_FRACTION * vdd:
            raise DutyError(f"{name} does not swing rail to rail from {opening * 1e9:.3f} ns")
    return float((between[0] - opening) / (closing - opening) * 100)


def read_table(wave, vdd, codes=SWEPT_CODES):
    """[code, duty] of every swept code, from the first period after its change."""
    t = wave["time"]
    table = []
    for index, code in enumerate(codes):
        start = segment_start(index)
        try:
            table.append([int(code), spacing_pct(t, wave["v(cks)"], wave["v(cksb)"], vdd, start)])
        except DutyError as error:
            raise DutyError(f"code {code}: {error}") from None
    return table


def settled_pct(wave, vdd, periods=FINAL_PERIODS):
    """Duty of the last whole period of the final run, checked against the one before."""
    t = wave["time"]
    last = SWEEP_START + (periods - 2) * PERIOD
    values = [spacing_pct(t, wave["v(cks)"], wave["v(cksb)"], vdd, start)
              for start in (last - PERIOD, last)]
    if abs(values[1] - values[0]) > SETTLED_PCT:
        raise DutyError(f"duty not settled: {values[0]:.3f} then {values[1]:.3f} %")
    return values[1]


def duty_at(table, code):
    """Table duty at a code, linear between the swept codes."""
    codes = [row[0] for row in table]
    if not codes or codes != sorted(set(codes)):
        raise DutyError("table codes must rise without repeats")
    if not codes[0] <= code <= codes[-1]:
        raise DutyError(f"code {code} lies outside the table's {codes[0]} to {codes[-1]}")
    return float(np.interp(code, codes, [row[1] for row in table]))


def model_params(base, table):
    """A parameter set whose duty tables at 42, 50 and 58 % input are all this table.

    The model interpolates between those three input duties, so it answers
    this table at any input duty, and the case must name the input duty that
    the table was swept at.
    """
    params = dict(base)
    receiver = dict(params["receiver"])
    receiver["duty_pct"] = {key: [[int(code), round(float(duty), 4)] for code, duty in table]
                            for key in ("42", "50", "58")}
    params["receiver"] = receiver
    model.validate(params)
    return params

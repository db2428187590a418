# ==============================================================================
# dutydet.py  duty detector trips: deck writer and reader
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple, Optional

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dutydet_trips.sp"

TITLE = "Biaxo RX duty detector trips: pin duty at which q toggles, swap low and high"

# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------
# The averages lag a ramp of the spacing by the sum of their time constants
# (16 ns), which cancels in the mean of an upward and a downward toggle. q is
# decided every 4 ns, so the ramp rate sets the trip's quantisation (2 ps a
# toggle at 0.5 ps/ns, half of which is left in the mean).
#
# Each swap state starts with a wide upward run that only locates the trip.
# Its averages are preset from the nominal gain and common mode, which
# mismatch moves, and the error decays with the ladder's 13.5 ns mode, so
# that run's toggle is not used. The downward and the upward run that give
# the trip span REACH_PS either side of the trip located by the run before,
# and start from that run's end state moved along the ramp. Run lengths are
# whole periods, so each start sits at the phase of the end state.
RATE_PS_PER_NS = 0.5
LAG_NS         = (16.0, 8.0)
LOCATE_PS      = 20.0
REACH_PS       = 8.0
GAIN           = 1.19
COMMON_MODE    = 0.54

# ------------------------------------------------------------------------------
# Polarity probe
# ------------------------------------------------------------------------------
# The averages start at their common mode with no difference and move towards
# the settled difference (70 to 90 mV at 3 % of duty) with the ladder's slow
# mode of about 15 ns. By the decision at 12.88 ns they have covered about
# half of it (22 and 38 mV at slow), several times the comparator's offset
# sigma and the ripple, and q is read 0.72 ns later, as in the decision
# testbench. Each spacing costs 14 ns of simulated time.
PROBE_TITLE     = "Biaxo RX duty detector polarity: q at 53 and 47 % pin duty, swap low"
PROBE_SHIFT_PS  = 30.0
PROBE_DECIDE_NS = 12.88
PROBE_READ_NS   = 13.6
PROBE_STOP_NS   = 14.0
PROBE_FIGURES   = ("probe_q_late", "probe_q_early")
LOW_LEVEL       = 0.2
HIGH_LEVEL      = 0.8

SWAPS          = (0, 1)
STATE_NAMES    = ("straight", "swapped")
FIGURES        = ("trip_straight_pct", "trip_swapped_pct")
SOURCE_FIGURES = ("source_straight_pct", "source_swapped_pct")
SENSES = (1, -1)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TripError(ValueError):
    pass


class Ramp(NamedTuple):
    swap: int
    start: Optional[float]
    rate: float
    length: float
    role: str


# ==============================================================================
# Deck
# ==============================================================================

def ramp_runs():
    """The six runs, three for each swap state: locate, down and up.

    start is the pin shift at 0 ns in ps for a locating run, and None for a
    run whose start follows the toggle of the run before. rate is in ps/ns
    and length in ns.
    """
    lag = RATE_PS_PER_NS * LAG_NS[0]
    locate = (2 * LOCATE_PS + 3) / RATE_PS_PER_NS + 2
    follow = (2 * REACH_PS + 3) / RATE_PS_PER_NS + 2
    runs = []
    for swap in (0, 1):
        runs.append(Ramp(swap, -(LOCATE_PS + 1) + lag, RATE_PS_PER_NS, locate, "locate"))
        runs.append(Ramp(swap, None, -RATE_PS_PER_NS, follow, "down"))
        runs.append(Ramp(swap, None, RATE_PS_PER_NS, follow, "up"))
    for run in runs:
        if not float(run.length).is_integer():
            raise TripError(f"run length {run.length} ns is not a whole number of periods")
    return runs


def follow_offset(rate):
    """Pin shift at the start of a following run less the pin shift at the toggle before.

    The toggle before, on the opposite ramp, lies one lag past the trip in
    the pins' shift. The new run starts with its averages reading
    REACH_PS + 1 ps short of the trip.
    """
    lag = abs(rate) * LAG_NS[0]
    direction = 1 if rate > 0 else -1
    return 2 * direction * lag - direction * (REACH_PS + 1)


def check_sense(sense):
    if sense not in SENSES or isinstance(sense, bool):
        raise TripError(f"sense must be +1 or -1, got {sense!r}")
    return int(sense)


def includes(header, netlist, vdd):
    if netlist is None or vdd is None:
        raise TripError("a deck with a header needs the netlist and vdd too")
    return [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
            f".param vdd={float(vdd)}", ""]


def start_check(sense, swaps=SWAPS):
    """Epilogue test that fails when q did not start on the side that a run's ramp leaves."""
    tests = []
    for index, run in enumerate(ramp_runs()):
        if run.swap not in swaps:
            continue
        starts_low = sense * (1 - 2 * run.swap) * run.rate > 0
        tests.append(f"first[{index}] > {LOW_LEVEL}" if starts_low else f"first[{index}] < {HIGH_LEVEL}")
    return " | ".join(tests)


def toggle_block(index, rate):
    """Control lines after a run's tran: the toggle, and the pin duty and source shift there."""
    return TOGGLE.format(index=index, rate=f"{rate:.4f}").strip("\n")


def deck_text(header=None, netlist=None, vdd=None, sense=1, swap=None):
    """The trip deck; with no header, the form that sign-off supplies.

    sense is the detector's polarity from the probe: +1 when q rises with the
    spacing (swap low), -1 when it falls. It sets the averages' presets and
    the side that q must start on, and a trip is the pin duty at which q
    toggles either way. With swap 0 or 1 the deck holds that swap state's
    three runs alone, as they stand in the whole deck, and prints its trip;
    the two such decks can run at once.
    """
    sense = check_sense(sense)
    if swap is not None and swap not in SWAPS:
        raise TripError(f"swap must be 0 or 1, got {swap!r}")
    swaps = SWAPS if swap is None else (swap,)
    lines = [TITLE, ""]
    if header is not None:
        lines += includes(header, netlist, vdd)
    lines += [
        "* " + "=" * 78,
        "* dutydet_trips.sp  duty detector trips on a ramp of the spacing",
        "* " + "=" * 78,
        "* Written by python3 -m biaxo.dutydet --deck benches/dutydet_trips.sp",
        "",
    ]
    lines += BODY.splitlines() + [LATCH_IC[sense]]
    control = [".control", "set num_threads=1", "option method=gear", ""]
    control += PROLOGUE.splitlines()
    runs = ramp_runs()
    for index, run in enumerate(runs):
        if run.swap not in swaps:
            continue
        sign = f"1 - 2*{run.swap}" if sense > 0 else f"2*{run.swap} - 1"
        fields = dict(index=index, swap=run.swap, role=run.role, sign=sign, rate=f"{run.rate:.4f}",
                      length=f"{run.length:.0f}", gain=GAIN, cm=COMMON_MODE)
        if run.start is None:
            prior = runs[index - 1]
            # each stage reads the shift late by its lag on both ramps
            lead = [(prior.rate - run.rate) * lag for lag in (LAG_NS[1], LAG_NS[0])]
            control += FOLLOW.format(prior=index - 1, offset=f"{follow_offset(run.rate):.4f}",
                                     lead_m1=f"{lead[0]:.4f}", lead_av=f"{lead[1]:.4f}",
                                     **fields).splitlines()
        else:
            reads = [run.start - run.rate * lag for lag in (LAG_NS[1], LAG_NS[0])]
            control += LOCATE.format(start=f"{run.start:.4f}", read_m1=f"{reads[0]:.4f}",
                                     read_av=f"{reads[1]:.4f}", **fields).splitlines()
        control += TRAN.format(**fields).splitlines()
        control += toggle_block(index, run.rate).splitlines()
        control += END_STATE.format(**fields).splitlines()
    count = sum(run.swap in swaps for run in runs)
    control += EPILOGUE.format(side="low" if sense > 0 else "high",
                               check=start_check(sense, swaps), runs=count).splitlines()
    control += (FIGURES_BOTH if swap is None else FIGURES_ONE[swap]).strip("\n").splitlines()
    control += [".endc", "", ".end", ""]
    return "\n".join(lines + control)


def probe_text(header, netlist, vdd):
    """The polarity probe: q with swap low and the spacing held 30 ps long and short."""
    lines = [PROBE_TITLE, ""] + includes(header, netlist, vdd)
    lines += [
        "* " + "=" * 78,
        "* dutydet_sense.sp  duty detector polarity at two held spacings",
        "* " + "=" * 78,
        "* Written by biaxo.dutydet.probe_text",
        "",
    ]
    lines += BODY.splitlines() + [PROBE_LATCH_IC]
    middle = f"{COMMON_MODE * float(vdd):.4f}"
    control = [".control", "set num_threads=1", "option method=gear", ""]
    probe = PROBE.format(middle=middle, decision=f"{PROBE_DECIDE_NS:g}", read=f"{PROBE_READ_NS:g}",
                         stop=f"{PROBE_STOP_NS:g}", late=f"{PROBE_SHIFT_PS:g}",
                         early=f"{-PROBE_SHIFT_PS:g}")
    control += probe.strip().splitlines()
    control += [".endc", "", ".end", ""]
    return "\n".join(lines + control)


def write_deck(path, header, netlist, vdd, sense=1):
    """Writes the trip deck for a command bench's own header and netlist."""
    Path(path).write_text(deck_text(header, netlist, vdd, sense))
    return Path(path)


def measure(folder, header, netlist, vdd, shared=None, unread=()):
    """Runs the polarity probe and then the two swap states' trip decks at once in folder.

    Returns the trips at the detector's pins (straight, swapped), the same
    trips at the deck's sources, the sense (+1 or -1) and the runs (probe,
    straight trips, swapped trips). With shared (a folder), a run already
    made there on the same deck and cells is copied, not simulated again
    (spice.shared_run); unread names the header's parameters that the decks
    do not read.
    """
    import concurrent.futures

    from biaxo import spice
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    probe = spice.run(folder, "dutydet_sense", probe_text(header, netlist, vdd), shared,
                      unread=unread)
    sense = read_sense(probe.log)

    def trips_of(swap):
        return spice.run(folder, f"dutydet_trips_{STATE_NAMES[swap]}",
                         deck_text(header, netlist, vdd, sense, swap), shared, unread=unread)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SWAPS)) as pool:
        runs = list(pool.map(trips_of, SWAPS))
    trips = tuple(read_pair(run.log, (FIGURES[swap],))[0] for swap, run in zip(SWAPS, runs))
    source = tuple(read_pair(run.log, (SOURCE_FIGURES[swap],))[0] for swap, run in zip(SWAPS, runs))
    return trips, source, sense, (probe, *runs)


# ==============================================================================
# Output
# ==============================================================================

def named_number(log, name):
    """The number of the one line 'name = number' in a printed log."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise TripError(f"{name}: {len(found)} lines in the log, expected one")
    if not re.fullmatch(NUMBER, found[0]):
        raise TripError(f"{name}: '{found[0]}' is not a number")
    return float(found[0])


def read_pair(log, names):
    if not isinstance(log, str) or not log.strip():
        raise TripError("trip log is empty")
    values = []
    for name in names:
        value = named_number(log, name)
        if not 40.0 < value < 60.0:
            raise TripError(f"{name} = {value} lies outside the detector's reach")
        values.append(value)
    return tuple(values)


def read_trips(log):
    """(trip_straight_pct, trip_swapped_pct), the pin duty at the trips, from a trip run's log."""
    return read_pair(log, FIGURES)


def read_source_trips(log):
    """(source_straight_pct, source_swapped_pct), the source duty at the trips, from a trip run's log."""
    return read_pair(log, SOURCE_FIGURES)


def read_sense(log):
    """+1 when q is 1 at 53 % and 0 at 47 % (swap low), -1 the other way round."""
    if not isinstance(log, str) or not log.strip():
        raise TripError("probe log is empty")
    levels = {}
    for name in PROBE_FIGURES:
        value = named_number(log, name)
        if -LOW_LEVEL <= value <= LOW_LEVEL:
            levels[name] = 0
        elif HIGH_LEVEL <= value <= 1 + LOW_LEVEL:
            levels[name] = 1
        else:
            raise TripError(f"{name}: q at {value:.3f} of the supply is no logic level")
    late, early = (levels[name] for name in PROBE_FIGURES)
    if late == early:
        raise TripError(f"q reads {late} at both spacings, so the detector does not respond")
    return 1 if late else -1


def chopped_offset_pct(trips):
    straight, swapped = trips
    return abs((straight + swapped) / 2 - 50.0)


# ==============================================================================
# Deck parts
# ==============================================================================
BODY = """
* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd     vdd     0 {vdd}
vbench  vbench  0 {vdd}

* ------------------------------------------------------------------------------
* Sampler clocks, 1 GHz, through the final stages of rx_clk's buffers
* ------------------------------------------------------------------------------
* cks rises at 0.63 ns + k ns. cksb rises at 0.13 ns + k ns + s(t), high for
* half a period, where s(t) = s0 + rate x t at the sources. Both sources are
* one trapezoid of 60 ps edges, so the pins differ only by their drivers.
.param s0    = 0
.param rate  = 0
.param sw    = 0
.param tin   = 60p
.param icp1  = {vdd/2}
.param icn1  = {vdd/2}
.param icp2  = {vdd/2}
.param icn2  = {vdd/2}
.func high(x) {min(1, max(0, (0.25n + tin/2 - abs(x - floor(x/1n)*1n - 0.5n))/tin))}
bks     ks      0 v = {vdd}*(1 - high(time + 0.62n))
bkb     kb      0 v = {vdd}*(1 - high(time + 0.12n - ({s0} + {rate}*time*1e9)*1e-12))
bshift  shift   0 v = {s0} + {rate}*time*1e9
xdrs    ks      cks  vbench 0 rx_dutydet_inv wn=5u wp=16u
xdrb    kb      cksb vbench 0 rx_dutydet_inv wn=3u wp=9.6u

* Samplers on the pins as in the receiver: the even data slicer and the
* error sampler on cks, the odd data slicer on cksb, codes at their middle,
* inputs 4 mV apart at the pad's mean level. They draw from vbench.
vslp    sl_p    0 {vdd - 0.148}
vsln    sl_n    0 {vdd - 0.152}
xsle    sl_p sl_n cks  0 0 0 0 0 vbench qe qeb vbench 0 rx_slicer_data
xslr    sl_p sl_n cks  0 0 0 0 0 vbench 0 0 0 0 0 0 vbench qr qrb vbench 0 rx_slicer
xslo    sl_p sl_n cksb 0 0 0 0 0 vbench qo qob vbench 0 rx_slicer_data
* cks: rx_des 3 fF and wire 10 fF; cksb: wire 10 fF
ccks    cks     0 13f
ccksb   cksb    0 10f

* ck250 at 250 MHz, rising 0.25 ns after cks as rx_clk's divider gives it
vkc     kc      0 pulse({vdd} 0 {0.88n - tin/2} {tin} {tin} {2n - tin} 4n)
xdrc    kc      ck   vbench 0 rx_dutydet_inv wn=1u wp=2u
cck     ck      0 7f

vswap   swap    0 {sw*vdd}

* ------------------------------------------------------------------------------
* Device
* ------------------------------------------------------------------------------
xdut cks cksb ck swap q vdd 0 rx_dutydet
cq      q       0 2f

* Averages on the ramp's lag, plus the 1 GHz ripple of each node at the
* run's start, which the calibration run measures.
.param rp1 = 0
.param rn1 = 0
.param rp2 = 0
.param rn2 = 0
.ic v(xdut.m1p)={icp1 + rp1} v(xdut.m1n)={icn1 + rn1} v(xdut.avp)={icp2 + rp2} v(xdut.avn)={icn2 + rn2}"""

# At 0 ns the last rising edge was cks's, so the latch was last set by a with
# swap low, or reset with the pulses the other way round.
LATCH_IC = {
    1:  ".ic v(xdut.lq)={(1 - sw)*vdd} v(xdut.lqb)={sw*vdd}",
    -1: ".ic v(xdut.lq)={sw*vdd} v(xdut.lqb)={(1 - sw)*vdd}",
}

# The probe does not know which way round the latch is, so it holds a's set
# pulse low during the operating point and lets the latch take the state that
# the pulse gives it. A wrong latch state for the first half period would move
# the first stage by more than the signal.
PROBE_LATCH_IC = ".ic v(xdut.setb)=0 v(xdut.resb)={vdd}"

PROLOGUE = """
* ------------------------------------------------------------------------------
* Calibration of the drivers' skew at s = 0
* ------------------------------------------------------------------------------
* Vectors made before the first run live in the constant plot and outlive
* each run's destroy.
let failed   = 0
let repeated = 0
let garbled  = 0
let vsup     = 0
let half     = 0
let skew     = 0
let value    = 0
let sign     = 0
let start    = 0
let source   = 0
let delta    = 0
let period   = 0
let duty     = 0
let pin_pct  = vector(6)
let src_ps   = vector(6)
let src_end  = vector(6)
let first    = vector(6)
let node     = vector(4)
let ripple   = 0*vector(4)
tran 10p 3.2n
let vsup = mean(v(vdd))
let half = vsup/2
meas tran m_s when v(cks)=$&half rise=2
meas tran m_b when v(cksb)=$&half rise=3
let skew = (m_b - m_s)*1e12 - 500

* ripple at the start phase: the mean of the node at 2 and 3 ns, where a
* linear drift cancels, less its mean over that period
meas tran r_a find v(xdut.m1p) at=2n
meas tran r_b find v(xdut.m1p) at=3n
meas tran r_m avg v(xdut.m1p) from=2n to=3n
let ripple[0] = (r_a + r_b)/2 - r_m
meas tran r_a find v(xdut.m1n) at=2n
meas tran r_b find v(xdut.m1n) at=3n
meas tran r_m avg v(xdut.m1n) from=2n to=3n
let ripple[1] = (r_a + r_b)/2 - r_m
meas tran r_a find v(xdut.avp) at=2n
meas tran r_b find v(xdut.avp) at=3n
meas tran r_m avg v(xdut.avp) from=2n to=3n
let ripple[2] = (r_a + r_b)/2 - r_m
meas tran r_a find v(xdut.avn) at=2n
meas tran r_b find v(xdut.avn) at=3n
meas tran r_m avg v(xdut.avn) from=2n to=3n
let ripple[3] = (r_a + r_b)/2 - r_m
destroy all
"""

# The skew calibrated at 3.2 ns only places the ramp. The pins' skew drifts
# by about 1 ps from it over a run, so each trip is taken at the pins.
LOCATE = """
* ------------------------------------------------------------------------------
* Run {index}: swap {swap}, {role}, rate {rate} ps/ns
* ------------------------------------------------------------------------------
let sign = {sign}
let start = {start}
let value = vsup*({cm} + sign*{gain}*({read_m1})/1000)
alterparam icp1 = $&value
let value = vsup*({cm} - sign*{gain}*({read_m1})/1000)
alterparam icn1 = $&value
let value = vsup*({cm} + sign*{gain}*({read_av})/1000)
alterparam icp2 = $&value
let value = vsup*({cm} - sign*{gain}*({read_av})/1000)
alterparam icn2 = $&value
let value = ripple[0]*(1 - {swap}) + ripple[1]*{swap}
alterparam rp1 = $&value
let value = ripple[1]*(1 - {swap}) + ripple[0]*{swap}
alterparam rn1 = $&value
let value = ripple[2]*(1 - {swap}) + ripple[3]*{swap}
alterparam rp2 = $&value
let value = ripple[3]*(1 - {swap}) + ripple[2]*{swap}
alterparam rn2 = $&value
let source = start - skew
"""

# The end state of the run before already holds the ripple at the start
# phase, so the ripple terms are cleared. Each stage moves by the change of
# the shift that it reads, at its own lag.
FOLLOW = """
* ------------------------------------------------------------------------------
* Run {index}: swap {swap}, {role}, rate {rate} ps/ns, from run {prior}
* ------------------------------------------------------------------------------
let sign = {sign}
let start = 10*(pin_pct[{prior}] - 50) + ({offset})
let source = start - skew
let delta = source - src_end[{prior}] + ({lead_m1})
let value = node[0] + vsup*sign*{gain}*delta/1000
alterparam icp1 = $&value
let value = node[1] - vsup*sign*{gain}*delta/1000
alterparam icn1 = $&value
let delta = source - src_end[{prior}] + ({lead_av})
let value = node[2] + vsup*sign*{gain}*delta/1000
alterparam icp2 = $&value
let value = node[3] - vsup*sign*{gain}*delta/1000
alterparam icn2 = $&value
alterparam rp1 = 0
alterparam rn1 = 0
alterparam rp2 = 0
alterparam rn2 = 0
"""

TRAN = """
alterparam s0 = $&source
alterparam rate = {rate}
alterparam sw = {swap}
reset
tran 10p {length}n
let src_end[{index}] = source + ({rate})*{length}
"""

# A pin duty is the spacing from a cks rising edge to the next cksb rising
# edge over the cks period, all at half the supply, moved along the ramp
# from the cksb edge to the toggle.
TOGGLE = """
let m_t = -1
meas tran m_q0 find v(q) at=1.5n
meas tran m_t when v(q)=$&half cross=1 from=1.5n
let m_l = m_t
meas tran m_l when v(q)=$&half cross=last from=1.5n
if m_t < 0
  let failed = failed + 1
  let m_t = 1.5n
  let m_l = 1.5n
end
if m_l > m_t
  let repeated = repeated + 1
end
meas tran m_s find v(shift) at=$&m_t
let m_o = -1
let m_b = -1
let m_c = -1
let m_from = m_t - 1.5n
meas tran m_o when v(cks)=$&half rise=1 from=$&m_from
meas tran m_c when v(cks)=$&half rise=2 from=$&m_from
meas tran m_b when v(cksb)=$&half rise=1 from=$&m_o
let period = 0
let duty = 0
if m_o > 0 & m_b > m_o & m_c > m_b
  let period = (m_c - m_o)*1e12
end
if period > 900 & period < 1100
  let duty = 100*(m_b - m_o)/(m_c - m_o) + 100*({rate})*(m_t - m_b)*1e9/period
else
  let garbled = garbled + 1
end
let first[{index}] = m_q0/vsup
let pin_pct[{index}] = duty
let src_ps[{index}] = m_s
echo trip run {index} rate {rate} q after the first decision $&m_q0 toggle at $&m_t pin duty $&duty % source shift $&m_s ps
"""

END_STATE = """
meas tran e_a find v(xdut.m1p) at={length}n
meas tran e_b find v(xdut.m1n) at={length}n
meas tran e_c find v(xdut.avp) at={length}n
meas tran e_d find v(xdut.avn) at={length}n
let node[0] = e_a
let node[1] = e_b
let node[2] = e_c
let node[3] = e_d
destroy all
"""

# Only the downward and upward runs after each locating run (1, 2 and 4, 5)
# give trips.
EPILOGUE = """
* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* q must start on the side that the ramp leaves: {side} with swap low on the way
* up, and so on.
if {check}
  echo dutydet trips: q started on the wrong side in a run
  quit 1
end
if failed > 0
  echo dutydet trips: q did not toggle in $&failed of {runs} runs
  quit 1
end
if repeated > 0
  echo dutydet trips: q toggled more than once in $&repeated runs
  quit 1
end
if garbled > 0
  echo dutydet trips: the pin edges at the toggle were not found in $&garbled runs
  quit 1
end
"""

FIGURES_BOTH = """
let trip_straight_pct   = (pin_pct[1] + pin_pct[2])/2
let trip_swapped_pct    = (pin_pct[4] + pin_pct[5])/2
let chopped_offset_pct  = abs((trip_straight_pct + trip_swapped_pct)/2 - 50)
let source_straight_pct = 50 + (src_ps[1] + src_ps[2])/20
let source_swapped_pct  = 50 + (src_ps[4] + src_ps[5])/20
let source_offset_pct   = abs((source_straight_pct + source_swapped_pct)/2 - 50)
let lag_ps  = 10*(pin_pct[2] - pin_pct[1] + pin_pct[5] - pin_pct[4])/4
let skew_ps = skew
print trip_straight_pct trip_swapped_pct chopped_offset_pct source_straight_pct source_swapped_pct source_offset_pct lag_ps skew_ps
"""

# one swap state's deck: its trip, and its lag from its own two runs
FIGURES_ONE = ("""
let trip_straight_pct   = (pin_pct[1] + pin_pct[2])/2
let source_straight_pct = 50 + (src_ps[1] + src_ps[2])/20
let lag_ps  = 10*(pin_pct[2] - pin_pct[1])/2
let skew_ps = skew
print trip_straight_pct source_straight_pct lag_ps skew_ps
""", """
let trip_swapped_pct    = (pin_pct[4] + pin_pct[5])/2
let source_swapped_pct  = 50 + (src_ps[4] + src_ps[5])/20
let lag_ps  = 10*(pin_pct[5] - pin_pct[4])/2
let skew_ps = skew
print trip_swapped_pct source_swapped_pct lag_ps skew_ps
""")


PROBE = """
* ------------------------------------------------------------------------------
* Held spacings, swap low
* ------------------------------------------------------------------------------
* Vectors made before the first run live in the constant plot and outlive
* each run's destroy.
let probe_q_late  = -1
let probe_q_early = -1
let value         = 0
alterparam icp1 = {middle}
alterparam icn1 = {middle}
alterparam icp2 = {middle}
alterparam icn2 = {middle}
alterparam s0 = {late}
reset
tran 10p {stop}n
meas tran m_q find v(q) at={read}n
meas tran m_p find v(xdut.avp) at={decision}n
meas tran m_n find v(xdut.avn) at={decision}n
let probe_q_late = m_q/mean(v(vdd))
let value = (m_p - m_n)*1000
echo probe spacing {late} ps q $&probe_q_late difference $&value mV
destroy all
alterparam s0 = {early}
reset
tran 10p {stop}n
meas tran m_q find v(q) at={read}n
meas tran m_p find v(xdut.avp) at={decision}n
meas tran m_n find v(xdut.avn) at={decision}n
let probe_q_early = m_q/mean(v(vdd))
let value = (m_p - m_n)*1000
echo probe spacing {early} ps q $&probe_q_early difference $&value mV
destroy all
print probe_q_late probe_q_early
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__ or TITLE)
    parser.add_argument("--deck", type=Path, help="write the sign-off form of the deck here")
    parser.add_argument("--header", type=Path, help="header to include (with --netlist, --vdd)")
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--sense", type=int, default=1, help="detector polarity of the deck, 1 or -1")
    parser.add_argument("--read", type=Path, help="print the trips read from an ngspice log")
    parser.add_argument("--corner", help="run the deck at this corner of the limits file, cells/*.spice")
    args = parser.parse_args(argv)
    if args.corner:
        from biaxo.blockruns import kit_header
        folder = ROOT / "build" / "dutydet" / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist, vdd = kit_header(folder, args.corner)
        trips, source, sense, runs = measure(folder, header, netlist, vdd)
        cpu = [runs[0].cpu_s, sum(run.cpu_s for run in runs[1:])]
        print(f"detector_sense = {sense}\ntrip_straight_pct = {trips[0]:.3f}\n"
              f"trip_swapped_pct = {trips[1]:.3f}\n"
              f"chopped_offset_pct = {chopped_offset_pct(trips):.3f}\n"
              f"source_straight_pct = {source[0]:.3f}\nsource_swapped_pct = {source[1]:.3f}\n"
              f"sense_cpu_s = {cpu[0]:.1f}\ncpu_s = {cpu[1]:.1f}")
        return 0
    if args.deck:
        args.deck.write_text(deck_text(args.header, args.netlist, args.vdd, args.sense))
    if args.read:
        text = args.read.read_text(errors="replace")
        trips, source = read_trips(text), read_source_trips(text)
        print(f"trip_straight_pct = {trips[0]:.3f}\ntrip_swapped_pct = {trips[1]:.3f}\n"
              f"source_straight_pct = {source[0]:.3f}\nsource_swapped_pct = {source[1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

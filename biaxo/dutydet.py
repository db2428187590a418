# ==============================================================================
# dutydet.py  duty detector trips: deck writer and reader
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dutydet_trips.sp"

TITLE = "Biaxo RX duty detector trips: pin duty at which q toggles, swap low and high"

# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------
# The averages lag a ramp of the spacing by the sum of their time constants
# (16 ns), which cancels in the mean of an upward and a downward toggle. Each
# run starts with the averages on that lag, so it needs no settling. q is
# decided every 4 ns, so the ramp rate sets the trip's quantisation
# (2 ps a toggle at 0.5 ps/ns, half of which is left in the mean).
RATE_PS_PER_NS = 0.5
LAG_NS         = (16.0, 8.0)
REACH_PS       = 10.0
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

FIGURES = ("trip_straight_pct", "trip_swapped_pct")
SENSES = (1, -1)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TripError(ValueError):
    pass


# ==============================================================================
# Deck
# ==============================================================================

def ramp_runs():
    """Start shift at the pins, rate and length of the four runs, in ps, ps/ns and ns.

    Each run starts with the averages reading REACH_PS + 1 ps short of the
    middle and ends with the input REACH_PS + 2 ps past it plus the lag, so
    that a trip within REACH_PS of 50 % toggles q once.
    """
    lag = RATE_PS_PER_NS * LAG_NS[0]
    start = -(REACH_PS + 1) + lag
    stop = REACH_PS + 2 + lag
    length = (stop - start) / RATE_PS_PER_NS + 2
    runs = []
    for swap in (0, 1):
        runs.append((swap, start, RATE_PS_PER_NS, length))
        runs.append((swap, -start, -RATE_PS_PER_NS, length))
    return runs


def check_sense(sense):
    if sense not in SENSES or isinstance(sense, bool):
        raise TripError(f"sense must be +1 or -1, got {sense!r}")
    return int(sense)


def includes(header, netlist, vdd):
    if netlist is None or vdd is None:
        raise TripError("a deck with a header needs the netlist and vdd too")
    return [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
            f".param vdd={float(vdd)}", ""]


def start_check(sense):
    """Epilogue test that fails when q did not start on the side that a run's ramp leaves."""
    tests = []
    for index, (swap, _, rate, _) in enumerate(ramp_runs()):
        starts_low = sense * (1 - 2 * swap) * rate > 0
        tests.append(f"first[{index}] > {LOW_LEVEL}" if starts_low else f"first[{index}] < {HIGH_LEVEL}")
    return " | ".join(tests)


def deck_text(header=None, netlist=None, vdd=None, sense=1):
    """The trip deck; with no header, the form that sign-off supplies.

    sense is the detector's polarity from the probe: +1 when q rises with the
    spacing (swap low), -1 when it falls. It sets the averages' presets and
    the side that q must start on, and a trip is the pin duty at which q
    toggles either way.
    """
    sense = check_sense(sense)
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
    runs = ramp_runs()
    control = [".control", "set num_threads=1", "option method=gear", ""]
    control += PROLOGUE.splitlines()
    for index, (swap, start, rate, length) in enumerate(runs):
        sign = f"1 - 2*{swap}" if sense > 0 else f"2*{swap} - 1"
        control += RUN.format(index=index, swap=swap, sign=sign, start=f"{start:.4f}",
                              rate=f"{rate:.4f}", length=f"{length:.2f}", lag_av=f"{LAG_NS[0]:.1f}",
                              lag_m1=f"{LAG_NS[1]:.1f}", gain=GAIN, cm=COMMON_MODE,
                              up=1 if rate > 0 else 0).splitlines()
    control += EPILOGUE.format(side="low" if sense > 0 else "high",
                               check=start_check(sense)).splitlines()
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


def measure(folder, header, netlist, vdd):
    """Runs the polarity probe and then the trip deck in folder.

    Returns the trips (straight, swapped), the sense (+1 or -1) and the CPU
    seconds of the two runs (probe, trips).
    """
    from biaxo import spice
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    probe = spice.run(folder, "dutydet_sense", probe_text(header, netlist, vdd))
    sense = read_sense(probe.log)
    result = spice.run(folder, "dutydet_trips", deck_text(header, netlist, vdd, sense))
    return read_trips(result.log), sense, (probe.cpu_s, result.cpu_s)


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


def read_trips(log):
    """(trip_straight_pct, trip_swapped_pct) from the printed log of a trip run."""
    if not isinstance(log, str) or not log.strip():
        raise TripError("trip log is empty")
    values = {}
    for name in FIGURES:
        value = named_number(log, name)
        if not 40.0 < value < 60.0:
            raise TripError(f"{name} = {value} lies outside the detector's reach")
        values[name] = value
    return values["trip_straight_pct"], values["trip_swapped_pct"]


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
let failed = 0
let vsup   = 0
let half   = 0
let skew   = 0
let value  = 0
let sign   = 0
let s_pin  = 0
let toggle = vector(4)
let first  = vector(4)
let ripple = 0*vector(4)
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

RUN = """
* ------------------------------------------------------------------------------
* Run {index}: swap {swap}, rate {rate} ps/ns
* ------------------------------------------------------------------------------
let sign = {sign}
let s_pin = {start} - {rate}*{lag_m1}
let value = vsup*({cm} + sign*{gain}*s_pin/1000)
alterparam icp1 = $&value
let value = vsup*({cm} - sign*{gain}*s_pin/1000)
alterparam icn1 = $&value
let s_pin = {start} - {rate}*{lag_av}
let value = vsup*({cm} + sign*{gain}*s_pin/1000)
alterparam icp2 = $&value
let value = vsup*({cm} - sign*{gain}*s_pin/1000)
alterparam icn2 = $&value
let value = ripple[0]*(1 - {swap}) + ripple[1]*{swap}
alterparam rp1 = $&value
let value = ripple[1]*(1 - {swap}) + ripple[0]*{swap}
alterparam rn1 = $&value
let value = ripple[2]*(1 - {swap}) + ripple[3]*{swap}
alterparam rp2 = $&value
let value = ripple[3]*(1 - {swap}) + ripple[2]*{swap}
alterparam rn2 = $&value
let value = {start} - skew
alterparam s0 = $&value
alterparam rate = {rate}
alterparam sw = {swap}
reset
tran 10p {length}n
let m_t = -1
meas tran m_q0 find v(q) at=1.5n
meas tran m_t when v(q)=$&half cross=1 from=1.5n
if m_t < 0
  let failed = failed + 1
  let m_t = 1.5n
end
meas tran m_s find v(shift) at=$&m_t
let m_from = m_t - 1.6n
meas tran m_b1 when v(cksb)=$&half rise=1 from=$&m_from
let m_from = m_b1 - 1n
meas tran m_s1 when v(cks)=$&half rise=1 from=$&m_from
let value = (m_b1 - m_s1)*1e12 - 500
echo pin shift measured $&value
let first[{index}] = m_q0/vsup
let value = m_s + skew
let toggle[{index}] = value
echo trip run {index} swap {swap} rate {rate} q after the first decision $&m_q0 toggle at $&m_t s at the pins $&value ps
destroy all
"""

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
  echo dutydet trips: q did not toggle in $&failed runs
  quit 1
end
let trip_straight_pct = 50 + (toggle[0] + toggle[1])/20
let trip_swapped_pct  = 50 + (toggle[2] + toggle[3])/20
let chopped_offset_pct = abs((trip_straight_pct + trip_swapped_pct)/2 - 50)
let lag_ps = (toggle[0] - toggle[1] + toggle[2] - toggle[3])/4
let skew_ps = skew
print trip_straight_pct trip_swapped_pct chopped_offset_pct lag_ps skew_ps
"""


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
        trips, sense, cpu = measure(folder, header, netlist, vdd)
        print(f"detector_sense = {sense}\ntrip_straight_pct = {trips[0]:.3f}\n"
              f"trip_swapped_pct = {trips[1]:.3f}\n"
              f"chopped_offset_pct = {chopped_offset_pct(trips):.3f}\n"
              f"sense_cpu_s = {cpu[0]:.1f}\ncpu_s = {cpu[1]:.1f}")
        return 0
    if args.deck:
        args.deck.write_text(deck_text(args.header, args.netlist, args.vdd, args.sense))
    if args.read:
        trips = read_trips(args.read.read_text(errors="replace"))
        print(f"trip_straight_pct = {trips[0]:.3f}\ntrip_swapped_pct = {trips[1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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

FIGURES = ("trip_straight_pct", "trip_swapped_pct")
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


def deck_text(header=None, netlist=None, vdd=None):
    """The trip deck; with no header, the form that sign-off supplies."""
    lines = [TITLE, ""]
    if header is not None:
        if netlist is None or vdd is None:
            raise TripError("a deck with a header needs the netlist and vdd too")
        lines += [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
                  f".param vdd={float(vdd)}", ""]
    lines += [
        "* " + "=" * 78,
        "* dutydet_trips.sp  duty detector trips on a ramp of the spacing",
        "* " + "=" * 78,
        "* Written by python3 -m biaxo.dutydet --deck benches/dutydet_trips.sp",
        "",
    ]
    lines += BODY.splitlines()
    runs = ramp_runs()
    control = [".control", "set num_threads=1", "option method=gear", ""]
    control += PROLOGUE.splitlines()
    for index, (swap, start, rate, length) in enumerate(runs):
        control += RUN.format(index=index, swap=swap, start=f"{start:.4f}", rate=f"{rate:.4f}",
                              length=f"{length:.2f}", lag_av=f"{LAG_NS[0]:.1f}",
                              lag_m1=f"{LAG_NS[1]:.1f}", gain=GAIN, cm=COMMON_MODE,
                              up=1 if rate > 0 else 0).splitlines()
    control += EPILOGUE.splitlines()
    control += [".endc", "", ".end", ""]
    return "\n".join(lines + control)


def write_deck(path, header, netlist, vdd):
    """Writes the trip deck for a command bench's own header and netlist."""
    Path(path).write_text(deck_text(header, netlist, vdd))
    return Path(path)


def measure(folder, header, netlist, vdd):
    """Runs the trip deck in folder; returns the trips and the run's CPU seconds."""
    from biaxo import spice
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    result = spice.run(folder, "dutydet_trips", deck_text(header, netlist, vdd))
    return read_trips(result.log), result.cpu_s


# ==============================================================================
# Output
# ==============================================================================

def read_trips(log):
    """(trip_straight_pct, trip_swapped_pct) from the printed log of a trip run."""
    if not isinstance(log, str) or not log.strip():
        raise TripError("trip log is empty")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE)
        if len(found) != 1:
            raise TripError(f"{name}: {len(found)} lines in the log, expected one")
        if not re.fullmatch(NUMBER, found[0]):
            raise TripError(f"{name}: '{found[0]}' is not a number")
        value = float(found[0])
        if not 40.0 < value < 60.0:
            raise TripError(f"{name} = {value} lies outside the detector's reach")
        values[name] = value
    return values["trip_straight_pct"], values["trip_swapped_pct"]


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

* slicer ck pins of 36 fF each, rx_des 3 fF and wire 10 fF on cks
ccks    cks     0 85f
ccksb   cksb    0 46f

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
.ic v(xdut.m1p)={icp1 + rp1} v(xdut.m1n)={icn1 + rn1} v(xdut.avp)={icp2 + rp2} v(xdut.avn)={icn2 + rn2}
.ic v(xdut.lq)={(1 - sw)*vdd} v(xdut.lqb)={sw*vdd}
"""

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
let sign = 1 - 2*{swap}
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
* q must start on the side that the ramp leaves: low with swap low on the way
* up, and so on.
if first[0] > 0.2 | first[1] < 0.8 | first[2] < 0.8 | first[3] > 0.2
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__ or TITLE)
    parser.add_argument("--deck", type=Path, help="write the sign-off form of the deck here")
    parser.add_argument("--header", type=Path, help="header to include (with --netlist, --vdd)")
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--read", type=Path, help="print the trips read from an ngspice log")
    parser.add_argument("--corner", help="run the deck at this corner of the limits file, cells/*.spice")
    args = parser.parse_args(argv)
    if args.corner:
        from biaxo.blockruns import kit_header
        folder = ROOT / "build" / "dutydet" / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist, vdd = kit_header(folder, args.corner)
        trips, cpu = measure(folder, header, netlist, vdd)
        print(f"trip_straight_pct = {trips[0]:.3f}\ntrip_swapped_pct = {trips[1]:.3f}\n"
              f"chopped_offset_pct = {chopped_offset_pct(trips):.3f}\ncpu_s = {cpu:.1f}")
        return 0
    if args.deck:
        args.deck.write_text(deck_text(args.header, args.netlist, args.vdd))
    if args.read:
        trips = read_trips(args.read.read_text(errors="replace"))
        print(f"trip_straight_pct = {trips[0]:.3f}\ntrip_swapped_pct = {trips[1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

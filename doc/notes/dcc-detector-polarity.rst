==================================
dcc: polarity of the duty detector
==================================

The duty fault exchanges the set and reset pulses of rx_dutydet's SR latch,
so q falls as the spacing grows. On a patched copy the dcc testbench failed
the row duty_cycle_42, but only because its trip deck stopped with an
error. The deck presets the averages on the assumption that q rises with
the spacing, found q on the wrong side of every ramp and exited, so the
logic never ran on the faulty detector and the row was not judged on its
duty. A testbench that can describe only one polarity catches such a fault
by accident.

The testbench now measures the polarity first. A probe on transistors
holds the spacing 30 ps long and 30 ps short with swap low, starts the
averages at their common mode with no difference and reads q after the
decision at 12.88 ns, which gives the sense (+1 or -1) in about 14 CPU
seconds at slow. The trip deck takes the sense for its presets and its
checks of q's starting side, and the model's detector (option duty_sense)
inverts its answers for a sense of -1. On a patched copy,
``signoff sim signoff/biaxo.toml dcc --corner slow --at duty_in=42`` gave
a sense of -1, both searches ran to code 0 with their range status set,
and the final run read 29.27 % (30.46 and 31.61 % at tt and fast, schematic),
so the row fails on its figure. The same command on the unpatched project
is unchanged (50.18 %, sense +1).

The first probe started the latch in the state that a correct detector has
at 0 ns. In the faulty cell that state is the wrong one, and the first
half period moved the first stage of the averages by about 130 mV, so q
read 1 at both spacings. The probe now holds the set pulse of the cks side
low during the operating point, so the latch starts in the state that the
pulse gives it in either cell.

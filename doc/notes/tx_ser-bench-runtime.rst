===========================
tx_ser: testbench run time
===========================

The first serial path testbench used ``tran 1p 31n``. ngspice takes the
smaller of the print step and a fiftieth of the run as its maximum step, so
the run was held to 1 ps steps and had used 12 CPU minutes at the typical
corner before it was stopped. With ``tran 5p`` the run takes about three
CPU minutes, and the measurements, which interpolate between time points,
did not change by more than a picosecond.

The path has about 700 PSP devices, so any deck that copies this wiring
should expect about 7 CPU seconds per simulated nanosecond.

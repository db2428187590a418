=======================
dcc: cost of the table
=======================

The first table run swept all 64 duty codes, two periods each, on rx_clk
with three slicers. At slow it took 169 CPU seconds for 131 ns, about
115 time points a nanosecond, and the whole point took 3.2 CPU minutes
against the aim of 2. The duty row runs 15 points.

The table follows the code closely enough for straight lines between
sparse codes. A sweep of every fourth code matched the full sweep within
0.01 % at its codes and cost 53 CPU seconds. Once rx_dutydet was added at
the slicer pins, the same sweep took 76 CPU seconds and the detector's trip
deck 66 to 78 seconds more, so the table was cut to every eighth code and
both sides of the carry from code 31 to 32 (ten codes, 36 to 55 CPU
seconds at slow).

A larger maximum time step was tried as well. With 20 ps in place of 10 ps
the table cost 40 CPU seconds in place of 76, but every code read 0.03 to
0.12 % high, and with 40 ps up to 0.35 %. That was not kept.

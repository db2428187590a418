================================
tx_ser: retiming phase of E0
================================

In the first version the divide-by-2 toggled on the rising edge of ck1g. The
4:2 stage output then changed about 335 ps after that edge at the typical
corner (ck500 clock-to-output plus the select gate), and the retiming latch
closed on the next falling edge of ck1g, only 165 ps later. At the slow
corner this setup would have been lost.

The divide-by-2 now toggles on the falling edge of ck1g. The 4:2 output
changes about 300 ps after a falling edge and is captured by the next one,
so it has about 700 ps of setup and 300 ps of hold at the typical corner.
The retimed streams E, O, E' and O' are unchanged, because they are launched
by ck1g alone.

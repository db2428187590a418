==============================
tx_driver: testbench CPU time
==============================

The first testbench with the data mux kept the old driver on its 40 ps
sources for every existing figure and added a second driver, with its own
tx_bias, fed by the mux at each edge code. The run took 145 CPU seconds at tt
against 29 before, and 167 seconds when the second driver was held quiet
during the first transient. The second driver's 263 devices are evaluated at
every time point whether they switch or not, and the 4 ps maximum step set
about 10,000 time points.

The bench now has one driver. Its d comes from the mux for the whole run,
through 10 ohm of wire whose drop gives the input charge, and the edge codes
are stepped in a 16 ns extension of the same transient. The maximum step was
raised to 10 ps, which moved every edge by 0.3 ps or less against 4 ps and
halved the time points. The bench takes 46 CPU seconds at tt.

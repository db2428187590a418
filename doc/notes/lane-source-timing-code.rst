=========================================
lane: bench sources at a slower edge code
=========================================

Once training chose edge code 2 at tt and fast, the lane printed the
neighbours 296 ps after the victim at the TX pads and the taps' data 48 ps
after d at the driver pins, where edge code 0 had given 250 ps and 3 ps
(``signoff sim signoff/biaxo.toml lane --corner tt`` at commit e5e29c5).

The bench sources of the taps and neighbours reproduce the data mux's edge
through its load resistance into the capacitance that the edge code adds, and
their timing settings were fixed at edge code 0. The added capacitance delays
their crossing, while d is measured at the code itself.

The lane now starts those sources earlier by ln 2 times the load resistance
times the capacitance added over code 0 (46 ps at tt and code 2). The tt lane
then gave 250 and 252 ps for the neighbours and 0.7 and 0.8 ps for the taps
(commit 4e209e6).

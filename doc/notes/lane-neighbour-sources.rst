.. ==============================================================================
.. lane-neighbour-sources.rst  neighbours' bench sources and the model
.. ==============================================================================

Lane: neighbours' edges faster than the victim's
================================================

The first lane on trained codes put the model's eye 17.6 % above the
transistors' at tt (123 against 104.8 mV), close to the 20 % row. The victim's
pad edge came from the edge-coded data mux, 62 ps at edge code 0, while the
neighbours' drivers were fed by bench CML sources with 60 ps steps through the
mux's load resistance alone. Their pads switched in 44 to 46 ps and coupled
more FEXT than the model's neighbours, which carry the mux's own edge.

The bench sources now reproduce the mux's output at the lane's edge code. Each
side is the same 60 ps step through the mux's load resistance into the
capacitance that the mux adds beside the driver's gates, as the tx_driver
testbench fits them at each corner. The neighbours' pads then switched in 71
to 75 ps at tt, within 4 ps of the victim's, and the model's eye came within
0.8 % at tt, 2.5 % at slow and 4.5 % at fast.

The added capacitance also delays the sources by about 28 ps at tt, so the
taps' data lagged d by 28 ps at the driver pins and the neighbours launched
272 ps after the victim. The two bench timing settings were set again at tt
(tap_shift_ps -46, neighbour_shift_ps -18), which gave -2 ps and 249 ps.

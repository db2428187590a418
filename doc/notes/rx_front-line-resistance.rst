.. ==============================================================================
.. rx_front-line-resistance.rst  vref nominal against the far pad's mean
.. ==============================================================================

rx_front: vref nominal missed the line's DC resistance
======================================================

The first divider put code 16 at vdd less 151 mV, the pad's mean with the two
50 ohm terminations in parallel and no line between them. The channel has
35.8 ohm of DC resistance (1433 ohm/m over 25 mm), so only part of the
driver's mean current flows through the receiver's termination. The far pad's
mean sits at vdd less 111 mV, and the first transistor lane at tt
(benches/lane.py, 30 ns debugging run, schematic) printed vref 39.7 mV below
the eye centre at code 16, outside most of the code's +-32 mV range.

The divider's top resistor was shortened from 59.5 to 39.5 steps and the
bottom one lengthened to keep the string at 600 steps, so code 16 now sits
111 mV below vdd. The rx_front testbench puts the line's 35.8 ohm between its
TX-end stand-in and the pad, and prints vref minus the pad's mean as 0.39 mV
at code 16 (`signoff sim signoff/biaxo.toml rx_front --corner tt`, schematic).

.. ==============================================================================
.. rx_clk-carry-step.rst  duty step at the code's carry
.. ==============================================================================

rx_clk: small duty step at the carry from 31 to 32
==================================================

The testbench drove the duty code pins from ideal sources and printed only
the mean step and the step from code 31 to code 32. That step was 0.62,
0.55 and 0.72 of a mean step at tt, slow and fast. The placed logic drives
each code pin through the kit's buf_1 into the flow's 10 fF, and with the
pins driven that way the step fell to 0.19 of a mean step at tt and 0.46
at fast, and at slow code 32 gave 0.06 % less than code 31, so the law no
longer rose (``signoff sim signoff/biaxo.toml rx_clk`` at each corner on the
cell of commit 6a04db1, schematic).

The cause is the gates of the transmission gates that switch the capacitor
units. Every ramp edge couples into them through the channels of the units
that are on. Bit 5 carries 32 units on each ramp, 9.6 um of transmission
gate on each of its two lines, and its complement was driven by a 0.3u/0.6u
inverter. At code 32 with the pins on buf_1, du5 swung from 1.16 to 1.33 V
at tt and dub5 from -0.06 to 0.13 V. The larger bits then switch less than
their full capacitance, and the carry, where bit 5 replaces bits 0 to 4,
shows it most.

Each bit is now driven inside the cell in both polarities by a pair of
inverters scaled with its units, 0.3u/0.6u for bits 0 to 2, 0.5u/1u for
bit 3, 1u/2u for bit 4 and 2u/4u for bit 5. A pin then carries only the
first inverter's gate. The following table gives the step from code 31 to
code 32 in mean steps from single runs at tt on the cell with the 3 um xnb,
the pins on buf_1, cut down to codes 0, 31, 32 and 63 outside sign-off.

============================================  ==================
Code drivers                                  Carry step (mean
                                              steps)
============================================  ==================
Pins on the units, 0.3u/0.6u complements      0.21
Pins on the units, complements scaled         0.46
Both polarities driven and scaled (kept)      0.98
============================================  ==================

The stiffer lines switch the full capacitance of each unit, so the set
ramp at the codes near 29 is slightly slower, and the insertion delay at
the corrected code for 50 % input at slow grew by about 2 ps. The results
at every corner are in the rx_clk datasheet.

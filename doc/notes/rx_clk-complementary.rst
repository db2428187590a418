=========================================
rx_clk: sampler clocks that did not abut
=========================================

In the first cell cks rose when the set ramp tripped but fell two gates
after ck_in fell, and cksb rose when the reset ramp tripped but fell after
ck_in rose. The high phase of each sampler clock therefore followed the
input duty and not the corrected spacing. With a 42 % input cks was high for
only 345 ps at slow, and a StrongARM clocked high for 303 ps resolves
+-10 mV but not +-3 mV, so the offset search, which works on small inputs,
was at risk. With the 50 % input corrected at slow (code 26) the insertion
delay was 352.5 ps against the 351.4 ps window, and the sampling edges were
measured only at code 32.

The cell now makes cks and cksb complementary. Each trip node pulls one
clock down directly and the other clock up through a nand and a large pmos,
so cks rises and cksb falls on the set ramp's trip, and the reverse happens
on the reset ramp's trip. Both edges of a pair come from the same trip, so
each sampler has half a period to decide and half to reset at any input
duty. The pull-down is one gate earlier than the pull-up, and it is sized
down until its falling edge meets the other clock's rising edge. A small
cross-coupled inverter pair holds the clocks between drives.

The correction stays split between the two ramps, which keeps the insertion
delay near its minimum. With equal units on both ramps, once the corrected
code is found the sampling edges move by half of the input's duty error,
about 40 ps at slow for 42 or 58 % input. Short runs of the new drivers
with equal units at slow found +33 ps at 58 % input, and about -40 ps at 42 %
(extrapolated from code 43, which gave 46.9 %), on the limit. The set ramp's unit
is therefore 0.85 of the former unit and the reset ramp's 1.3, so a code
step moves cksb about 1.5 times as far as cks, and each ramp's precharge
and discharge devices are scaled with its units.

The rows rx_clk_phase, rx_clk_insertion50, rx_clk_shift42, rx_clk_shift58,
rx_clk_reach42 and rx_clk_reach58 of the sign-off configuration hold the
result at every corner, on a testbench that clocks three rx_slicer
instances.

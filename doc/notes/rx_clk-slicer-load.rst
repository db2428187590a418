=====================================
rx_clk: short low phase under slicers
=====================================

The first buffers were sized for 15 fF at each slicer clock input. A real
rx_slicer ck pin takes about 36 fF, so cks carries about 90 fF and cksb
51 fF. Under that load cks was low for only about 230 ps at slow, and the
StrongARM, which needs about 400 ps to reset there, repeated its last
decision.

The cause was the path of the falling edges. cks fell only after the reset
ramp had set the other latch node, pulled the set node down through the
latch's weak stack of two 0.7 um nmos and passed two buffers skewed for the
rising edge. That path ended about 270 ps after cksb rose.

Three fixes were simulated at slow and fast with 36 fF per slicer input.

===============================================  ==========  ===============
Falling edge of cks taken from                   Low phase   Insertion delay
                                                 at slow     spread
===============================================  ==========  ===============
Set node, balanced buffers, stronger latch       415 ps      140 ps
Other latch node through one large inverter      566 ps      142 ps
ck_in through a nand in the first buffer stage   498 ps      115 ps
===============================================  ==========  ===============

The first still lags cksb by one gate, and 415 ps left the StrongARM outputs
6 mV apart at the start of evaluation. The second puts the latch's own
stack and the large inverter's gate on the sampling path. The third was
kept. The latch was replaced by two trip nodes, each pulled up by its ramp
pmos and reset in the other half of the input period, and the sampling
edges still come from the ramps alone. Without an nmos fighting the pmos at
the trip, the trip moves less with the ramp's length, so the mean LSB at
slow fell from 0.506 % to 0.405 %. The ramp resistor was raised from 1.3 to
1.37 kohm to keep the range at fast above +-10 %.

========================================
rx_slicer: capacitive trim step and sign
========================================

Three things were found while the capacitive trim was set.

Sign. A unit on r slows r and lowers the threshold, the reverse of a current
unit there. The low bits therefore switch their units on p and the MSB's
complement its 32 units on r, so that a higher code still raises the
threshold (q = 1 needs a larger inp - inn) as the logic expects.

Size. One minimum unit moved the threshold by 2.4 mV at tt, because p and r
carry far less capacitance than the 24 um pair of tx_calcmp. 128 further
units held on at each of p and r (64 in the error sampler, whose threshold
switches load p and r as well) bring the step to about 1 mV. Being the same
devices, they keep the step's ratio to the load over the corners. They are
split into instances of 16 units, since the kit draws dL and dW once an
instance.

Unit type. With nmos switches the steady-clocking step was about two thirds
of the step of a first decision from the operating point (0.76 against
1.16 mV at tt), and the slicer kept about 0.5 mV of its previous decision. An
nmos switch with its gate at vdd passes p only once p has fallen by a
threshold, and its far node does not recover fully between decisions. Pmos
switches pass p over the whole reset, and the two methods then agree within
the testbench's 0.094 mV resolution.

=====================================
tx_calcmp: threshold when clocked on
=====================================

The testbenches take every decision as the first clock edge after the
settled state. The logic instead clocks the comparator on and votes over 15
decisions at each code, so the threshold of a comparator that has just
decided matters too. It was measured with a ramp across the threshold at
0.33 mV a decision, at the typical corner without mismatch.

Each decision pulls about 0.2 pC from the network behind each gate, through
the input pair's gate-source capacitance, and returns it in the reset. With
0.9 pF behind each gate and the input short's 1 kohm switches in front of
the rep filter only, the two networks recovered differently between
decisions. At 250 MHz the ramp crossed at +2.3 mV going up and +0.3 mV going
down, against the first decision's threshold. At 125 MHz, the logic's rate,
the comparator kept its first decision through the whole ramp of +-8 mV,
because ref and the filtered rep sat 10 mV apart at the decision instants.

The networks now hold 2.4 pF each, the gates 1 pF each, and the input short's
switches are 250 ohm, small beside the filter's 2 kohm. The ramp then
crossed at +0.8 mV going up and -0.2 mV going down at 125 MHz, and at +1.3 and
-1.7 mV at 250 MHz. The comparator is meant to run on the 125 MHz word clock.
The larger gate capacitance lowered the trim step from 0.99 to 0.86 mV at the
typical corner.

The tailtrim testbench still takes first decisions, so its figures do not
hold this band of about 1 mV, which is up to 0.5 % of the tail.

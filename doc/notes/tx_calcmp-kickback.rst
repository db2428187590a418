==============================
tx_calcmp: kickback offset
==============================

The first comparator took ref and rep straight onto the input pair's gates
through the input switches. At the middle trim code it carried 75 mV of
offset at the typical corner. At every decision the common source falls by
about 0.5 V and pulls both gates down through their gate-source capacitance.
rep is held by the replica's 25 ohm and recovers at once, while ref sits
behind 2 kohm and gives way, so the dip is a differential input.

A 0.9 pF capacitor on ref brought the offset to 13 mV. Of these, 9 mV came
from the junctions of the off switch that joins inn to ref in calibration,
which inp did not have. Both inputs now see the same network: rep reaches the
comparator through five units and a capacitor equal to those of ref, inp has
an off dummy switch to match the short, and each gate has 0.5 pF of its own.
The kick is then common mode, and the offset without trim units is below
0.1 mV. The capacitors were later raised to 2.4 pF behind each input and
1 pF on each gate (see the note on the threshold when clocked on).

Note that this offset would not show in calibration, where both gates hang
on ref, so it would go straight into the tail current.

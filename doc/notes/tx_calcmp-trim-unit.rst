================================
tx_calcmp: offset trim unit
================================

The first trim copied the sampler's: long nmos units with their gate at vdd,
each behind a code switch on p or r. In this comparator a unit both sinks
current from its node, which moves the decision one way, and adds the charge
of its channel to it, which moves it the other way. With units 1 um long the
step near the middle code was 3 mV at the typical corner, with 1.2 um it was
0.5 mV, and with 3 um it had changed sign. Near the lengths that give 1 mV
the two effects nearly cancel, so the step would follow every corner and every
layout change.

Another fault showed on the way. A balanced code that put units on both
sides was off by 14 mV at the middle code, because the MSB's 32 switch gates
hung on one small inverter while the low bits had five, and a switch gate
follows the kick of its node as far as its driver lets it. Each bit now has
its inverters scaled with its unit count.

The unit is now capacitive only: a minimum switch with an off device beyond
it. The step is set by the ratio of the unit's charge to that of the input
pair's drain, and the input pair grew from 8 to 24 um wide for it, which also
lowers the offset. The step was then 0.97, 0.94 and 1.02 mV at tt, slow and
fast, and is 0.86, 0.81 and 0.89 mV since the gates carry 1 pF each.

==========================================
offset: drop across the calibration switch
==========================================

While cal is high, the samplers should see zero input, but the calibration
switch joins two nodes that sit at different levels. The pad is held by the
line at the '1' level (about vdd - 39 mV with all ones sent) and the vref
interpolator aims at its code's level (vdd - 111 mV at code 16). The switch
and the interpolator's output resistance form a divider, so current flows from
the pad into the interpolator and the pad stays 3.0 mV above vref (operating
point of the offset testbench at tt, 3.01 mV both without mismatch and on
seed 1).

The trim search cancels that 3 mV together with the sampler's own offset, so
every sampler keeps about -3 mV of offset once cal is low. In the 20-seed run
the odd sampler, which sees the drop without the kickback of a second sampler
on its clock edge, went to code 63 in 17 seeds.

The drop scales with the distance between the pad's level during calibration
and the vref code, and with the ratio of the switch to the interpolator's
resistance. It would vanish with the pad at vref's level during calibration,
and it falls with the switch's resistance. Neither was changed here, because
rx_front belongs to the lane as it stands.

The calibration at the data level was made later; the note on it gives its
figures over the 20 seeds.

==============================
offset: testbench CPU time
==============================

The offset testbench took 13,941 Newton iterations a seed at tt on average
(18,872 at fast), 112 to 288 CPU seconds a seed on a loaded machine, against
the 1.5 CPU minutes a seed of the CPU table. Two thirds of the transient was
the trim search, 13 to 45 votes of 1 ns, because the logic searched the
three samplers one after another and the bench followed it. The whole
rx_des loaded the samplers and clocks and held half of the devices.

The sequencer now starts the three sampler engines in one step, and the
bench searches the three trims together in the same way. On seeds 1 to 3 at
tt this alone took the mean from 13,832 to 9,551 Newton iterations and from
45.0 to 31.6 ns of transient, with the samplers' mismatch unchanged. The
iterations a nanosecond stayed at about 300, so the CPU time a seed still
reached 87 s on three seeds, and a longer search at fast would have passed
90 s.

The deserialiser was then cut to the devices that the slicer outputs and
the sampler clocks reach, with the later flops as MIM capacitors of their
measured pin charge. A seed's mismatch follows the netlist's order, so the
deserialiser was moved behind the samplers, where the whole rx_des can be put
back on the same draws. On seeds 1 to 3 the model costs 5.05 ms a Newton
iteration against 7.10 ms for the whole rx_des, in two runs made one after
the other. On six seeds the codes and residuals of the two loads agree but
for two codes and five residuals that sit on a decision's edge (offset
calibration datasheet, Section 1.1).

The final runs met the budget at every corner, at most 63.1 CPU seconds a
seed at tt and 73.7 at fast, with 8,684 and 11,655 Newton iterations a seed
on average.

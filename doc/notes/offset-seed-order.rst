===================================
offset: a seed follows the netlist
===================================

Seed 1 of the offset testbench was run in several netlists while the
testbench was built: with bench clocks and the first deserialiser flops
(twice, with two orders of the residual probes), with rx_clk and rx_des's input
devices, and twice with rx_clk and the whole rx_des, once with the clock path
inside a conditional block and once as committed. The codes and residuals
(even, odd, error) are given in the following table.

=================================================  ===========  =====================
Netlist                                            Codes        Residuals (mV)
=================================================  ===========  =====================
bench clocks, first deserialiser flops             31, 63, 63   6.8, 7.9, -5.1
same netlist, other order of the probes            31, 63, 63   6.2, 8.8, -5.0
rx_clk, rx_des input inverters and first flops     63, 63, 63   -2.8, 6.2, 9.1
rx_clk and the whole rx_des, conditional block     0, 63, 63    -4.3, 10.3, -1.7
rx_clk and the whole rx_des, as committed          63, 63, 0    12.4, -3.6, -0.5
=================================================  ===========  =====================

The last three rows differ by more than any load could explain, and the last
two hold the same circuit. The kit's statistical models draw each device's
mismatch when its instance is expanded, in the order in which the netlist is
expanded, so a change ahead of the slicers gives them other draws: each
netlist is another sample of the same seed. The operating points of the last
two rows already differ inside the slicers (the error slicer's common source
by 2.7 mV) while vref agrees to 10 nV. Only the first two rows share their
mismatch, and they give the measurement's repeatability: the residuals moved
by 0.1 to 0.9 mV when only the order of the probes changed, so a slicer's
decision near its threshold depends on the path that the probes took (its
previous decisions, and its neighbours' kickback through the shared pad).

A seed is therefore no label of a sampler, and a comparison of two netlists
must be made over the spread of many seeds. The bench clocks were not shown to
be equivalent to rx_clk in that way, so the testbench runs rx_clk and the
whole rx_des as in the lane.

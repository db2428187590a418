==================================================
flow: reset bound counted from the tree's latency
==================================================

rst_n, cmp_dec and duty_q pass two flops, so the SDC bounds only their wire
to the first flop (2 ns with -ignore_clock_latency) and gives them no hold
check. At first their input delay was taken like every other port's, from
the registers' mean clock arrival (-reference_pin). The routed timing then
showed the rst_n path to the TX reset synchroniser starting at 1.32 ns, the
RX word clock's arrival at its reference register, so the bound left 0.30 ns
of slack where the wire took 0.16 ns: -ignore_clock_latency removes the
clocks' latency but not a reference pin's.

These three inputs now take their word clock at the port, without a
reference pin, and the bound holds the wire alone.

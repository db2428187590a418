.. ==============================================================================
.. rx_des-crossed-cold-op.rst  operating point at -40 C
.. ==============================================================================

rx_des: no operating point at ss and -40 C
==========================================

At the crossing of ss transistors, 1.14 V, -40 C and wcs passives, the rx_des
testbench stopped before its transient. Dynamic and true gmin stepping and
source stepping all failed, so no figure was printed. The same testbench
runs at slow (ss, 1.14 V, 125 C), where the only difference is temperature.

The output node qb of each deserialiser flop is held on its own capacitance
while the flop's clock is low, and every clock starts low. At DC the node
then sees only gates and drain junctions. At 125 C the junction leakage gives
it a conductance that the solver can use, but at -40 C that leakage falls by
several decades and the node is left without a DC path.

The testbench now sets ``.option rshunt=1e12``, which places 1 Tohm from
every node to ground. That is 1.1 pA at 1.14 V, far below any real leakage,
and its time constant on a 5 fF node is milliseconds, so no edge of the
33 ns run moves. With it the crossing gives 189.3 ps of setup margin and
573.9 ps of hold margin with no bit error in 60 bits. The cell is unchanged.
The lane does not run at -40 C, but a lane deck at a cold corner would need
the same option.

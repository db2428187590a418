=================================
tx_ser: output pair balance
=================================

The serialiser outputs are taken from the final latch as x_p from its
inverted node and x_n from its true node, so x_n crosses one inverter after
x_p. At the slow corner the pair then stays inside 80 % of the supply for
about 200 ps, and the settling margin before the mux select edge was 102 ps
against the 150 ps budget.

An always-on transmission gate from the latch input node to the x_n buffer
was tried, so that both outputs would be two stages from that node. At the
slow corner the pass gate and the extra load on the storage node made x_n
slower, not faster, and the margin fell to 29 ps. The change was reverted.
The margin at slow is still short of the budget (see the serialiser
datasheet).

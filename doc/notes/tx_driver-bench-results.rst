tx_driver: testbench results lost between analyses
==================================================

The tx_driver testbench runs about 30 operating points before its transient (two to find the replica and load resistances, seven for the trim search, eight for the tap weights, two for the pad mean at end codes). In the first version every figure after the first op came out invalid. Each op in ngspice starts a new plot, and vectors made with let in one plot are not found from the next. The results are now kept in shell variables (set name = $&vector) and used as $name.

Two further problems were met on the way. A meas in a control section prints its result as a ``name = value`` line, which the sign-off command would read as a figure, so every intermediate meas is redirected to /dev/null. A differential trigger written as v(d_p,d_n) is not accepted by meas, so the bench forms the difference as a vector first. In both cases the run was voided, as it should be, and no figure was printed from a stale value.

tx_driver: tail decoupling widens the pad's delay difference
=============================================================

The pad falls about 15 ps later after the input crossing than it rises. A cap_cmim of 22 um by 22 um from the main tail node to vss was tried to hold the node at the crossing. At typical, the difference grew from 14.9 ps to 22.5 ps and the pair's total current fell to 2.9 mA at the crossing instead of 4.0 mA. At the crossing both gates are at 0.9 V, so the pair conducts only when its common source follows them down. Capacitance on the tail node slows that and deepens the sag.

Widening the pad device from 100 um to 130 um, so that the pad side takes more of the current at the crossing, took only 1.3 ps off and adds 30 % to the gate load on d_n. Neither change was kept. The remaining fixes are a smaller input common-mode dip from the mux or a tail cascode, and the latter has no headroom at slow.

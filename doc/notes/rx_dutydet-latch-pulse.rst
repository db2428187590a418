====================================
rx_dutydet: latch left metastable
====================================

The first pulse generators gave a pulse of three minimum inverter delays
(about 80 ps at tt), and the SR latch was two nand gates of 1 um nmos that
drove the RC drivers directly. At tt the set pulse ended while both latch
outputs stood near 0.9 V, and the latch resolved about 200 ps later, by a
margin that depended on the last state. The latch output then stayed high
for 420 ps of a 515 ps spacing, so its duty read about 9 % low, and a
sluggish flip would come and go with the corner and with mismatch.

The pulse was lengthened to five inverter delays with a 2 um nand, the latch
gates were made 2 um, and each latch output drives the RC driver through a
small inverter, so the latch is lightly loaded. The latch now flips within
the pulse, both outputs reach the rails within 100 ps of the pulse's start,
and the duty of the latch outputs follows the spacing of the rising edges.

=================================
tx_calcmp: reference current copy
=================================

The reference current is a copy of the bench current's diode in tx_bias, with
the same device (w 8 um, l 2 um). At that length the copy's current rises by
12 % for every volt on its drain. With its drain on ref, 0.41 V above the
diode, it would carry 5 % too much, and the tail with it.

A diode-connected device (xm_shift) between ref and the copy drops 0.41 V at
100 uA, so the copy's drain sits near the diode's voltage at the typical
corner, and the copy is 0.3 % high there. The diode's voltage rises at the
slow corner while vdd falls, and the reverse at the fast corner, so the copy
is 2.1 % low at slow and 3.0 % high at fast. Two other biases of the copy's
drain were tried, with the copy's error at tt, slow and fast:

- a cascode with its gate at vdd: +2.7, +0.4 and +5.4 %
- an nmos cascode (w 8 um, l 0.5 um) whose gate is a pmos follower of iref
  fed by 10 kohm from vdd: +0.4, -1.5 and +1.9 %. The follower runs in weak
  inversion and the cascode near strong inversion, and their gate voltages
  drift apart with temperature.

A cascode bias that tracks the diode itself would need a second diode stacked
on it, which has no headroom at 1.14 V. The diode-connected xm_shift stays,
as the simplest of the three with the smallest error at the typical corner.
This error moves the tail current at the extreme corners and is not removed
by the calibration. The tail_error row is run at the typical corner only,
where the bench copies iref within 0.3 %; at fast the copy's error adds to the
trim's and the row is missed (signoff/pending).

The first testbench read the reference resistance from a 10 uA step into
ref. The copy's output conductance lies in parallel, which read the
resistance 3 % low and showed a copy error of 1.9 %. Both testbenches now
open iref, so that the copy is off, and draw 100 uA from ref and 8 mA from
rep with a bench source, which gives each resistance at its working current.

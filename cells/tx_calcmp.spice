* ==============================================================================
* tx_calcmp.spice  tail calibration comparator with rppd reference
* ==============================================================================
* Junction areas are left unset, so the PDK computes its pre-layout values.

.subckt tx_calcmp_inv a y vdd vss n=1
xmp y a vdd vdd sg13_lv_pmos w=1u   l=0.13u m={n}    ; holds a gate against kickback
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u m={n}    ; holds a gate against kickback
.ends tx_calcmp_inv

* ------------------------------------------------------------------------------
* Trim bit, n switch units on one node
* ------------------------------------------------------------------------------
* A unit is a minimum nmos switch whose far side carries the drain of an off
* device, and adds the charge of its channel and junctions to the node when
* it is on. The trim is capacitive on purpose. A unit that also sank current
* pulled the other way, and at the lengths that gave a 1 mV step the two
* nearly cancelled, so the step changed tenfold between l 1 and 1.2 um.
.subckt tx_calcmp_bit on node s vdd vss n=1
xinv_n    on     on_n   vdd  vss  tx_calcmp_inv n={n}
xinv_b    on_n   on_b   vdd  vss  tx_calcmp_inv n={n}
xm_sw     node   on_b   mid  vss  sg13_lv_nmos w=0.15u l=0.13u m={n}  ; minimum, the unit itself
xm_off    mid    vss    s    vss  sg13_lv_nmos w=0.15u l=0.13u m={n}  ; off, leaks mid to s
.ends tx_calcmp_bit

.subckt tx_calcmp rep ref iref ck trim0 trim1 trim2 trim3 trim4 trim5 cal dec
+ vdd vss

* ------------------------------------------------------------------------------
* Reference, iref through five of the replica's units
* ------------------------------------------------------------------------------
* iref is the gate of the bench current's diode in tx_bias (w 8 um, l 2 um).
* xm_copy repeats that diode and sinks iref through the five units. xm_shift
* is a diode drop that puts the copy's drain near the diode's own voltage,
* because at l 2 um the copy gains 12 %/V of drain voltage.
xr_ref1   vdd    ref1   vss  rppd w=4u l=5.9u                  ; replica's 400 ohm unit
xr_ref2   ref1   ref2   vss  rppd w=4u l=5.9u                  ; replica's 400 ohm unit
xr_ref3   ref2   ref3   vss  rppd w=4u l=5.9u                  ; replica's 400 ohm unit
xr_ref4   ref3   ref4   vss  rppd w=4u l=5.9u                  ; replica's 400 ohm unit
xr_ref5   ref4   ref    vss  rppd w=4u l=5.9u                  ; replica's 400 ohm unit
xm_shift  ref    ref    copy vss sg13_lv_nmos w=24u l=0.5u     ; gm/ID 14, 0.41 V at 100 uA with its source at 0.6 V
xm_copy   copy   iref   vss  vss sg13_lv_nmos w=8u  l=2u       ; same device as the diode, gm/ID 5.2, 0.7 % of current a sigma
xc_ref    ref    vdd    cap_cmim w=40u l=40u                   ; 2.4 pF, holds ref against kickback

* ------------------------------------------------------------------------------
* Input networks
* ------------------------------------------------------------------------------
* The input pair's gates dip with the common source at every decision, and
* ref gives way to it through its 2 kohm while rep, at 25 ohm, does not. That
* alone made 75 mV of offset. rep therefore reaches the comparator through the
* same five units and capacitor as ref, so the kick is common mode, and the
* filter averages the replica's ripple over 4.8 ns. The input short joins ref
* to the filter's far end, so each gate keeps its own network in calibration.
* Each decision pulls about 0.2 pC from each network. With 0.9 pF there, and
* 1 kohm switches in front of the filter, the two networks recovered
* differently between decisions, and at 125 MHz the threshold of a comparator
* clocked on moved by 10 mV.
xcal      cal    cal_n  vdd  vss  tx_calcmp_inv
xs_rep    rep_in cal    rep  vdd  sg13_lv_pmos w=8u l=0.13u    ; 250 ohm, small beside the filter's 2 kohm
xs_short  rep_in cal_n  ref  vdd  sg13_lv_pmos w=8u l=0.13u    ; as xs_rep
xr_rep1   rep_in rep1   vss  rppd w=4u l=5.9u                  ; as xr_ref1, carries no dc
xr_rep2   rep1   rep2   vss  rppd w=4u l=5.9u                  ; as xr_ref1, carries no dc
xr_rep3   rep2   rep3   vss  rppd w=4u l=5.9u                  ; as xr_ref1, carries no dc
xr_rep4   rep3   rep4   vss  rppd w=4u l=5.9u                  ; as xr_ref1, carries no dc
xr_rep5   rep4   rep_f  vss  rppd w=4u l=5.9u                  ; as xr_ref1, carries no dc
xc_rep    rep_f  vdd    cap_cmim w=40u l=40u                   ; matches xc_ref

* Both gates see one switch and a capacitor of their own, which take most of
* each decision's kick locally.
xs_inp    inp    vss    ref   vdd sg13_lv_pmos w=2u l=0.13u    ; always on, 1 kohm
xs_inn    inn    vss    rep_f vdd sg13_lv_pmos w=2u l=0.13u    ; matches xs_inp
xc_inp    inp    vdd    cap_cmim w=26u l=26u                   ; 1 pF, four times the gate
xc_inn    inn    vdd    cap_cmim w=26u l=26u                   ; matches xc_inp

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------
* on falls first when inp is above inn, which sets dec.
xm_tail   s      ck     vss  vss  sg13_lv_nmos w=4u  l=0.13u   ; fast pull of s, speed not critical
xm_inp    p      inp    s    vss  sg13_lv_nmos w=24u l=1u      ; 24 um2, 0.8 mV of vt sigma, sets the trim step
xm_inn    r      inn    s    vss  sg13_lv_nmos w=24u l=1u      ; matches xm_inp
xm_ln1    on     op     p    vss  sg13_lv_nmos w=12u l=0.3u    ; 3.6 um2, reaches the input almost 1:1
xm_ln2    op     on     r    vss  sg13_lv_nmos w=12u l=0.3u    ; matches xm_ln1
xm_lp1    on     op     vdd  vdd  sg13_lv_pmos w=2u  l=0.13u   ; fast regeneration, 0.07 of its offset reaches the input
xm_lp2    op     on     vdd  vdd  sg13_lv_pmos w=2u  l=0.13u   ; matches xm_lp1

* reset
xm_rp     p      ck     vdd  vdd  sg13_lv_pmos w=1u  l=0.13u   ; reset within 2 ns
xm_rr     r      ck     vdd  vdd  sg13_lv_pmos w=1u  l=0.13u   ; reset within 2 ns
xm_ron    on     ck     vdd  vdd  sg13_lv_pmos w=1u  l=0.13u   ; reset within 2 ns
xm_rop    op     ck     vdd  vdd  sg13_lv_pmos w=1u  l=0.13u   ; reset within 2 ns

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* An inverter on each StrongARM output isolates it from the held state. Both
* inverters start every decision from the same state, so their load on on and
* op does not depend on the previous decision.
xinv_on   on     set    vdd  vss  tx_calcmp_inv
xinv_op   op     clear  vdd  vss  tx_calcmp_inv
xm_q1     dec    dec_n  nq   vdd  sg13_lv_pmos w=2u  l=0.13u   ; nor, stacked pmos 2x
xm_q2     nq     clear  vdd  vdd  sg13_lv_pmos w=2u  l=0.13u   ; nor, stacked pmos 2x
xm_q3     dec    dec_n  vss  vss  sg13_lv_nmos w=0.5u l=0.13u  ; drives a flop and wire
xm_q4     dec    clear  vss  vss  sg13_lv_nmos w=0.5u l=0.13u  ; drives a flop and wire
xm_b1     dec_n  dec    nb   vdd  sg13_lv_pmos w=2u  l=0.13u   ; mirror of the dec side
xm_b2     nb     set    vdd  vdd  sg13_lv_pmos w=2u  l=0.13u   ; mirror of the dec side
xm_b3     dec_n  dec    vss  vss  sg13_lv_nmos w=0.5u l=0.13u  ; mirror of the dec side
xm_b4     dec_n  set    vss  vss  sg13_lv_nmos w=0.5u l=0.13u  ; mirror of the dec side

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------
* Units on r slow it and move the decision towards 1. The low bits switch
* their units on r, and the MSB's complement switches 32 units on p, so code
* 32 leaves every unit off. Every switch gate comes through two inverters
* scaled with its bit, because a gate follows the kick of p or r as far as
* its driver lets it, and unscaled drivers moved the middle code by 14 mV.
xtinv     trim5  trim5_n vdd vss  tx_calcmp_inv
xb0       trim0   r      s    vdd  vss  tx_calcmp_bit n=1
xb1       trim1   r      s    vdd  vss  tx_calcmp_bit n=2
xb2       trim2   r      s    vdd  vss  tx_calcmp_bit n=4
xb3       trim3   r      s    vdd  vss  tx_calcmp_bit n=8
xb4       trim4   r      s    vdd  vss  tx_calcmp_bit n=16
xb5       trim5_n p      s    vdd  vss  tx_calcmp_bit n=32

* wire loads, dropped once the block is drawn
cw_dec    dec    vss    5f     ; wire load, estimate: to the logic's synchroniser
cw_rep    rep    vss    10f    ; wire load, estimate: from the driver's replica
.ends tx_calcmp

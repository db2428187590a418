* ==============================================================================
* rx_slicer.spice  StrongARM slicer with offset trim and threshold
* ==============================================================================
* Junction areas are left unset, so the PDK's pre-layout values apply.

.subckt rx_slicer_inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=3u l=0.13u      ; holds the switch gates against kickback
xmn y a vss vss sg13_lv_nmos w=1.5u l=0.13u    ; holds the switch gates against kickback
.ends

.subckt rx_slicer inp inn ck tr0 tr1 tr2 tr3 tr4 tr5 th0 th1 th2 th3 th4 th5 th6
+ q qb vdd vss

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------
xmtail s ck vss vss sg13_lv_nmos w=12u l=0.13u    ; 12u over 8u saves 10 ps at slow
xm1 p inp s vss sg13_lv_nmos w=4u l=0.13u         ; gm/ID 4 at vgs 0.9 V (tables)
xm2 r inn s vss sg13_lv_nmos w=4u l=0.13u         ; gm/ID 4 at vgs 0.9 V (tables)
xm3 on op p vss sg13_lv_nmos w=3u l=0.13u         ; regeneration
xm4 op on r vss sg13_lv_nmos w=3u l=0.13u         ; regeneration
xm5 on op vdd vdd sg13_lv_pmos w=3u l=0.13u       ; regeneration
xm6 op on vdd vdd sg13_lv_pmos w=3u l=0.13u       ; regeneration

* reset
xm7 p ck vdd vdd sg13_lv_pmos w=2u l=0.13u        ; full reset in 400 ps at slow
xm8 r ck vdd vdd sg13_lv_pmos w=2u l=0.13u        ; full reset in 400 ps at slow
xm9 on ck vdd vdd sg13_lv_pmos w=2u l=0.13u       ; full reset in 400 ps at slow
xm10 op ck vdd vdd sg13_lv_pmos w=2u l=0.13u      ; full reset in 400 ps at slow

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* The comparator outputs drive the bottom nmos of each stack, whose load does
* not depend on the held state.
xmq1 q on vdd vdd sg13_lv_pmos w=1.5u l=0.13u     ; drives 5 fF flop and wire
xmq2 q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u     ; drives 5 fF flop and wire
xmq3 q qb nq vss sg13_lv_nmos w=2u l=0.13u        ; stacked, 2x
xmq4 nq on vss vss sg13_lv_nmos w=2u l=0.13u      ; stacked, 2x
xmb1 qb op vdd vdd sg13_lv_pmos w=1.5u l=0.13u    ; mirror of q side
xmb2 qb q vdd vdd sg13_lv_pmos w=1.5u l=0.13u     ; mirror of q side
xmb3 qb q nb vss sg13_lv_nmos w=2u l=0.13u        ; mirror of q side
xmb4 nb op vss vss sg13_lv_nmos w=2u l=0.13u      ; mirror of q side

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------
* A unit is a long nmos with its gate at vdd and a short code switch above it.
* Units on r raise the threshold and units on p lower it. The low bits switch
* their units on r, and the MSB's complement switches 32 units on p, so the
* middle code leaves every unit off. The unit gates sit on vdd because a code
* line follows the kickback of the tail node, and a unit gated straight from a
* code line changed its step with the line's driver (3 to 1 between p and r).
xtinv tr5 trn vdd vss rx_slicer_inv
xts0 r tr0 xt0 vss sg13_lv_nmos w=0.17u l=0.13u m=1    ; switch, scaled with its unit
xtu0 xt0 vdd s vss sg13_lv_nmos w=0.17u l=1.2u m=1     ; trim unit, 1.2 mV at slow
xts1 r tr1 xt1 vss sg13_lv_nmos w=0.17u l=0.13u m=2    ; switch, scaled with its unit
xtu1 xt1 vdd s vss sg13_lv_nmos w=0.17u l=1.2u m=2     ; trim unit x2
xts2 r tr2 xt2 vss sg13_lv_nmos w=0.17u l=0.13u m=4    ; switch, scaled with its unit
xtu2 xt2 vdd s vss sg13_lv_nmos w=0.17u l=1.2u m=4     ; trim unit x4
xts3 r tr3 xt3 vss sg13_lv_nmos w=0.17u l=0.13u m=8    ; switch, scaled with its unit
xtu3 xt3 vdd s vss sg13_lv_nmos w=0.17u l=1.2u m=8     ; trim unit x8
xts4 r tr4 xt4 vss sg13_lv_nmos w=0.17u l=0.13u m=16   ; switch, scaled with its unit
xtu4 xt4 vdd s vss sg13_lv_nmos w=0.17u l=1.2u m=16    ; trim unit x16
xts5 p trn xt5 vss sg13_lv_nmos w=0.17u l=0.13u m=32   ; switch, scaled with its unit
xtu5 xt5 vdd s vss sg13_lv_nmos w=0.17u l=1.2u m=32    ; trim unit x32, codes below 32

* ------------------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------------------
xhinv th6 thn vdd vss rx_slicer_inv
xhs0 r th0 xh0 vss sg13_lv_nmos w=0.22u l=0.13u m=1    ; switch, scaled with its unit
xhu0 xh0 vdd s vss sg13_lv_nmos w=0.22u l=0.6u m=1     ; threshold unit, 3 mV
xhs1 r th1 xh1 vss sg13_lv_nmos w=0.22u l=0.13u m=2    ; switch, scaled with its unit
xhu1 xh1 vdd s vss sg13_lv_nmos w=0.22u l=0.6u m=2     ; threshold unit x2
xhs2 r th2 xh2 vss sg13_lv_nmos w=0.22u l=0.13u m=4    ; switch, scaled with its unit
xhu2 xh2 vdd s vss sg13_lv_nmos w=0.22u l=0.6u m=4     ; threshold unit x4
xhs3 r th3 xh3 vss sg13_lv_nmos w=0.22u l=0.13u m=8    ; switch, scaled with its unit
xhu3 xh3 vdd s vss sg13_lv_nmos w=0.22u l=0.6u m=8     ; threshold unit x8
xhs4 r th4 xh4 vss sg13_lv_nmos w=0.22u l=0.13u m=16   ; switch, scaled with its unit
xhu4 xh4 vdd s vss sg13_lv_nmos w=0.22u l=0.6u m=16    ; threshold unit x16
xhs5 r th5 xh5 vss sg13_lv_nmos w=0.22u l=0.13u m=32   ; switch, scaled with its unit
xhu5 xh5 vdd s vss sg13_lv_nmos w=0.22u l=0.6u m=32    ; threshold unit x32
xhs6 p thn xh6 vss sg13_lv_nmos w=0.22u l=0.13u m=64   ; switch, scaled with its unit
xhu6 xh6 vdd s vss sg13_lv_nmos w=0.22u l=0.6u m=64    ; threshold unit x64, codes below 64


* wire loads, dropped once the block is drawn
cw_q q vss 5f    ; wire load, estimate: to the deserialiser
.ends

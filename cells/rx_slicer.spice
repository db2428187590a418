* ==============================================================================
* rx_slicer.spice  StrongARM slicer with offset trim and threshold
* ==============================================================================
* Junction areas are left unset (as=0) so that the PDK computes them.

* ------------------------------------------------------------------------------
* Two-input gates for the code decoders
* ------------------------------------------------------------------------------
.subckt rx_slicer_and2 a b y vdd vss
xm1 yb a vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; static code logic, minimum
xm2 yb b vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; static code logic, minimum
xm3 yb a n1 vss sg13_lv_nmos w=0.3u l=0.13u    ; static code logic, minimum
xm4 n1 b vss vss sg13_lv_nmos w=0.3u l=0.13u   ; static code logic, minimum
xm5 y yb vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; static code logic, minimum
xm6 y yb vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static code logic, minimum
.ends

.subckt rx_slicer_nor2 a b y vdd vss
xm1 n1 a vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; static code logic, minimum
xm2 y b n1 vdd sg13_lv_pmos w=0.3u l=0.13u     ; static code logic, minimum
xm3 y a vss vss sg13_lv_nmos w=0.15u l=0.13u   ; static code logic, minimum
xm4 y b vss vss sg13_lv_nmos w=0.15u l=0.13u   ; static code logic, minimum
.ends

.subckt rx_slicer_inv a y vdd vss
xm1 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u    ; static code logic, minimum
xm2 y a vss vss sg13_lv_nmos w=0.15u l=0.13u   ; static code logic, minimum
.ends

* ------------------------------------------------------------------------------
* One signed bit: units on the inn side raise the threshold, on the inp side lower it
* ------------------------------------------------------------------------------
.subckt rx_slicer_bit sign b raise lower s vdd vss wu=0.15 lu=1 mu=1
xand sign b ga vdd vss rx_slicer_and2
xnor sign b gb vdd vss rx_slicer_nor2
xmr raise ga s vss sg13_lv_nmos w={wu*1u} l={lu*1u} m={mu}   ; binary weight of the unit
xml lower gb s vss sg13_lv_nmos w={wu*1u} l={lu*1u} m={mu}   ; binary weight of the unit
.ends

* ------------------------------------------------------------------------------
* Slicer
* ------------------------------------------------------------------------------
.subckt rx_slicer inp inn ck tr0 tr1 tr2 tr3 tr4 tr5 th0 th1 th2 th3 th4 th5 th6
+ q qb vdd vss

* StrongARM core
xmtail s ck vss vss sg13_lv_nmos w=8u l=0.13u     ; fast tail, about 1 mA peak
xm1 p inp s vss sg13_lv_nmos w=4u l=0.13u         ; gm/ID 5 at a 1.0 V input
xm2 r inn s vss sg13_lv_nmos w=4u l=0.13u         ; gm/ID 5 at a 1.0 V input
xm3 on op p vss sg13_lv_nmos w=3u l=0.13u         ; regeneration
xm4 op on r vss sg13_lv_nmos w=3u l=0.13u         ; regeneration
xm5 on op vdd vdd sg13_lv_pmos w=3u l=0.13u       ; regeneration
xm6 op on vdd vdd sg13_lv_pmos w=3u l=0.13u       ; regeneration

* reset
xm7 p ck vdd vdd sg13_lv_pmos w=2u l=0.13u        ; full reset in 400 ps at slow
xm8 r ck vdd vdd sg13_lv_pmos w=2u l=0.13u        ; full reset in 400 ps at slow
xm9 on ck vdd vdd sg13_lv_pmos w=2u l=0.13u       ; full reset in 400 ps at slow
xm10 op ck vdd vdd sg13_lv_pmos w=2u l=0.13u      ; full reset in 400 ps at slow

* SR latch
* The comparator output drives the bottom device of each NAND stack, so that its
* load does not depend on the held state (a top input gave over 10 mV of hysteresis).
xmq1 q on vdd vdd sg13_lv_pmos w=1.5u l=0.13u     ; drives 5 fF flop and wire
xmq2 q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u     ; drives 5 fF flop and wire
xmq3 q qb nq vss sg13_lv_nmos w=2u l=0.13u        ; stacked, 2x
xmq4 nq on vss vss sg13_lv_nmos w=2u l=0.13u      ; stacked, 2x
xmb1 qb op vdd vdd sg13_lv_pmos w=1.5u l=0.13u    ; mirror of q side
xmb2 qb q vdd vdd sg13_lv_pmos w=1.5u l=0.13u     ; mirror of q side
xmb3 qb q nb vss sg13_lv_nmos w=2u l=0.13u        ; mirror of q side
xmb4 nb op vss vss sg13_lv_nmos w=2u l=0.13u      ; mirror of q side

* offset trim, sign tr5
* The units hang off the input pair's drains with their gates at vdd or vss,
* and long channels (l=1u) set the small current of one step.
xtr0 tr5 tr0 r p s vdd vss rx_slicer_bit wu=0.17 lu=1 mu=1      ; trim unit, narrow-width fit to 1.1 mV
xtr1 tr5 tr1 r p s vdd vss rx_slicer_bit wu=0.17 lu=1 mu=2      ; trim unit, narrow-width fit to 1.1 mV
xtr2 tr5 tr2 r p s vdd vss rx_slicer_bit wu=0.17 lu=1 mu=4      ; trim unit, narrow-width fit to 1.1 mV
xtr3 tr5 tr3 r p s vdd vss rx_slicer_bit wu=0.17 lu=1 mu=8      ; trim unit, narrow-width fit to 1.1 mV
xtr4 tr5 tr4 r p s vdd vss rx_slicer_bit wu=0.17 lu=1 mu=16     ; trim unit, narrow-width fit to 1.1 mV
xtrinv tr5 trn vdd vss rx_slicer_inv
xtrx p trn s vss sg13_lv_nmos w=0.17u l=1u        ; completes code 32 - k on the inp side

* threshold, sign th6
xth0 th6 th0 r p s vdd vss rx_slicer_bit wu=0.22 lu=1 mu=1      ; threshold unit, fit to 2.7 mV
xth1 th6 th1 r p s vdd vss rx_slicer_bit wu=0.22 lu=1 mu=2      ; threshold unit, fit to 2.7 mV
xth2 th6 th2 r p s vdd vss rx_slicer_bit wu=0.22 lu=1 mu=4      ; threshold unit, fit to 2.7 mV
xth3 th6 th3 r p s vdd vss rx_slicer_bit wu=0.22 lu=1 mu=8      ; threshold unit, fit to 2.7 mV
xth4 th6 th4 r p s vdd vss rx_slicer_bit wu=0.22 lu=1 mu=16     ; threshold unit, fit to 2.7 mV
xth5 th6 th5 r p s vdd vss rx_slicer_bit wu=0.22 lu=1 mu=32     ; threshold unit, fit to 2.7 mV
xthinv th6 thn vdd vss rx_slicer_inv
xthx p thn s vss sg13_lv_nmos w=0.22u l=1u         ; completes code 64 - k on the inp side

.ends

* ==============================================================================
* rx_slicer_data.spice  StrongARM data slicer with capacitive offset trim
* ==============================================================================
* Junction areas are left unset, so the PDK's pre-layout values apply.

.subckt rx_slicer_data_inv a y vdd vss n=1
xmp y a vdd vdd sg13_lv_pmos w=1u   l=0.13u m={n}    ; holds a switch gate against kickback
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u m={n}    ; holds a switch gate against kickback
.ends rx_slicer_data_inv

* ------------------------------------------------------------------------------
* Trim bit, n switched units on one node
* ------------------------------------------------------------------------------
.subckt rx_slicer_data_bit on node s vdd vss n=1
xinv_n  on   on_n vdd vss rx_slicer_data_inv n={n}
xinv_b  on_n on_b vdd vss rx_slicer_data_inv n={n}
xm_sw   node on_b mid vss sg13_lv_nmos w=0.15u l=0.13u m={n}  ; minimum, the unit itself
xm_off  mid  vss  s   vss sg13_lv_nmos w=0.15u l=0.13u m={n}  ; off, leaks mid to s
.ends rx_slicer_data_bit

.subckt rx_slicer_data inp inn ck tr0 tr1 tr2 tr3 tr4 tr5 q qb vdd vss

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------
xmtail s ck vss vss sg13_lv_nmos w=16u l=0.13u    ; pulls s for the wider pair
xm1 p inp s vss sg13_lv_nmos w=8u l=0.26u         ; offset sigma, see datasheet
xm2 r inn s vss sg13_lv_nmos w=8u l=0.26u         ; matches xm1
xm3 on op p vss sg13_lv_nmos w=4u l=0.13u         ; regeneration
xm4 op on r vss sg13_lv_nmos w=4u l=0.13u         ; regeneration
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
* Capacitive units on p slow that side and raise the threshold. The low bits
* switch their units on p and the MSB's complement switches 32 units on r, so
* code 32 leaves every unit off.
xtinv tr5 trn vdd vss rx_slicer_data_inv
xb0 tr0 p s vdd vss rx_slicer_data_bit n=1
xb1 tr1 p s vdd vss rx_slicer_data_bit n=2
xb2 tr2 p s vdd vss rx_slicer_data_bit n=4
xb3 tr3 p s vdd vss rx_slicer_data_bit n=8
xb4 tr4 p s vdd vss rx_slicer_data_bit n=16
xb5 trn r s vdd vss rx_slicer_data_bit n=32

* wire loads, dropped once the block is drawn
cw_q q vss 5f    ; wire load, estimate: to the deserialiser
.ends rx_slicer_data

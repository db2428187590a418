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
xm_sw   node on_n mid vdd sg13_lv_pmos w=0.15u l=0.13u m={n}  ; minimum, the unit itself
xm_off  mid  vdd  vdd vdd sg13_lv_pmos w=0.15u l=0.13u m={n}  ; off, leaks mid to vdd
.ends rx_slicer_data_bit

.subckt rx_slicer_data inp inn ck tr0 tr1 tr2 tr3 tr4 tr5 q qb vdd vss

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------
xmtail s ck vss vss sg13_lv_nmos w=16u l=0.13u    ; 16u, a narrower tail loses 25 ps at slow
xm1 p inp s vss sg13_lv_nmos w=8u l=0.26u         ; 2.1 um2, 3.8 mV of offset sigma as a pair
xm2 r inn s vss sg13_lv_nmos w=8u l=0.26u         ; matches xm1
xm3 on op p vss sg13_lv_nmos w=4u l=0.13u         ; 9.0 mV sigma as a pair, reaches the input 1.2:1
xm4 op on r vss sg13_lv_nmos w=4u l=0.13u         ; matches xm3
xm5 on op vdd vdd sg13_lv_pmos w=3u l=0.13u       ; 0.5 mV sigma as a pair
xm6 op on vdd vdd sg13_lv_pmos w=3u l=0.13u       ; matches xm5

* reset
xm7 p ck vdd vdd sg13_lv_pmos w=6u l=0.13u        ; 6u, p within 2 mV of vdd before the edge at slow
xm8 r ck vdd vdd sg13_lv_pmos w=6u l=0.13u        ; matches xm7
xm9 on ck vdd vdd sg13_lv_pmos w=2u l=0.13u       ; full reset in 400 ps at slow
xm10 op ck vdd vdd sg13_lv_pmos w=2u l=0.13u      ; full reset in 400 ps at slow

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* One inverter on each comparator output starts every decision from the same
* state, so that the latch's held state does not load on and op unequally.
* Driven straight from on and op, the NAND latch of the previous cell made the
* slicer toggle with a steady input within about 3 mV of its threshold.
xiset on set vdd vss rx_slicer_data_inv n=2       ; isolates on from the held state
xiclr op clr vdd vss rx_slicer_data_inv n=2       ; isolates op from the held state
xmq1 q clr vss vss sg13_lv_nmos w=3u l=0.13u      ; nor, pulls q down in one gate
xmq2 q qb vss vss sg13_lv_nmos w=1u l=0.13u       ; nor, holds q low
xmq3 q qb nq vdd sg13_lv_pmos w=8u l=0.13u        ; nor, stacked pmos, drives 15 fF
xmq4 nq clr vdd vdd sg13_lv_pmos w=8u l=0.13u     ; nor, stacked pmos, drives 15 fF
xmb1 qb set vss vss sg13_lv_nmos w=4u l=0.13u     ; nor, pulls qb down, starts q rising
xmb2 qb q vss vss sg13_lv_nmos w=1u l=0.13u       ; nor, holds qb low
xmb3 qb q nb vdd sg13_lv_pmos w=2u l=0.13u        ; nor, small, so that qb falls fast
xmb4 nb set vdd vdd sg13_lv_pmos w=2u l=0.13u     ; nor, small, so that qb falls fast

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------
* Capacitive units on p slow that side and raise the threshold. The low bits
* switch their units on p and the MSB's complement switches 32 units on r, so
* code 32 leaves every unit off. A unit is a minimum switch with an off device
* beyond it, and each bit drives its switch gates through two inverters scaled
* with its unit count.
xtinv tr5 trn vdd vss rx_slicer_data_inv
xb0 tr0 p s vdd vss rx_slicer_data_bit n=1
xb1 tr1 p s vdd vss rx_slicer_data_bit n=2
xb2 tr2 p s vdd vss rx_slicer_data_bit n=4
xb3 tr3 p s vdd vss rx_slicer_data_bit n=8
xb4 tr4 p s vdd vss rx_slicer_data_bit n=16
xb5 trn r s vdd vss rx_slicer_data_bit n=32

* A unit alone moves the threshold by 2.4 mV at tt. 128 units held on at each
* of p and r set the step near 1 mV, and because they are the same devices as
* the trim units the step keeps its ratio to the load over the corners. They
* are eight instances a side, since the kit draws dL and dW once an instance.
xfp0 p vss mfp0 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfpo0 mfp0 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfp1 p vss mfp1 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfpo1 mfp1 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfp2 p vss mfp2 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfpo2 mfp2 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfp3 p vss mfp3 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfpo3 mfp3 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfp4 p vss mfp4 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfpo4 mfp4 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfp5 p vss mfp5 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfpo5 mfp5 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfp6 p vss mfp6 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfpo6 mfp6 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfp7 p vss mfp7 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfpo7 mfp7 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfr0 r vss mfr0 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfro0 mfr0 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfr1 r vss mfr1 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfro1 mfr1 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfr2 r vss mfr2 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfro2 mfr2 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfr3 r vss mfr3 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfro3 mfr3 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfr4 r vss mfr4 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfro4 mfr4 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfr5 r vss mfr5 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfro5 mfr5 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfr6 r vss mfr6 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfro6 mfr6 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit
xfr7 r vss mfr7 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, as 16 units on
xfro7 mfr7 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a unit

* wire loads, dropped once the block is drawn
cw_q q vss 5f    ; wire load, estimate: to the deserialiser
.ends rx_slicer_data

* ==============================================================================
* rx_slicer.spice  StrongARM error sampler with trim and threshold DAC
* ==============================================================================
* Junction areas are left unset, so the PDK's pre-layout values apply.

.subckt rx_slicer_inv a y vdd vss n=1
xmp y a vdd vdd sg13_lv_pmos w=1u   l=0.13u m={n}    ; holds a switch gate against kickback
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u m={n}    ; holds a switch gate against kickback
.ends rx_slicer_inv

* ------------------------------------------------------------------------------
* Trim bit, n switched pmos units on one node
* ------------------------------------------------------------------------------
.subckt rx_slicer_bit on node s vdd vss n=1
xinv_n  on   on_n vdd vss rx_slicer_inv n={n}    ; scaled, holds the gates against the kick of p and r
xm_sw   node on_n mid vdd sg13_lv_pmos w=0.15u l=0.13u m={n}  ; minimum, the unit itself
xm_off  mid  vdd  vdd vdd sg13_lv_pmos w=0.15u l=0.13u m={n}  ; off, leaks mid to vdd when the unit is off
.ends rx_slicer_bit

* ------------------------------------------------------------------------------
* Threshold bit, n nmos units on r above code 64 and n on p below it
* ------------------------------------------------------------------------------
.subckt rx_slicer_nand a b y vdd vss m=1
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u m={m}
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u m={m}
xna y a mid vss sg13_lv_nmos w=1u l=0.13u m={m}     ; stacked, twice the inverter's nmos
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u m={m}
.ends rx_slicer_nand

.subckt rx_slicer_unit gate node s vdd vss n=1
xm_sw   node gate mid vss sg13_lv_nmos w=0.22u l=0.13u m={n}  ; switch, scaled with its unit
xm_unit mid  vdd  s   vss sg13_lv_nmos w=0.22u l=0.15u m={n}  ; threshold unit, 3 mV at tt
.ends rx_slicer_unit

.subckt rx_slicer_thr_bit on high low r p s vdd vss n=1 first=1 drive=1
xinv    on   on_n vdd vss rx_slicer_inv n={first}          ; light load on the pin
xnand_r on   high r_n vdd vss rx_slicer_nand m={first}
xnand_p on_n low  p_n vdd vss rx_slicer_nand m={first}
xdrv_r  r_n  gate_r vdd vss rx_slicer_inv n={drive}        ; scaled with the units, holds the gates against the kick of r
xdrv_p  p_n  gate_p vdd vss rx_slicer_inv n={drive}        ; scaled with the units, holds the gates against the kick of p
xur gate_r r s vdd vss rx_slicer_unit n={n}
xup gate_p p s vdd vss rx_slicer_unit n={n}
.ends rx_slicer_thr_bit

.subckt rx_slicer inp inn ck tr0 tr1 tr2 tr3 tr4 tr5 th0 th1 th2 th3 th4 th5 th6
+ q qb vdd vss

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------
xmtail s ck vss vss sg13_lv_nmos w=16u l=0.13u    ; 16u, a narrower tail loses 25 ps at slow
xm1 p inp s vss sg13_lv_nmos w=8u l=0.26u         ; 2.1 um2, 3.8 mV of offset sigma as a pair
xm2 r inn s vss sg13_lv_nmos w=8u l=0.26u         ; matches xm1
xm3 on op p vss sg13_lv_nmos w=6u l=0.2u          ; 3.4 mV sigma as a pair, reaches the input 0.67:1
xm4 op on r vss sg13_lv_nmos w=6u l=0.2u          ; matches xm3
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
xiset on set vdd vss rx_slicer_inv n=2       ; isolates on from the held state
xiclr op clr vdd vss rx_slicer_inv n=2       ; isolates op from the held state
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
* code 32 leaves every unit off. A unit is a minimum pmos switch with an off
* pmos beyond it, and each bit drives its switch gates through an inverter
* scaled with its unit count. An nmos switch passes p only once p has fallen
* by a threshold, and its far node did not recover between decisions at slow.
xtinv tr5 trn vdd vss rx_slicer_inv
xb0 tr0 p s vdd vss rx_slicer_bit n=1
xb1 tr1 p s vdd vss rx_slicer_bit n=2
xb2 tr2 p s vdd vss rx_slicer_bit n=4
xb3 tr3 p s vdd vss rx_slicer_bit n=8
xb4 tr4 p s vdd vss rx_slicer_bit n=16
xb5 trn r s vdd vss rx_slicer_bit n=32

* A unit alone moves the threshold by 2.4 mV at tt. The threshold switches
* load p and r as well, so 64 units held on at each of p and r set the step
* near 1 mV. They are four instances a side, since the kit draws dL and dW once
* an instance.
xfp0 p vss mfp0 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, 16 units held on
xfpo0 mfp0 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a trim unit
xfp1 p vss mfp1 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, 16 units held on
xfpo1 mfp1 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a trim unit
xfp2 p vss mfp2 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, 16 units held on
xfpo2 mfp2 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a trim unit
xfp3 p vss mfp3 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, 16 units held on
xfpo3 mfp3 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a trim unit
xfr0 r vss mfr0 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, 16 units held on
xfro0 mfr0 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a trim unit
xfr1 r vss mfr1 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, 16 units held on
xfro1 mfr1 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a trim unit
xfr2 r vss mfr2 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, 16 units held on
xfro2 mfr2 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a trim unit
xfr3 r vss mfr3 vdd sg13_lv_pmos w=0.15u l=0.13u m=16   ; fixed load, 16 units held on
xfro3 mfr3 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; off, as in a trim unit

* ------------------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------------------
* Sign and magnitude: th6 chooses the side, and the low bits switch units on r
* above code 64 and their complement on p below it, with one more unit on p,
* so that code 64 - k puts k units on p where 64 + k puts k on r. The level
* codes either side of 64 then see the same load on s. With a 64-unit block on
* p below code 64 and the low bits always on r, the units on s compressed the
* step near 48 by about 20 % against the step near 79, and vref sat 5 to 9 mV
* below the eye centre. Every switch gate is held by a local inverter scaled
* with its unit count, as in the trim, since on the bare pins the fall of p and
* r kicked the gates and code 63 sat 44 mV above code 64.
xhinv_l th6   low  vdd vss rx_slicer_inv n=2      ; complement of th6 to six nands and the extra unit
xhinv_h low   high vdd vss rx_slicer_inv n=2      ; th6 again, to six nands
xhb0 th0 high low r p s vdd vss rx_slicer_thr_bit n=1  first=1 drive=1
xhb1 th1 high low r p s vdd vss rx_slicer_thr_bit n=2  first=1 drive=2
xhb2 th2 high low r p s vdd vss rx_slicer_thr_bit n=4  first=1 drive=4
xhb3 th3 high low r p s vdd vss rx_slicer_thr_bit n=8  first=1 drive=8
xhb4 th4 high low r p s vdd vss rx_slicer_thr_bit n=16 first=2 drive=16
xhb5 th5 high low r p s vdd vss rx_slicer_thr_bit n=32 first=4 drive=32
xhx  low  p s vdd vss rx_slicer_unit n=1              ; extra unit, code 63 gives one unit on p

* wire loads, dropped once the block is drawn
cw_q q vss 5f    ; wire load, estimate: to the deserialiser
.ends rx_slicer

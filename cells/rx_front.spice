* ==============================================================================
* rx_front.spice  receiver termination, vref divider and calibration switch
* ==============================================================================
* Junction areas are left unset (as=0) so that the PDK computes them.

.subckt rx_front_inv a y vdd vss
xm1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; static code logic, 2x pmos
xm2 y a vss vss sg13_lv_nmos w=0.3u l=0.13u   ; static code logic
.ends

.subckt rx_front pad vref vc0 vc1 vc2 vc3 vc4 cal vdd vss

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------
* Two 100 ohm legs keep the 6 mA mean under 0.5 mA/um of rppd width.
xrterm pad vdd vss rppd w=6u l=2.04u m=2       ; 50 ohm at tt with heads

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* Every resistor is one unit (w=2u l=0.6u, 113 ohm), so that the heads, which do
* not follow the sheet corner, cancel in the ratios. A step is eight units in
* parallel (14.1 ohm). From vdd there are 61 steps to tap t31, one step per code
* down to t0 and 512 steps to vss, 604 steps and 141 uA at 1.2 V in all, so
* tap t16 sits 76/604 of vdd (151 mV) below vdd.

* top, 7 units and 5 steps
xrt0 vdd dt1 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrt1 dt1 dt2 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrt2 dt2 dt3 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrt3 dt3 dt4 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrt4 dt4 dt5 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrt5 dt5 dt6 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrt6 dt6 dt7 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrs0 dt7 dt8 vss rppd w=2u l=0.6u m=8      ; one step
xrs1 dt8 dt9 vss rppd w=2u l=0.6u m=8      ; one step
xrs2 dt9 dt10 vss rppd w=2u l=0.6u m=8      ; one step
xrs3 dt10 dt11 vss rppd w=2u l=0.6u m=8      ; one step
xrs4 dt11 t31 vss rppd w=2u l=0.6u m=8      ; one step

* taps t31 to t0, one step apart
xrc31 t31 t30 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc30 t30 t29 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc29 t29 t28 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc28 t28 t27 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc27 t27 t26 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc26 t26 t25 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc25 t25 t24 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc24 t24 t23 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc23 t23 t22 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc22 t22 t21 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc21 t21 t20 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc20 t20 t19 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc19 t19 t18 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc18 t18 t17 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc17 t17 t16 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc16 t16 t15 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc15 t15 t14 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc14 t14 t13 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc13 t13 t12 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc12 t12 t11 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc11 t11 t10 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc10 t10 t9 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc9 t9 t8 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc8 t8 t7 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc7 t7 t6 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc6 t6 t5 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc5 t5 t4 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc4 t4 t3 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc3 t3 t2 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc2 t2 t1 vss rppd w=2u l=0.6u m=8     ; one 2 mV step
xrc1 t1 t0 vss rppd w=2u l=0.6u m=8     ; one 2 mV step

* bottom, 64 units
xrb0 t0 db1 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb1 db1 db2 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb2 db2 db3 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb3 db3 db4 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb4 db4 db5 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb5 db5 db6 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb6 db6 db7 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb7 db7 db8 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb8 db8 db9 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb9 db9 db10 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb10 db10 db11 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb11 db11 db12 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb12 db12 db13 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb13 db13 db14 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb14 db14 db15 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb15 db15 db16 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb16 db16 db17 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb17 db17 db18 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb18 db18 db19 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb19 db19 db20 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb20 db20 db21 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb21 db21 db22 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb22 db22 db23 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb23 db23 db24 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb24 db24 db25 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb25 db25 db26 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb26 db26 db27 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb27 db27 db28 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb28 db28 db29 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb29 db29 db30 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb30 db30 db31 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb31 db31 db32 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb32 db32 db33 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb33 db33 db34 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb34 db34 db35 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb35 db35 db36 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb36 db36 db37 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb37 db37 db38 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb38 db38 db39 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb39 db39 db40 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb40 db40 db41 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb41 db41 db42 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb42 db42 db43 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb43 db43 db44 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb44 db44 db45 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb45 db45 db46 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb46 db46 db47 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb47 db47 db48 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb48 db48 db49 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb49 db49 db50 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb50 db50 db51 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb51 db51 db52 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb52 db52 db53 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb53 db53 db54 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb54 db54 db55 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb55 db55 db56 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb56 db56 db57 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb57 db57 db58 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb58 db58 db59 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb59 db59 db60 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb60 db60 db61 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb61 db61 db62 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb62 db62 db63 vss rppd w=2u l=0.6u          ; one unit, 8 steps
xrb63 db63 vss vss rppd w=2u l=0.6u          ; one unit, 8 steps

* ------------------------------------------------------------------------------
* Tap selector
* ------------------------------------------------------------------------------
* The taps sit near vdd - 0.15 V, where an nmos pass device would be off, so the
* tree is pmos only. Gates at vss for the selected branch.
xinv0 vc0 vcb0 vdd vss rx_front_inv
xinv1 vc1 vcb1 vdd vss rx_front_inv
xinv2 vc2 vcb2 vdd vss rx_front_inv
xinv3 vc3 vcb3 vdd vss rx_front_inv
xinv4 vc4 vcb4 vdd vss rx_front_inv

* level 0
xs0_0a t0 vc0 m0_0 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_0b t1 vcb0 m0_0 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_1a t2 vc0 m0_1 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_1b t3 vcb0 m0_1 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_2a t4 vc0 m0_2 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_2b t5 vcb0 m0_2 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_3a t6 vc0 m0_3 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_3b t7 vcb0 m0_3 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_4a t8 vc0 m0_4 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_4b t9 vcb0 m0_4 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_5a t10 vc0 m0_5 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_5b t11 vcb0 m0_5 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_6a t12 vc0 m0_6 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_6b t13 vcb0 m0_6 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_7a t14 vc0 m0_7 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_7b t15 vcb0 m0_7 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_8a t16 vc0 m0_8 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_8b t17 vcb0 m0_8 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_9a t18 vc0 m0_9 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_9b t19 vcb0 m0_9 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_10a t20 vc0 m0_10 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_10b t21 vcb0 m0_10 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_11a t22 vc0 m0_11 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_11b t23 vcb0 m0_11 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_12a t24 vc0 m0_12 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_12b t25 vcb0 m0_12 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_13a t26 vc0 m0_13 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_13b t27 vcb0 m0_13 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_14a t28 vc0 m0_14 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_14b t29 vcb0 m0_14 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs0_15a t30 vc0 m0_15 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs0_15b t31 vcb0 m0_15 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
* level 1
xs1_0a m0_0 vc1 m1_0 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs1_0b m0_1 vcb1 m1_0 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs1_1a m0_2 vc1 m1_1 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs1_1b m0_3 vcb1 m1_1 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs1_2a m0_4 vc1 m1_2 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs1_2b m0_5 vcb1 m1_2 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs1_3a m0_6 vc1 m1_3 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs1_3b m0_7 vcb1 m1_3 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs1_4a m0_8 vc1 m1_4 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs1_4b m0_9 vcb1 m1_4 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs1_5a m0_10 vc1 m1_5 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs1_5b m0_11 vcb1 m1_5 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs1_6a m0_12 vc1 m1_6 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs1_6b m0_13 vcb1 m1_6 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs1_7a m0_14 vc1 m1_7 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs1_7b m0_15 vcb1 m1_7 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
* level 2
xs2_0a m1_0 vc2 m2_0 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs2_0b m1_1 vcb2 m2_0 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs2_1a m1_2 vc2 m2_1 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs2_1b m1_3 vcb2 m2_1 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs2_2a m1_4 vc2 m2_2 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs2_2b m1_5 vcb2 m2_2 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs2_3a m1_6 vc2 m2_3 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs2_3b m1_7 vcb2 m2_3 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
* level 3
xs3_0a m2_0 vc3 m3_0 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs3_0b m2_1 vcb3 m3_0 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
xs3_1a m2_2 vc3 m3_1 vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs3_1b m2_3 vcb3 m3_1 vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on
* level 4
xs4_0a m3_0 vc4 vref vdd sg13_lv_pmos w=1u l=0.13u     ; static, 2 kohm on
xs4_0b m3_1 vcb4 vref vdd sg13_lv_pmos w=1u l=0.13u    ; static, 2 kohm on

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* vref returns to vdd, like the pad through its termination.
xcd0 vref vdd cap_cmim w=50u l=50u           ; 3.8 pF, slicer kickback
xcd1 vref vdd cap_cmim w=50u l=50u           ; 3.8 pF, slicer kickback
xcd2 vref vdd cap_cmim w=50u l=50u           ; 3.8 pF, slicer kickback
xcd3 vref vdd cap_cmim w=50u l=50u           ; 3.8 pF, slicer kickback

* ------------------------------------------------------------------------------
* Calibration switch
* ------------------------------------------------------------------------------
xcalinv cal calb vdd vss rx_front_inv
xcal pad calb vref vdd sg13_lv_pmos w=4u l=0.13u    ; 200 ohm against the 25 ohm pad

.ends

* ==============================================================================
* rx_front.spice  termination, vref interpolator and calibration switch
* ==============================================================================
* Junction areas are left unset, so the PDK's pre-layout values apply.

.subckt rx_front_inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; static code logic, pmos 2x for balance
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u    ; static code logic
.ends

.subckt rx_front pad vref vc0 vc1 vc2 vc3 vc4 cal vdd vss

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------
xrterm pad vdd vss rppd w=6u l=2.04u m=2       ; 50 ohm at tt with heads, 0.5 mA/um at 6 mA

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* Three rppd of one width in about the ratio 39.5 : 32 : 528.5, so taps hi and lo
* sit 39.5 and 71.5 steps of vdd/600 below vdd. Code 16 is then 111 mV below
* vdd, the far pad's mean with the line's 36 ohm of DC resistance between the
* two 50 ohm terminations. The bodies are long next to the heads, which do not
* follow the sheet corner, to hold the ratio within 0.1 %.
xrtop vdd hi vss rppd w=4u l=5.54u             ; 39.5 steps, 210 uA string
xrwin hi lo vss rppd w=4u l=4.45u             ; 32 steps, the code window
xrbot lo vss vss rppd w=4u l=77.41u            ; 528.5 steps

* ------------------------------------------------------------------------------
* Interpolator
* ------------------------------------------------------------------------------
* Each bit k joins 2^k equal branches (one unit and its pmos switch) to hi when
* set and to lo when clear. One fixed branch always goes to lo, so vref sits
* at lo + (hi - lo) x vc/32. Branch and switch scale together by m, so their
* ratio is exact whatever the switch resistance.
xinv0 vc0 vcb0 vdd vss rx_front_inv
xinv1 vc1 vcb1 vdd vss rx_front_inv
xinv2 vc2 vcb2 vdd vss rx_front_inv
xinv3 vc3 vcb3 vdd vss rx_front_inv
xinv4 vc4 vcb4 vdd vss rx_front_inv

xsh0 hi vcb0 b0 vdd sg13_lv_pmos w=1u l=0.13u m=1     ; 3 kohm, 1.5 % of the unit
xsl0 lo vc0  b0 vdd sg13_lv_pmos w=1u l=0.13u m=1     ; 3 kohm, 1.5 % of the unit
xsh1 hi vcb1 b1 vdd sg13_lv_pmos w=1u l=0.13u m=2     ; scaled with the bit
xsl1 lo vc1  b1 vdd sg13_lv_pmos w=1u l=0.13u m=2     ; scaled with the bit
xsh2 hi vcb2 b2 vdd sg13_lv_pmos w=1u l=0.13u m=4     ; scaled with the bit
xsl2 lo vc2  b2 vdd sg13_lv_pmos w=1u l=0.13u m=4     ; scaled with the bit
xsh3 hi vcb3 b3 vdd sg13_lv_pmos w=1u l=0.13u m=8     ; scaled with the bit
xsl3 lo vc3  b3 vdd sg13_lv_pmos w=1u l=0.13u m=8     ; scaled with the bit
xsh4 hi vcb4 b4 vdd sg13_lv_pmos w=1u l=0.13u m=16    ; scaled with the bit
xsl4 lo vc4  b4 vdd sg13_lv_pmos w=1u l=0.13u m=16    ; scaled with the bit
xslf lo vss  bf vdd sg13_lv_pmos w=1u l=0.13u m=1     ; always on, matches the branches

xru0 b0 vref vss rppd w=0.5u l=389u m=1        ; unit, 200 kohm, 0.4 mV bow
xru1 b1 vref vss rppd w=0.5u l=389u m=2        ; 2 units
xru2 b2 vref vss rppd w=0.5u l=389u m=4        ; 4 units
xru3 b3 vref vss rppd w=0.5u l=389u m=8        ; 8 units
xru4 b4 vref vss rppd w=0.5u l=389u m=16       ; 16 units
xruf bf vref vss rppd w=0.5u l=389u m=1        ; fixed unit to lo

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
xcd vref vdd cap_cmim w=50u l=50u m=4          ; 15 pF to vdd, slicer kickback

* ------------------------------------------------------------------------------
* Calibration switch
* ------------------------------------------------------------------------------
xcalinv cal calb vdd vss rx_front_inv
xcal pad calb vref vdd sg13_lv_pmos w=8u l=0.13u    ; 100 ohm against 6 kohm of the interpolator


* wire loads, dropped once the block is drawn
cw_vref vref vss 20f    ; wire load, estimate: to the three slicers
cw_pad  pad  vss 10f    ; wire load, estimate: pad to termination and slicers
.ends

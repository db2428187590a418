* ==============================================================================
* rx_clk.spice  duty corrector, sampler clock buffers and dividers
* ==============================================================================
* Junction areas are left unset, so the PDK computes pre-layout values.
* Gate delays are sized from the FO4 table (65 ps at tt, 95 ps at slow for
* wn 1u). Each ramp is an rppd resistor into MOS gate capacitance, because that
* RC delay moves a few percent from fast to slow where a gate delay moves 2x.
* cks carries two slicer clock inputs of 36 fF each, and cksb one.

* ------------------------------------------------------------------------------
* Static flop with reset, q = d after clk rises, q = 0 while rst is high
* ------------------------------------------------------------------------------
.subckt rx_clk_dff clk d rst q qb vdd vss
* clock phases
xcn  clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u    ; FO2, four gates
xcp  clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u      ; pmos 2x

* master, open while clk is low
xmtn d clkb a vss sg13_lv_nmos w=0.5u l=0.13u        ; input gate, FO2 into the nor
xmtp d clk a vdd sg13_lv_pmos w=0.5u l=0.13u         ; input gate
xmn1 b a vss vss sg13_lv_nmos w=0.5u l=0.13u         ; nor, one device on at a time
xmn2 b rst vss vss sg13_lv_nmos w=0.5u l=0.13u       ; reset pull-down
xmp1 b rst m1 vdd sg13_lv_pmos w=1u l=0.13u          ; stacked pmos 2x
xmp2 m1 a vdd vdd sg13_lv_pmos w=1u l=0.13u          ; stacked pmos 2x
xmfn af b vss vss sg13_lv_nmos w=0.3u l=0.13u        ; keeper, minimum
xmfp af b vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; keeper, minimum
xmkn af clk a vss sg13_lv_nmos w=0.3u l=0.13u        ; keeper gate, minimum
xmkp af clkb a vdd sg13_lv_pmos w=0.3u l=0.13u       ; keeper gate, minimum

* slave, open while clk is high
xstn b clk c vss sg13_lv_nmos w=0.5u l=0.13u         ; FO2 into the nor
xstp b clkb c vdd sg13_lv_pmos w=0.5u l=0.13u        ; matches xstn
xsn1 q c vss vss sg13_lv_nmos w=0.5u l=0.13u         ; nor, drives keeper and buffer
xsn2 q rst vss vss sg13_lv_nmos w=0.5u l=0.13u       ; reset pull-down
xsp1 q rst m2 vdd sg13_lv_pmos w=1u l=0.13u          ; stacked pmos 2x
xsp2 m2 c vdd vdd sg13_lv_pmos w=1u l=0.13u          ; stacked pmos 2x
xsfn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u        ; keeper and qb, FO2
xsfp qb q vdd vdd sg13_lv_pmos w=1u l=0.13u          ; pmos 2x
xskn qb clkb c vss sg13_lv_nmos w=0.3u l=0.13u       ; keeper gate, minimum
xskp qb clk c vdd sg13_lv_pmos w=0.3u l=0.13u        ; keeper gate, minimum
.ends rx_clk_dff

* ------------------------------------------------------------------------------
* Ramp: precharged high, discharged through rppd when in rises
* ------------------------------------------------------------------------------
* The switch sits under the resistor. Above it, the switch would run as a
* degenerated current source and bring back the transistor spread.
.subckt rx_clk_ramp in ramp vdd vss
xpre ramp in vdd vdd sg13_lv_pmos w=8u l=0.13u       ; 130 fF back to vdd before the other ramp trips
xdis tail in vss vss sg13_lv_nmos w=6u l=0.13u       ; 70 ohm, small next to the rppd
xres ramp tail vss rppd w=1u l=5u                    ; 1.37 kohm, 2 ps a unit
.ends rx_clk_ramp

* ------------------------------------------------------------------------------
* Capacitor unit: gate capacitance behind a transmission gate
* ------------------------------------------------------------------------------
* About 2.1 fF on and 0.3 fF off. Bits are multiples of this unit so that the
* switch resistance scales with the capacitance it carries.
.subckt rx_clk_unit ramp on onb vdd vss
xtn ramp on cap vss sg13_lv_nmos w=0.15u l=0.13u     ; minimum, keeps off-state load low
xtp ramp onb cap vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum, conducts near vdd
xcap vss cap vss vss sg13_lv_nmos w=0.4u l=0.2u      ; 1.2 fF, inverted over the ramp
.ends rx_clk_unit

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt rx_clk_inv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u           ; width from the instance
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u           ; pmos 2x
.ends rx_clk_inv

* ------------------------------------------------------------------------------
* Nand gate, input a on the output side of the stack
* ------------------------------------------------------------------------------
.subckt rx_clk_nand a b y vdd vss wn=1u wp=1u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u            ; width from the instance
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u          ; settles before a, series resistance only
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u          ; width from the instance
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u          ; width from the instance
.ends rx_clk_nand

* ==============================================================================
* Duty corrector and buffers
* ==============================================================================
.subckt rx_clk ck_in rst du0 du1 du2 du3 du4 du5 cks cksb ck500 ck250 vdd vss
* code complements
xdi0 du0 dub0 vdd vss rx_clk_inv wn=0.3u wp=0.6u      ; static, minimum
xdi1 du1 dub1 vdd vss rx_clk_inv wn=0.3u wp=0.6u      ; static
xdi2 du2 dub2 vdd vss rx_clk_inv wn=0.3u wp=0.6u      ; static
xdi3 du3 dub3 vdd vss rx_clk_inv wn=0.3u wp=0.6u      ; static
xdi4 du4 dub4 vdd vss rx_clk_inv wn=0.3u wp=0.6u      ; static
xdi5 du5 dub5 vdd vss rx_clk_inv wn=0.3u wp=0.6u      ; static

* input phases
xinv ck_in ckn vdd vss rx_clk_inv wn=2u wp=4u         ; FO4 into the ramp switches

* set ramp, started by ck_in rising, one unit a code step down
xrsa ck_in ramps vdd vss rx_clk_ramp
xus0 ramps dub0 du0 vdd vss rx_clk_unit m=1           ; bit 0
xus1 ramps dub1 du1 vdd vss rx_clk_unit m=2           ; bit 1
xus2 ramps dub2 du2 vdd vss rx_clk_unit m=4           ; bit 2
xus3 ramps dub3 du3 vdd vss rx_clk_unit m=8           ; bit 3
xus4 ramps dub4 du4 vdd vss rx_clk_unit m=16          ; bit 4
xus5 ramps dub5 du5 vdd vss rx_clk_unit m=32          ; bit 5
xusf ramps vdd vss vdd vss rx_clk_unit m=13           ; the input inverter's delay, centres fast

* reset ramp, started by ck_in falling, one unit a code step up
xrrs ckn rampr vdd vss rx_clk_ramp
xur0 rampr du0 dub0 vdd vss rx_clk_unit m=1           ; bit 0
xur1 rampr du1 dub1 vdd vss rx_clk_unit m=2           ; bit 1
xur2 rampr du2 dub2 vdd vss rx_clk_unit m=4           ; bit 2
xur3 rampr du3 dub3 vdd vss rx_clk_unit m=8           ; bit 3
xur4 rampr du4 dub4 vdd vss rx_clk_unit m=16          ; bit 4
xur5 rampr du5 dub5 vdd vss rx_clk_unit m=32          ; bit 5

* trip nodes
* Each node rises when its own ramp trips and is reset in the other half of
* the input period, once that ramp is precharged again. set floats low from
* ck_in rising until its ramp trips (setb likewise from ck_in falling).
xlp1 set ramps vdd vdd sg13_lv_pmos w=6u l=0.13u     ; trips early on the ramp, no nmos to fight
xln1 set ramps ls vss sg13_lv_nmos w=1u l=0.13u      ; off until the ramp is precharged
xln2 ls ckn vss vss sg13_lv_nmos w=1u l=0.13u        ; reset has half a period, minimum drain load
xlp3 setb rampr vdd vdd sg13_lv_pmos w=6u l=0.13u    ; mirror of xlp1
xln3 setb rampr lr vss sg13_lv_nmos w=1u l=0.13u     ; mirror of xln1
xln4 lr ck_in vss vss sg13_lv_nmos w=1u l=0.13u      ; mirror of xln2

* sampler clock buffers
* The first stage gates each trip node with its half of ck_in. The rising
* edges of cks and cksb, which the slicers sample on, come from the ramps,
* and the falling edges follow ck_in. That keeps the low phase near 500 ps
* whatever the code, so the slicers reset under load.
* A ramp that has not tripped by the next input edge loses its clock edge.
* Even code 0 at 42 % input and code 63 at 58 % input trip in time at slow.
* The cksb buffer is 0.6 of the cks one, as its load is.
xbs1 set ck_in cks_d vdd vss rx_clk_nand wn=6u wp=3u  ; stack of two, nmos-strong for rising cks
xbs2 cks_d cks vdd vss rx_clk_inv wn=5u wp=16u        ; 90 fF of slicers, detector, rx_des and wire
xbr1 setb ckn cksb_d vdd vss rx_clk_nand wn=3.6u wp=1.8u ; 0.6 of xbs1
xbr2 cksb_d cksb vdd vss rx_clk_inv wn=3u wp=9.6u     ; 51 fF, 0.6 of xbs2

* dividers, clocked from cks
xdck cks ckd vdd vss rx_clk_inv wn=0.5u wp=1u         ; small tap, 2 fF on cks
xdcb ckd ckdiv vdd vss rx_clk_inv wn=1u wp=2u         ; drives one flop's clock
xd2 ckdiv half_b rst half half_b vdd vss rx_clk_dff
xh1 half half_d vdd vss rx_clk_inv wn=0.5u wp=1u      ; isolates the flop
xh2 half_d ck500 vdd vss rx_clk_inv wn=1u wp=2u       ; drives ck500 and the next flop
xd4 ck500 quarter_b rst quarter quarter_b vdd vss rx_clk_dff
xq1 quarter quarter_d vdd vss rx_clk_inv wn=0.5u wp=1u ; isolates the flop
xq2 quarter_d ck250 vdd vss rx_clk_inv wn=1u wp=2u     ; deserialiser word clock

* wire loads, dropped once the block is drawn
cw_cks   cks   vss 20f    ; wire load, estimate: to the even and error slicers and the deserialiser
cw_cksb  cksb  vss 15f    ; wire load, estimate: to the odd slicer and the deserialiser
cw_ck250 ck250 vss 10f    ; wire load, estimate: to the deserialiser and the logic
.ends rx_clk

* ==============================================================================
* rx_clk.spice  duty corrector, sampler clock buffers and dividers
* ==============================================================================
* Junction areas are left unset, so the PDK computes pre-layout values.
* Gate delays are sized from the FO4 table (65 ps at tt, 95 ps at slow for
* wn 1u). Each ramp is an rppd resistor into MOS gate capacitance, because that
* RC delay moves a few percent from fast to slow where a gate delay moves 2x.
* cks carries two slicer clock inputs of 36 fF each, and cksb one.
* The set ramp's unit is 0.85 and the reset ramp's 1.3 of a 0.4u unit, so a
* code step moves cksb more than cks and the sampling edges shift by only
* 0.4 of an input duty error once it is corrected.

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
.subckt rx_clk_ramp in ramp vdd vss wpre=8u wdis=6u
xpre ramp in vdd vdd sg13_lv_pmos w={wpre} l=0.13u   ; 8u for 130 fF of 0.4u units, scaled with the units
xdis tail in vss vss sg13_lv_nmos w={wdis} l=0.13u   ; 6u, 70 ohm for 0.4u units, scaled with the units
xres ramp tail vss rppd w=1u l=5u                    ; 1.37 kohm, 2 ps a unit
.ends rx_clk_ramp

* ------------------------------------------------------------------------------
* Capacitor unit: gate capacitance behind a transmission gate
* ------------------------------------------------------------------------------
* About 2.1 fF on and 0.3 fF off at 0.4u. Bits are multiples of this unit so that the
* switch resistance scales with the capacitance it carries.
.subckt rx_clk_unit ramp on onb vdd vss wc=0.4u
xtn ramp on cap vss sg13_lv_nmos w=0.15u l=0.13u     ; minimum, keeps off-state load low
xtp ramp onb cap vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum, conducts near vdd
xcap vss cap vss vss sg13_lv_nmos w={wc} l=0.2u      ; 1.2 fF at 0.4u, inverted over the ramp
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
.subckt rx_clk_nand a b y vdd vss wn=1u wp=1u wpa=1u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u            ; width from the instance
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u          ; settles before a, series resistance only
xpa y a vdd vdd sg13_lv_pmos w={wpa} l=0.13u         ; width from the instance
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u          ; width from the instance
.ends rx_clk_nand

* ==============================================================================
* Duty corrector and buffers
* ==============================================================================
.subckt rx_clk ck_in rst du0 du1 du2 du3 du4 du5 cks cksb ck500 ck250 vdd vss
* code drivers
* Both polarities of each bit are driven inside the cell, scaled with the
* bit's units, because the ramps kick the transmission gates' gates on every
* edge. Driven from the pins through the logic's buf_1, those kicks shrank
* the step across the 31 to 32 carry to about 0.2 of a mean step at tt.
xdi0 du0 dub0 vdd vss rx_clk_inv wn=0.3u wp=0.6u      ; minimum
xdr0 dub0 dul0 vdd vss rx_clk_inv wn=0.3u wp=0.6u     ; minimum
xdi1 du1 dub1 vdd vss rx_clk_inv wn=0.3u wp=0.6u      ; minimum
xdr1 dub1 dul1 vdd vss rx_clk_inv wn=0.3u wp=0.6u     ; minimum
xdi2 du2 dub2 vdd vss rx_clk_inv wn=0.3u wp=0.6u      ; minimum
xdr2 dub2 dul2 vdd vss rx_clk_inv wn=0.3u wp=0.6u     ; minimum
xdi3 du3 dub3 vdd vss rx_clk_inv wn=0.5u wp=1u        ; 8 units
xdr3 dub3 dul3 vdd vss rx_clk_inv wn=0.5u wp=1u       ; 8 units
xdi4 du4 dub4 vdd vss rx_clk_inv wn=1u wp=2u          ; 16 units
xdr4 dub4 dul4 vdd vss rx_clk_inv wn=1u wp=2u         ; 16 units
xdi5 du5 dub5 vdd vss rx_clk_inv wn=2u wp=4u          ; 32 units, 9.6u of gate on each line
xdr5 dub5 dul5 vdd vss rx_clk_inv wn=2u wp=4u         ; 32 units

* quadrature delay
* The forwarded clock arrives half a UI from the data crossings, so the path
* from ck_in to the sampling edges is made about one UI long. These four
* inverters add about 155 ps at tt to the corrector and buffers. Extra ramp
* units would spread less over the corners, but they left the corrector too
* little of the half period for its range at slow.
xdl1 ck_in qa vdd vss rx_clk_inv wn=2u wp=4u          ; 6u on the pin, a seventh of the corrector's input
xdl2 qa qb vdd vss rx_clk_inv wn=1u wp=2.2u           ; light stage, most of the delay; 2.2u keeps the 42 % shift at slow
xdl3 qb qc vdd vss rx_clk_inv wn=2u wp=4u             ; FO4 into xdl4
xdl4 qc ckq vdd vss rx_clk_inv wn=8u wp=16u           ; drives the corrector's 43u of input gate

* input phases
xinv ckq ckn vdd vss rx_clk_inv wn=8u wp=16u          ; FO1.5, its delay sets the fixed units below

* set ramp, started by ckq rising, one unit a code step down
xrsa ckq ramps vdd vss rx_clk_ramp wpre=6.8u wdis=5.1u ; 0.85 of the 0.4u ramp
xus0 ramps dub0 dul0 vdd vss rx_clk_unit m=1 wc=0.34u  ; bit 0
xus1 ramps dub1 dul1 vdd vss rx_clk_unit m=2 wc=0.34u  ; bit 1
xus2 ramps dub2 dul2 vdd vss rx_clk_unit m=4 wc=0.34u  ; bit 2
xus3 ramps dub3 dul3 vdd vss rx_clk_unit m=8 wc=0.34u  ; bit 3
xus4 ramps dub4 dul4 vdd vss rx_clk_unit m=16 wc=0.34u ; bit 4
xus5 ramps dub5 dul5 vdd vss rx_clk_unit m=32 wc=0.34u ; bit 5
xusf ramps vdd vss vdd vss rx_clk_unit m=16 wc=0.34u  ; the input inverter's delay, centres fast

* reset ramp, started by ckq falling, one unit a code step up
xrrs ckn rampr vdd vss rx_clk_ramp wpre=10.4u wdis=7.8u ; 1.3 of the 0.4u ramp
xur0 rampr dul0 dub0 vdd vss rx_clk_unit m=1 wc=0.52u  ; bit 0
xur1 rampr dul1 dub1 vdd vss rx_clk_unit m=2 wc=0.52u  ; bit 1
xur2 rampr dul2 dub2 vdd vss rx_clk_unit m=4 wc=0.52u  ; bit 2
xur3 rampr dul3 dub3 vdd vss rx_clk_unit m=8 wc=0.52u  ; bit 3
xur4 rampr dul4 dub4 vdd vss rx_clk_unit m=16 wc=0.52u ; bit 4
xur5 rampr dul5 dub5 vdd vss rx_clk_unit m=32 wc=0.52u ; bit 5

* trip nodes
* Each node rises when its own ramp trips and is reset in the other half of
* the input period, once that ramp is precharged again. set floats low from
* ckq rising until its ramp trips (setb likewise from ckq falling).
xlp1 set ramps vdd vdd sg13_lv_pmos w=6u l=0.13u     ; trips early on the ramp, no nmos to fight
xln1 set ramps ls vss sg13_lv_nmos w=1u l=0.13u      ; off until the ramp is precharged
xln2 ls ckn vss vss sg13_lv_nmos w=1u l=0.13u        ; reset has half a period, minimum drain load
xlp3 setb rampr vdd vdd sg13_lv_pmos w=6u l=0.13u    ; mirror of xlp1
xln3 setb rampr lr vss sg13_lv_nmos w=1u l=0.13u     ; mirror of xln1
xln4 lr ckq vss vss sg13_lv_nmos w=1u l=0.13u      ; mirror of xln2

* sampler clock drivers
* Each trip node pulls one clock down directly and, through a nand with its
* half of ck_in, pulls the other up one gate later. The direct pull-down is
* sized down until its falling edge meets the rising edge of the other
* clock, so cks falls when cksb rises and the other way round. The nand
* releases the pull-up on the next edge of ck_in, before the other ramp can
* trip, so the two drivers of a clock never fight. The cross-coupled
* inverters hold each clock between its drives. The cksb side is 0.6 of the
* cks side, as its load is.
* Each micron of gate on a trip node costs about 8 ps of insertion delay at
* slow, so the set node keeps 8.5u in all. Its nand takes a 1.5u pmos on set
* to make room for the 3u xnb. A wider xnb makes cksb fall before cks rises,
* because set itself rises slowly.
xsx set ckq xs vdd vss rx_clk_nand wn=4u wp=2u wpa=1.5u ; stack of two into 16u, 1.5u pmos on set as xnb takes 3u
xrx setb ckn xr vdd vss rx_clk_nand wn=4u wp=2u wpa=2u ; matches xsx, so both rising edges take two gates
xpa cks xs vdd vdd sg13_lv_pmos w=16u l=0.13u        ; 120 fF of slicers, detector, rx_des and wire
xna cks setb vss vss sg13_lv_nmos w=5u l=0.13u       ; one gate early, sized to fall as cksb rises
xpb cksb xr vdd vdd sg13_lv_pmos w=10u l=0.13u       ; 70 fF, 0.6 of xpa
xnb cksb set vss vss sg13_lv_nmos w=3u l=0.13u       ; sized to fall as cks rises, 0.6 of xna
xks cks cksb vdd vss rx_clk_inv wn=1u wp=2u          ; keeper, minimum that holds 120 fF
xkr cksb cks vdd vss rx_clk_inv wn=1u wp=2u          ; keeper, matches xks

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

* ==============================================================================
* tx_clkgen.spice  1 GHz buffers, /2 and /4, CML clock
* ==============================================================================
* Junction areas are left unset, so the PDK computes pre-layout values.
* Gates are sized from the FO4 table (65 ps at tt, 95 ps at slow for wn 1u).

* ------------------------------------------------------------------------------
* Inverter and always-on transmission gate
* ------------------------------------------------------------------------------
.subckt tx_clkgen_inv a y vdd vss wn=1u wp=2u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u           ; width set by caller
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u           ; pmos 2x nmos
.ends tx_clkgen_inv

.subckt tx_clkgen_pass a y vdd vss wn=1u wp=1.5u
xn a vdd y vss sg13_lv_nmos w={wn} l=0.13u           ; stands in for one inverter delay
xp a vss y vdd sg13_lv_pmos w={wp} l=0.13u           ; 1.5x nmos
.ends tx_clkgen_pass

* ------------------------------------------------------------------------------
* Divide-by-2 flip-flop with reset, toggles on the rising edge of ck
* ------------------------------------------------------------------------------
* While rst is high the master output is forced high and q low, which is the
* state that the flop holds with ck high. Either phase of ck at the release
* then gives the first rising edge of q on the first rising edge of ck.
.subckt tx_clkgen_div ck ckb rst rstb q qb vdd vss
* master, transparent while ck is low
xmtn qb ckb xm vss sg13_lv_nmos w=0.5u l=0.13u        ; input gate, FO2
xmtp qb ck xm vdd sg13_lv_pmos w=0.75u l=0.13u        ; 1.5x nmos
xman1 ym xm mid vss sg13_lv_nmos w=1u l=0.13u         ; nand stack, 2x for two in series
xman2 mid rstb vss vss sg13_lv_nmos w=1u l=0.13u      ; nand stack
xmap1 ym xm vdd vdd sg13_lv_pmos w=1u l=0.13u         ; nand pull-up
xmap2 ym rstb vdd vdd sg13_lv_pmos w=1u l=0.13u       ; nand pull-up, forces ym high
xmin zm ym vss vss sg13_lv_nmos w=0.5u l=0.13u        ; loop inverter
xmip zm ym vdd vdd sg13_lv_pmos w=1u l=0.13u          ; pmos 2x
xmfn zm ck xm vss sg13_lv_nmos w=0.3u l=0.13u         ; weak feedback gate
xmfp zm ckb xm vdd sg13_lv_pmos w=0.3u l=0.13u        ; weak feedback gate
* slave, transparent while ck is high
xstn ym ck xs vss sg13_lv_nmos w=0.5u l=0.13u         ; input gate, FO2
xstp ym ckb xs vdd sg13_lv_pmos w=0.75u l=0.13u       ; 1.5x nmos
xsn1 q xs vss vss sg13_lv_nmos w=1u l=0.13u           ; nor pull-down
xsn2 q rst vss vss sg13_lv_nmos w=1u l=0.13u          ; nor pull-down, forces q low
xsp1 q xs mid2 vdd sg13_lv_pmos w=3u l=0.13u          ; nor stack, 1.5x for two in series
xsp2 mid2 rst vdd vdd sg13_lv_pmos w=3u l=0.13u       ; nor stack
xsin qb q vss vss sg13_lv_nmos w=1u l=0.13u           ; loop inverter, also the toggle input
xsip qb q vdd vdd sg13_lv_pmos w=2u l=0.13u           ; pmos 2x
xsfn qb ckb xs vss sg13_lv_nmos w=0.3u l=0.13u        ; weak feedback gate
xsfp qb ck xs vdd sg13_lv_pmos w=0.3u l=0.13u         ; weak feedback gate
.ends tx_clkgen_div

.subckt tx_clkgen ck1g_in rst vbc ck1g_p ck1g_n ck1g ck1gb ck500 ck500b ck250 ck250b
+ vdd vss

* ------------------------------------------------------------------------------
* Input buffer and reset
* ------------------------------------------------------------------------------
xi1 ck1g_in a   vdd vss tx_clkgen_inv wn=1u wp=2u     ; one gate load on the bench clock
xi2 a       b   vdd vss tx_clkgen_inv wn=2u wp=4.5u   ; FO4 into xc1 and xc3, pmos trimmed for 50 % CML duty
xr1 rst     rstb vdd vss tx_clkgen_inv wn=0.5u wp=1u  ; slow signal, minimum gate
xr2 rstb    rsti vdd vss tx_clkgen_inv wn=0.5u wp=1u  ; minimum gate

* ------------------------------------------------------------------------------
* CMOS 1 GHz outputs
* ------------------------------------------------------------------------------
* The CMOS clock runs one gate behind the CML pair input, so that retimed
* data leaves the serialiser well after the mux has closed on it.
xc1 b   g1  vdd vss tx_clkgen_inv  wn=3u wp=6u        ; FO4 into xc2 and one CML gate
xc2 g1  ck1g vdd vss tx_clkgen_inv wn=4u wp=8u        ; about 60 fF of latch gates and wire
xc3 b   g2  vdd vss tx_clkgen_pass wn=3u wp=4.5u      ; matches xc1 delay
xc4 g2  ck1gb vdd vss tx_clkgen_inv wn=4u wp=8u       ; matches xc2

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------
* The /2 toggles on the falling edge of ck1g, so that ck500 and the 4:2 stage
* output settle in the middle of the half period that the retiming latch reads.
xd2 ck1gb ck1g rsti rstb q2 q2b vdd vss tx_clkgen_div
xb21 q2  ck500b vdd vss tx_clkgen_inv wn=2u wp=4u     ; 40 fF of latch gates and the /4
xb22 q2b ck500  vdd vss tx_clkgen_inv wn=2u wp=4u     ; matches xb21
xd4 ck500 ck500b rsti rstb q4 q4b vdd vss tx_clkgen_div
xb41 q4  ck250b vdd vss tx_clkgen_inv wn=2u wp=4u     ; 30 fF of latch gates
xb42 q4b ck250  vdd vss tx_clkgen_inv wn=4u wp=8u     ; adds 10 fF of bench flop buffer

* ------------------------------------------------------------------------------
* CML clock
* ------------------------------------------------------------------------------
* 260 ohm/sq x 1 sq + 35 ohm of heads = 293 ohm at tt, 0.64 V at 2.2 mA, into
* the 32 um clock switches of both muxes (about 90 fF a side)
xrp vdd ck1g_p vss rppd w=2u l=2u
xrn vdd ck1g_n vss rppd w=2u l=2u
xmp ck1g_n g2 tail vss sg13_lv_nmos w=16u l=0.13u ng=8  ; switch, full-swing gate, 0.1 V at 2 mA
xmn ck1g_p g1 tail vss sg13_lv_nmos w=16u l=0.13u ng=8  ; matches xmp
xmt tail vbc vss vss sg13_lv_nmos w=4u l=0.5u m=22      ; 22 units of 100 uA from vbc


* wire loads, dropped once the block is drawn
cw_ck1g_p ck1g_p vss 15f    ; wire load, estimate: CML clock to both muxes
cw_ck1g_n ck1g_n vss 15f    ; wire load, estimate: CML clock to both muxes
cw_ck1g   ck1g   vss 5f    ; wire load, estimate: serialiser
cw_ck1gb  ck1gb  vss 5f    ; wire load, estimate: serialiser
cw_ck500  ck500  vss 5f    ; wire load, estimate: serialiser
cw_ck250  ck250  vss 10f    ; wire load, estimate: serialiser and the logic's flops
.ends tx_clkgen

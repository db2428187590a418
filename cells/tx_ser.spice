* ==============================================================================
* tx_ser.spice  8:2 CMOS latch serialiser with retimed copies
* ==============================================================================
* Junction areas are left unset, so the PDK computes pre-layout values.
* Gates are sized from the FO4 table (65 ps at tt, 95 ps at slow for wn 1u).

* ------------------------------------------------------------------------------
* Transmission-gate latch, transparent while en is high
* ------------------------------------------------------------------------------
.subckt tx_ser_latch d q qb en enb vdd vss wn=0.5u wp=1u
xtn d en x vss sg13_lv_nmos w=0.5u l=0.13u           ; input gate, FO2 into inv1
xtp d enb x vdd sg13_lv_pmos w=0.75u l=0.13u         ; 1.5x nmos for even edges
xin1 qb x vss vss sg13_lv_nmos w={wn} l=0.13u        ; storage inverter, width set by caller
xip1 qb x vdd vdd sg13_lv_pmos w={wp} l=0.13u        ; pmos 2x
xin2 q qb vss vss sg13_lv_nmos w={wn} l=0.13u        ; drives next latch and feedback
xip2 q qb vdd vdd sg13_lv_pmos w={wp} l=0.13u        ; pmos 2x
xfn q enb x vss sg13_lv_nmos w=0.3u l=0.13u          ; weak feedback gate, opaque phase only
xfp q en x vdd sg13_lv_pmos w=0.3u l=0.13u           ; weak feedback gate
.ends tx_ser_latch

* ------------------------------------------------------------------------------
* Transmission-gate select, y = a while s is high, b while s is low
* ------------------------------------------------------------------------------
* No buffer: y drives only the input gate of the next latch.
.subckt tx_ser_select a b y s sb vdd vss
xan a s y vss sg13_lv_nmos w=0.5u l=0.13u            ; into one latch input gate
xap a sb y vdd sg13_lv_pmos w=0.75u l=0.13u          ; 1.5x nmos
xbn b sb y vss sg13_lv_nmos w=0.5u l=0.13u           ; matches xan
xbp b s y vdd sg13_lv_pmos w=0.75u l=0.13u           ; matches xap
.ends tx_ser_select

* ------------------------------------------------------------------------------
* 8:4 stage: a is sent while ck is low, b while ck is high
* ------------------------------------------------------------------------------
* Both inputs are sampled on the falling edge of ck, in the middle of the
* word. a waits in its latch while ck is low, and b is held through the high
* phase by a second latch.
.subckt tx_ser_word a b y ck ckb vdd vss
xa  a  aq  aq_n  ck  ckb vdd vss tx_ser_latch
xb1 b  bm  bm_n  ck  ckb vdd vss tx_ser_latch
xb2 bm bq  bq_n  ckb ck  vdd vss tx_ser_latch
xs  bq aq  y     ck  ckb vdd vss tx_ser_select
.ends tx_ser_word

* ------------------------------------------------------------------------------
* 4:2 stage: a is sent while ck is low, b while ck is high
* ------------------------------------------------------------------------------
* a is sampled on the falling edge of ck and b on the rising edge. b changes
* only after ck250 has toggled on that rising edge, so the /4 delay is its
* hold time.
.subckt tx_ser_half a b y ck ckb vdd vss
xa  a  aq  aq_n  ck  ckb vdd vss tx_ser_latch
xb  b  bq  bq_n  ckb ck  vdd vss tx_ser_latch
xs  bq aq  y     ck  ckb vdd vss tx_ser_select
.ends tx_ser_half

* ------------------------------------------------------------------------------
* Output buffer, complementary pair for a CML mux input
* ------------------------------------------------------------------------------
.subckt tx_ser_out x_p x_n q qb vdd vss
xpn x_p qb vss vss sg13_lv_nmos w=3u l=0.13u         ; FO4 into the 40u mux switch gate
xpp x_p qb vdd vdd sg13_lv_pmos w=6u l=0.13u         ; pmos 2x
xnn x_n q vss vss sg13_lv_nmos w=3u l=0.13u          ; matches xpn
xnp x_n q vdd vdd sg13_lv_pmos w=6u l=0.13u          ; pmos 2x
.ends tx_ser_out

.subckt tx_ser dat0 dat1 dat2 dat3 dat4 dat5 dat6 dat7 ck250 ck250b ck500 ck500b
+ ck1g ck1gb e_p e_n o_p o_n ep_p ep_n op_p op_n vdd vss

* ------------------------------------------------------------------------------
* 8:4 on ck250
* ------------------------------------------------------------------------------
xw0 dat0 dat4 ea ck250 ck250b vdd vss tx_ser_word
xw2 dat2 dat6 eb ck250 ck250b vdd vss tx_ser_word
xw1 dat1 dat5 oa ck250 ck250b vdd vss tx_ser_word
xw3 dat3 dat7 ob ck250 ck250b vdd vss tx_ser_word

* ------------------------------------------------------------------------------
* 4:2 on ck500
* ------------------------------------------------------------------------------
xhe ea eb e0 ck500 ck500b vdd vss tx_ser_half
xho oa ob o0 ck500 ck500b vdd vss tx_ser_half

* ------------------------------------------------------------------------------
* Retiming on ck1g
* ------------------------------------------------------------------------------
* E is launched by the falling edge of ck1g and is read by the mux while ck1g
* is high. O is held back half a period more, and each primed copy is its
* stream one half period later.
xe1 e0 e1  e1_n  ck1g  ck1gb vdd vss tx_ser_latch
xe2 e1 e   e_b   ck1gb ck1g  vdd vss tx_ser_latch wn=1u wp=2u   ; FO4 into the output buffer
xe3 e  ep  ep_b  ck1g  ck1gb vdd vss tx_ser_latch wn=1u wp=2u   ; as xe2
xo1 o0 o1  o1_n  ck1g  ck1gb vdd vss tx_ser_latch
xo2 o1 o2  o2_n  ck1gb ck1g  vdd vss tx_ser_latch
xo3 o2 o   o_b   ck1g  ck1gb vdd vss tx_ser_latch wn=1u wp=2u   ; as xe2
xo4 o  op  op_b  ck1gb ck1g  vdd vss tx_ser_latch wn=1u wp=2u   ; as xe2

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
xbe  e_p  e_n  e  e_b  vdd vss tx_ser_out
xbo  o_p  o_n  o  o_b  vdd vss tx_ser_out
xbep ep_p ep_n ep ep_b vdd vss tx_ser_out
xbop op_p op_n op op_b vdd vss tx_ser_out


* wire loads, dropped once the block is drawn
cw_e_p  e_p  vss 5f    ; wire load, estimate: to the mux
cw_e_n  e_n  vss 5f    ; wire load, estimate: to the mux
cw_o_p  o_p  vss 5f    ; wire load, estimate: to the mux
cw_o_n  o_n  vss 5f    ; wire load, estimate: to the mux
cw_ep_p ep_p vss 5f    ; wire load, estimate: to the mux
cw_ep_n ep_n vss 5f    ; wire load, estimate: to the mux
cw_op_p op_p vss 5f    ; wire load, estimate: to the mux
cw_op_n op_n vss 5f    ; wire load, estimate: to the mux
.ends tx_ser

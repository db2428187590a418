* ==============================================================================
* rx_dutydet.spice  duty detector at the slicer clock pins
* ==============================================================================
* Junction areas are left unset, so the PDK computes pre-layout values.

.subckt rx_dutydet_inv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u            ; width from the instance
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u            ; pmos 2x
.ends rx_dutydet_inv

.subckt rx_dutydet_nand a b y vdd vss wn=1u wp=1u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u             ; stacked, width from the instance
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u           ; stacked, width from the instance
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u           ; width from the instance
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u           ; width from the instance
.ends rx_dutydet_nand

* ------------------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------------------
.subckt rx_dutydet_tg a y on onb vdd vss
xn a on y vss sg13_lv_nmos w=0.2u l=0.13u             ; small, so xis and xib see a light load
xp a onb y vdd sg13_lv_pmos w=0.4u l=0.13u            ; matches xn near mid-supply
.ends rx_dutydet_tg

* ------------------------------------------------------------------------------
* Pulse generator: y falls for five gate delays after a rises
* ------------------------------------------------------------------------------
.subckt rx_dutydet_pulse a yb vdd vss
xd1 a d1 vdd vss rx_dutydet_inv wn=0.3u wp=0.6u       ; delay chain, minimum
xd2 d1 d2 vdd vss rx_dutydet_inv wn=0.3u wp=0.6u      ; delay chain, minimum
xd3 d2 d3 vdd vss rx_dutydet_inv wn=0.3u wp=0.6u      ; delay chain, minimum
xd4 d3 d4 vdd vss rx_dutydet_inv wn=0.3u wp=0.6u      ; delay chain, minimum
xd5 d4 d5 vdd vss rx_dutydet_inv wn=0.3u wp=0.6u      ; delay chain, minimum
xg a d5 yb vdd vss rx_dutydet_nand wn=2u wp=2u        ; drives one latch input
.ends rx_dutydet_pulse

.subckt rx_dutydet cks cksb ck swap q vdd vss

* ------------------------------------------------------------------------------
* Input stage and swap
* ------------------------------------------------------------------------------
* The input inverters and the swap gates sit ahead of the swap, so the chopped
* search cancels neither their mismatch nor their response to the pins' unequal
* edges. A lightly loaded input inverter delays both edges alike and matches
* better, which keeps that offset small at about 1.4x the former pin load.
xis cks cks_n vdd vss rx_dutydet_inv wn=0.8u wp=1.3u  ; 4.2 fF on the slicer pin, trips swept
xib cksb cksb_n vdd vss rx_dutydet_inv wn=0.8u wp=1.3u ; as xis
xsw swap swap_n vdd vss rx_dutydet_inv wn=0.3u wp=0.6u ; static, minimum
xsw2 swap_n swap_b vdd vss rx_dutydet_inv wn=0.3u wp=0.6u ; static, minimum

* a takes cks straight and cksb swapped, b the other one
xta1 cks_n a_n swap_n swap_b vdd vss rx_dutydet_tg
xta2 cksb_n a_n swap_b swap_n vdd vss rx_dutydet_tg
xtb1 cksb_n b_n swap_n swap_b vdd vss rx_dutydet_tg
xtb2 cks_n b_n swap_b swap_n vdd vss rx_dutydet_tg
xia a_n a vdd vss rx_dutydet_inv wn=0.3u wp=0.6u      ; light load on the swap gates
xib2 b_n b vdd vss rx_dutydet_inv wn=0.3u wp=0.6u     ; as xia

* ------------------------------------------------------------------------------
* Pulses and SR latch
* ------------------------------------------------------------------------------
* The latch sees only the rising edges, so lq is high from a rising to b
* rising whatever the overlap of the two clocks.
xpa a setb vdd vss rx_dutydet_pulse
xpb b resb vdd vss rx_dutydet_pulse
xla setb lqb lq vdd vss rx_dutydet_nand wn=2u wp=2u   ; flips within the pulse at slow
xlb resb lq lqb vdd vss rx_dutydet_nand wn=2u wp=2u   ; as xla

* ------------------------------------------------------------------------------
* Averages
* ------------------------------------------------------------------------------
* Each side is two RC stages. One stage fast enough to settle within 200 ns
* leaves about 140 mV peak to peak of 1 GHz ripple on the difference, where
* 0.5 % of duty makes 14 mV. The second stage takes it to about 3 mV. The
* comparator samples the ripple at a fixed phase of the 1 GHz clock, and
* that phase moves by half a period with the swap, so the sampled part
* stays in the chopped result (0.03 % of duty at tt).
xbp lq lq_n vdd vss rx_dutydet_inv wn=0.5u wp=1u      ; light load on the latch
xbn lqb lqb_n vdd vss rx_dutydet_inv wn=0.5u wp=1u    ; as xbp
xdp lq_n dp vdd vss rx_dutydet_inv wn=1u wp=2u        ; 2 kohm, small beside 10 kohm
xdn lqb_n dn vdd vss rx_dutydet_inv wn=1u wp=2u       ; as xdp
xr1p dp m1p vss rppd w=0.5u l=19u                     ; 10 kohm
xr1n dn m1n vss rppd w=0.5u l=19u                     ; 10 kohm
xc1p m1p vss cap_cmim w=16.3u l=16.3u                 ; 0.4 pF, 4 ns with xr1p
xc1n m1n vss cap_cmim w=16.3u l=16.3u                 ; 0.4 pF
xr2p m1p avp vss rppd w=0.5u l=38u                    ; 20 kohm
xr2n m1n avn vss rppd w=0.5u l=38u                    ; 20 kohm
xc2p avp vss cap_cmim w=16.3u l=16.3u                 ; 0.4 pF, 8 ns with xr2p
xc2n avn vss cap_cmim w=16.3u l=16.3u                 ; 0.4 pF

* ------------------------------------------------------------------------------
* StrongARM comparator on ck
* ------------------------------------------------------------------------------
* on falls first when avp is above avn, which sets q.
xm_tail s ck vss vss sg13_lv_nmos w=2u l=0.13u        ; speed not critical, 2 ns to decide
xm_inp p avp s vss sg13_lv_nmos w=2u l=0.5u           ; 1 um2, 5.5 mV offset sigma, chopped
xm_inn r avn s vss sg13_lv_nmos w=2u l=0.5u           ; matches xm_inp
xm_ln1 on op p vss sg13_lv_nmos w=1u l=0.13u          ; regeneration
xm_ln2 op on r vss sg13_lv_nmos w=1u l=0.13u          ; regeneration
xm_lp1 on op vdd vdd sg13_lv_pmos w=1u l=0.13u        ; regeneration
xm_lp2 op on vdd vdd sg13_lv_pmos w=1u l=0.13u        ; regeneration

* reset
xm_rp p ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; reset within 2 ns
xm_rr r ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; reset within 2 ns
xm_ron on ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; reset within 2 ns
xm_rop op ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; reset within 2 ns

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* An inverter on each StrongARM output isolates it from the held state, so
* the load on on and op does not depend on the last decision.
xion on set vdd vss rx_dutydet_inv wn=0.3u wp=0.6u    ; minimum
xiop op clear vdd vss rx_dutydet_inv wn=0.3u wp=0.6u  ; minimum
xm_q1 q q_n nq vdd sg13_lv_pmos w=1u l=0.13u          ; nor, stacked pmos 2x
xm_q2 nq clear vdd vdd sg13_lv_pmos w=1u l=0.13u      ; nor, stacked pmos 2x
xm_q3 q q_n vss vss sg13_lv_nmos w=0.5u l=0.13u       ; drives a flop and wire
xm_q4 q clear vss vss sg13_lv_nmos w=0.5u l=0.13u     ; drives a flop and wire
xm_b1 q_n q nb vdd sg13_lv_pmos w=1u l=0.13u          ; mirror of the q side
xm_b2 nb set vdd vdd sg13_lv_pmos w=1u l=0.13u        ; mirror of the q side
xm_b3 q_n q vss vss sg13_lv_nmos w=0.5u l=0.13u       ; mirror of the q side
xm_b4 q_n set vss vss sg13_lv_nmos w=0.5u l=0.13u     ; mirror of the q side

* wire loads, dropped once the block is drawn
cw_q q vss 5f    ; wire load, estimate: to the logic's synchroniser
.ends rx_dutydet

* ==============================================================================
* tx_mux_cml.spice  clocked 2:1 CML data mux
* ==============================================================================
* Junction areas are left unset, so the PDK computes pre-layout values.

.subckt tx_mux_cml in0_p in0_n in1_p in1_n ck_p ck_n vbc edge0 edge1 out_p out_n vdd vss

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* 260 ohm/sq x 0.78 sq + 35 ohm of heads = 236 ohm at tt. The load is kept low
* so that the d mux (120 fF of driver gates) and the dd mux (27 fF) cross
* within about 15 ps of each other.
xrp vdd out_p vss rppd w=2u l=1.55u
xrn vdd out_n vss rppd w=2u l=1.55u

* ------------------------------------------------------------------------------
* Data pairs
* ------------------------------------------------------------------------------
* Inputs are full-swing CMOS, so the pairs work as switches. Wider switches
* lift the tail node at slow but add drain capacitance on the output.
xm0p out_n in0_p tail0 vss sg13_lv_nmos w=40u l=0.13u ng=20   ; switch, 40 ohm at 2.6 mA, table gm/ID 5 at slow
xm0n out_p in0_n tail0 vss sg13_lv_nmos w=40u l=0.13u ng=20   ; matches xm0p
xm1p out_n in1_p tail1 vss sg13_lv_nmos w=40u l=0.13u ng=20   ; matches xm0p
xm1n out_p in1_n tail1 vss sg13_lv_nmos w=40u l=0.13u ng=20   ; matches xm0p

* ------------------------------------------------------------------------------
* Clock pair and tail
* ------------------------------------------------------------------------------
* Thirty units give 3 mA nominal. At slow the tail node sits near 0.2 V and
* the units run in triode at about 2.3 mA, which holds the swing while the
* rppd load rises 10 %.
xmc0 tail0 ck_p tail vss sg13_lv_nmos w=32u l=0.13u ng=16    ; switch, off at vdd - 0.6 V, sized against clock load
xmc1 tail1 ck_n tail vss sg13_lv_nmos w=32u l=0.13u ng=16    ; matches xmc0
xmt  tail  vbc  vss  vss sg13_lv_nmos w=4u l=0.5u m=30      ; 30 units of 100 uA from vbc

* ------------------------------------------------------------------------------
* Edge capacitors
* ------------------------------------------------------------------------------
* The code adds 0, 2, 4 or 6 units of 75 fF a side, each about 24 ps on the
* pad's 20-80 % edge at tt. The load resistor, and so the swing, stays put.
* An off unit floats on its switch's drain junction and adds about 4 fF.
xca_p out_p bot_a_p cap_cmim w=7u l=7u m=2    ; edge0, two 75 fF units
xca_n out_n bot_a_n cap_cmim w=7u l=7u m=2    ; matches xca_p
xcb_p out_p bot_b_p cap_cmim w=7u l=7u m=4    ; edge1, four 75 fF units
xcb_n out_n bot_b_n cap_cmim w=7u l=7u m=4    ; matches xcb_p

* One 8 um switch per unit, about 80 ohm at tt and 110 ohm at slow in triode,
* so its own time constant stays under 10 ps.
xsa_p bot_a_p edge0 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=2    ; switch, 8 um a unit
xsa_n bot_a_n edge0 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=2    ; matches xsa_p
xsb_p bot_b_p edge1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=4    ; switch, 8 um a unit
xsb_n bot_b_n edge1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=4    ; matches xsb_p

* wire loads, dropped once the block is drawn
cw_out_p out_p vss 10f    ; wire load, estimate: to the driver
cw_out_n out_n vss 10f    ; wire load, estimate: to the driver
.ends tx_mux_cml

* ==============================================================================
* tx_mux_cml.spice  clocked 2:1 CML data mux
* ==============================================================================
* Junction areas are left unset, so the PDK computes pre-layout values.

.subckt tx_mux_cml in0_p in0_n in1_p in1_n ck_p ck_n vbc out_p out_n vdd vss

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* 260 ohm/sq x 2.4 sq + 70 ohm heads = 694 ohm. The tail runs near 0.25 V at
* slow, so its 1 mA falls to about 0.8 mA there, while the load rises 10 %.
xrp vdd out_p vss rppd w=1u l=2.4u
xrn vdd out_n vss rppd w=1u l=2.4u

* ------------------------------------------------------------------------------
* Data pairs
* ------------------------------------------------------------------------------
* Inputs are full-swing CMOS, so the pairs work as switches. The width is a
* compromise between the drop that the tail needs and the drain capacitance
* on the output.
xm0p out_n in0_p tail0 vss sg13_lv_nmos w=16u l=0.13u ng=8   ; switch, 0.15 V drop at 1 mA
xm0n out_p in0_n tail0 vss sg13_lv_nmos w=16u l=0.13u ng=8   ; matches xm0p
xm1p out_n in1_p tail1 vss sg13_lv_nmos w=16u l=0.13u ng=8   ; matches xm0p
xm1n out_p in1_n tail1 vss sg13_lv_nmos w=16u l=0.13u ng=8   ; matches xm0p

* ------------------------------------------------------------------------------
* Clock pair and tail
* ------------------------------------------------------------------------------
xmc0 tail0 ck_p tail vss sg13_lv_nmos w=20u l=0.13u ng=10    ; switch, gm/ID 4 at 1 mA, off at vdd - 0.6 V
xmc1 tail1 ck_n tail vss sg13_lv_nmos w=20u l=0.13u ng=10    ; matches xmc0
xmt  tail  vbc  vss  vss sg13_lv_nmos w=4u l=0.5u m=10      ; 10 units of 100 uA from vbc

.ends tx_mux_cml

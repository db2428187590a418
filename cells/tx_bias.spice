* ==============================================================================
* tx_bias.spice  trimmed driver bias and CML bias
* ==============================================================================
* Junction areas are left unset, so the PDK computes its pre-layout values.

* ------------------------------------------------------------------------------
* Trim bit, a switched PMOS source of n units
* ------------------------------------------------------------------------------
.subckt tx_bias_bit trim vbp out vdd vss n=1
xm_inv_p  trim_n trim   vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u          ; static, minimum
xm_inv_n  trim_n trim   vss    vss sg13_lv_nmos w=0.3u  l=0.13u          ; static, minimum
xm_src    src    vbp    vdd    vdd sg13_lv_pmos w=0.5u  l=1u    m={n}    ; 1.92 uA unit, gm/ID 6 for matching
xm_sw     out    trim_n src    vdd sg13_lv_pmos w=0.3u  l=0.13u m={n}    ; scales with the bit, drop of a few mV
.ends tx_bias_bit

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
.subckt tx_bias iref trim0 trim1 trim2 trim3 trim4 trim5 vbn vbc vdd vss

* iref mirror to the PMOS side
xm_ref    iref   iref   vss    vss sg13_lv_nmos w=8u    l=2u             ; L 2 um, copy within 4 % over corners
xm_copy   vbp    iref   vss    vss sg13_lv_nmos w=8u    l=2u             ; matches xm_ref
xm_pdiode vbp    vbp    vdd    vdd sg13_lv_pmos w=0.5u  l=1u    m=52     ; 52 trim units carry iref

* vbc, iref again into the shared CML unit
xm_pvbc   vbc    vbp    vdd    vdd sg13_lv_pmos w=0.5u  l=1u    m=54     ; 104 uA, see below
xm_vbc    vbc    vbc    vss    vss sg13_lv_nmos w=4u    l=0.5u           ; the shared CML unit
xc_vbc    vbc    vss    cap_cmim w=20u l=20u                             ; 0.6 pF against tail kick

* The vbc diode runs at 104 uA, so that a unit with its drain between 0.3 and
* 0.6 V sinks 100 uA within 6 % at typical.

* trimmed current into the vbn diode
xm_base   vbn    vbp    vdd    vdd sg13_lv_pmos w=0.5u  l=1u    m=70     ; code 32 gives 102 units
xb0       trim0  vbp    vbn    vdd vss tx_bias_bit n=1
xb1       trim1  vbp    vbn    vdd vss tx_bias_bit n=2
xb2       trim2  vbp    vbn    vdd vss tx_bias_bit n=4
xb3       trim3  vbp    vbn    vdd vss tx_bias_bit n=8
xb4       trim4  vbp    vbn    vdd vss tx_bias_bit n=16
xb5       trim5  vbp    vbn    vdd vss tx_bias_bit n=32
xm_ndiode vbn    vbn    vss    vss sg13_lv_nmos w=22.5u l=0.5u  ng=15        ; 15 tail fingers, main tail is 41 of these

* wire loads, dropped once the block is drawn
cw_vbn vbn vss 20f    ; wire load, estimate: to the driver's tails
cw_vbc vbc vss 15f    ; wire load, estimate: to the muxes and clock buffer
.ends tx_bias

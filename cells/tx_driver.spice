* ==============================================================================
* tx_driver.spice  current-mode driver with post and canceller taps
* ==============================================================================
* Junction areas are left unset, so the PDK computes its pre-layout values.

* ------------------------------------------------------------------------------
* Tap segment, n tail units
* ------------------------------------------------------------------------------
* Bit 1 puts vbn on the tail feeding the tap's pair A and bit 0 on the tail
* feeding pair B. The idle tail has its gate pulled to vss rather than a switch
* in series, which keeps the tail's headroom.
.subckt tx_driver_segment bit vbn tail_a tail_b vdd vss n=1

* code complement
xm_inv_p  bit_n  bit    vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u          ; static, minimum
xm_inv_n  bit_n  bit    vss    vss sg13_lv_nmos w=0.3u  l=0.13u          ; static, minimum

* tail gate select
xm_pass_a gate_a bit    vbn    vss sg13_lv_nmos w=0.3u  l=0.13u          ; vbn is low, an NMOS passes it
xm_off_a  gate_a bit_n  vss    vss sg13_lv_nmos w=0.3u  l=0.13u          ; no dc current, minimum
xm_pass_b gate_b bit_n  vbn    vss sg13_lv_nmos w=0.3u  l=0.13u          ; as xm_pass_a
xm_off_b  gate_b bit    vss    vss sg13_lv_nmos w=0.3u  l=0.13u          ; as xm_off_a

* tails
xm_ta     tail_a gate_a vss    vss sg13_lv_nmos w=1.5u  l=0.5u  m={n}    ; main tail unit, 13 uA each
xm_tb     tail_b gate_b vss    vss sg13_lv_nmos w=1.5u  l=0.5u  m={n}    ; main tail unit, 13 uA each
.ends tx_driver_segment

* ------------------------------------------------------------------------------
* Tap, six binary segments of u = 13 uA
* ------------------------------------------------------------------------------
* Pair A sends its tail to the pad while the data is 1, pair B while it is 0.
* The other side of either pair returns to vdd and never to the replica. The
* pairs are shared by the six segments, so their current density follows the
* code and is highest at the end codes.
.subckt tx_driver_tap x_p x_n c0 c1 c2 c3 c4 c5 vbn pad vdd vss

* pairs
xm_a_pad  pad    x_p    tail_a vss sg13_lv_nmos w=0.15u l=0.13u m=63    ; 87 uA/um at full code, narrow fingers keep the tail at 0.33 V at slow
xm_a_vdd  vdd    x_n    tail_a vss sg13_lv_nmos w=0.15u l=0.13u m=63    ; matches xm_a_pad
xm_b_pad  pad    x_n    tail_b vss sg13_lv_nmos w=0.15u l=0.13u m=63    ; as pair A
xm_b_vdd  vdd    x_p    tail_b vss sg13_lv_nmos w=0.15u l=0.13u m=63    ; as pair A

* segments
xs0  c0 vbn tail_a tail_b vdd vss tx_driver_segment n=1
xs1  c1 vbn tail_a tail_b vdd vss tx_driver_segment n=2
xs2  c2 vbn tail_a tail_b vdd vss tx_driver_segment n=4
xs3  c3 vbn tail_a tail_b vdd vss tx_driver_segment n=8
xs4  c4 vbn tail_a tail_b vdd vss tx_driver_segment n=16
xs5  c5 vbn tail_a tail_b vdd vss tx_driver_segment n=32
.ends tx_driver_tap

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
.subckt tx_driver d_p d_n dd_p dd_n a_p a_n ad_p ad_n b_p b_n bd_p bd_n
+ post0 post1 post2 post3 post4 post5
+ ca0_0 ca0_1 ca0_2 ca0_3 ca0_4 ca0_5
+ ca1_0 ca1_1 ca1_2 ca1_3 ca1_4 ca1_5
+ cb0_0 cb0_1 cb0_2 cb0_3 cb0_4 cb0_5
+ cb1_0 cb1_1 cb1_2 cb1_3 cb1_4 cb1_5
+ vbn pad rep vdd vss

* main pair, d = 1 steers the tail into the replica
xm_pad    pad    d_n    tail   vss sg13_lv_nmos w=100u  l=0.13u ng=20    ; 80 uA/um, gm/ID 5 from the table, tail keeps 0.32 V at slow
xm_rep    rep    d_p    tail   vss sg13_lv_nmos w=100u  l=0.13u ng=20    ; matches xm_pad

* main tail
xm_tail   tail   vbn    vss    vss sg13_lv_nmos w=22.5u l=0.5u  ng=15 m=41    ; 615 fingers of the 13 uA unit, 86 mV over vdsat at slow

* termination and replica
xr_term   pad    vdd    vss    rppd w=4u l=5.9u m=8                      ; 400 ohm unit, 8 give 50 ohm
xr_rep    rep    vdd    vss    rppd w=4u l=5.9u m=16                     ; same unit, 16 give 25 ohm

* taps
xpost dd_p dd_n post0 post1 post2 post3 post4 post5 vbn pad vdd vss tx_driver_tap
xca0  a_p  a_n  ca0_0 ca0_1 ca0_2 ca0_3 ca0_4 ca0_5 vbn pad vdd vss tx_driver_tap
xca1  ad_p ad_n ca1_0 ca1_1 ca1_2 ca1_3 ca1_4 ca1_5 vbn pad vdd vss tx_driver_tap
xcb0  b_p  b_n  cb0_0 cb0_1 cb0_2 cb0_3 cb0_4 cb0_5 vbn pad vdd vss tx_driver_tap
xcb1  bd_p bd_n cb1_0 cb1_1 cb1_2 cb1_3 cb1_4 cb1_5 vbn pad vdd vss tx_driver_tap
.ends tx_driver

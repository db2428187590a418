tx_driver testbench, driver from tx_bias and the data mux into a channel stand-in
* ==============================================================================
* tx_driver.sp  driver levels, edges, taps and replica current
* ==============================================================================

* ------------------------------------------------------------------------------
* Blocks beside the driver
* ------------------------------------------------------------------------------
* The bias and the data mux are read from their own files. Where a sign-off
* configuration lists them as cells its copies replace these; the drawn
* driver's configuration lists the driver alone, so it judges the driver's
* extracted netlist with these two as part of the testbench.
.include ../cells/tx_bias.spice
.include ../cells/tx_mux_cml.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The slice's own vdd feeds the driver and its bias alone. Sources and loads
* sit on vbench, so the supply figures are the driver's.
v_drv     vdd    0  {vdd}
v_bench   vbench 0  {vdd}

* ------------------------------------------------------------------------------
* Bias, trim code 32 until the search below
* ------------------------------------------------------------------------------
i_ref     vbench iref  100u
r_iref    vbench iref  1meg
v_trim0   trim0  0  dc 0
v_trim1   trim1  0  dc 0
v_trim2   trim2  0  dc 0
v_trim3   trim3  0  dc 0
v_trim4   trim4  0  dc 0
v_trim5   trim5  0  dc {vdd}
xbias iref trim0 trim1 trim2 trim3 trim4 trim5 vbn vbc vdd 0 tx_bias

* ------------------------------------------------------------------------------
* Tap codes, all at mid code 32
* ------------------------------------------------------------------------------
v_post0   post0  0  dc 0
v_post1   post1  0  dc 0
v_post2   post2  0  dc 0
v_post3   post3  0  dc 0
v_post4   post4  0  dc 0
v_post5   post5  0  dc {vdd}
v_code_lo code_lo 0 dc 0
v_code_hi code_hi 0 dc {vdd}

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
xdut d_p d_n dd_p dd_n a_p a_n ad_p ad_n b_p b_n bd_p bd_n
+ post0 post1 post2 post3 post4 post5
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ vbn pad rep vdd 0 tx_driver

* channel stand-in: line and far termination as 50 ohm, pad and ESD as 200 fF
r_line    pad vbench 50
c_pad     pad 0      200f

* known currents into rep and pad, used only in the operating points
i_rep_inj vbench rep  dc 0
i_pad_inj vbench pad  dc 0

* ------------------------------------------------------------------------------
* d from the data mux
* ------------------------------------------------------------------------------
* d holds 1 until 11 ns, repeats a balanced 16-bit pattern from 11 to 25 ns,
* then sends 1100 repeated with the edge code at 0, 1, 2 and 3 from 0, 29.5,
* 33.5 and 37.5 ns. The mux has its own supply, so the supply figures are the
* driver's. Its outputs reach d through 10 ohm of wire, whose drop gives the
* input charge.
v_mux     vmux   0  {vdd}

.subckt bench_inv a y vb wn=1u wp=2u
xn y a 0  0  sg13_lv_nmos w={wn} l=0.13u
xp y a vb vb sg13_lv_pmos w={wp} l=0.13u
.ends bench_inv

* CML clock through the clock buffer's 293 ohm, crossings at 1.0 ns + k x 0.5 ns
v_ck_p    src_ck_p 0 pulse({vdd-0.6} {vdd} 0.98n 40p 40p 460p 1n)
v_ck_n    src_ck_n 0 pulse({vdd} {vdd-0.6} 0.98n 40p 40p 460p 1n)
r_ck_p    src_ck_p ck_p 293
r_ck_n    src_ck_n ck_n 293

* CMOS data from inverters sized as the serialiser outputs, each input
* changing 100 ps after the clock edge that deselects it
v_in0 src_in0 0 dc {vdd} pwl(
+ 0n {vdd} 10.58n {vdd} 10.62n 0 12.58n 0 12.62n {vdd} 14.58n {vdd} 14.62n 0
+ 15.58n 0 15.62n {vdd} 18.58n {vdd} 18.62n 0 20.58n 0 20.62n {vdd}
+ 22.58n {vdd} 22.62n 0 23.58n 0 23.62n {vdd} 25.58n {vdd} 25.62n 0 26.58n 0
+ 26.62n {vdd} 27.58n {vdd} 27.62n 0 28.58n 0 28.62n {vdd} 29.58n {vdd}
+ 29.62n 0 30.58n 0 30.62n {vdd} 31.58n {vdd} 31.62n 0 32.58n 0 32.62n {vdd}
+ 33.58n {vdd} 33.62n 0 34.58n 0 34.62n {vdd} 35.58n {vdd} 35.62n 0 36.58n 0
+ 36.62n {vdd} 37.58n {vdd} 37.62n 0 38.58n 0 38.62n {vdd} 39.58n {vdd}
+ 39.62n 0 40.58n 0 40.62n {vdd} )
v_in1 src_in1 0 dc {vdd} pwl(
+ 0n {vdd} 11.08n {vdd} 11.12n 0 15.08n 0 15.12n {vdd} 16.08n {vdd} 16.12n 0
+ 17.08n 0 17.12n {vdd} 19.08n {vdd} 19.12n 0 23.08n 0 23.12n {vdd}
+ 24.08n {vdd} 24.12n 0 25.08n 0 25.12n {vdd} 26.08n {vdd} 26.12n 0 27.08n 0
+ 27.12n {vdd} 28.08n {vdd} 28.12n 0 29.08n 0 29.12n {vdd} 30.08n {vdd}
+ 30.12n 0 31.08n 0 31.12n {vdd} 32.08n {vdd} 32.12n 0 33.08n 0 33.12n {vdd}
+ 34.08n {vdd} 34.12n 0 35.08n 0 35.12n {vdd} 36.08n {vdd} 36.12n 0 37.08n 0
+ 37.12n {vdd} 38.08n {vdd} 38.12n 0 39.08n 0 39.12n {vdd} 40.08n {vdd}
+ 40.12n 0 41.08n 0 41.12n {vdd} )
xi_in0_n  src_in0 in0_n vbench bench_inv wn=1u wp=2u
xi_in0_p  in0_n   in0_p vbench bench_inv wn=3u wp=6u
xi_in1_n  src_in1 in1_n vbench bench_inv wn=1u wp=2u
xi_in1_p  in1_n   in1_p vbench bench_inv wn=3u wp=6u

* edge code through the logic's output buffers, sg13g2_buf_1 with the flow's
* 10 fF load on the core supply
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
v_logic   vlogic 0 {vdd}

.subckt bench_code_pin src pin vlogic
xbuf pin src vlogic 0 sg13g2_buf_1
c_load pin 0 10f
.ends bench_code_pin

v_edge0   src_edge0 0 pwl(0 0 29.5n 0 29.54n {vdd} 33.5n {vdd} 33.54n 0 37.5n 0 37.54n {vdd})
v_edge1   src_edge1 0 pwl(0 0 33.5n 0 33.54n {vdd})
xpin_edge0   src_edge0   edge0   vlogic bench_code_pin
xpin_edge1   src_edge1   edge1   vlogic bench_code_pin

xmux in0_p in0_n in1_p in1_n ck_p ck_n vbc edge0 edge1 mux_p mux_n vmux 0 tx_mux_cml
r_d_p     mux_p d_p 10
r_d_n     mux_n d_n 10

* ------------------------------------------------------------------------------
* CML data for dd and the neighbours through 200 ohm, 40 ps edges
* ------------------------------------------------------------------------------
* dd and the neighbours switch from the start, then from 11 ns every stream
* repeats a balanced 16-bit pattern. The neighbours launch 250 ps late.
r_dd_p    src_dd_p  dd_p  200
r_dd_n    src_dd_n  dd_n  200
r_a_p     src_a_p   a_p   200
r_a_n     src_a_n   a_n   200
r_ad_p    src_ad_p  ad_p  200
r_ad_n    src_ad_n  ad_n  200
r_b_p     src_b_p   b_p   200
r_b_n     src_b_n   b_n   200
r_bd_p    src_bd_p  bd_p  200
r_bd_n    src_bd_n  bd_n  200

v_dd_p src_dd_p 0 dc {vdd} pwl(
+ 0n {vdd} 3.48n {vdd} 3.52n {vdd-0.6} 5.48n {vdd-0.6} 5.52n {vdd} 5.98n {vdd}
+ 6.02n {vdd-0.6} 6.48n {vdd-0.6} 6.52n {vdd} 6.98n {vdd} 7.02n {vdd-0.6}
+ 7.98n {vdd-0.6} 8.02n {vdd} 8.98n {vdd} 9.02n {vdd-0.6} 9.48n {vdd-0.6}
+ 9.52n {vdd} 11.48n {vdd} 11.52n {vdd-0.6} 13.48n {vdd-0.6} 13.52n {vdd}
+ 13.98n {vdd} 14.02n {vdd-0.6} 14.48n {vdd-0.6} 14.52n {vdd} 14.98n {vdd}
+ 15.02n {vdd-0.6} 15.98n {vdd-0.6} 16.02n {vdd} 16.98n {vdd} 17.02n {vdd-0.6}
+ 17.48n {vdd-0.6} 17.52n {vdd} 19.48n {vdd} 19.52n {vdd-0.6} 21.48n {vdd-0.6}
+ 21.52n {vdd} 21.98n {vdd} 22.02n {vdd-0.6} 22.48n {vdd-0.6} 22.52n {vdd}
+ 22.98n {vdd} 23.02n {vdd-0.6} 23.98n {vdd-0.6} 24.02n {vdd} 24.98n {vdd}
+ 25.02n {vdd-0.6} )
v_dd_n src_dd_n 0 dc {vdd-0.6} pwl(
+ 0n {vdd-0.6} 3.48n {vdd-0.6} 3.52n {vdd} 5.48n {vdd} 5.52n {vdd-0.6}
+ 5.98n {vdd-0.6} 6.02n {vdd} 6.48n {vdd} 6.52n {vdd-0.6} 6.98n {vdd-0.6}
+ 7.02n {vdd} 7.98n {vdd} 8.02n {vdd-0.6} 8.98n {vdd-0.6} 9.02n {vdd}
+ 9.48n {vdd} 9.52n {vdd-0.6} 11.48n {vdd-0.6} 11.52n {vdd} 13.48n {vdd}
+ 13.52n {vdd-0.6} 13.98n {vdd-0.6} 14.02n {vdd} 14.48n {vdd} 14.52n {vdd-0.6}
+ 14.98n {vdd-0.6} 15.02n {vdd} 15.98n {vdd} 16.02n {vdd-0.6} 16.98n {vdd-0.6}
+ 17.02n {vdd} 17.48n {vdd} 17.52n {vdd-0.6} 19.48n {vdd-0.6} 19.52n {vdd}
+ 21.48n {vdd} 21.52n {vdd-0.6} 21.98n {vdd-0.6} 22.02n {vdd} 22.48n {vdd}
+ 22.52n {vdd-0.6} 22.98n {vdd-0.6} 23.02n {vdd} 23.98n {vdd} 24.02n {vdd-0.6}
+ 24.98n {vdd-0.6} 25.02n {vdd} )
v_a_p src_a_p 0 dc {vdd-0.6} pwl(
+ 0n {vdd-0.6} 2.23n {vdd-0.6} 2.27n {vdd} 3.23n {vdd} 3.27n {vdd-0.6}
+ 3.73n {vdd-0.6} 3.77n {vdd} 4.23n {vdd} 4.27n {vdd-0.6} 4.73n {vdd-0.6}
+ 4.77n {vdd} 6.23n {vdd} 6.27n {vdd-0.6} 7.23n {vdd-0.6} 7.27n {vdd}
+ 7.73n {vdd} 7.77n {vdd-0.6} 8.23n {vdd-0.6} 8.27n {vdd} 8.73n {vdd}
+ 8.77n {vdd-0.6} 10.23n {vdd-0.6} 10.27n {vdd} 11.23n {vdd} 11.27n {vdd-0.6}
+ 11.73n {vdd-0.6} 11.77n {vdd} 12.23n {vdd} 12.27n {vdd-0.6} 12.73n {vdd-0.6}
+ 12.77n {vdd} 14.23n {vdd} 14.27n {vdd-0.6} 15.23n {vdd-0.6} 15.27n {vdd}
+ 15.73n {vdd} 15.77n {vdd-0.6} 16.23n {vdd-0.6} 16.27n {vdd} 16.73n {vdd}
+ 16.77n {vdd-0.6} 18.23n {vdd-0.6} 18.27n {vdd} 19.23n {vdd} 19.27n {vdd-0.6}
+ 19.73n {vdd-0.6} 19.77n {vdd} 20.23n {vdd} 20.27n {vdd-0.6} 20.73n {vdd-0.6}
+ 20.77n {vdd} 22.23n {vdd} 22.27n {vdd-0.6} 23.23n {vdd-0.6} 23.27n {vdd}
+ 23.73n {vdd} 23.77n {vdd-0.6} 24.23n {vdd-0.6} 24.27n {vdd} 24.73n {vdd}
+ 24.77n {vdd-0.6} )
v_a_n src_a_n 0 dc {vdd} pwl(
+ 0n {vdd} 2.23n {vdd} 2.27n {vdd-0.6} 3.23n {vdd-0.6} 3.27n {vdd} 3.73n {vdd}
+ 3.77n {vdd-0.6} 4.23n {vdd-0.6} 4.27n {vdd} 4.73n {vdd} 4.77n {vdd-0.6}
+ 6.23n {vdd-0.6} 6.27n {vdd} 7.23n {vdd} 7.27n {vdd-0.6} 7.73n {vdd-0.6}
+ 7.77n {vdd} 8.23n {vdd} 8.27n {vdd-0.6} 8.73n {vdd-0.6} 8.77n {vdd}
+ 10.23n {vdd} 10.27n {vdd-0.6} 11.23n {vdd-0.6} 11.27n {vdd} 11.73n {vdd}
+ 11.77n {vdd-0.6} 12.23n {vdd-0.6} 12.27n {vdd} 12.73n {vdd} 12.77n {vdd-0.6}
+ 14.23n {vdd-0.6} 14.27n {vdd} 15.23n {vdd} 15.27n {vdd-0.6} 15.73n {vdd-0.6}
+ 15.77n {vdd} 16.23n {vdd} 16.27n {vdd-0.6} 16.73n {vdd-0.6} 16.77n {vdd}
+ 18.23n {vdd} 18.27n {vdd-0.6} 19.23n {vdd-0.6} 19.27n {vdd} 19.73n {vdd}
+ 19.77n {vdd-0.6} 20.23n {vdd-0.6} 20.27n {vdd} 20.73n {vdd} 20.77n {vdd-0.6}
+ 22.23n {vdd-0.6} 22.27n {vdd} 23.23n {vdd} 23.27n {vdd-0.6} 23.73n {vdd-0.6}
+ 23.77n {vdd} 24.23n {vdd} 24.27n {vdd-0.6} 24.73n {vdd-0.6} 24.77n {vdd} )
v_ad_p src_ad_p 0 dc {vdd-0.6} pwl(
+ 0n {vdd-0.6} 2.73n {vdd-0.6} 2.77n {vdd} 3.73n {vdd} 3.77n {vdd-0.6}
+ 4.23n {vdd-0.6} 4.27n {vdd} 4.73n {vdd} 4.77n {vdd-0.6} 5.23n {vdd-0.6}
+ 5.27n {vdd} 6.73n {vdd} 6.77n {vdd-0.6} 7.73n {vdd-0.6} 7.77n {vdd}
+ 8.23n {vdd} 8.27n {vdd-0.6} 8.73n {vdd-0.6} 8.77n {vdd} 9.23n {vdd}
+ 9.27n {vdd-0.6} 10.73n {vdd-0.6} 10.77n {vdd} 11.73n {vdd} 11.77n {vdd-0.6}
+ 12.23n {vdd-0.6} 12.27n {vdd} 12.73n {vdd} 12.77n {vdd-0.6} 13.23n {vdd-0.6}
+ 13.27n {vdd} 14.73n {vdd} 14.77n {vdd-0.6} 15.73n {vdd-0.6} 15.77n {vdd}
+ 16.23n {vdd} 16.27n {vdd-0.6} 16.73n {vdd-0.6} 16.77n {vdd} 17.23n {vdd}
+ 17.27n {vdd-0.6} 18.73n {vdd-0.6} 18.77n {vdd} 19.73n {vdd} 19.77n {vdd-0.6}
+ 20.23n {vdd-0.6} 20.27n {vdd} 20.73n {vdd} 20.77n {vdd-0.6} 21.23n {vdd-0.6}
+ 21.27n {vdd} 22.73n {vdd} 22.77n {vdd-0.6} 23.73n {vdd-0.6} 23.77n {vdd}
+ 24.23n {vdd} 24.27n {vdd-0.6} 24.73n {vdd-0.6} 24.77n {vdd} )
v_ad_n src_ad_n 0 dc {vdd} pwl(
+ 0n {vdd} 2.73n {vdd} 2.77n {vdd-0.6} 3.73n {vdd-0.6} 3.77n {vdd} 4.23n {vdd}
+ 4.27n {vdd-0.6} 4.73n {vdd-0.6} 4.77n {vdd} 5.23n {vdd} 5.27n {vdd-0.6}
+ 6.73n {vdd-0.6} 6.77n {vdd} 7.73n {vdd} 7.77n {vdd-0.6} 8.23n {vdd-0.6}
+ 8.27n {vdd} 8.73n {vdd} 8.77n {vdd-0.6} 9.23n {vdd-0.6} 9.27n {vdd}
+ 10.73n {vdd} 10.77n {vdd-0.6} 11.73n {vdd-0.6} 11.77n {vdd} 12.23n {vdd}
+ 12.27n {vdd-0.6} 12.73n {vdd-0.6} 12.77n {vdd} 13.23n {vdd} 13.27n {vdd-0.6}
+ 14.73n {vdd-0.6} 14.77n {vdd} 15.73n {vdd} 15.77n {vdd-0.6} 16.23n {vdd-0.6}
+ 16.27n {vdd} 16.73n {vdd} 16.77n {vdd-0.6} 17.23n {vdd-0.6} 17.27n {vdd}
+ 18.73n {vdd} 18.77n {vdd-0.6} 19.73n {vdd-0.6} 19.77n {vdd} 20.23n {vdd}
+ 20.27n {vdd-0.6} 20.73n {vdd-0.6} 20.77n {vdd} 21.23n {vdd} 21.27n {vdd-0.6}
+ 22.73n {vdd-0.6} 22.77n {vdd} 23.73n {vdd} 23.77n {vdd-0.6} 24.23n {vdd-0.6}
+ 24.27n {vdd} 24.73n {vdd} 24.77n {vdd-0.6} )
v_b_p src_b_p 0 dc {vdd-0.6} pwl(
+ 0n {vdd-0.6} 1.73n {vdd-0.6} 1.77n {vdd} 2.73n {vdd} 2.77n {vdd-0.6}
+ 3.23n {vdd-0.6} 3.27n {vdd} 3.73n {vdd} 3.77n {vdd-0.6} 4.73n {vdd-0.6}
+ 4.77n {vdd} 5.23n {vdd} 5.27n {vdd-0.6} 5.73n {vdd-0.6} 5.77n {vdd}
+ 7.23n {vdd} 7.27n {vdd-0.6} 8.73n {vdd-0.6} 8.77n {vdd} 9.23n {vdd}
+ 9.27n {vdd-0.6} 9.73n {vdd-0.6} 9.77n {vdd} 10.73n {vdd} 10.77n {vdd-0.6}
+ 11.23n {vdd-0.6} 11.27n {vdd} 11.73n {vdd} 11.77n {vdd-0.6} 12.73n {vdd-0.6}
+ 12.77n {vdd} 13.23n {vdd} 13.27n {vdd-0.6} 13.73n {vdd-0.6} 13.77n {vdd}
+ 15.23n {vdd} 15.27n {vdd-0.6} 16.73n {vdd-0.6} 16.77n {vdd} 17.23n {vdd}
+ 17.27n {vdd-0.6} 17.73n {vdd-0.6} 17.77n {vdd} 18.73n {vdd} 18.77n {vdd-0.6}
+ 19.23n {vdd-0.6} 19.27n {vdd} 19.73n {vdd} 19.77n {vdd-0.6} 20.73n {vdd-0.6}
+ 20.77n {vdd} 21.23n {vdd} 21.27n {vdd-0.6} 21.73n {vdd-0.6} 21.77n {vdd}
+ 23.23n {vdd} 23.27n {vdd-0.6} 24.73n {vdd-0.6} 24.77n {vdd} )
v_b_n src_b_n 0 dc {vdd} pwl(
+ 0n {vdd} 1.73n {vdd} 1.77n {vdd-0.6} 2.73n {vdd-0.6} 2.77n {vdd} 3.23n {vdd}
+ 3.27n {vdd-0.6} 3.73n {vdd-0.6} 3.77n {vdd} 4.73n {vdd} 4.77n {vdd-0.6}
+ 5.23n {vdd-0.6} 5.27n {vdd} 5.73n {vdd} 5.77n {vdd-0.6} 7.23n {vdd-0.6}
+ 7.27n {vdd} 8.73n {vdd} 8.77n {vdd-0.6} 9.23n {vdd-0.6} 9.27n {vdd}
+ 9.73n {vdd} 9.77n {vdd-0.6} 10.73n {vdd-0.6} 10.77n {vdd} 11.23n {vdd}
+ 11.27n {vdd-0.6} 11.73n {vdd-0.6} 11.77n {vdd} 12.73n {vdd} 12.77n {vdd-0.6}
+ 13.23n {vdd-0.6} 13.27n {vdd} 13.73n {vdd} 13.77n {vdd-0.6} 15.23n {vdd-0.6}
+ 15.27n {vdd} 16.73n {vdd} 16.77n {vdd-0.6} 17.23n {vdd-0.6} 17.27n {vdd}
+ 17.73n {vdd} 17.77n {vdd-0.6} 18.73n {vdd-0.6} 18.77n {vdd} 19.23n {vdd}
+ 19.27n {vdd-0.6} 19.73n {vdd-0.6} 19.77n {vdd} 20.73n {vdd} 20.77n {vdd-0.6}
+ 21.23n {vdd-0.6} 21.27n {vdd} 21.73n {vdd} 21.77n {vdd-0.6} 23.23n {vdd-0.6}
+ 23.27n {vdd} 24.73n {vdd} 24.77n {vdd-0.6} )
v_bd_p src_bd_p 0 dc {vdd-0.6} pwl(
+ 0n {vdd-0.6} 2.23n {vdd-0.6} 2.27n {vdd} 3.23n {vdd} 3.27n {vdd-0.6}
+ 3.73n {vdd-0.6} 3.77n {vdd} 4.23n {vdd} 4.27n {vdd-0.6} 5.23n {vdd-0.6}
+ 5.27n {vdd} 5.73n {vdd} 5.77n {vdd-0.6} 6.23n {vdd-0.6} 6.27n {vdd}
+ 7.73n {vdd} 7.77n {vdd-0.6} 9.23n {vdd-0.6} 9.27n {vdd} 9.73n {vdd}
+ 9.77n {vdd-0.6} 10.23n {vdd-0.6} 10.27n {vdd} 11.23n {vdd} 11.27n {vdd-0.6}
+ 11.73n {vdd-0.6} 11.77n {vdd} 12.23n {vdd} 12.27n {vdd-0.6} 13.23n {vdd-0.6}
+ 13.27n {vdd} 13.73n {vdd} 13.77n {vdd-0.6} 14.23n {vdd-0.6} 14.27n {vdd}
+ 15.73n {vdd} 15.77n {vdd-0.6} 17.23n {vdd-0.6} 17.27n {vdd} 17.73n {vdd}
+ 17.77n {vdd-0.6} 18.23n {vdd-0.6} 18.27n {vdd} 19.23n {vdd} 19.27n {vdd-0.6}
+ 19.73n {vdd-0.6} 19.77n {vdd} 20.23n {vdd} 20.27n {vdd-0.6} 21.23n {vdd-0.6}
+ 21.27n {vdd} 21.73n {vdd} 21.77n {vdd-0.6} 22.23n {vdd-0.6} 22.27n {vdd}
+ 23.73n {vdd} 23.77n {vdd-0.6} )
v_bd_n src_bd_n 0 dc {vdd} pwl(
+ 0n {vdd} 2.23n {vdd} 2.27n {vdd-0.6} 3.23n {vdd-0.6} 3.27n {vdd} 3.73n {vdd}
+ 3.77n {vdd-0.6} 4.23n {vdd-0.6} 4.27n {vdd} 5.23n {vdd} 5.27n {vdd-0.6}
+ 5.73n {vdd-0.6} 5.77n {vdd} 6.23n {vdd} 6.27n {vdd-0.6} 7.73n {vdd-0.6}
+ 7.77n {vdd} 9.23n {vdd} 9.27n {vdd-0.6} 9.73n {vdd-0.6} 9.77n {vdd}
+ 10.23n {vdd} 10.27n {vdd-0.6} 11.23n {vdd-0.6} 11.27n {vdd} 11.73n {vdd}
+ 11.77n {vdd-0.6} 12.23n {vdd-0.6} 12.27n {vdd} 13.23n {vdd} 13.27n {vdd-0.6}
+ 13.73n {vdd-0.6} 13.77n {vdd} 14.23n {vdd} 14.27n {vdd-0.6} 15.73n {vdd-0.6}
+ 15.77n {vdd} 17.23n {vdd} 17.27n {vdd-0.6} 17.73n {vdd-0.6} 17.77n {vdd}
+ 18.23n {vdd} 18.27n {vdd-0.6} 19.23n {vdd-0.6} 19.27n {vdd} 19.73n {vdd}
+ 19.77n {vdd-0.6} 20.23n {vdd-0.6} 20.27n {vdd} 21.23n {vdd} 21.27n {vdd-0.6}
+ 21.73n {vdd-0.6} 21.77n {vdd} 22.23n {vdd} 22.27n {vdd-0.6} 23.73n {vdd-0.6}
+ 23.77n {vdd} )

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
* Results are kept in shell variables, because every op starts a new plot.
.control
set num_threads=1

* replica and load resistance from 1 mA steps, d = 1
op
let x = v(vdd)
set vdd_v = $&x
let x = v(vdd) - 0.6
set cml_low = $&x
let x = v(rep)
set vrep_0 = $&x
let x = v(pad)
set vpad_0 = $&x
alter i_rep_inj dc = 1m
alter i_pad_inj dc = 1m
op
let x = (v(rep) - $vrep_0)/1m
set r_rep = $&x
let x = (v(pad) - $vpad_0)/1m
set r_load = $&x
alter i_rep_inj dc = 0
alter i_pad_inj dc = 0
let x = ($vdd_v - $vrep_0)/$r_rep
set main_32 = $&x

* trim search, successive approximation to the highest code not above 8 mA
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  foreach k 0 1 2 3 4 5
    let level = $vdd_v*(floor(trial/2^$k) - 2*floor(trial/2^($k+1)))
    alter v_trim$k dc = $&level
  end
  op
  if ($vdd_v - v(rep))/$r_rep <= 8m
    let x = $code + $weight
    set code = $&x
  end
end

* then the nearer of that code and the next
foreach k 0 1 2 3 4 5
  let level = $vdd_v*(floor($code/2^$k) - 2*floor($code/2^($k+1)))
  alter v_trim$k dc = $&level
end
op
let x = ($vdd_v - v(rep))/$r_rep
set main_trim = $&x
if $code < 63
  let trial = $code + 1
  foreach k 0 1 2 3 4 5
    let level = $vdd_v*(floor(trial/2^$k) - 2*floor(trial/2^($k+1)))
    alter v_trim$k dc = $&level
  end
  op
  if ($vdd_v - v(rep))/$r_rep - 8m < 8m - $main_trim
    let x = ($vdd_v - v(rep))/$r_rep
    set main_trim = $&x
    let x = $code + 1
    set code = $&x
  end
end
foreach k 0 1 2 3 4 5
  let level = $vdd_v*(floor($code/2^$k) - 2*floor($code/2^($k+1)))
  alter v_trim$k dc = $&level
end
op
let x = ($vdd_v - v(rep))/$r_rep
set main_trim = $&x
let x = v(xdut.tail)
set tail_v = $&x

* post tap weight, pad current with dd = 1 less that with dd = 0
foreach p 63 0 32 31
  foreach k 0 1 2 3 4 5
    let level = $vdd_v*(floor($p/2^$k) - 2*floor($p/2^($k+1)))
    alter v_post$k dc = $&level
  end
  alter v_dd_p dc = $vdd_v
  alter v_dd_n dc = $cml_low
  op
  let x = v(pad)
  set pad_one = $&x
  alter v_dd_p dc = $cml_low
  alter v_dd_n dc = $vdd_v
  op
  let x = (v(pad) - $pad_one)/$r_load
  set tap_$p = $&x
end

* pad mean at end codes, the mean of every data at 1 and every data at 0
alter v_code_lo dc = $vdd_v
foreach k 0 1 2 3 4 5
  alter v_post$k dc = 0
end
alter v_in0 dc = $vdd_v
alter v_in1 dc = $vdd_v
alter v_dd_p dc = $vdd_v
alter v_dd_n dc = $cml_low
alter v_a_p dc = $vdd_v
alter v_a_n dc = $cml_low
alter v_ad_p dc = $vdd_v
alter v_ad_n dc = $cml_low
alter v_b_p dc = $vdd_v
alter v_b_n dc = $cml_low
alter v_bd_p dc = $vdd_v
alter v_bd_n dc = $cml_low
op
let x = v(pad)
set pad_all_one = $&x
alter v_in0 dc = 0
alter v_in1 dc = 0
alter v_dd_p dc = $cml_low
alter v_dd_n dc = $vdd_v
alter v_a_p dc = $cml_low
alter v_a_n dc = $vdd_v
alter v_ad_p dc = $cml_low
alter v_ad_n dc = $vdd_v
alter v_b_p dc = $cml_low
alter v_b_n dc = $vdd_v
alter v_bd_p dc = $cml_low
alter v_bd_n dc = $vdd_v
op
let x = ($vdd_v - ($pad_all_one + v(pad))/2)/$r_load
set pad_mean_end = $&x

* back to mid codes and the sources' start values
alter v_code_lo dc = 0
foreach k 0 1 2 3 4 5
  let level = $vdd_v*(floor(32/2^$k) - 2*floor(32/2^($k+1)))
  alter v_post$k dc = $&level
end
alter v_in0 dc = $vdd_v
alter v_in1 dc = $vdd_v
alter v_dd_p dc = $vdd_v
alter v_dd_n dc = $cml_low
alter v_a_p dc = $cml_low
alter v_a_n dc = $vdd_v
alter v_ad_p dc = $cml_low
alter v_ad_n dc = $vdd_v
alter v_b_p dc = $cml_low
alter v_b_n dc = $vdd_v
alter v_bd_p dc = $cml_low
alter v_bd_n dc = $vdd_v

* transient, mid codes
save v(pad) v(rep) i(v_drv) i(v_mux) v(mux_p) v(mux_n) v(d_p) v(d_n)
+ v(src_dd_p) v(src_dd_n) v(dd_p) v(dd_n)
tran 2p 41.5n 0 10p

* replica with d = 1 while dd and the neighbours switch, 2 to 10 ns
meas tran rep_avg avg v(rep) from=2n to=10n > /dev/null
meas tran rep_max max v(rep) from=2n to=10n > /dev/null
meas tran rep_min min v(rep) from=2n to=10n > /dev/null

* one whole pattern period, 17 to 25 ns
meas tran pad_avg avg v(pad)   from=17n to=25n > /dev/null
meas tran drv_avg avg i(v_drv) from=17n to=25n > /dev/null
meas tran pad_hi  avg v(pad)   from=17.6n to=18.95n > /dev/null
meas tran pad_lo  avg v(pad)   from=19.6n to=20.95n > /dev/null
let th20 = pad_lo + 0.2*(pad_hi - pad_lo)
let th80 = pad_lo + 0.8*(pad_hi - pad_lo)
meas tran fall_s trig v(pad) val=$&th80 fall=1 td=18.9n targ v(pad) val=$&th20 fall=1 td=18.9n > /dev/null
meas tran rise_s trig v(pad) val=$&th20 rise=1 td=20.9n targ v(pad) val=$&th80 rise=1 td=20.9n > /dev/null
let th50   = (pad_lo + pad_hi)/2
let d_diff = v(d_p) - v(d_n)
meas tran delay_fall_s trig d_diff val=0 fall=1 td=18.9n targ v(pad) val=$&th50 fall=1 td=18.9n > /dev/null
meas tran delay_rise_s trig d_diff val=0 rise=1 td=20.9n targ v(pad) val=$&th50 rise=1 td=20.9n > /dev/null

* input charge per side over one edge each way, d_p and dd_p rise late
meas tran d_p_hi avg v(d_p) from=17.6n to=18.95n > /dev/null
meas tran d_p_lo avg v(d_p) from=19.6n to=20.95n > /dev/null
meas tran d_n_hi avg v(d_n) from=19.6n to=20.95n > /dev/null
meas tran d_n_lo avg v(d_n) from=17.6n to=18.95n > /dev/null
let i_d_p  = (v(mux_p) - v(d_p))/10
let i_d_n  = (v(mux_n) - v(d_n))/10
let i_dd_p = (v(src_dd_p) - v(dd_p))/200
let i_dd_n = (v(src_dd_n) - v(dd_n))/200
meas tran q_d_p_late   integ i_d_p  from=20.9n to=21.45n > /dev/null
meas tran q_d_p_early  integ i_d_p  from=18.9n to=19.45n > /dev/null
meas tran q_d_n_late   integ i_d_n  from=20.9n to=21.45n > /dev/null
meas tran q_d_n_early  integ i_d_n  from=18.9n to=19.45n > /dev/null
meas tran q_dd_p_late  integ i_dd_p from=21.4n to=21.95n > /dev/null
meas tran q_dd_p_early integ i_dd_p from=19.4n to=19.95n > /dev/null
meas tran q_dd_n_late  integ i_dd_n from=21.4n to=21.95n > /dev/null
meas tran q_dd_n_early integ i_dd_n from=19.4n to=19.95n > /dev/null

* ------------------------------------------------------------------------------
* Edge codes
* ------------------------------------------------------------------------------
* Code k falls at 28 + 4k ns and rises at 29 + 4k ns, levels from the 250 ps
* before each edge.
meas tran mux_avg avg i(v_mux) from=17n to=25n > /dev/null
let mux_r = (d_p_hi - d_p_lo)/(-mux_avg)
let cin_d = ((q_d_p_late - q_d_p_early)/(d_p_hi - d_p_lo) + (q_d_n_early - q_d_n_late)/(d_n_hi - d_n_lo))/4
set edge_failed = 0
foreach k 0 1 2 3
  let t_hi = $k*4e-9 + 27.7e-9
  let t_lo = $k*4e-9 + 28.7e-9
  let t_fall = $k*4e-9 + 27.95e-9
  let t_rise = $k*4e-9 + 28.95e-9
  meas tran e_hi avg v(pad) from=$&t_hi to=$&t_fall > /dev/null
  meas tran e_lo avg v(pad) from=$&t_lo to=$&t_rise > /dev/null
  meas tran m_hi avg v(d_p) from=$&t_hi to=$&t_fall > /dev/null
  meas tran m_lo avg v(d_p) from=$&t_lo to=$&t_rise > /dev/null
  meas tran n_hi avg v(d_n) from=$&t_lo to=$&t_rise > /dev/null
  meas tran n_lo avg v(d_n) from=$&t_hi to=$&t_fall > /dev/null
  let e20 = e_lo + 0.2*(e_hi - e_lo)
  let e80 = e_lo + 0.8*(e_hi - e_lo)
  let m20 = m_lo + 0.2*(m_hi - m_lo)
  let m80 = m_lo + 0.8*(m_hi - m_lo)
  let n20 = n_lo + 0.2*(n_hi - n_lo)
  let n80 = n_lo + 0.8*(n_hi - n_lo)
  let e_fall = -1
  let e_rise = -1
  let m_fall = -1
  let m_rise = -1
  let n_fall = -1
  let n_rise = -1
  meas tran e_fall trig v(pad) val=$&e80 fall=1 td=$&t_fall targ v(pad) val=$&e20 fall=1 td=$&t_fall > /dev/null
  meas tran e_rise trig v(pad) val=$&e20 rise=1 td=$&t_rise targ v(pad) val=$&e80 rise=1 td=$&t_rise > /dev/null
  meas tran m_fall trig v(d_p) val=$&m80 fall=1 td=$&t_fall targ v(d_p) val=$&m20 fall=1 td=$&t_fall > /dev/null
  meas tran m_rise trig v(d_p) val=$&m20 rise=1 td=$&t_rise targ v(d_p) val=$&m80 rise=1 td=$&t_rise > /dev/null
  meas tran n_rise trig v(d_n) val=$&n20 rise=1 td=$&t_fall targ v(d_n) val=$&n80 rise=1 td=$&t_fall > /dev/null
  meas tran n_fall trig v(d_n) val=$&n80 fall=1 td=$&t_rise targ v(d_n) val=$&n20 fall=1 td=$&t_rise > /dev/null
  if e_fall <= 0 | e_rise <= 0 | m_fall <= 0 | m_rise <= 0 | n_fall <= 0 | n_rise <= 0
    set edge_failed = 1
  end

  * pad edge, the slower of rise and fall
  let x = 1e12*e_rise
  set pad_rise$k = $&x
  let x = 1e12*e_fall
  set pad_fall$k = $&x
  let x = 1e12*e_rise
  if e_fall > e_rise
    let x = 1e12*e_fall
  end
  set pad_edge$k = $&x
  let x = 1e3*(e_hi - e_lo)
  set pad_swing$k = $&x

  * mux edge into the gates, the slowest of its four, and swing, the smaller side
  let x = m_rise
  if m_fall > x
    let x = m_fall
  end
  if n_rise > x
    let x = n_rise
  end
  if n_fall > x
    let x = n_fall
  end
  let m_edge = x
  let x = 1e12*m_edge
  set mux_edge$k = $&x
  let x = m_hi - m_lo
  if n_hi - n_lo < x
    let x = n_hi - n_lo
  end
  set mux_swing$k = $&x

  * equivalent source: a 60 ps linear step through mux_r into a capacitance
  * beside the gates, the step's own 36 ps taken off in quadrature
  let x = 1e15*(sqrt(m_edge^2 - (36e-12)^2)/1.3863/mux_r - cin_d)
  set mux_c$k = $&x
end
if $edge_failed > 0
  echo tx_driver bench: a pad or mux edge at an edge code was not found
  quit 1
end
let x = mux_r
set mux_r_ohm = $&x

* edge law, the pad's 20-80 % edge over the four codes, in mean steps
let mean_step = ($pad_edge3 - $pad_edge0)/3
let step_low  = ($pad_edge1 - $pad_edge0)/mean_step
let step_mid  = ($pad_edge2 - $pad_edge1)/mean_step
let step_high = ($pad_edge3 - $pad_edge2)/mean_step
let x = max(max(step_low, step_mid), step_high)
set edge_step_max = $&x
let x = min(min(step_low, step_mid), step_high)
set edge_step_min = $&x
let x = 1
if $pad_edge1 <= $pad_edge0 | $pad_edge2 <= $pad_edge1 | $pad_edge3 <= $pad_edge2
  let x = 0
end
set edge_rising = $&x

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let main_ma           = 1e3*$main_trim
let main_code32_ma    = 1e3*$main_32
let trim_code         = $code
let replica_ma        = 1e3*($vdd_v - rep_avg)/$r_rep
let replica_ripple_ua = 1e6*(rep_max - rep_min)/$r_rep
let pad_high_v        = pad_hi
let pad_low_v         = pad_lo
let swing_mv          = 1e3*(pad_hi - pad_lo)
let rise_ps           = 1e12*rise_s
let fall_ps           = 1e12*fall_s
let edge_ps           = 1e12*rise_s
if fall_s > rise_s
  let edge_ps         = 1e12*fall_s
end
let delay_rise_ps     = 1e12*delay_rise_s
let delay_fall_ps     = 1e12*delay_fall_s
let pad_mean_ma       = 1e3*($vdd_v - pad_avg)/$r_load
let pad_mean_end_ma   = 1e3*$pad_mean_end
let tap_lsb_ua        = 1e6*($tap_63 - $tap_0)/63
let tap_max_ua        = 1e6*$tap_63
let tap_min_ua        = 1e6*$tap_0
let tap_mid_step_ua   = 1e6*($tap_32 - $tap_31)
let supply_ma         = -1e3*drv_avg
let power_mw          = -1e3*drv_avg*$vdd_v
let line_ma           = 1e3*($vdd_v - pad_avg)/50
let tail_node_v       = $tail_v
let cin_d_p_ff        = 1e15*(q_d_p_late - q_d_p_early)/(2*(d_p_hi - d_p_lo))
let cin_d_n_ff        = 1e15*(q_d_n_early - q_d_n_late)/(2*(d_n_hi - d_n_lo))
let cin_dd_p_ff       = 1e15*(q_dd_p_late - q_dd_p_early)/1.2
let cin_dd_n_ff       = 1e15*(q_dd_n_early - q_dd_n_late)/1.2
let r_rep_ohm         = $r_rep
let r_load_ohm        = $r_load
echo "main_ma = $&main_ma"
echo "main_code32_ma = $&main_code32_ma"
echo "trim_code = $&trim_code"
echo "replica_ma = $&replica_ma"
echo "replica_ripple_ua = $&replica_ripple_ua"
echo "pad_high_v = $&pad_high_v"
echo "pad_low_v = $&pad_low_v"
echo "swing_mv = $&swing_mv"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "edge_ps = $&edge_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "pad_mean_ma = $&pad_mean_ma"
echo "pad_mean_end_ma = $&pad_mean_end_ma"
echo "tap_lsb_ua = $&tap_lsb_ua"
echo "tap_max_ua = $&tap_max_ua"
echo "tap_min_ua = $&tap_min_ua"
echo "tap_mid_step_ua = $&tap_mid_step_ua"
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power_mw"
echo "line_ma = $&line_ma"
echo "tail_node_v = $&tail_node_v"
echo "cin_d_p_ff = $&cin_d_p_ff"
echo "cin_d_n_ff = $&cin_d_n_ff"
echo "cin_dd_p_ff = $&cin_dd_p_ff"
echo "cin_dd_n_ff = $&cin_dd_n_ff"
echo "r_rep_ohm = $&r_rep_ohm"
echo "r_load_ohm = $&r_load_ohm"
echo "mux_r_ohm = $mux_r_ohm"
echo "pad_edge0_ps = $pad_edge0"
echo "pad_edge1_ps = $pad_edge1"
echo "pad_edge2_ps = $pad_edge2"
echo "pad_edge3_ps = $pad_edge3"
echo "pad_rise0_ps = $pad_rise0"
echo "pad_rise1_ps = $pad_rise1"
echo "pad_rise2_ps = $pad_rise2"
echo "pad_rise3_ps = $pad_rise3"
echo "pad_fall0_ps = $pad_fall0"
echo "pad_fall1_ps = $pad_fall1"
echo "pad_fall2_ps = $pad_fall2"
echo "pad_fall3_ps = $pad_fall3"
echo "pad_swing0_mv = $pad_swing0"
echo "pad_swing1_mv = $pad_swing1"
echo "pad_swing2_mv = $pad_swing2"
echo "pad_swing3_mv = $pad_swing3"
echo "mux_edge0_ps = $mux_edge0"
echo "mux_edge1_ps = $mux_edge1"
echo "mux_edge2_ps = $mux_edge2"
echo "mux_edge3_ps = $mux_edge3"
echo "mux_swing0_v = $mux_swing0"
echo "mux_swing1_v = $mux_swing1"
echo "mux_swing2_v = $mux_swing2"
echo "mux_swing3_v = $mux_swing3"
echo "mux_c0_ff = $mux_c0"
echo "mux_c1_ff = $mux_c1"
echo "mux_c2_ff = $mux_c2"
echo "mux_c3_ff = $mux_c3"
echo "edge_step_max = $edge_step_max"
echo "edge_step_min = $edge_step_min"
echo "edge_rising = $edge_rising"
rusage totiter traniter tranpoints time
.endc

.end

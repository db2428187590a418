tx_driver testbench, driver from tx_bias into a resistive channel stand-in
* ==============================================================================
* tx_driver.sp  driver levels, edges, taps and replica current
* ==============================================================================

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
* vbc is loaded by one CML tail unit
xm_vbc_load vbench vbc 0 0 sg13_lv_nmos w=4u l=0.5u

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
* CML data through 200 ohm, 40 ps edges
* ------------------------------------------------------------------------------
* d holds 1 until 11 ns while dd and the neighbours switch, then every stream
* repeats a balanced 16-bit pattern. The neighbours launch 250 ps late.
r_d_p     src_d_p   d_p   200
r_d_n     src_d_n   d_n   200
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

v_d_p src_d_p 0 dc {vdd} pwl(
+ 0n {vdd} 10.98n {vdd} 11.02n {vdd-0.6} 12.98n {vdd-0.6} 13.02n {vdd}
+ 13.48n {vdd} 13.52n {vdd-0.6} 13.98n {vdd-0.6} 14.02n {vdd} 14.48n {vdd}
+ 14.52n {vdd-0.6} 15.48n {vdd-0.6} 15.52n {vdd} 16.48n {vdd} 16.52n {vdd-0.6}
+ 16.98n {vdd-0.6} 17.02n {vdd} 18.98n {vdd} 19.02n {vdd-0.6} 20.98n {vdd-0.6}
+ 21.02n {vdd} 21.48n {vdd} 21.52n {vdd-0.6} 21.98n {vdd-0.6} 22.02n {vdd}
+ 22.48n {vdd} 22.52n {vdd-0.6} 23.48n {vdd-0.6} 23.52n {vdd} 24.48n {vdd}
+ 24.52n {vdd-0.6} 24.98n {vdd-0.6} 25.02n {vdd} )
v_d_n src_d_n 0 dc {vdd-0.6} pwl(
+ 0n {vdd-0.6} 10.98n {vdd-0.6} 11.02n {vdd} 12.98n {vdd} 13.02n {vdd-0.6}
+ 13.48n {vdd-0.6} 13.52n {vdd} 13.98n {vdd} 14.02n {vdd-0.6} 14.48n {vdd-0.6}
+ 14.52n {vdd} 15.48n {vdd} 15.52n {vdd-0.6} 16.48n {vdd-0.6} 16.52n {vdd}
+ 16.98n {vdd} 17.02n {vdd-0.6} 18.98n {vdd-0.6} 19.02n {vdd} 20.98n {vdd}
+ 21.02n {vdd-0.6} 21.48n {vdd-0.6} 21.52n {vdd} 21.98n {vdd} 22.02n {vdd-0.6}
+ 22.48n {vdd-0.6} 22.52n {vdd} 23.48n {vdd} 23.52n {vdd-0.6} 24.48n {vdd-0.6}
+ 24.52n {vdd} 24.98n {vdd} 25.02n {vdd-0.6} )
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
alter v_d_p dc = $vdd_v
alter v_d_n dc = $cml_low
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
alter v_d_p dc = $cml_low
alter v_d_n dc = $vdd_v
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
alter v_d_p dc = $vdd_v
alter v_d_n dc = $cml_low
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
save v(pad) v(rep) i(v_drv) v(src_d_p) v(src_d_n) v(d_p) v(d_n)
+ v(src_dd_p) v(src_dd_n) v(dd_p) v(dd_n)
tran 2p 25n 0 4p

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
let i_d_p  = (v(src_d_p) - v(d_p))/200
let i_d_n  = (v(src_d_n) - v(d_n))/200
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
let cin_d_p_ff        = 1e15*(q_d_p_late - q_d_p_early)/1.2
let cin_d_n_ff        = 1e15*(q_d_n_early - q_d_n_late)/1.2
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
.endc

.end

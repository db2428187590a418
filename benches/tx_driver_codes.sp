tx_driver code laws, tap weights across the 31/32 carry with driven code pins
* ==============================================================================
* tx_driver_codes.sp  tap laws at their major carry
* ==============================================================================

.include ../cells/tx_bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
v_drv     vdd    0  {vdd}
v_bench   vbench 0  {vdd}
v_logic   vlogic 0  {vdd}

* ------------------------------------------------------------------------------
* Bias, trim code 32
* ------------------------------------------------------------------------------
i_ref     vbench iref  100u
r_iref    vbench iref  1meg
v_trim_lo trim_lo 0 dc 0
v_trim_hi trim_hi 0 dc {vdd}
xbias iref trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi vbn vbc vdd 0 tx_bias

* ------------------------------------------------------------------------------
* Tap codes through the logic's output buffers, all at mid code 32
* ------------------------------------------------------------------------------
* Every code pin is driven as the placed logic drives it, by the kit's
* sg13g2_buf_1 with the flow's 10 fF output load, from the core supply.
.subckt bench_code_pin src pin vlogic
xbuf pin src vlogic 0 sg13g2_buf_1
c_load pin 0 10f
.ends bench_code_pin

v_post_0  src_post_0  0  dc 0
v_post_1  src_post_1  0  dc 0
v_post_2  src_post_2  0  dc 0
v_post_3  src_post_3  0  dc 0
v_post_4  src_post_4  0  dc 0
v_post_5  src_post_5  0  dc {vdd}

v_ca0_0   src_ca0_0   0  dc 0
v_ca0_1   src_ca0_1   0  dc 0
v_ca0_2   src_ca0_2   0  dc 0
v_ca0_3   src_ca0_3   0  dc 0
v_ca0_4   src_ca0_4   0  dc 0
v_ca0_5   src_ca0_5   0  dc {vdd}

v_ca1_0   src_ca1_0   0  dc 0
v_ca1_1   src_ca1_1   0  dc 0
v_ca1_2   src_ca1_2   0  dc 0
v_ca1_3   src_ca1_3   0  dc 0
v_ca1_4   src_ca1_4   0  dc 0
v_ca1_5   src_ca1_5   0  dc {vdd}

v_cb0_0   src_cb0_0   0  dc 0
v_cb0_1   src_cb0_1   0  dc 0
v_cb0_2   src_cb0_2   0  dc 0
v_cb0_3   src_cb0_3   0  dc 0
v_cb0_4   src_cb0_4   0  dc 0
v_cb0_5   src_cb0_5   0  dc {vdd}

v_cb1_0   src_cb1_0   0  dc 0
v_cb1_1   src_cb1_1   0  dc 0
v_cb1_2   src_cb1_2   0  dc 0
v_cb1_3   src_cb1_3   0  dc 0
v_cb1_4   src_cb1_4   0  dc 0
v_cb1_5   src_cb1_5   0  dc {vdd}

xpin_post_0  src_post_0  post_0  vlogic bench_code_pin
xpin_post_1  src_post_1  post_1  vlogic bench_code_pin
xpin_post_2  src_post_2  post_2  vlogic bench_code_pin
xpin_post_3  src_post_3  post_3  vlogic bench_code_pin
xpin_post_4  src_post_4  post_4  vlogic bench_code_pin
xpin_post_5  src_post_5  post_5  vlogic bench_code_pin

xpin_ca0_0   src_ca0_0   ca0_0   vlogic bench_code_pin
xpin_ca0_1   src_ca0_1   ca0_1   vlogic bench_code_pin
xpin_ca0_2   src_ca0_2   ca0_2   vlogic bench_code_pin
xpin_ca0_3   src_ca0_3   ca0_3   vlogic bench_code_pin
xpin_ca0_4   src_ca0_4   ca0_4   vlogic bench_code_pin
xpin_ca0_5   src_ca0_5   ca0_5   vlogic bench_code_pin

xpin_ca1_0   src_ca1_0   ca1_0   vlogic bench_code_pin
xpin_ca1_1   src_ca1_1   ca1_1   vlogic bench_code_pin
xpin_ca1_2   src_ca1_2   ca1_2   vlogic bench_code_pin
xpin_ca1_3   src_ca1_3   ca1_3   vlogic bench_code_pin
xpin_ca1_4   src_ca1_4   ca1_4   vlogic bench_code_pin
xpin_ca1_5   src_ca1_5   ca1_5   vlogic bench_code_pin

xpin_cb0_0   src_cb0_0   cb0_0   vlogic bench_code_pin
xpin_cb0_1   src_cb0_1   cb0_1   vlogic bench_code_pin
xpin_cb0_2   src_cb0_2   cb0_2   vlogic bench_code_pin
xpin_cb0_3   src_cb0_3   cb0_3   vlogic bench_code_pin
xpin_cb0_4   src_cb0_4   cb0_4   vlogic bench_code_pin
xpin_cb0_5   src_cb0_5   cb0_5   vlogic bench_code_pin

xpin_cb1_0   src_cb1_0   cb1_0   vlogic bench_code_pin
xpin_cb1_1   src_cb1_1   cb1_1   vlogic bench_code_pin
xpin_cb1_2   src_cb1_2   cb1_2   vlogic bench_code_pin
xpin_cb1_3   src_cb1_3   cb1_3   vlogic bench_code_pin
xpin_cb1_4   src_cb1_4   cb1_4   vlogic bench_code_pin
xpin_cb1_5   src_cb1_5   cb1_5   vlogic bench_code_pin

* ------------------------------------------------------------------------------
* Driver, d at 1 and every tap's data at 0, CML levels
* ------------------------------------------------------------------------------
xdut d_p d_n dd_p dd_n a_p a_n ad_p ad_n b_p b_n bd_p bd_n
+ post_0 post_1 post_2 post_3 post_4 post_5
+ ca0_0 ca0_1 ca0_2 ca0_3 ca0_4 ca0_5
+ ca1_0 ca1_1 ca1_2 ca1_3 ca1_4 ca1_5
+ cb0_0 cb0_1 cb0_2 cb0_3 cb0_4 cb0_5
+ cb1_0 cb1_1 cb1_2 cb1_3 cb1_4 cb1_5
+ vbn pad rep vdd 0 tx_driver

v_d_p     d_p    0  dc {vdd}
v_d_n     d_n    0  dc {vdd-0.6}
v_dd_p    dd_p   0  dc {vdd-0.6}
v_dd_n    dd_n   0  dc {vdd}
v_a_p     a_p    0  dc {vdd-0.6}
v_a_n     a_n    0  dc {vdd}
v_ad_p    ad_p   0  dc {vdd-0.6}
v_ad_n    ad_n   0  dc {vdd}
v_b_p     b_p    0  dc {vdd-0.6}
v_b_n     b_n    0  dc {vdd}
v_bd_p    bd_p   0  dc {vdd-0.6}
v_bd_n    bd_n   0  dc {vdd}

* channel stand-in: line and far termination as 50 ohm
r_line    pad vbench 50

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
* Every step is an operating point. The pad voltage is linear in the driver's
* current, so its steps stand for the current's.
.control
set num_threads=1

op
let x = v(vdd)
set vdd_v = $&x
let x = v(vdd) - 0.6
set cml_low = $&x

* each tap with its own data at 1, at codes 0, 31, 32 and 63
set taps = ( post ca0 ca1 cb0 cb1 )
set streams = ( dd a ad b bd )
set index = 1
repeat 5
  set tap = $taps[$index]
  set stream = $streams[$index]
  alter v_{$stream}_p dc = $vdd_v
  alter v_{$stream}_n dc = $cml_low
  foreach c 0 31 32 63
    foreach k 0 1 2 3 4 5
      let level = $vdd_v*(floor($c/2^$k) - 2*floor($c/2^($k+1)))
      alter v_{$tap}_$k dc = $&level
    end
    op
    let x = $vdd_v - v(pad)
    set law_$c = $&x
  end

  * 31/32 carry in mean steps, rising over the codes measured
  let x = 63*($law_32 - $law_31)/($law_63 - $law_0)
  set {$tap}_carry = $&x
  let x = 1
  if $law_31 <= $law_0 | $law_32 <= $law_31 | $law_63 <= $law_32
    let x = 0
  end
  set {$tap}_rising = $&x

  foreach k 0 1 2 3 4 5
    let level = $vdd_v*(floor(32/2^$k) - 2*floor(32/2^($k+1)))
    alter v_{$tap}_$k dc = $&level
  end
  alter v_{$stream}_p dc = $cml_low
  alter v_{$stream}_n dc = $vdd_v
  let x = $index + 1
  set index = $&x
end

echo "post_carry = $post_carry"
echo "post_rising = $post_rising"
echo "ca0_carry = $ca0_carry"
echo "ca0_rising = $ca0_rising"
echo "ca1_carry = $ca1_carry"
echo "ca1_rising = $ca1_rising"
echo "cb0_carry = $cb0_carry"
echo "cb0_rising = $cb0_rising"
echo "cb1_carry = $cb1_carry"
echo "cb1_rising = $cb1_rising"
rusage totiter traniter tranpoints time
.endc

.end

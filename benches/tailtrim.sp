tailtrim testbench, comparator offset and tail trim on one mismatch sample
* ==============================================================================
* tailtrim.sp  tail current after the comparator and tail searches
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
v_drv     vdd    0  {vdd}
v_bench   vbench 0  {vdd}

* ------------------------------------------------------------------------------
* Bias, tail trim code 32 until the search
* ------------------------------------------------------------------------------
i_ref     vbench iref  100u
r_iref    vbench iref  1meg
v_tt0     tt0    0  dc 0
v_tt1     tt1    0  dc 0
v_tt2     tt2    0  dc 0
v_tt3     tt3    0  dc 0
v_tt4     tt4    0  dc 0
v_tt5     tt5    0  dc {vdd}
xbias iref tt0 tt1 tt2 tt3 tt4 tt5 vbn vbc vdd 0 tx_bias

* ------------------------------------------------------------------------------
* Driver, every tap at its reset code 32
* ------------------------------------------------------------------------------
v_code_lo code_lo 0 dc 0
v_code_hi code_hi 0 dc {vdd}
xdrv d_p d_n dd_p dd_n a_p a_n ad_p ad_n b_p b_n bd_p bd_n
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ vbn pad rep vdd 0 tx_driver

* channel stand-in: line and far termination as 50 ohm, pad and ESD as 200 fF
r_line    pad vbench 50
c_pad     pad 0      200f

* known currents out of rep and ref, used only in the resistance operating point
i_rep_sink rep 0 dc 0
i_ref_sink ref 0 dc 0

* ------------------------------------------------------------------------------
* CML data through 200 ohm, 40 ps edges
* ------------------------------------------------------------------------------
* d and dd hold 1, so the main tail flows into the replica. The neighbours
* switch at 2 Gb/s from 250 ps on, a as 1010 and b as 1100, and ad and bd
* follow one UI later.
v_d_p     src_d_p   0  dc {vdd}
v_d_n     src_d_n   0  dc {vdd-0.6}
v_dd_p    src_dd_p  0  dc {vdd}
v_dd_n    src_dd_n  0  dc {vdd-0.6}
v_a_p     src_a_p   0  pulse({vdd-0.6} {vdd} 0.23n 40p 40p 460p 1n)
v_a_n     src_a_n   0  pulse({vdd} {vdd-0.6} 0.23n 40p 40p 460p 1n)
v_ad_p    src_ad_p  0  pulse({vdd-0.6} {vdd} 0.73n 40p 40p 460p 1n)
v_ad_n    src_ad_n  0  pulse({vdd} {vdd-0.6} 0.73n 40p 40p 460p 1n)
v_b_p     src_b_p   0  pulse({vdd-0.6} {vdd} 0.23n 40p 40p 960p 2n)
v_b_n     src_b_n   0  pulse({vdd} {vdd-0.6} 0.23n 40p 40p 960p 2n)
v_bd_p    src_bd_p  0  pulse({vdd-0.6} {vdd} 0.73n 40p 40p 960p 2n)
v_bd_n    src_bd_n  0  pulse({vdd} {vdd-0.6} 0.73n 40p 40p 960p 2n)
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

* ------------------------------------------------------------------------------
* Comparator, trim code 32 until the search
* ------------------------------------------------------------------------------
* 125 MHz CMOS clock through 100 ohm, the logic's decision rate. Every
* decision, offset or tail, is the first edge of a run, at 1.98 ns, after
* 1.75 ns of switching neighbours. The comparator's threshold moves by up to
* 1 mV once it is clocked for many cycles, and the same timing in both
* searches keeps that out of the result.
v_ck      src_ck 0  pulse(0 {vdd} 1.96n 40p 40p 3.96n 8n)
r_ck      src_ck ck 100
v_ct0     ct0    0  dc 0
v_ct1     ct1    0  dc 0
v_ct2     ct2    0  dc 0
v_ct3     ct3    0  dc 0
v_ct4     ct4    0  dc 0
v_ct5     ct5    0  dc {vdd}
v_cal     cal    0  dc 0
xcmp rep ref iref ck ct0 ct1 ct2 ct3 ct4 ct5 cal dec vdd 0 tx_calcmp

* load: the logic's synchroniser flop
c_dec     dec    0  5f

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
* Each decision is one transient from the operating point at its code, which
* is the settled state that the logic waits for after a code change. The
* transient is noiseless and the neighbours repeat with the comparator's
* clock, so a second decision at the same code would repeat the first, and
* the logic's vote is one decision here.
.control
set num_threads=1

op
let x = v(vdd)
set vdd_v = $&x
let x = v(iref)
set iref_node_v = $&x

* comparator offset, cal = 1: a larger code moves dec towards 1, so a first 1
* steps down
alter v_cal dc = $vdd_v
set code = 32
set first = -1
set cmp_decisions = 0
repeat 64
  foreach k 0 1 2 3 4 5
    let level = $vdd_v*(floor($code/2^$k) - 2*floor($code/2^($k+1)))
    alter v_ct$k dc = $&level
  end
  tran 10p 3.2n
  meas tran q find v(dec) at=3.1n > /dev/null
  set decision = 0
  if q > $vdd_v/2
    set decision = 1
  end
  destroy all
  let x = $cmp_decisions + 1
  set cmp_decisions = $&x
  if $first < 0
    set first = $decision
  else
    if $decision ne $first
      break
    end
  end
  if $first > 0
    if $code = 0
      break
    end
    let x = $code - 1
  else
    if $code = 63
      break
    end
    let x = $code + 1
  end
  set code = $&x
end
set cmp_code = $code
alter v_cal dc = 0

* tail, cal = 0: dec = 1 means the tail is too large, so a first 1 steps down
set code = 32
set first = -1
set tail_decisions = 0
repeat 64
  foreach k 0 1 2 3 4 5
    let level = $vdd_v*(floor($code/2^$k) - 2*floor($code/2^($k+1)))
    alter v_tt$k dc = $&level
  end
  tran 10p 3.2n
  meas tran q find v(dec) at=3.1n > /dev/null
  set decision = 0
  if q > $vdd_v/2
    set decision = 1
  end
  destroy all
  let x = $tail_decisions + 1
  set tail_decisions = $&x
  if $first < 0
    set first = $decision
  else
    if $decision ne $first
      break
    end
  end
  if $first > 0
    if $code = 0
      break
    end
    let x = $code - 1
  else
    if $code = 63
      break
    end
    let x = $code + 1
  end
  set code = $&x
end
set tail_code = $code

* ------------------------------------------------------------------------------
* Main tail current at the code found
* ------------------------------------------------------------------------------
* The replica's mean voltage with d at 1 and then at 0, neighbours switching,
* over one period of b. Their difference over the replica resistance is the
* main tail alone: a current that reached the replica from anywhere else
* would flow with d at 0 too.
tran 10p 4.25n
meas tran rep_one avg v(rep) from=2.25n to=4.25n > /dev/null
let x = rep_one
set rep_one_v = $&x
destroy all
let level = $vdd_v - 0.6
alter v_d_p dc = $&level
alter v_d_n dc = $vdd_v
tran 10p 4.25n
meas tran rep_zero avg v(rep) from=2.25n to=4.25n > /dev/null
let x = rep_zero
set rep_zero_v = $&x
destroy all

* ------------------------------------------------------------------------------
* Resistances of this sample
* ------------------------------------------------------------------------------
* iref is opened, so the tail and the reference copy carry no current, and
* the bench draws 8 mA from rep and 100 uA from ref, their working currents.
alter i_ref dc = 0
alter r_iref = 1e12
alter i_rep_sink dc = 8m
alter i_ref_sink dc = 100u
op
let x = ($vdd_v - v(rep))/8m
set r_rep = $&x
let x = ($vdd_v - v(ref))/100u
set r_ref = $&x

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let iref_ua        = 100 + ($vdd_v - $iref_node_v)
let ref_ohm        = $r_ref
let rep_ohm        = $r_rep
let main_ma        = 1e3*($rep_zero_v - $rep_one_v)/$r_rep
let target_ma      = 1e-3*iref_ua*$r_ref/$r_rep
let error_signed_pct = 100*(main_ma - target_ma)/8
let error_pct      = abs(error_signed_pct)
let cmp_code       = $cmp_code
let tail_code      = $tail_code
let cmp_decisions  = $cmp_decisions
let tail_decisions = $tail_decisions
echo "error_pct = $&error_pct"
echo "error_signed_pct = $&error_signed_pct"
echo "main_ma = $&main_ma"
echo "target_ma = $&target_ma"
echo "iref_ua = $&iref_ua"
echo "ref_ohm = $&ref_ohm"
echo "rep_ohm = $&rep_ohm"
echo "cmp_code = $&cmp_code"
echo "tail_code = $&tail_code"
echo "cmp_decisions = $&cmp_decisions"
echo "tail_decisions = $&tail_decisions"
.endc

.end

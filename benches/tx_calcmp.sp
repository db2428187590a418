tx_calcmp testbench, offset trim law, reference drop and decision time
* ==============================================================================
* tx_calcmp.sp  trim range and step, reference drop, decision time
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The comparator has a supply of its own, so the supply figure is the cell's,
* its reference current included.
v_cmp     vdd    0  {vdd}
v_bias    vbias  0  {vdd}
v_bench   vbench 0  {vdd}

* ------------------------------------------------------------------------------
* iref through tx_bias's diode, as in the transmitter
* ------------------------------------------------------------------------------
i_ref     vbench iref  100u
r_iref    vbench iref  1meg
v_bt_lo   bt_lo  0  dc 0
v_bt_hi   bt_hi  0  dc {vdd}
xbias iref bt_lo bt_lo bt_lo bt_lo bt_lo bt_hi vbn vbc vbias 0 tx_bias

* ------------------------------------------------------------------------------
* Replica stand-in, 25 ohm, and a known current out of ref
* ------------------------------------------------------------------------------
v_rep     src_rep  0  dc {vdd-0.2}
r_rep     src_rep  rep  25
i_ref_sink ref     0    dc 0

* ------------------------------------------------------------------------------
* Clock, 125 MHz CMOS through 100 ohm, rising at 0.98 ns + k x 8 ns
* ------------------------------------------------------------------------------
* The logic takes one decision in every 125 MHz word clock cycle.
v_ck      src_ck 0  pulse(0 {vdd} 0.96n 40p 40p 3.96n 8n)
r_ck      src_ck ck 100

* ------------------------------------------------------------------------------
* Trim code 32 through the logic's output buffers
* ------------------------------------------------------------------------------
* Every trim pin is driven as the placed logic drives it, by the kit's
* sg13g2_buf_1 with the flow's 10 fF output load, from the core supply.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
v_logic   vlogic 0  {vdd}

.subckt bench_code_pin src pin vlogic
xbuf pin src vlogic 0 sg13g2_buf_1
c_load pin 0 10f
.ends bench_code_pin

v_trim0   src_trim0  0  dc 0
v_trim1   src_trim1  0  dc 0
v_trim2   src_trim2  0  dc 0
v_trim3   src_trim3  0  dc 0
v_trim4   src_trim4  0  dc 0
v_trim5   src_trim5  0  dc {vdd}
xpin0     src_trim0  trim0  vlogic bench_code_pin
xpin1     src_trim1  trim1  vlogic bench_code_pin
xpin2     src_trim2  trim2  vlogic bench_code_pin
xpin3     src_trim3  trim3  vlogic bench_code_pin
xpin4     src_trim4  trim4  vlogic bench_code_pin
xpin5     src_trim5  trim5  vlogic bench_code_pin

* ------------------------------------------------------------------------------
* Comparator, inputs apart
* ------------------------------------------------------------------------------
v_cal     cal    0  dc 0
xdut rep ref iref ck trim0 trim1 trim2 trim3 trim4 trim5 cal dec vdd 0 tx_calcmp

* load: the logic's synchroniser flop
c_dec     dec    0  5f

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
* Results are kept in shell variables, because every op and tran starts a new
* plot. A threshold is found by bisection on x = v(ref) - v(rep), one clock
* edge a run from the operating point, and dec = 1 means x is above it.
.control
set num_threads=1

* reference drop, then its resistance from 100 uA drawn by the bench alone,
* with iref open so that the copy is off
op
let x = v(vdd)
set vdd_v = $&x
let x = v(ref)
set ref_v = $&x
let x = v(iref)
set iref_node_v = $&x
alter i_ref dc = 0
alter r_iref = 1e12
alter i_ref_sink dc = 100u
op
let x = ($vdd_v - v(ref))/100u
set r_ref = $&x
alter i_ref_sink dc = 0
alter i_ref dc = 100u
alter r_iref = 1meg

* offset search as the logic runs it, inputs shorted, one decision a code
alter v_cal dc = $vdd_v
set code = 32
set first = -1
repeat 64
  foreach k 0 1 2 3 4 5
    let level = $vdd_v*(floor($code/2^$k) - 2*floor($code/2^($k+1)))
    alter v_trim$k dc = $&level
  end
  tran 5p 3n
  meas tran q find v(dec) at=2.9n > /dev/null
  set decision = 0
  if q > $vdd_v/2
    set decision = 1
  end
  destroy all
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
set cal_code = $code
alter v_cal dc = 0

* thresholds at codes 0, 31, 32 and 63
foreach code 32 0 31 63 $cal_code
  foreach k 0 1 2 3 4 5
    let level = $vdd_v*(floor($code/2^$k) - 2*floor($code/2^($k+1)))
    alter v_trim$k dc = $&level
  end
  set lo = -0.08
  set hi = 0.08
  repeat 12
    let x = ($lo + $hi)/2
    set mid = $&x
    let level = $ref_v - $mid
    alter v_rep dc = $&level
    tran 5p 3n
    meas tran q find v(dec) at=2.9n > /dev/null
    if q > $vdd_v/2
      set hi = $mid
    else
      set lo = $mid
    end
    destroy all
  end
  let x = ($lo + $hi)/2
  set thr$code = $&x
  if $code = $cal_code
    set thr_cal = $&x
  end
end

* decision time at 1 mV either side of the threshold, code 32, from the
* clock's edge to the first latch input (set or clear) at mid-supply
foreach k 0 1 2 3 4 5
  let level = $vdd_v*(floor(32/2^$k) - 2*floor(32/2^($k+1)))
  alter v_trim$k dc = $&level
end
let half = $vdd_v/2
foreach side 1 -1
  let level = $ref_v - $thr32 - $side*1m
  alter v_rep dc = $&level
  tran 5p 9n
  if $side > 0
    meas tran t_dec trig v(ck) val=$&half rise=1 targ v(xdut.set) val=$&half rise=1 > /dev/null
    let x = 1e12*t_dec
    set decision_rise = $&x
  else
    meas tran t_dec trig v(ck) val=$&half rise=1 targ v(xdut.clear) val=$&half rise=1 > /dev/null
    let x = 1e12*t_dec
    set decision_fall = $&x
  end
  meas tran i_avg avg i(v_cmp) from=0.98n to=8.98n > /dev/null
  let x = -1e6*i_avg
  set supply_eval = $&x
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The trim is stated as the input it adds, so it grows with the code. The
* residual is the widest gap between adjacent thresholds, the most that the
* search can leave without mismatch.
let iref_ua          = 100 + ($vdd_v - $iref_node_v)
let ref_drop_mv      = 1e3*($vdd_v - $ref_v)
let ref_ohm          = $r_ref
let ref_current_ua   = 1e6*($vdd_v - $ref_v)/$r_ref
let copy_error_pct   = 100*(ref_current_ua/iref_ua - 1)
let offset_mid_mv    = -1e3*$thr32
let trim_low_mv      = 1e3*($thr32 - $thr0)
let trim_high_mv     = 1e3*($thr32 - $thr63)
let trim_range_mv    = -trim_low_mv
if trim_high_mv < trim_range_mv
  let trim_range_mv  = trim_high_mv
end
let trim_lsb_mv      = (trim_high_mv - trim_low_mv)/63
let trim_mid_step_mv = 1e3*($thr31 - $thr32)
let residual_mv      = trim_lsb_mv
if trim_mid_step_mv > residual_mv
  let residual_mv    = trim_mid_step_mv
end

* 31/32 carry of the added input in mean steps
let trim_carry       = 63*($thr31 - $thr32)/($thr0 - $thr63)
let trim_rising      = 1
if $thr31 >= $thr0 | $thr32 >= $thr31 | $thr63 >= $thr32
  let trim_rising    = 0
end
let cal_code         = $cal_code
let cal_residual_mv  = 1e3*$thr_cal
let decision_rise_ps = $decision_rise
let decision_fall_ps = $decision_fall
let decision_ps      = decision_rise_ps
if decision_fall_ps > decision_ps
  let decision_ps    = decision_fall_ps
end
let supply_ua        = $supply_eval
echo "iref_ua = $&iref_ua"
echo "ref_drop_mv = $&ref_drop_mv"
echo "ref_ohm = $&ref_ohm"
echo "ref_current_ua = $&ref_current_ua"
echo "copy_error_pct = $&copy_error_pct"
echo "offset_mid_mv = $&offset_mid_mv"
echo "trim_low_mv = $&trim_low_mv"
echo "trim_high_mv = $&trim_high_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_mid_step_mv = $&trim_mid_step_mv"
echo "residual_mv = $&residual_mv"
echo "cal_code = $&cal_code"
echo "cal_residual_mv = $&cal_residual_mv"
echo "decision_rise_ps = $&decision_rise_ps"
echo "decision_fall_ps = $&decision_fall_ps"
echo "decision_ps = $&decision_ps"
echo "supply_ua = $&supply_ua"
echo "trim_carry = $&trim_carry"
echo "trim_rising = $&trim_rising"
rusage totiter traniter tranpoints time
.endc

.end

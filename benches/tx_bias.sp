tx_bias testbench, trim law and CML unit current
* ==============================================================================
* tx_bias.sp  trim range and step, vbn and vbc
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
v_bias    vdd    0  {vdd}
v_drv     vdrv   0  {vdd}
v_bench   vbench 0  {vdd}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* iref source with 1 Mohm of output resistance
i_ref     vbench iref  100u
r_iref    vbench iref  1meg
xdut iref trim0 trim1 trim2 trim3 trim4 trim5 vbn vbc vdd 0 tx_bias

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
* Loads
* ------------------------------------------------------------------------------
* vbn drives the driver itself, held with d = 1 so the replica carries the
* main tail alone. Every tap sits at mid code with its data at 1.
v_hi      cml_hi 0  {vdd}
v_lo      cml_lo 0  {vdd-0.6}
v_code_lo code_lo 0 dc 0
v_code_hi code_hi 0 dc {vdd}
xdrv cml_hi cml_lo cml_hi cml_lo cml_hi cml_lo cml_hi cml_lo cml_hi cml_lo cml_hi cml_lo
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ vbn pad rep vdrv 0 tx_driver
r_line    pad vbench 50
i_rep_inj vbench rep dc 0

* vbc probes: one shared CML unit with its drain at 0.3 V and one at 0.6 V
v_unit_lo unit_lo 0 0.3
v_unit_hi unit_hi 0 0.6
xm_unit_lo unit_lo vbc 0 0 sg13_lv_nmos w=4u l=0.5u
xm_unit_hi unit_hi vbc 0 0 sg13_lv_nmos w=4u l=0.5u

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
* Every step is an operating point. Results are kept in shell variables,
* because every op starts a new plot.
.control
set num_threads=1

* code 32, with the replica resistance from a 1 mA step
op
let x = v(vdd)
set vdd_v = $&x
let x = v(rep)
set vrep_0 = $&x
let x = v(vbn)
set vbn_v = $&x
let x = v(vbc)
set vbc_v = $&x
let x = -i(v_unit_lo)
set unit_lo = $&x
let x = -i(v_unit_hi)
set unit_hi = $&x
let x = -i(v_bias)
set bias_supply = $&x
alter i_rep_inj dc = 1m
op
let x = (v(rep) - $vrep_0)/1m
set r_rep = $&x
alter i_rep_inj dc = 0
let x = ($vdd_v - $vrep_0)/$r_rep
set main_32 = $&x

* every code, for the end points and the largest and smallest step
set step_max = 0
set step_min = 1
set main_last = 0
set code = 0
repeat 64
  foreach k 0 1 2 3 4 5
    let level = $vdd_v*(floor($code/2^$k) - 2*floor($code/2^($k+1)))
    alter v_trim$k dc = $&level
  end
  op
  let x = ($vdd_v - v(rep))/$r_rep
  if $code = 0
    set main_0 = $&x
  else
    let step = x - $main_last
    if step > $step_max
      set step_max = $&step
    end
    if step < $step_min
      set step_min = $&step
    end
  end
  if $code = 63
    set main_63 = $&x
  end
  if $code = 31 | $code = 32
    set law_$code = $&x
  end
  set main_last = $&x
  let x = $code + 1
  set code = $&x
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let vbn_v             = $vbn_v
let vbc_v             = $vbc_v
let main_code0_ma     = 1e3*$main_0
let main_code32_ma    = 1e3*$main_32
let main_code63_ma    = 1e3*$main_63
let trim_min_pct      = 100*($main_0/$main_32 - 1)
let trim_max_pct      = 100*($main_63/$main_32 - 1)
let trim_lsb_pct      = 100*($main_63 - $main_0)/63/$main_32
let trim_step_max_pct = 100*$step_max/$main_32
let trim_step_min_pct = 100*$step_min/$main_32

* 31/32 carry in mean steps, rising over every code
let trim_carry        = 63*($law_32 - $law_31)/($main_63 - $main_0)
let trim_rising       = 0
if $step_min > 0
  let trim_rising     = 1
end
let vbc_unit_ua       = 1e6*$unit_lo
let vbc_unit_hi_ua    = 1e6*$unit_hi
let bias_supply_ua    = 1e6*$bias_supply
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "main_code0_ma = $&main_code0_ma"
echo "main_code32_ma = $&main_code32_ma"
echo "main_code63_ma = $&main_code63_ma"
echo "trim_min_pct = $&trim_min_pct"
echo "trim_max_pct = $&trim_max_pct"
echo "trim_lsb_pct = $&trim_lsb_pct"
echo "trim_step_max_pct = $&trim_step_max_pct"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "vbc_unit_ua = $&vbc_unit_ua"
echo "vbc_unit_hi_ua = $&vbc_unit_hi_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "trim_carry = $&trim_carry"
echo "trim_rising = $&trim_rising"
rusage totiter traniter tranpoints time
.endc

.end

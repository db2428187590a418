rx_front testbench: vref against the pad mean, divider, termination, ripple
* ==============================================================================
* rx_front.sp  vref code range, termination and kickback ripple
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The TX end and the clock sources sit on vbench, so that i(vdd) is the block's.
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}

* ------------------------------------------------------------------------------
* Block with the TX end at its pad
* ------------------------------------------------------------------------------
* The TX end is the driver's 50 ohm rppd termination and its mean current,
* behind the line's 35.8 ohm of DC resistance (1433 ohm/m over 25 mm).
* Data toggles 3 mA about the mean at 2 Gb/s.
vcal cal 0 0
xtx    txpad vbench 0 rppd w=6u l=2.04u m=2
isink  txpad 0 dc 6.05m pulse(4.55m 7.55m 0.1n 40p 40p 460p 1n)
rline  txpad pad 35.8
xdut   pad vref c0 c1 c2 c3 c4 cal vdd 0 rx_front

* ------------------------------------------------------------------------------
* Code through the logic's output buffers
* ------------------------------------------------------------------------------
* Every code pin is driven as the placed logic drives it, by the kit's
* sg13g2_buf_1 with the flow's 10 fF output load, from the core supply. Each
* pin also feeds the second copy below.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vlogic vlogic 0 {vdd}

.subckt bench_code_pin src pin vlogic
xbuf pin src vlogic 0 sg13g2_buf_1
c_load pin 0 10f
.ends bench_code_pin

vc0   src_c0 0 0
vc1   src_c1 0 0
vc2   src_c2 0 0
vc3   src_c3 0 0
vc4   src_c4 0 0
xpin0 src_c0 c0 vlogic bench_code_pin
xpin1 src_c1 c1 vlogic bench_code_pin
xpin2 src_c2 c2 vlogic bench_code_pin
xpin3 src_c3 c3 vlogic bench_code_pin
xpin4 src_c4 c4 vlogic bench_code_pin

* ------------------------------------------------------------------------------
* Clocked load
* ------------------------------------------------------------------------------
* Even data slicer and error sampler on cks, odd data slicer on cksb, inn on
* vref as in the receiver. Each q carries a 5 fF flop and 10 fF of wire.
vcks  cks_src  0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
vcksb cksb_src 0 pulse({vdd} 0 0.2n 40p 40p 460p 1n)
rcks  cks_src  cks  100
rcksb cksb_src cksb 100
vmid  mid 0 {vdd}
xeven  pad vref cks  0 0 0 0 0 mid qe  qeb vdd 0 rx_slicer_data
xodd   pad vref cksb 0 0 0 0 0 mid qo  qob vdd 0 rx_slicer_data
xerror pad vref cks  0 0 0 0 0 mid 0 0 0 0 0 0 mid qx  qxb vdd 0 rx_slicer
cqe  qe  0 15f
cqo  qo  0 15f
cqx  qx  0 15f

* ------------------------------------------------------------------------------
* Second copy for the termination and divider alone
* ------------------------------------------------------------------------------
* Its pad carries only a 1 mA test current, and its supply vdd2 feeds the divider
* and the termination only.
vdd2   vdd2 0 {vdd}
itest  pad2 0 dc 0
xdut2  pad2 vref2 c0 c1 c2 c3 c4 cal vdd2 0 rx_front

.control
set num_threads=1

* Every loop vector lives in the const plot, so that each op can read it.
let vh = 0
let code = 0
let bit = 0
let k = 0
let divider_ua = 0
let rterm_ohm = 0
let offset = 0
let vref_minus_pad_mv = 0
let vref_low_mv = 0
let vref_high_mv = 0
let best = 1e9
let bestcode = -1
let vref_centred_mv = 0
let levels = vector(32)

* divider current and termination, code 0
op
let const.vh = v(vdd)
let const.divider_ua = -i(vdd2)*1e6
alter itest dc = 1m
op
let const.rterm_ohm = (v(vdd2) - v(pad2))/1m
alter itest dc = 0

* every code with the line quiet
alter isink pulse = [ 6.05m 6.05m 0.1n 40p 40p 460p 1n ]
setplot const
let code = 0
while code < 32
  let k = 0
  while k < 5
    let bit = floor(code/(2^k)) - 2*floor(code/(2^(k+1)))
    let bit = bit*vh
    if k = 0
      alter vc0 dc = bit
    end
    if k = 1
      alter vc1 dc = bit
    end
    if k = 2
      alter vc2 dc = bit
    end
    if k = 3
      alter vc3 dc = bit
    end
    if k = 4
      alter vc4 dc = bit
    end
    let k = k + 1
  end
  op
  let const.offset = (v(vref) - v(pad))*1e3
  setplot const
  let levels[code] = offset
  if code = 0
    let vref_low_mv = offset
  end
  if code = 16
    let vref_minus_pad_mv = offset
  end
  if code = 31
    let vref_high_mv = offset
  end
  if abs(offset) < best
    let best = abs(offset)
    let bestcode = code
    let vref_centred_mv = offset
  end
  let code = code + 1
end

* kickback ripple at code 16 with data on the line
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = vh
alter isink pulse = [ 4.55m 7.55m 0.1n 40p 40p 460p 1n ]
tran 2p 8n
linearize v(vref)
let window = v(vref)[2000,3999]

* figures
let vref_minus_pad_mv = const.vref_minus_pad_mv
let vref_low_mv       = const.vref_low_mv
let vref_high_mv      = const.vref_high_mv
let vref_step_mv      = (const.vref_high_mv - const.vref_low_mv)/31
* range as for an offset-binary DAC, half the full scale of 32 codes
let vref_range_mv     = 16*vref_step_mv
let vref_centred_mv   = const.vref_centred_mv
let vref_centred_code = const.bestcode
let line = const.levels[0] + (const.levels[31] - const.levels[0])*vector(32)/31
let vref_bow_mv       = vecmax(abs(const.levels - line))
let divider_ua        = const.divider_ua
let rterm_ohm         = const.rterm_ohm
let vref_ripple_mv    = (vecmax(window) - vecmin(window))*1e3

* 15/16 carry in mean steps, rising over every code
let vref_carry        = 31*(const.levels[16] - const.levels[15])/(const.levels[31] - const.levels[0])
let vref_rising       = 0
if vecmin(const.levels[1,31] - const.levels[0,30]) > 0
  let vref_rising     = 1
end
print vref_minus_pad_mv vref_low_mv vref_high_mv vref_step_mv vref_range_mv
print vref_centred_mv vref_centred_code vref_bow_mv divider_ua rterm_ohm vref_ripple_mv
print vref_carry vref_rising
rusage totiter traniter tranpoints time
.endc
.end

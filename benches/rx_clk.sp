Biaxo RX clock path: rx_clk duty range, insertion delay, clock edges and current

* ==============================================================================
* rx_clk.sp  duty corrector against input duty and code
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* rx_clk has its own source so that its current can be read. The code
* buffers and the reset source are bench-side and draw no current from vdd.
vdd     vdd     0 {vdd}
vsl     vdd_sl  0 {vdd}
vdig    vdd_dig 0 {vdd}

* ------------------------------------------------------------------------------
* Forwarded clock, 1 GHz, 40 ps edges through 100 ohm
* ------------------------------------------------------------------------------
* The pulse width is set for each run in the control section.
vck     ck_src  0 pulse(0 {vdd} 0 40p 40p 460p 1n)
rck     ck_src  ck_in 100

* reset released at 1.5 ns
vrst    rst_src 0 pwl(0 {vdd} 1.5n {vdd} 1.54n 0)
rrst    rst_src rst 1k

* duty code, 32 to start
* Each pin is driven as the placed logic drives it, by the kit's buf_1 with
* the flow's 10 fF output load.
vdu0    du0_src 0 0
vdu1    du1_src 0 0
vdu2    du2_src 0 0
vdu3    du3_src 0 0
vdu4    du4_src 0 0
vdu5    du5_src 0 {vdd}
xbdu0   du0     du0_src vdd_dig 0 sg13g2_buf_1
xbdu1   du1     du1_src vdd_dig 0 sg13g2_buf_1
xbdu2   du2     du2_src vdd_dig 0 sg13g2_buf_1
xbdu3   du3     du3_src vdd_dig 0 sg13g2_buf_1
xbdu4   du4     du4_src vdd_dig 0 sg13g2_buf_1
xbdu5   du5     du5_src vdd_dig 0 sg13g2_buf_1
cdu0    du0     0 10f
cdu1    du1     0 10f
cdu2    du2     0 10f
cdu3    du3     0 10f
cdu4    du4     0 10f
cdu5    du5     0 10f

* ------------------------------------------------------------------------------
* Device and loads
* ------------------------------------------------------------------------------
xdut ck_in rst du0 du1 du2 du3 du4 du5 cks cksb ck500 ck250 vdd 0 rx_clk

* Samplers on their clocks, the even data slicer and the error sampler on
* cks and the odd data slicer on cksb, with every trim and threshold code at
* its middle. Their inputs sit at the pad's mean level with 4 mV between
* them, so that each decision is a small one. They have their own supply, so
* that vdd carries rx_clk's current alone.
.param cm = {vdd - 0.15}
vinp    inp_src 0 {cm + 0.002}
vinn    inn_src 0 {cm - 0.002}
rinp    inp_src inp 25
rinn    inn_src inn 25
vhi     hi      0 {vdd}
xsle inp inn cks  0 0 0 0 0 hi qe qeb vdd_sl 0 rx_slicer_data
xslr inp inn cks  0 0 0 0 0 hi 0 0 0 0 0 0 hi qr qrb vdd_sl 0 rx_slicer
xslo inp inn cksb 0 0 0 0 0 hi qo qob vdd_sl 0 rx_slicer_data

* The duty detector's cell is built beside this one, so its clock inputs
* are 5 fF each here.
* cks: duty detector 5 fF, rx_des clock buffer 3 fF, wire 10 fF
ccks    cks     0 18f
* cksb: duty detector 5 fF, rx_des clock buffer 3 fF, wire 10 fF
ccksb   cksb    0 18f
* ck500: wire to rx_des 5 fF; ck250: rx_des clock buffer 2 fF and wire 5 fF
cck500  ck500   0 5f
cck250  ck250   0 7f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Run plan
* ------------------------------------------------------------------------------
* Runs 0 to 5 are fixed: code 32, 0, 63 and 31 at 50 % input, then code 32
* at 42 and 58 %. Runs 6 to 14 try three codes around the one that the
* measured law predicts for each input duty, and the best is kept. Runs 15
* and 16 are the range ends against the input: code 63 at 42 % and code 0
* at 58 %.
let nrun    = 17
compose rduty values 50 50 50 50 42 58 42 42 42 50 50 50 58 58 58 42 58
compose rcode values 32 0 63 31 32 32 0 0 0 0 0 0 0 0 0 63 0
let result  = vector(17)
let lows    = vector(17)
let lowb    = vector(17)
let highs   = vector(17)
let highb   = vector(17)
let inss    = vector(17)
let insb    = vector(17)
let failed  = 0
let vsup    = 0
let ins     = 0
let cur     = 0
let bit     = 0
let pw      = 0
let run     = 0
let code    = 0
let rest    = 0
let half    = 0
let t0      = 0
let t1      = 0
let lsb     = 0
let guess   = 0
let pick    = 0
let j       = 0
let best    = vector(3)
let bestcode = vector(3)
let bestrun = vector(3)
let edge    = vector(4)
let tstop   = 0

while run < nrun

  * predicted codes, once the fixed runs are in
  if run = 6
    let lsb = (result[2] - result[1])/63
    if lsb <= 0
      let failed = failed + 1
      let lsb = 1
    end
    let j = 0
    while j < 3
      if j = 0
        let guess = 32 + (50 - result[4])/lsb
      end
      if j = 1
        let guess = 32 + (50 - result[0])/lsb
      end
      if j = 2
        let guess = 32 + (50 - result[5])/lsb
      end
      let pick = floor(guess + 0.5)
      if pick < 1
        let pick = 1
      end
      if pick > 62
        let pick = 62
      end
      let rcode[6 + 3*j] = pick - 1
      let rcode[7 + 3*j] = pick
      let rcode[8 + 3*j] = pick + 1
      let j = j + 1
    end
  end

  * input duty and code
  let code = rcode[run]
  if run > 0
    let pw = rduty[run]*1e-11 - 40e-12
    alter @vck[pulse] = [ 0 $&vsup 0 40e-12 40e-12 $&pw 1e-9 ]
    let rest = code
    let bit = rest - 2*floor(rest/2)
    let bit = bit*vsup
    alter vdu0 dc = $&bit
    let rest = floor(rest/2)
    let bit = rest - 2*floor(rest/2)
    let bit = bit*vsup
    alter vdu1 dc = $&bit
    let rest = floor(rest/2)
    let bit = rest - 2*floor(rest/2)
    let bit = bit*vsup
    alter vdu2 dc = $&bit
    let rest = floor(rest/2)
    let bit = rest - 2*floor(rest/2)
    let bit = bit*vsup
    alter vdu3 dc = $&bit
    let rest = floor(rest/2)
    let bit = rest - 2*floor(rest/2)
    let bit = bit*vsup
    alter vdu4 dc = $&bit
    let rest = floor(rest/2)
    let bit = rest - 2*floor(rest/2)
    let bit = bit*vsup
    alter vdu5 dc = $&bit
  end

  * the first run is longer, to hold one whole ck250 period for the current
  * A 5 ps step moves the duty by under 0.01 % against a 2 ps one and takes
  * a third of the time with the slicers on the clocks.
  if run = 0
    tran 5p 8.2n
  else
    tran 5p 5.2n
  end
  if run = 0
    let vsup = mean(v(vdd))
  end
  let half = vsup/2

  * sampling edges after three settled periods
  let m_ck = -1
  meas tran m_ck when v(ck_in)=$&half rise=4 > /dev/null
  let t0 = m_ck
  let m_s = -1
  meas tran m_s when v(cks)=$&half rise=1 from=$&t0 > /dev/null
  let t1 = m_s
  let m_b = -1
  meas tran m_b when v(cksb)=$&half rise=1 from=$&t1 > /dev/null
  let m_s2 = -1
  meas tran m_s2 when v(cks)=$&half rise=2 from=$&t0 > /dev/null
  if m_ck < 0 | m_s < 0 | m_b < 0 | m_s2 < 0
    let failed = failed + 1
    let result[run] = -1
  else
    let result[run] = 100*(m_b - m_s)/(m_s2 - m_s)
    let inss[run] = m_s - m_ck
    let insb[run] = m_b - m_ck
  end

  * high and low phases at the slicer pins
  let m_sf = -1
  meas tran m_sf when v(cks)=$&half fall=1 from=$&t1 > /dev/null
  let m_bf = -1
  meas tran m_bf when v(cksb)=$&half fall=1 from=$&m_b > /dev/null
  let m_b2 = -1
  meas tran m_b2 when v(cksb)=$&half rise=1 from=$&m_bf > /dev/null
  if m_sf < 0 | m_bf < 0 | m_b2 < 0
    let failed = failed + 1
  else
    let lows[run] = m_s2 - m_sf
    let lowb[run] = m_b2 - m_bf
    let highs[run] = m_sf - m_s
    let highb[run] = m_bf - m_b
  end

  * insertion delay, edges and current at code 32, 50 % input
  if run = 0
    let ins = m_s - m_ck
    let lo = 0.2*vsup
    let hi = 0.8*vsup
    let m_r1 = -1
    let m_r2 = -1
    meas tran m_r1 when v(cks)=$&lo rise=1 from=$&t0 > /dev/null
    meas tran m_r2 when v(cks)=$&hi rise=1 from=$&t0 > /dev/null
    let edge[0] = m_r2 - m_r1
    let m_f1 = -1
    let m_f2 = -1
    meas tran m_f1 when v(cks)=$&hi fall=1 from=$&t1 > /dev/null
    meas tran m_f2 when v(cks)=$&lo fall=1 from=$&t1 > /dev/null
    let edge[1] = m_f2 - m_f1
    if m_r1 < 0 | m_r2 < 0 | m_f1 < 0 | m_f2 < 0
      let failed = failed + 1
    end
    let m_r1 = -1
    let m_r2 = -1
    meas tran m_r1 when v(cksb)=$&lo rise=1 from=$&t1 > /dev/null
    meas tran m_r2 when v(cksb)=$&hi rise=1 from=$&t1 > /dev/null
    let edge[2] = m_r2 - m_r1
    let m_f1 = -1
    let m_f2 = -1
    meas tran m_f1 when v(cksb)=$&hi fall=1 from=$&m_b > /dev/null
    meas tran m_f2 when v(cksb)=$&lo fall=1 from=$&m_b > /dev/null
    let edge[3] = m_f2 - m_f1
    if m_r1 < 0 | m_r2 < 0 | m_f1 < 0 | m_f2 < 0
      let failed = failed + 1
    end
    let tstop = t1 + 4e-9
    let m_i = 1
    meas tran m_i avg i(vdd) from=$&t1 to=$&tstop > /dev/null
    if m_i > 0
      let failed = failed + 1
    end
    let cur = -m_i
  end

  destroy all
  let run = run + 1
end

* ------------------------------------------------------------------------------
* Best code for each input duty
* ------------------------------------------------------------------------------
let j = 0
while j < 3
  let best[j] = result[6 + 3*j]
  let bestcode[j] = rcode[6 + 3*j]
  let bestrun[j] = 6 + 3*j
  let run = 7 + 3*j
  while run < 9 + 3*j
    if abs(result[run] - 50) < abs(best[j] - 50)
      let best[j] = result[run]
      let bestcode[j] = rcode[run]
      let bestrun[j] = run
    end
    let run = run + 1
  end
  let j = j + 1
end

if failed > 0
  echo rx_clk bench: $&failed measurements failed, no figures printed
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let insertion_ps      = ins*1e12
let duty_min_pct      = result[1]
let duty_max_pct      = result[2]
let duty_lsb_pct      = (result[2] - result[1])/63
let duty_mid_step_pct = result[0] - result[3]
let current_ua        = cur*1e6
let code42 = bestcode[0]
let code50 = bestcode[1]
let code58 = bestcode[2]
let cks_rise_ps  = edge[0]*1e12
let cks_fall_ps  = edge[1]*1e12
let cksb_rise_ps = edge[2]*1e12
let cksb_fall_ps = edge[3]*1e12

* shortest phases over the three corrected input duties
let cks_low_ps  = 1e6
let cksb_low_ps = 1e6
let phase_min_ps = 1e6
let j = 0
while j < 3
  let run = bestrun[j]
  if lows[run]*1e12 < cks_low_ps
    let cks_low_ps = lows[run]*1e12
  end
  if lowb[run]*1e12 < cksb_low_ps
    let cksb_low_ps = lowb[run]*1e12
  end
  let phases = vector(4)
  let phases[0] = lows[run]*1e12
  let phases[1] = lowb[run]*1e12
  let phases[2] = highs[run]*1e12
  let phases[3] = highb[run]*1e12
  if vecmin(phases) < phase_min_ps
    let phase_min_ps = vecmin(phases)
  end
  let j = j + 1
end

* Sampling-edge shift at the corrected codes for 42 and 58 % against the one
* for 50 %, each edge from ck_in rising. The larger of the cks and the cksb
* shift is kept with its sign.
let run = bestrun[1]
let insertion50_ps = inss[run]*1e12
let shift = vector(2)
let j = 0
while j < 2
  let run = bestrun[2*j]
  let step_s = (inss[run] - inss[bestrun[1]])*1e12
  let step_b = (insb[run] - insb[bestrun[1]])*1e12
  if abs(step_s) >= abs(step_b)
    let shift[j] = step_s
  else
    let shift[j] = step_b
  end
  let j = j + 1
end
let shift42_ps = shift[0]
let shift58_ps = shift[1]
let duty63_at42_pct = result[15]
let duty0_at58_pct  = result[16]

let duty_pct = best[0]
print duty_pct
let duty_pct = best[1]
print duty_pct
let duty_pct = best[2]
print duty_pct
print insertion_ps duty_min_pct duty_max_pct duty_lsb_pct duty_mid_step_pct current_ua
print code42 code50 code58
print cks_rise_ps cks_fall_ps cksb_rise_ps cksb_fall_ps cks_low_ps cksb_low_ps
print phase_min_ps insertion50_ps shift42_ps shift58_ps duty63_at42_pct duty0_at58_pct

* code law at 50 % input, read by the post script for the carry steps
let duty_code0  = result[1]
let duty_code31 = result[3]
let duty_code32 = result[0]
let duty_code63 = result[2]
print duty_code0 duty_code31 duty_code32 duty_code63
.endc

.end

Biaxo RX sampler offsets: trim search with the calibration switch, then residual offset
* ==============================================================================
* offset.sp  sampler offset calibration on one mismatch seed
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The receiver runs from vdd; the TX end, the code lines and the bench
* sources sit on vbench and vlogic.
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vlogic vlogic 0 {vdd}

* ------------------------------------------------------------------------------
* Quiet line
* ------------------------------------------------------------------------------
* The victim's TX end is the driver's own 50 ohm rppd termination with the
* driver's static pad current, which is a DC current while the line is quiet.
* During the samplers' steps the TX holds the line at its data level: all
* zeros, the main tail 28 trim steps below its trimmed code and every tap at
* code 63, which sends no tap current with zeros. The pad then carries the
* main tail alone, 8 mA - 28 x 0.069 mA = 6.06 mA at tt (tx_bias step of
* 0.87 % of 7.98 mA), which is the mean of the data's two levels,
* (8 + 5 x 63 x 13 uA)/2. The residual probes move this current to move the
* pad against vref. The neighbours are quiet and terminated at both ends as
* the drivers and receivers would.
*
* The 6.06 mA is kept at every corner. The tail's step at slow and fast
* (0.86 % of 7.40 mA and 0.87 % of 8.71 mA) would give 6.22 and 5.88 mA, so
* the pad sits up to 3 mV (18 mV/mA) off the data's mean during the search.
* The trim's step follows no device current, and the residual is probed
* about vref with the switch open, so the figure does not follow this shift.
.include channel/ladder.sp
isink  pad_tx    0       dc 6.06m
xtxv   pad_tx    vbench  0 rppd w=4u l=5.9u m=8
xtxa   pad_na_tx vbench  0 rppd w=4u l=5.9u m=8
xtxb   pad_nb_tx vbench  0 rppd w=4u l=5.9u m=8
xrxa   pad_na_rx vbench  0 rppd w=6u l=2.04u m=2
xrxb   pad_nb_rx vbench  0 rppd w=6u l=2.04u m=2
xch    pad_na_tx pad_tx pad_nb_tx pad_na_rx pad pad_nb_rx biaxo_channel

* ------------------------------------------------------------------------------
* Front end at vref code 16, calibration switch on
* ------------------------------------------------------------------------------
vcal   cal 0 {vdd}
xfront pad vref 0 0 0 0 vlogic cal vdd 0 rx_front

* ------------------------------------------------------------------------------
* Clock path at duty code 32, as during calibration
* ------------------------------------------------------------------------------
* Forwarded clock of 50 ps edges through 100 ohm, as the lane's clock lane.
vfwd   fwd_src 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
rfwd   fwd_src ck_fwd 100
vrst   rst_src 0 pwl(0 {vdd} 1.5n {vdd} 1.54n 0)
rrst   rst_src rst 1k
xclk   ck_fwd rst 0 0 0 0 0 vlogic cks cksb ck500 ck250 vdd 0 rx_clk

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------
* The even and odd samplers are the data slicers, the error sampler keeps its
* threshold DAC at code 64. Trim codes come from one source a bit, set by the
* search below, and start at 32.
vetr0 etr0 0 0
vetr1 etr1 0 0
vetr2 etr2 0 0
vetr3 etr3 0 0
vetr4 etr4 0 0
vetr5 etr5 0 {vdd}
votr0 otr0 0 0
votr1 otr1 0 0
votr2 otr2 0 0
votr3 otr3 0 0
votr4 otr4 0 0
votr5 otr5 0 {vdd}
vxtr0 xtr0 0 0
vxtr1 xtr1 0 0
vxtr2 xtr2 0 0
vxtr3 xtr3 0 0
vxtr4 xtr4 0 0
vxtr5 xtr5 0 {vdd}

xeven pad vref cks  etr0 etr1 etr2 etr3 etr4 etr5 qe qeb vdd 0 rx_slicer_data
xodd  pad vref cksb otr0 otr1 otr2 otr3 otr4 otr5 qo qob vdd 0 rx_slicer_data
xerr  pad vref cks  xtr0 xtr1 xtr2 xtr3 xtr4 xtr5 0 0 0 0 0 0 vlogic qx qxb vdd 0 rx_slicer

* ------------------------------------------------------------------------------
* Deserialiser input stage
* ------------------------------------------------------------------------------
* The slicer outputs and the sampler clocks drive the devices of rx_des that
* they reach, its first flop of each chain and first two buffers of each
* clock, and the flops behind those are capacitors of the charge that their
* pins draw (benches/rx_des_input.inc). On the rx_des_input testbench the
* charge that cks, cksb, ck250 and each slicer output give this model and
* the whole rx_des agree within 0.1 % at every corner, and the first flops'
* clocks cross within 7 ps. The whole rx_des was half of this bench's cost.
* The include of the cell brings its flop and inverter, not rx_des itself.
*
* whole_des = 1 puts the whole rx_des back, to compare the two loads on the
* same seeds. The deserialiser comes after the samplers in the deck, so the
* samplers draw the same mismatch with either load.
.param whole_des = 0
.param whole = {whole_des}
.include cells/rx_des.spice
.include benches/rx_des_input.inc
.if (whole == 1)
xdes   qe qo qx cks cksb ck500 ck250 rst rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 re0 re1 re2 re3
+ vdd 0 rx_des
.else
xdes   qe qo qx cks cksb ck250 vdd 0 rx_des_input
.endif

.control
set num_threads=1
save v(vdd) v(cks) v(cksb) v(qe) v(qo) v(qx) v(pad) v(vref)

* ------------------------------------------------------------------------------
* State
* ------------------------------------------------------------------------------
* Every loop vector lives in the const plot, so that each run can read it.
* The first probe is at zero, where the current's map is least known, then
* 1.5 trim steps (of about 1 mV) below and above. The last wide probe is a
* little beyond the row's 8 mV, so that a sampler left outside it fails the
* row whatever the error of the map.
let vh = 0
let half = 0
let code = vector(3)*0 + 32
let votes = vector(3)*0
let range = vector(3)*0
let first = vector(3)*0 + 1
let fdec = vector(3)*0
let done = vector(3)*0
let rounds = 0
let d = 0
let bit = 0
let j = 0
let k = 0
let edge = vector(3)
let vote = vector(3)
let read = vector(3)
let decision = vector(3)
let now = 0
let tread = 0
let start_at = 0
let ones = vector(3)
let din = 0
let xset = 0
let inner_mv = vector(3)*0
let inner_mv[1] = -1.5
let inner_mv[2] = 1.5
let wide_mv = vector(2)
let wide_mv[0] = 4.5
let wide_mv[1] = 8.5
let low_tier = 0
let high_tier = 0
let i0 = 6.06
let slope = 18
let i_first = 0
let pad_first = 0
let pad_mv = 0
let current = 0
let probes = 0
let lo = vector(3)*0 - 1e3
let hi = vector(3)*0 + 1e3
let haslo = vector(3)*0
let hashi = vector(3)*0
let split_lo = vector(3)*0 + 1e3
let split_hi = vector(3)*0 - 1e3
let splits = vector(3)*0
let lowest = 1e3
let highest = -1e3

* ------------------------------------------------------------------------------
* Trim search, cal = 1
* ------------------------------------------------------------------------------
* One transient runs through the search and the probes, and stops at every
* vote, where the next codes are set. The three trims are searched together,
* as the logic's sampler step runs its three engines at once. Each starts at
* 32, its first vote sets its direction, and its code moves one step a vote
* until a vote differs from its first, and that code is kept. A code that
* reaches 0 or 63 without a toggle stays there. The transient is noiseless,
* so a vote is one decision, made on the first edge of the sampler's clock at
* least 300 ps after the codes changed and read 480 ps after that edge, where
* the deserialiser takes it. The next codes are set after the last read of
* the samplers still searching.
stop when time > 2.2n
tran 50p 1u
set tranplot = $curplot
let const.vh = v(vdd)[0]
let const.half = v(vdd)[0]/2
meas tran te when v(cks)=$&half rise=2
meas tran to when v(cksb)=$&half rise=1
let const.edge[0] = te
let const.edge[1] = to
let const.edge[2] = te
let const.now = 2.2n
setplot const

while vecmin(done) = 0
  let j = 0
  foreach side e o x
    let k = 0
    while k < 6
      let bit = vh*(floor(code[j]/2^k) - 2*floor(code[j]/2^(k+1)))
      alter v{$side}tr$&k dc = $&bit
      let k = k + 1
    end
    let j = j + 1
  end
  let vote = edge + ceil((now + 300p - edge)/1n)*1n
  let read = vote + 480p
  let now = vecmax((1 - done)*read) + 5p
  delete all
  stop when time > $&now
  resume
  setplot $tranplot
  if const.done[0] = 0
    let tread = read[0]
    meas tran qv0 find v(qe) at=$&tread
  end
  if const.done[1] = 0
    let tread = read[1]
    meas tran qv1 find v(qo) at=$&tread
  end
  if const.done[2] = 0
    let tread = read[2]
    meas tran qv2 find v(qx) at=$&tread
  end
  let const.decision[0] = qv0 gt half
  let const.decision[1] = qv1 gt half
  let const.decision[2] = qv2 gt half
  setplot const
  let rounds = rounds + 1

  let j = 0
  while j < 3
    if done[j] = 0
      let votes[j] = votes[j] + 1
      let d = decision[j]
      let bit = code[j]
      echo "search sampler $&j code $&bit decision $&d"
      if first[j] = 1
        let fdec[j] = d
        let first[j] = 0
      else
        let done[j] = d ne fdec[j]
      end
    end
    if done[j] = 0
      if fdec[j] = 1
        if code[j] = 63
          let range[j] = 1
          let done[j] = 1
        else
          let code[j] = code[j] + 1
        end
      else
        if code[j] = 0
          let range[j] = 1
          let done[j] = 1
        else
          let code[j] = code[j] - 1
        end
      end
    end
    let j = j + 1
  end
end
let search_votes = votes[0] + votes[1] + votes[2]
let search_rounds = rounds
let search_ns = now*1e9

* ------------------------------------------------------------------------------
* Residual offset, cal = 0
* ------------------------------------------------------------------------------
* The transient goes on with the switch open. Vref then relaxes towards its
* own level with the interpolator's 90 ns, which the probes follow because
* each measures pad minus vref. The pad is moved by the TX end's current.
* Its map starts from 6.06 mA and the line's 18 mV/mA at the pad. Once the
* current has moved by 50 uA from the first probe, the slope comes from the
* pad alone, which vref's drift does not move, and the offset is corrected
* after every probe. A probe takes two
* decisions of each sampler, on its first two edges at least 1.5 ns after
* the current changed, and pad minus vref as the mean over the clock period
* before the earliest of those edges, since the samplers' kickback leaves
* about 1 mV of ripple at the clock rate. The pad has settled to 3 % of a
* step 0.5 ns after the change, and a longer wait would add a clock period.
* A decision is read 950 ps after its edge, since near its threshold a
* sampler at slow has not resolved at 480 ps.
*
* A sampler can decide opposite to its previous decision over a band of a
* few millivolts (t0 after a 0, t1 after a 1, t0 below t1), so two decisions
* are taken. Two zeros put the level below t0, two ones above t1, and one of
* each inside the band. The residual is the band's middle, (t0 + t1)/2, and
* its bracket runs from the mean of the highest two-zero level and the
* highest split level to the mean of the lowest split level and the lowest
* two-one level. Without a split these are the plain bracket's ends. The
* probes are at 0, -1.5 and +1.5 mV, then at -4.5 and -8.5 mV while a
* sampler has no two-zero level, and at +4.5 and +8.5 mV while one has no
* two-one level.
alter vcal dc = 0
while probes < 7
  if probes < 3
    let xset = inner_mv[probes]
  else
    let xset = 0
    if haslo[0]*haslo[1]*haslo[2] = 0
      if low_tier < 2
        let xset = -wide_mv[low_tier]
        let low_tier = low_tier + 1
      end
    end
    if xset = 0
      if hashi[0]*hashi[1]*hashi[2] = 0
        if high_tier < 2
          let xset = wide_mv[high_tier]
          let high_tier = high_tier + 1
        end
      end
    end
    if xset = 0
      break
    end
  end

  let current = i0 - xset/slope
  alter isink dc = current*1e-3
  let vote = edge + ceil((now + 1.5n - edge)/1n)*1n
  let read = vote + 950p
  let now = vecmax(read) + 1n + 5p
  delete all
  stop when time > $&now
  resume
  setplot $tranplot
  let tread = read[0]
  meas tran qe1 find v(qe) at=$&tread
  meas tran qx1 find v(qx) at=$&tread
  let tread = read[0] + 1n
  meas tran qe2 find v(qe) at=$&tread
  meas tran qx2 find v(qx) at=$&tread
  let tread = read[1]
  meas tran qo1 find v(qo) at=$&tread
  let tread = read[1] + 1n
  meas tran qo2 find v(qo) at=$&tread
  let tread = vecmin(vote)
  let start_at = tread - 1n
  meas tran padm avg v(pad) from=$&start_at to=$&tread
  meas tran vrefm avg v(vref) from=$&start_at to=$&tread
  let const.din = (padm - vrefm)*1e3
  let const.pad_mv = padm*1e3
  let const.ones[0] = (qe1 gt half) + (qe2 gt half)
  let const.ones[1] = (qo1 gt half) + (qo2 gt half)
  let const.ones[2] = (qx1 gt half) + (qx2 gt half)
  setplot const
  echo "probe $&xset mV at $&din mV ones of two $&ones"

  let j = 0
  while j < 3
    if ones[j] = 0
      if din > lo[j]
        let lo[j] = din
      end
      let haslo[j] = 1
    end
    if ones[j] = 2
      if din < hi[j]
        let hi[j] = din
      end
      let hashi[j] = 1
    end
    if ones[j] = 1
      if din < split_lo[j]
        let split_lo[j] = din
      end
      if din > split_hi[j]
        let split_hi[j] = din
      end
      let splits[j] = 1
    end
    let j = j + 1
  end
  if din < lowest
    let lowest = din
  end
  if din > highest
    let highest = din
  end

  if probes = 0
    let i_first = current
    let pad_first = pad_mv
  else
    if abs(current - i_first) > 0.05
      let slope = (pad_first - pad_mv)/(current - i_first)
    end
  end
  let i0 = current + din/slope
  let probes = probes + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A closed bracket gives its middle and width. A sampler without a two-zero
* or a two-one level gets the outermost probe on that side, raised to the
* last probe's nominal 8.5 mV where the map fell short, and a width of 99 mV,
* so that it fails the row.
let closed = haslo*hashi
let split_lo = splits*split_lo + (1 - splits)*hi
let split_hi = splits*split_hi + (1 - splits)*lo
let bottom = (lo + split_hi)/2
let top = (split_lo + hi)/2
let outer = (1 - haslo)*lowest + haslo*highest
let short = abs(outer) lt wide_mv[1]
let outer = outer + short*(((outer gt 0) - (outer lt 0))*wide_mv[1] - outer)
let residual = closed*(bottom + top)/2 + (1 - closed)*outer
let width = closed*(top - bottom) + (1 - closed)*99
let residual_mv      = vecmax(abs(residual))
let residual_even_mv = residual[0]
let residual_odd_mv  = residual[1]
let residual_err_mv  = residual[2]
let width_even_mv    = width[0]
let width_odd_mv     = width[1]
let width_err_mv     = width[2]
let open_brackets    = 3 - closed[0] - closed[1] - closed[2]
let split_samplers   = splits[0] + splits[1] + splits[2]
let code_even        = code[0]
let code_odd         = code[1]
let code_err         = code[2]
let votes_even       = votes[0]
let votes_odd        = votes[1]
let votes_err        = votes[2]
let range_hits       = range[0] + range[1] + range[2]
let residual_probes  = probes
let sim_ns           = now*1e9
print residual_mv residual_even_mv residual_odd_mv residual_err_mv
print width_even_mv width_odd_mv width_err_mv open_brackets split_samplers
print code_even code_odd code_err votes_even votes_odd votes_err range_hits
print search_votes search_rounds search_ns residual_probes sim_ns
rusage totiter traniter tranpoints time
.endc
.end

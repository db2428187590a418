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
* (8 + 5 x 63 x 13 uA)/2. The residual search moves this current to move the
* pad against vref. The neighbours are quiet and terminated at both ends as
* the drivers and receivers would.
.include channel/ladder.sp
isink  pad_tx    0       dc 6.05m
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
* Deserialiser
* ------------------------------------------------------------------------------
* The whole rx_des loads the slicers and the clocks, as in the lane, although
* it is half of the run's cost.
xdes   qe qo qx cks cksb ck500 ck250 rst rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 re0 re1 re2 re3
+ vdd 0 rx_des

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------
* Trim codes come from one source a bit, set by the search below. Every
* threshold is at code 64.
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

xeven pad vref cks  etr0 etr1 etr2 etr3 etr4 etr5 0 0 0 0 0 0 vlogic qe qeb vdd 0 rx_slicer
xodd  pad vref cksb otr0 otr1 otr2 otr3 otr4 otr5 0 0 0 0 0 0 vlogic qo qob vdd 0 rx_slicer
xerr  pad vref cks  xtr0 xtr1 xtr2 xtr3 xtr4 xtr5 0 0 0 0 0 0 vlogic qx qxb vdd 0 rx_slicer

.control
set num_threads=1
save v(vdd) v(cks) v(cksb) v(qe) v(qo) v(qx) v(pad) v(vref)

* ------------------------------------------------------------------------------
* State
* ------------------------------------------------------------------------------
* Every loop vector lives in the const plot, so that each run can read it.
let vh = 0
let half = 0
let code = vector(3)
let code = code*0 + 32
let range = vector(3)
let range = range*0
let dec = vector(3)
let phase = 0
let first = 1
let fdec = 0
let d = 0
let bit = 0
let toggled = 0
let steps = 0
let search_steps = 0
let probes = 0
let k = 0
let j = 0
let edge = vector(3)
let vote = vector(3)
let read = vector(3)
let now = 0
let stop_at = 0
let start_at = 0
let tread = 0
let din = 0
let xset = 0
let d1 = 0
let d2 = 0
let slope = 0
let i0 = 0
let current = 0
let lo = vector(3)
let hi = vector(3)
let haslo = vector(3)
let hashi = vector(3)
let width = 0
let pick = 0
let need = 0
let levels = vector(4)
let levels[0] = -8
let levels[1] = 8
let levels[2] = -64
let levels[3] = 64

* ------------------------------------------------------------------------------
* Pad against the TX end current, cal = 0
* ------------------------------------------------------------------------------
alter vcal dc = 0
alter isink dc = 6.05m
op
let const.vh = v(vdd)
let const.half = v(vdd)/2
let const.d1 = (v(pad) - v(vref))*1e3
alter isink dc = 6.55m
op
let const.d2 = (v(pad) - v(vref))*1e3
setplot const
destroy all
let slope = (d1 - d2)/0.5
let i0 = 6.05 + d1/slope

* ------------------------------------------------------------------------------
* Trim search, cal = 1
* ------------------------------------------------------------------------------
* One transient runs through the whole search and stops at every vote, where
* the next code is set. Each trim starts at 32. The first vote sets the
* direction, and the code moves one step a vote until a vote differs from the
* first; that code is kept. A code that reaches 0 or 63 without a toggle stays
* there. The transient is noiseless, so a vote is one decision, made on the
* first edge of the sampler's clock at least 300 ps after the code changed and
* read 480 ps after that edge, where the deserialiser takes it. The samplers
* are searched in the sequencer's order.
alter vcal dc = vh
alter isink dc = 6.06m
stop when time > 2.2n
tran 50p 1u
set tranplot = $curplot
meas tran te when v(cks)=$&half rise=2
meas tran to when v(cksb)=$&half rise=1
let const.edge[0] = te
let const.edge[1] = to
let const.edge[2] = te
let const.now = 2.2n
setplot const

while phase < 3
  let k = 0
  while k < 6
    let bit = vh*(floor(code[0]/2^k) - 2*floor(code[0]/2^(k+1)))
    if k = 0
      alter vetr0 dc = bit
    end
    if k = 1
      alter vetr1 dc = bit
    end
    if k = 2
      alter vetr2 dc = bit
    end
    if k = 3
      alter vetr3 dc = bit
    end
    if k = 4
      alter vetr4 dc = bit
    end
    if k = 5
      alter vetr5 dc = bit
    end
    let bit = vh*(floor(code[1]/2^k) - 2*floor(code[1]/2^(k+1)))
    if k = 0
      alter votr0 dc = bit
    end
    if k = 1
      alter votr1 dc = bit
    end
    if k = 2
      alter votr2 dc = bit
    end
    if k = 3
      alter votr3 dc = bit
    end
    if k = 4
      alter votr4 dc = bit
    end
    if k = 5
      alter votr5 dc = bit
    end
    let bit = vh*(floor(code[2]/2^k) - 2*floor(code[2]/2^(k+1)))
    if k = 0
      alter vxtr0 dc = bit
    end
    if k = 1
      alter vxtr1 dc = bit
    end
    if k = 2
      alter vxtr2 dc = bit
    end
    if k = 3
      alter vxtr3 dc = bit
    end
    if k = 4
      alter vxtr4 dc = bit
    end
    if k = 5
      alter vxtr5 dc = bit
    end
    let k = k + 1
  end
  let vote = edge + ceil((now + 300p - edge)/1n)*1n
  let read = vote + 480p
  let tread = read[phase]
  let now = tread + 5p
  delete all
  stop when time > $&now
  resume
  setplot $tranplot
  if const.phase = 0
    meas tran qv find v(qe) at=$&tread
  end
  if const.phase = 1
    meas tran qv find v(qo) at=$&tread
  end
  if const.phase = 2
    meas tran qv find v(qx) at=$&tread
  end
  let const.d = qv gt half
  setplot const
  let steps = steps + 1
  let bit = code[phase]
  echo "search sampler $&phase code $&bit decision $&d"

  if first = 0
    if d = fdec
      let toggled = 0
    else
      let toggled = 1
    end
  else
    let toggled = 0
    let fdec = d
    let first = 0
  end
  if toggled = 1
    let phase = phase + 1
    let first = 1
  else
    if fdec = 1
      if code[phase] = 63
        let range[phase] = 1
        let phase = phase + 1
        let first = 1
      else
        let code[phase] = code[phase] + 1
      end
    else
      if code[phase] = 0
        let range[phase] = 1
        let phase = phase + 1
        let first = 1
      else
        let code[phase] = code[phase] - 1
      end
    end
  end
end
let search_steps = steps
let search_ns = now*1e9

* ------------------------------------------------------------------------------
* Residual offset, cal = 0
* ------------------------------------------------------------------------------
* A new transient from the operating point with the switch open. The pad is
* moved against vref by the TX end's current, whose map to pad minus vref is
* corrected after every probe. A probe votes on each sampler's first edge at
* least 1.3 ns after the current changed, and takes pad minus vref as its
* mean over the clock period before the earlier of those edges, since the
* samplers' kickback leaves about 1 mV of ripple at the clock rate. The
* probes are -8 and +8 mV, then -64 and +64 mV for a sampler still outside
* them. The brackets are then halved one sampler after the other, so that
* the pad moves far only twice, until every bracket is under 0.3 mV.
delete all
alter vcal dc = 0
let lo = lo*0 - 70
let hi = hi*0 + 70
let haslo = haslo*0
let hashi = hashi*0
let k = 0
let now = 0.4n
while probes < 40
  if k < 4
    let xset = levels[k]
    let k = k + 1
    if k > 2
      if xset < 0
        let need = 3 - haslo[0] - haslo[1] - haslo[2]
      else
        let need = 3 - hashi[0] - hashi[1] - hashi[2]
      end
      if need = 0
        continue
      end
    end
  else
    let pick = -1
    let j = 2
    while j >= 0
      if haslo[j]*hashi[j] > 0
        if hi[j] - lo[j] > 0.3
          let pick = j
        end
      end
      let j = j - 1
    end
    if pick < 0
      break
    end
    let xset = (lo[pick] + hi[pick])/2
  end

  let current = i0 - xset/slope
  alter isink dc = current*1e-3
  let vote = edge + ceil((now + 1.3n - edge)/1n)*1n
  let read = vote + 480p
  let now = vecmax(read) + 5p
  if probes = 0
    stop when time > $&now
    tran 50p 1u
    set tranplot = $curplot
  else
    delete all
    stop when time > $&now
    resume
    setplot $tranplot
  end
  let tread = read[0]
  meas tran qve find v(qe) at=$&tread
  meas tran qvx find v(qx) at=$&tread
  let tread = read[1]
  meas tran qvo find v(qo) at=$&tread
  let tread = vecmin(vote)
  let start_at = tread - 1n
  meas tran padm avg v(pad) from=$&start_at to=$&tread
  meas tran vrefm avg v(vref) from=$&start_at to=$&tread
  let const.din = (padm - vrefm)*1e3
  let const.dec[0] = qve gt half
  let const.dec[1] = qvo gt half
  let const.dec[2] = qvx gt half
  setplot const
  let probes = probes + 1
  let i0 = current + din/slope
  echo "probe $&xset mV at $&din mV decisions $&dec"

  let j = 0
  while j < 3
    if din > lo[j]
      if din < hi[j]
        if dec[j] = 1
          let hi[j] = din
          let hashi[j] = 1
        else
          let lo[j] = din
          let haslo[j] = 1
        end
      end
    end
    let j = j + 1
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A sampler left outside the probes gets about 67 mV.
let residual = (lo + hi)/2
let residual_even_mv  = residual[0]
let residual_odd_mv   = residual[1]
let residual_err_mv   = residual[2]
let residual_mv       = vecmax(abs(residual))
let residual_width_mv = vecmax(hi - lo)
let code_even         = code[0]
let code_odd          = code[1]
let code_err          = code[2]
let range_hits        = range[0] + range[1] + range[2]
let residual_probes   = probes
let residual_ns       = now*1e9
print residual_mv residual_even_mv residual_odd_mv residual_err_mv residual_width_mv
print code_even code_odd code_err range_hits
print search_steps search_ns residual_probes residual_ns
rusage totiter traniter tranpoints
.endc
.end

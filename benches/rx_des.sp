Biaxo RX deserialiser: rx_des behind rx_clk, two data slicers and the error sampler

* ==============================================================================
* rx_des.sp  deserialiser words and capture margins
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* rx_des has its own source so that its current can be read.
vdd     vdd     0 {vdd}
vclk    vdd_clk 0 {vdd}
vsl     vdd_sl  0 {vdd}
vbench  vbench  0 {vdd}

* The flops' outputs float while their clock is low, and at -40 C the
* junction leakage no longer holds them, so the operating point fails. 1 Tohm
* from every node to ground gives them a DC path that no edge can see.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Clocks from rx_clk at the lane's duty code
* ------------------------------------------------------------------------------
* The code is picked from the supply as the lane sets it: 27 at 1.14 V (slow),
* 29 at 1.20 V (tt) and 31 at 1.26 V (fast).
vck     ck_src  0 pulse(0 {vdd} 0 40p 40p 460p 1n)
rck     ck_src  ck_in 100
vrst    rst_src 0 pwl(0 {vdd} 1.5n {vdd} 1.54n 0)
rrst    rst_src rst 1k
vdu0    du0     0 {vdd}
vdu1    du1     0 {vdd > 1.17 && vdd < 1.23 ? 0 : vdd}
vdu2    du2     0 {vdd > 1.17 ? vdd : 0}
vdu3    du3     0 {vdd}
vdu4    du4     0 {vdd}
vdu5    du5     0 0
xclk ck_in rst du0 du1 du2 du3 du4 du5 cks cksb ck500 ck250 vdd_clk 0 rx_clk

* duty detector 5 fF and wire 10 fF on each sampler clock
ccks    cks     0 15f
ccksb   cksb    0 15f
cck250  ck250   0 5f

* ------------------------------------------------------------------------------
* Slicers on a pad-like input
* ------------------------------------------------------------------------------
* The pad stream is PRBS7 from the all-ones seed at 2 Gb/s, bit j centred
* 460 ps after j x 500 ps (td), midway between the sampling edges at slow
* and at fast. Even
* bits go to the even slicer on cks and odd bits to the odd slicer on cksb.
* The error slicer has its own stream, PRBS7 from bit 70 on its even bits and
* their complements between. Every other sample of each slicer is 35 mV from
* the reference (half the specified eye) and the others 100 mV (half the
* driver's swing), so that both the slowest and the fastest slicer answer
* are in the margins. Inputs come through the pad's 25 ohm.
.param cm = {vdd - 0.15}
.param as = 0.035
.param al = 0.100
vpad pad_src 0 pwl(
+ 0.00n {cm+as} 0.50n {cm+as} 0.56n {cm+as} 1.00n {cm+as} 1.06n {cm+al}
+ 1.50n {cm+al} 1.56n {cm+al} 2.00n {cm+al} 2.06n {cm+as} 2.50n {cm+as}
+ 2.56n {cm+as} 3.00n {cm+as} 3.06n {cm+al} 3.50n {cm+al} 3.56n {cm-al}
+ 4.00n {cm-al} 4.06n {cm-as} 4.50n {cm-as} 4.56n {cm-as} 5.00n {cm-as}
+ 5.06n {cm-al} 5.50n {cm-al} 5.56n {cm-al} 6.00n {cm-al} 6.06n {cm-as}
+ 6.50n {cm-as} 6.56n {cm+as} 7.00n {cm+as} 7.06n {cm-al} 7.50n {cm-al}
+ 7.56n {cm-al} 8.00n {cm-al} 8.06n {cm-as} 8.50n {cm-as} 8.56n {cm-as}
+ 9.00n {cm-as} 9.06n {cm-al} 9.50n {cm-al} 9.56n {cm+al} 10.00n {cm+al}
+ 10.06n {cm+as} 10.50n {cm+as} 10.56n {cm-as} 11.00n {cm-as} 11.06n {cm-al}
+ 11.50n {cm-al} 11.56n {cm-al} 12.00n {cm-al} 12.06n {cm-as} 12.50n {cm-as}
+ 12.56n {cm+as} 13.00n {cm+as} 13.06n {cm-al} 13.50n {cm-al} 13.56n {cm+al}
+ 14.00n {cm+al} 14.06n {cm-as} 14.50n {cm-as} 14.56n {cm-as} 15.00n {cm-as}
+ 15.06n {cm-al} 15.50n {cm-al} 15.56n {cm+al} 16.00n {cm+al} 16.06n {cm+as}
+ 16.50n {cm+as} 16.56n {cm+as} 17.00n {cm+as} 17.06n {cm+al} 17.50n {cm+al}
+ 17.56n {cm-al} 18.00n {cm-al} 18.06n {cm-as} 18.50n {cm-as} 18.56n {cm+as}
+ 19.00n {cm+as} 19.06n {cm-al} 19.50n {cm-al} 19.56n {cm-al} 20.00n {cm-al}
+ 20.06n {cm-as} 20.50n {cm-as} 20.56n {cm+as} 21.00n {cm+as} 21.06n {cm-al}
+ 21.50n {cm-al} 21.56n {cm+al} 22.00n {cm+al} 22.06n {cm+as} 22.50n {cm+as}
+ 22.56n {cm-as} 23.00n {cm-as} 23.06n {cm-al} 23.50n {cm-al} 23.56n {cm+al}
+ 24.00n {cm+al} 24.06n {cm+as} 24.50n {cm+as} 24.56n {cm+as} 25.00n {cm+as}
+ 25.06n {cm-al} 25.50n {cm-al} 25.56n {cm+al} 26.00n {cm+al} 26.06n {cm-as}
+ 26.50n {cm-as} 26.56n {cm+as} 27.00n {cm+as} 27.06n {cm-al} 27.50n {cm-al}
+ 27.56n {cm-al} 28.00n {cm-al} 28.06n {cm+as} 28.50n {cm+as} 28.56n {cm+as}
+ 29.00n {cm+as} 29.06n {cm+al} 29.50n {cm+al} 29.56n {cm+al} 30.00n {cm+al}
+ 30.06n {cm+as} 30.50n {cm+as} 30.56n {cm-as} 31.00n {cm-as} 31.06n {cm+al}
+ 31.50n {cm+al} 31.56n {cm-al} 32.00n {cm-al} 32.06n {cm-as} 32.50n {cm-as}
+ 32.56n {cm-as} 33.00n {cm-as} 33.06n {cm-al} 33.50n {cm-al} 33.56n {cm+al}
+ ) td=180p
verr err_src 0 pwl(
+ 0.00n {cm-as} 0.50n {cm-as} 0.56n {cm+as} 1.00n {cm+as} 1.06n {cm-al}
+ 1.50n {cm-al} 1.56n {cm+al} 2.00n {cm+al} 2.06n {cm-as} 2.50n {cm-as}
+ 2.56n {cm+as} 3.00n {cm+as} 3.06n {cm+al} 3.50n {cm+al} 3.56n {cm-al}
+ 4.00n {cm-al} 4.06n {cm-as} 4.50n {cm-as} 4.56n {cm+as} 5.00n {cm+as}
+ 5.06n {cm-al} 5.50n {cm-al} 5.56n {cm+al} 6.00n {cm+al} 6.06n {cm+as}
+ 6.50n {cm+as} 6.56n {cm-as} 7.00n {cm-as} 7.06n {cm-al} 7.50n {cm-al}
+ 7.56n {cm+al} 8.00n {cm+al} 8.06n {cm-as} 8.50n {cm-as} 8.56n {cm+as}
+ 9.00n {cm+as} 9.06n {cm+al} 9.50n {cm+al} 9.56n {cm-al} 10.00n {cm-al}
+ 10.06n {cm+as} 10.50n {cm+as} 10.56n {cm-as} 11.00n {cm-as} 11.06n {cm-al}
+ 11.50n {cm-al} 11.56n {cm+al} 12.00n {cm+al} 12.06n {cm+as} 12.50n {cm+as}
+ 12.56n {cm-as} 13.00n {cm-as} 13.06n {cm+al} 13.50n {cm+al} 13.56n {cm-al}
+ 14.00n {cm-al} 14.06n {cm-as} 14.50n {cm-as} 14.56n {cm+as} 15.00n {cm+as}
+ 15.06n {cm+al} 15.50n {cm+al} 15.56n {cm-al} 16.00n {cm-al} 16.06n {cm-as}
+ 16.50n {cm-as} 16.56n {cm+as} 17.00n {cm+as} 17.06n {cm+al} 17.50n {cm+al}
+ 17.56n {cm-al} 18.00n {cm-al} 18.06n {cm+as} 18.50n {cm+as} 18.56n {cm-as}
+ 19.00n {cm-as} 19.06n {cm-al} 19.50n {cm-al} 19.56n {cm+al} 20.00n {cm+al}
+ 20.06n {cm+as} 20.50n {cm+as} 20.56n {cm-as} 21.00n {cm-as} 21.06n {cm+al}
+ 21.50n {cm+al} 21.56n {cm-al} 22.00n {cm-al} 22.06n {cm+as} 22.50n {cm+as}
+ 22.56n {cm-as} 23.00n {cm-as} 23.06n {cm+al} 23.50n {cm+al} 23.56n {cm-al}
+ 24.00n {cm-al} 24.06n {cm-as} 24.50n {cm-as} 24.56n {cm+as} 25.00n {cm+as}
+ 25.06n {cm+al} 25.50n {cm+al} 25.56n {cm-al} 26.00n {cm-al} 26.06n {cm+as}
+ 26.50n {cm+as} 26.56n {cm-as} 27.00n {cm-as} 27.06n {cm-al} 27.50n {cm-al}
+ 27.56n {cm+al} 28.00n {cm+al} 28.06n {cm-as} 28.50n {cm-as} 28.56n {cm+as}
+ 29.00n {cm+as} 29.06n {cm-al} 29.50n {cm-al} 29.56n {cm+al} 30.00n {cm+al}
+ 30.06n {cm+as} 30.50n {cm+as} 30.56n {cm-as} 31.00n {cm-as} 31.06n {cm+al}
+ 31.50n {cm+al} 31.56n {cm-al} 32.00n {cm-al} 32.06n {cm-as} 32.50n {cm-as}
+ 32.56n {cm+as} 33.00n {cm+as} 33.06n {cm+al} 33.50n {cm+al} 33.56n {cm-al}
+ ) td=180p
vref    vref_src 0 {cm}
rpad    pad_src pad  25
rerr    err_src erri 25
rref    vref_src vref 25
vhi     hi 0 {vdd}

* trims at 32 and the threshold at 64, no trim units on
xsle pad  vref cks  0 0 0 0 0 hi de qeb vdd_sl 0 rx_slicer_data
xslo pad  vref cksb 0 0 0 0 0 hi do qob vdd_sl 0 rx_slicer_data
xslr erri vref cks  0 0 0 0 0 hi 0 0 0 0 0 0 hi e  qrb vdd_sl 0 rx_slicer

* wire from the slicers
cde     de      0 10f
cdo     do      0 10f
ce      e       0 10f

* ------------------------------------------------------------------------------
* Device and loads
* ------------------------------------------------------------------------------
xdut de do e cks cksb ck500 ck250 rst rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7
+ re0 re1 re2 re3 vdd 0 rx_des

* word outputs: one logic input 2 fF and wire 3 fF each
crd0 rd0 0 5f
crd1 rd1 0 5f
crd2 rd2 0 5f
crd3 rd3 0 5f
crd4 rd4 0 5f
crd5 rd5 0 5f
crd6 rd6 0 5f
crd7 rd7 0 5f
cre0 re0 0 5f
cre1 re1 0 5f
cre2 re2 0 5f
cre3 re3 0 5f

.control
set num_threads=1
compose pat values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
compose epat values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1
let nword   = 5
let rdbits  = vector(40)
let rebits  = vector(20)
let failed  = 0
let setup   = 1
let hold    = 1
let csetup  = 1
let chold   = 1
let wsetup  = 1
let whold   = 1
let nmargin = vector(8)
let ntcq    = 0
let tcq     = 0
let tcqmin  = 1
let errors  = 0
let best    = 1000
let bestoff = -1
let half    = 0
let tfrom   = 0
let tto     = 0
let tclk    = 0
let tlat    = 0
let k       = 0
let n       = 0
let w       = 0
let off     = 0
let miss    = 0
let value   = 0
let slice   = 0
let lastchange = 0
let firstchange = 1
let setup_margin_ps = 0
let hold_margin_ps  = 0
let chain_setup_margin_ps = 0
let chain_hold_margin_ps  = 0
let word_setup_margin_ps = 0
let word_hold_margin_ps  = 0
let rd_valid_before_ps   = 0
let rd_valid_after_ps    = 0
let current_ua      = 0
let slicer_clk_to_q_ps = 0
let slicer_clk_to_q_min_ps = 0
let bits            = 60
let cur     = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let b6 = 0
let b7 = 0

tran 5p 33n
let half = mean(v(vbench))/2

* ------------------------------------------------------------------------------
* Capture margins
* ------------------------------------------------------------------------------
* Setup is read at the flop's input stage (x), so its own input delay is
* inside it. Hold runs from the flop's clock pin to the next crossing of d.
* Groups 0 to 2 take the slicer outputs, groups 3 and 4 pass the even and
* error bits from their cksb flops into the chains, and groups 5 to 7 load
* the word register from the first chain stages.
let k = 0
while k < 8
  if k = 0
    let dnode = v(de)
    let xnode = v(xdut.xe0.x)
    let cnode = v(xdut.ckhalf)
  end
  if k = 1
    let dnode = v(e)
    let xnode = v(xdut.xr0.x)
    let cnode = v(xdut.ckhalf)
  end
  if k = 2
    let dnode = v(do)
    let xnode = v(xdut.xo1.x)
    let cnode = v(xdut.ckbit)
  end
  if k = 3
    let dnode = v(xdut.ev0)
    let xnode = v(xdut.xe1.x)
    let cnode = v(xdut.ckbit)
  end
  if k = 4
    let dnode = v(xdut.er0)
    let xnode = v(xdut.xr1.x)
    let cnode = v(xdut.ckbit)
  end
  if k = 5
    let dnode = v(xdut.ev1)
    let xnode = v(xdut.xw6.x)
    let cnode = v(xdut.ckword)
  end
  if k = 6
    let dnode = v(xdut.od1)
    let xnode = v(xdut.xw7.x)
    let cnode = v(xdut.ckword)
  end
  if k = 7
    let dnode = v(xdut.er1)
    let xnode = v(xdut.xx3.x)
    let cnode = v(xdut.ckword)
  end
  let n = 0
  while n < 20
    let tfrom = 6e-9 + n*1e-9
    let m_c = -1
    meas tran m_c when cnode=$&half rise=1 from=$&tfrom > /dev/null
    if m_c < 0
      let failed = failed + 1
    else
      let tclk = m_c
      let tfrom = tclk - 0.95e-9
      let m_x0 = -1
      meas tran m_x0 find xnode at=$&tfrom > /dev/null
      let m_x1 = -1
      meas tran m_x1 find xnode at=$&tclk > /dev/null
      if (m_x0 > half) ne (m_x1 > half)
        let m_x = -1
        meas tran m_x when xnode=$&half cross=last from=$&tfrom to=$&tclk > /dev/null
        if m_x < 0
          let failed = failed + 1
        end
        let nmargin[k] = nmargin[k] + 1
        if k < 3
          if tclk - m_x < setup
            let setup = tclk - m_x
          end
        end
        if k = 3 | k = 4
          if tclk - m_x < csetup
            let csetup = tclk - m_x
          end
        end
        if k > 4
          if tclk - m_x < wsetup
            let wsetup = tclk - m_x
          end
        end
      end
      let tto = tclk + 0.95e-9
      let m_d0 = -1
      meas tran m_d0 find dnode at=$&tclk > /dev/null
      let m_d1 = -1
      meas tran m_d1 find dnode at=$&tto > /dev/null
      if (m_d0 > half) ne (m_d1 > half)
        let m_d = -1
        meas tran m_d when dnode=$&half cross=1 from=$&tclk to=$&tto > /dev/null
        if m_d < 0
          let failed = failed + 1
        end
        let nmargin[k] = nmargin[k] + 1
        if k < 3
          if m_d - tclk < hold
            let hold = m_d - tclk
          end
        end
        if k = 3 | k = 4
          if m_d - tclk < chold
            let chold = m_d - tclk
          end
        end
        if k > 4
          if m_d - tclk < whold
            let whold = m_d - tclk
          end
        end
      end
    end
    let n = n + 1
  end
  let k = k + 1
end
if vecmin(nmargin) < 4
  let failed = failed + 1
end

* ------------------------------------------------------------------------------
* Slicer clock-to-q, even from cks and odd from cksb
* ------------------------------------------------------------------------------
let k = 0
while k < 2
  if k = 0
    let dnode = v(de)
    let cnode = v(cks)
  else
    let dnode = v(do)
    let cnode = v(cksb)
  end
  let n = 0
  while n < 20
    let tfrom = 6e-9 + n*1e-9
    let m_c = -1
    meas tran m_c when cnode=$&half rise=1 from=$&tfrom > /dev/null
    if m_c < 0
      let failed = failed + 1
    else
      let tclk = m_c
      let tto = tclk + 0.95e-9
      let m_d0 = -1
      meas tran m_d0 find dnode at=$&tclk > /dev/null
      let m_d1 = -1
      meas tran m_d1 find dnode at=$&tto > /dev/null
      if (m_d0 > half) ne (m_d1 > half)
        let m_d = -1
        meas tran m_d when dnode=$&half cross=1 from=$&tclk to=$&tto > /dev/null
        if m_d < 0
          let failed = failed + 1
        end
        let ntcq = ntcq + 1
        if m_d - tclk > tcq
          let tcq = m_d - tclk
        end
        if m_d - tclk < tcqmin
          let tcqmin = m_d - tclk
        end
      end
    end
    let n = n + 1
  end
  let k = k + 1
end
if ntcq < 8
  let failed = failed + 1
end

* ------------------------------------------------------------------------------
* Words, read at the falling edge of ck250
* ------------------------------------------------------------------------------
let w = 0
while w < nword
  let tfrom = 9e-9 + w*4e-9
  let m_w = -1
  meas tran m_w when v(ck250)=$&half fall=1 from=$&tfrom > /dev/null
  if m_w < 0
    let failed = failed + 1
  end
  let tlat = m_w
  let m_r = -1
  meas tran m_r when v(ck250)=$&half rise=1 from=$&tlat > /dev/null
  if m_r < 0
    let failed = failed + 1
  end
  let tto = m_r + 1e-9
  let tfrom = m_w - 2.5e-9
  let k = 0
  while k < 12
    if k = 0
      let slice = v(rd0)
    end
    if k = 1
      let slice = v(rd1)
    end
    if k = 2
      let slice = v(rd2)
    end
    if k = 3
      let slice = v(rd3)
    end
    if k = 4
      let slice = v(rd4)
    end
    if k = 5
      let slice = v(rd5)
    end
    if k = 6
      let slice = v(rd6)
    end
    if k = 7
      let slice = v(rd7)
    end
    if k = 8
      let slice = v(re0)
    end
    if k = 9
      let slice = v(re1)
    end
    if k = 10
      let slice = v(re2)
    end
    if k = 11
      let slice = v(re3)
    end
    let m_v = -10
    meas tran m_v find slice at=$&tlat > /dev/null
    if m_v < -5
      let failed = failed + 1
    end
    let value = 0
    if m_v > half
      let value = 1
    end
    if k < 8
      let rdbits[8*w + k] = value
    else
      let rebits[4*w + k - 8] = value
    end

    * last crossing before the read and first after it, glitches included
    let m_lo = 0
    meas tran m_lo min slice from=$&tfrom to=$&tlat > /dev/null
    let m_hi = 0
    meas tran m_hi max slice from=$&tfrom to=$&tlat > /dev/null
    if (m_lo < half) and (m_hi > half)
      let m_a = -1
      meas tran m_a when slice=$&half cross=last from=$&tfrom to=$&tlat > /dev/null
      if m_a < 0
        let failed = failed + 1
      end
      if m_a - tlat + 4e-9 > lastchange
        let lastchange = m_a - tlat + 4e-9
      end
    end
    let m_lo = 0
    meas tran m_lo min slice from=$&tlat to=$&tto > /dev/null
    let m_hi = 0
    meas tran m_hi max slice from=$&tlat to=$&tto > /dev/null
    if (m_lo < half) and (m_hi > half)
      let m_b = -1
      meas tran m_b when slice=$&half cross=1 from=$&tlat to=$&tto > /dev/null
      if m_b < 0
        let failed = failed + 1
      end
      if m_b - tlat < firstchange
        let firstchange = m_b - tlat
      end
    end
    let k = k + 1
  end
  let w = w + 1
end
if lastchange = 0
  let failed = failed + 1
end
if firstchange = 1
  let failed = failed + 1
end

* alignment search over even offsets, rd0 holds an even bit
let off = 0
while off <= 24
  let miss = 0
  let k = 0
  while k < 40
    let miss = miss + abs(rdbits[k] - pat[off + k])
    let k = k + 1
  end
  let k = 0
  while k < 20
    let miss = miss + abs(rebits[k] - epat[off/2 + k])
    let k = k + 1
  end
  if miss < best
    let best = miss
    let bestoff = off
  end
  let off = off + 2
end
let errors = best
let w = 0
while w < 40
  let b0 = rdbits[w]
  let b1 = rdbits[w+1]
  let b2 = rdbits[w+2]
  let b3 = rdbits[w+3]
  let b4 = rdbits[w+4]
  let b5 = rdbits[w+5]
  let b6 = rdbits[w+6]
  let b7 = rdbits[w+7]
  echo rx_des word: $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7
  let w = w + 8
end

* ------------------------------------------------------------------------------
* Supply current over four words
* ------------------------------------------------------------------------------
let m_i = 1
meas tran m_i avg i(vdd) from=12n to=28n > /dev/null
if m_i > 0
  let failed = failed + 1
end
let cur = m_i
destroy all

if failed > 0
  echo rx_des bench: $&failed measurements failed, no figures printed
  quit 1
end

let setup_margin_ps      = setup*1e12
let hold_margin_ps       = hold*1e12
let chain_setup_margin_ps = csetup*1e12
let chain_hold_margin_ps  = chold*1e12
let word_setup_margin_ps = wsetup*1e12
let word_hold_margin_ps  = whold*1e12
let rd_valid_before_ps   = (4e-9 - lastchange)*1e12
let rd_valid_after_ps    = firstchange*1e12
let current_ua           = -cur*1e6
let slicer_clk_to_q_ps   = tcq*1e12
let slicer_clk_to_q_min_ps = tcqmin*1e12
echo rx_des words start at pattern bit $&bestoff
print errors bits setup_margin_ps hold_margin_ps chain_setup_margin_ps chain_hold_margin_ps
print word_setup_margin_ps word_hold_margin_ps
print slicer_clk_to_q_ps slicer_clk_to_q_min_ps rd_valid_before_ps rd_valid_after_ps current_ua
.endc

.end

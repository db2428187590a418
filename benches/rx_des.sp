Biaxo RX deserialiser: rx_des behind rx_clk with slicer-timed data

* ==============================================================================
* rx_des.sp  deserialiser words and capture margins
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* rx_des has its own source so that its current can be read.
vdd     vdd     0 {vdd}
vclk    vdd_clk 0 {vdd}
vbench  vbench  0 {vdd}

* ------------------------------------------------------------------------------
* Clocks from rx_clk at the 50 % duty code
* ------------------------------------------------------------------------------
* The code is picked from the supply: 24 at 1.14 V (slow), 28 at 1.20 V (tt)
* and 30 at 1.26 V (fast), the codes that the rx_clk testbench found.
vck     ck_src  0 pulse(0 {vdd} 0 40p 40p 460p 1n)
rck     ck_src  ck_in 100
vrst    rst_src 0 pwl(0 {vdd} 1.5n {vdd} 1.54n 0)
rrst    rst_src rst 1k
vdu0    du0     0 0
vdu1    du1     0 {vdd > 1.23 ? vdd : 0}
vdu2    du2     0 {vdd > 1.17 ? vdd : 0}
vdu3    du3     0 {vdd}
vdu4    du4     0 {vdd}
vdu5    du5     0 0
xclk ck_in rst du0 du1 du2 du3 du4 du5 cks cksb ck500 ck250 vdd_clk 0 rx_clk

* slicer clock inputs of 36 fF (two on cks, one on cksb), duty detector 5 fF
* and wire 10 fF
ccks    cks     0 87f
ccksb   cksb    0 51f
cck250  ck250   0 5f

* ------------------------------------------------------------------------------
* Slicer stand-ins
* ------------------------------------------------------------------------------
* Each rx_slicer is replaced by a positive-edge flop whose q changes as late
* after its clock as the slicer's q does on its slower edge (263 ps at tt,
* 369 ps at slow and 200 ps at fast). rdel trims that delay and is picked
* from the supply as the duty code is. rx_slicer itself cannot serve here,
* because at slow it does not reset in the short low phase of cks.
.subckt bench_inv a y vb wn=0.5u wp=1u
xn y a 0  0  sg13_lv_nmos w={wn} l=0.13u
xp y a vb vb sg13_lv_pmos w={wp} l=0.13u
.ends bench_inv

.subckt bench_slicer d ck q vb
xc1  ck  ckb vb bench_inv
xmn  d   ckb xm 0  sg13_lv_nmos w=0.5u l=0.13u
xmp  d   ck  xm vb sg13_lv_pmos w=0.5u l=0.13u
xm1  xm  ym vb bench_inv
xm2  ym  zm vb bench_inv wn=0.3u wp=0.6u
xmfn zm  ck  xm 0  sg13_lv_nmos w=0.3u l=0.13u
xmfp zm  ckb xm vb sg13_lv_pmos w=0.3u l=0.13u
xsn  ym  ck  xs 0  sg13_lv_nmos w=1u l=0.13u
xsp  ym  ckb xs vb sg13_lv_pmos w=1u l=0.13u
xs1  xs  ys vb bench_inv wn=1u wp=2u
xs2  ys  zs vb bench_inv wn=0.3u wp=0.6u
xsfn zs  ckb xs 0  sg13_lv_nmos w=0.3u l=0.13u
xsfp zs  ck  xs vb sg13_lv_pmos w=0.3u l=0.13u
rdl  ys  yd {rdel}
cdl  yd  0 15f
xo1  yd  qb vb bench_inv wn=0.3u wp=1.2u
xo2  qb  q  vb bench_inv wn=1u wp=2u
.ends bench_slicer

.param rdel = {vdd > 1.23 ? 1700 : 1300}

* Stream bits are PRBS7 from the all-ones seed, even bits on even_src and odd
* bits on odd_src. The error input carries the same PRBS7 from bit 70 on.
* Each input changes half a period away from the edge that samples it.
veven even_src 0 pwl(
+ 0.00n {vdd} 3.73n {vdd} 3.77n 0 9.73n 0
+ 9.77n {vdd} 10.73n {vdd} 10.77n 0 15.73n 0
+ 15.77n {vdd} 17.73n {vdd} 17.77n 0 21.73n 0
+ 21.77n {vdd} 22.73n {vdd} 22.77n 0 23.73n 0
+ 23.77n {vdd} 24.73n {vdd} 24.77n 0 27.73n 0
+ 27.77n {vdd}
+ )
vodd odd_src 0 pwl(
+ 0.00n {vdd} 3.23n {vdd} 3.27n 0 6.23n 0
+ 6.27n {vdd} 7.23n {vdd} 7.27n 0 9.23n 0
+ 9.27n {vdd} 10.23n {vdd} 10.27n 0 12.23n 0
+ 12.27n {vdd} 14.23n {vdd} 14.27n 0 15.23n 0
+ 15.27n {vdd} 17.23n {vdd} 17.27n 0 18.23n 0
+ 18.27n {vdd} 19.23n {vdd} 19.27n 0 20.23n 0
+ 20.27n {vdd} 22.23n {vdd} 22.27n 0 23.23n 0
+ 23.27n {vdd} 27.23n {vdd} 27.27n 0 28.23n 0
+ 28.27n {vdd} 30.23n {vdd} 30.27n 0
+ )
verr err_src 0 pwl(
+ 0.00n 0 2.73n 0 2.77n {vdd} 3.73n {vdd}
+ 3.77n 0 5.73n 0 5.77n {vdd} 6.73n {vdd}
+ 6.77n 0 8.73n 0 8.77n {vdd} 10.73n {vdd}
+ 10.77n 0 11.73n 0 11.77n {vdd} 13.73n {vdd}
+ 13.77n 0 14.73n 0 14.77n {vdd} 15.73n {vdd}
+ 15.77n 0 16.73n 0 16.77n {vdd} 18.73n {vdd}
+ 18.77n 0 19.73n 0 19.77n {vdd} 23.73n {vdd}
+ 23.77n 0 24.73n 0 24.77n {vdd} 26.73n {vdd}
+ 26.77n 0 29.73n 0 29.77n {vdd}
+ )
rev     even_src even_in 1k
rod     odd_src  odd_in  1k
rer     err_src  err_in  1k
xsle even_in cks  de vbench bench_slicer
xslo odd_in  cksb do vbench bench_slicer
xslr err_in  cks  e  vbench bench_slicer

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
let wsetup  = 1
let whold   = 1
let nmargin = vector(6)
let ntcq    = 0
let tcq     = 0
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
let word_setup_margin_ps = 0
let word_hold_margin_ps  = 0
let rd_valid_before_ps   = 0
let rd_valid_after_ps    = 0
let current_ua      = 0
let slicer_clk_to_q_ps = 0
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
* Groups 0 to 2 take the slicer outputs, groups 3 to 5 load the word
* register from the shift chains.
let k = 0
while k < 6
  if k = 0
    let dnode = v(de)
    let xnode = v(xdut.xe1.x)
    let cnode = v(xdut.ckbit)
  end
  if k = 1
    let dnode = v(e)
    let xnode = v(xdut.xr1.x)
    let cnode = v(xdut.ckbit)
  end
  if k = 2
    let dnode = v(do)
    let xnode = v(xdut.xo1.x)
    let cnode = v(xdut.ckbit)
  end
  if k = 3
    let dnode = v(xdut.ev1)
    let xnode = v(xdut.xw6.x)
    let cnode = v(xdut.ckword)
  end
  if k = 4
    let dnode = v(xdut.od1)
    let xnode = v(xdut.xw7.x)
    let cnode = v(xdut.ckword)
  end
  if k = 5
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
        else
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
        else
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
* Stand-in clock-to-q, even from cks and odd from cksb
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
let word_setup_margin_ps = wsetup*1e12
let word_hold_margin_ps  = whold*1e12
let rd_valid_before_ps   = (4e-9 - lastchange)*1e12
let rd_valid_after_ps    = firstchange*1e12
let current_ua           = -cur*1e6
let slicer_clk_to_q_ps   = tcq*1e12
echo rx_des words start at pattern bit $&bestoff
print errors bits setup_margin_ps hold_margin_ps word_setup_margin_ps word_hold_margin_ps
print slicer_clk_to_q_ps rd_valid_before_ps rd_valid_after_ps current_ua
.endc

.end

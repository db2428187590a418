Biaxo RX deserialiser: rx_des behind rx_clk with slicer-timed data

* ==============================================================================
* rx_des.sp  deserialiser words and capture margins
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* rx_des has its own source so that its current can be read. rx_clk and the
* bench circuits run from vclk and vbench.
vdd     vdd     0 {vdd}
vclk    vdd_clk 0 {vdd}
vbench  vbench  0 {vdd}

* ------------------------------------------------------------------------------
* Bench circuits
* ------------------------------------------------------------------------------
.subckt bench_inv a y vb wn=0.5u wp=1u
xn y a 0  0  sg13_lv_nmos w={wn} l=0.13u
xp y a vb vb sg13_lv_pmos w={wp} l=0.13u
.ends bench_inv

* positive-edge flop and output delay in place of a slicer and its SR latch
.subckt bench_slicer d ck q vb
xc1  ck  ckb vb bench_inv
xc2  ckb cki vb bench_inv
xmn  d   ckb xm 0  sg13_lv_nmos w=0.5u l=0.13u
xmp  d   cki xm vb sg13_lv_pmos w=0.5u l=0.13u
xm1  xm  ym vb bench_inv
xm2  ym  zm vb bench_inv wn=0.3u wp=0.6u
xmfn zm  cki xm 0  sg13_lv_nmos w=0.3u l=0.13u
xmfp zm  ckb xm vb sg13_lv_pmos w=0.3u l=0.13u
xsn  ym  cki xs 0  sg13_lv_nmos w=0.5u l=0.13u
xsp  ym  ckb xs vb sg13_lv_pmos w=0.5u l=0.13u
xs1  xs  ys vb bench_inv
xs2  ys  zs vb bench_inv wn=0.3u wp=0.6u
xsfn zs  ckb xs 0  sg13_lv_nmos w=0.3u l=0.13u
xsfp zs  cki xs vb sg13_lv_pmos w=0.3u l=0.13u
rdl  ys  yd 2k
cdl  yd  0 15f
xo1  yd  qb vb bench_inv
xo2  qb  q  vb bench_inv wn=1u wp=2u
.ends bench_slicer

* ------------------------------------------------------------------------------
* Clocks from rx_clk at the neutral code
* ------------------------------------------------------------------------------
vck     ck_src  0 pulse(0 {vdd} 0 40p 40p 460p 1n)
rck     ck_src  ck_in 100
vrst    rst_src 0 pwl(0 {vdd} 1.5n {vdd} 1.54n 0)
rrst    rst_src rst 1k
vdu0    du0     0 0
vdu1    du1     0 0
vdu2    du2     0 0
vdu3    du3     0 0
vdu4    du4     0 0
vdu5    du5     0 {vdd}
xclk ck_in rst du0 du1 du2 du3 du4 du5 cks cksb ck500 ck250 vdd_clk 0 rx_clk

* cks: slicer 15 fF beside the bench slicers, duty detector 5 fF, wire 10 fF
ccks    cks     0 30f
* cksb: duty detector 5 fF, wire 10 fF
ccksb   cksb    0 15f

* ------------------------------------------------------------------------------
* Slicer outputs
* ------------------------------------------------------------------------------
* Pattern bits are PRBS7 in send order, even bits on even_src, odd bits on
* odd_src, and a second PRBS7 phase on err_src. Each source changes half a
* period away from the edge that takes it.
veven  even_src 0 pwl(0.00n 0 0.68n 0 0.72n {vdd} 3.68n {vdd} 3.72n 0 4.68n 0 4.72n {vdd}
+ 5.68n {vdd} 5.72n 0 6.68n 0 6.72n {vdd} 7.68n {vdd} 7.72n 0 9.68n 0
+ 9.72n {vdd} 14.68n {vdd} 14.72n 0 15.68n 0 15.72n {vdd}
+ 16.68n {vdd} 16.72n 0 20.68n 0 20.72n {vdd} 23.68n {vdd} 23.72n 0
+ 26.68n 0 26.72n {vdd} 27.68n {vdd} 27.72n 0
+ )
vodd  odd_src 0 pwl(0.00n {vdd} 1.23n {vdd} 1.27n 0 2.23n 0 2.27n {vdd} 5.23n {vdd}
+ 5.27n 0 7.23n 0 7.27n {vdd} 9.23n {vdd} 9.27n 0 11.23n 0
+ 11.27n {vdd} 12.23n {vdd} 12.27n 0 13.23n 0 13.27n {vdd}
+ 14.23n {vdd} 14.27n 0 15.23n 0 15.27n {vdd} 16.23n {vdd} 16.27n 0
+ 17.23n 0 17.27n {vdd} 24.23n {vdd} 24.27n 0
+ )
verr  err_src 0 pwl(0.00n {vdd} 0.68n {vdd} 0.72n 0 1.68n 0 1.72n {vdd} 3.68n {vdd}
+ 3.72n 0 4.68n 0 4.72n {vdd} 5.68n {vdd} 5.72n 0 6.68n 0 6.72n {vdd}
+ 8.68n {vdd} 8.72n 0 9.68n 0 9.72n {vdd} 13.68n {vdd} 13.72n 0
+ 14.68n 0 14.72n {vdd} 16.68n {vdd} 16.72n 0 19.68n 0 19.72n {vdd}
+ 21.68n {vdd} 21.72n 0 22.68n 0 22.72n {vdd} 23.68n {vdd} 23.72n 0
+ 25.68n 0 25.72n {vdd} 26.68n {vdd} 26.72n 0 27.68n 0 27.72n {vdd}
+ )
rev     even_src even_in 1k
rod     odd_src  odd_in  1k
rer     err_src  err_in  1k
xsle even_in cks  de vbench bench_slicer
xslo odd_in  cksb do vbench bench_slicer
xslr err_in  cks  e  vbench bench_slicer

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
compose pat values 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0
compose epat values 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1
let nword   = 5
let rdbits  = vector(40)
let rebits  = vector(20)
let failed  = 0
let setup   = 1
let hold    = 1
let nmargin = 0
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
let setup_margin_ps = 0
let hold_margin_ps  = 0
let current_ua      = 0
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

tran 5p 30n
let half = mean(v(vbench))/2

* ------------------------------------------------------------------------------
* Margins at the flops that take slicer bits, and at the odd retiming flop
* ------------------------------------------------------------------------------
* Setup is read at the master's output node (b), so the flop's own input
* delay is inside it. Hold is read from the falling inner clock (clkb) that
* closes the master.
let k = 0
while k < 4
  if k = 0
    let dnode = v(de)
    let bnode = v(xdut.xe0.b)
    let cnode = v(xdut.ckodd)
    let knode = v(xdut.xe0.clkb)
  end
  if k = 1
    let dnode = v(e)
    let bnode = v(xdut.xr0.b)
    let cnode = v(xdut.ckodd)
    let knode = v(xdut.xr0.clkb)
  end
  if k = 2
    let dnode = v(do)
    let bnode = v(xdut.xo.b)
    let cnode = v(xdut.ckeven)
    let knode = v(xdut.xo.clkb)
  end
  if k = 3
    let dnode = v(xdut.odd)
    let bnode = v(xdut.xo0.b)
    let cnode = v(xdut.ckodd)
    let knode = v(xdut.xo0.clkb)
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
      let m_b0 = -1
      meas tran m_b0 find bnode at=$&tfrom > /dev/null
      let m_b1 = -1
      meas tran m_b1 find bnode at=$&tclk > /dev/null
      if (m_b0 > half) ne (m_b1 > half)
        let m_b = -1
        meas tran m_b when bnode=$&half cross=last from=$&tfrom to=$&tclk > /dev/null
        if m_b < 0
          let failed = failed + 1
        end
        let nmargin = nmargin + 1
        if tclk - m_b < setup
          let setup = tclk - m_b
        end
      end
      let tto = tclk + 0.95e-9
      let m_k = -1
      meas tran m_k when knode=$&half fall=1 from=$&tclk > /dev/null
      if m_k < 0
        let failed = failed + 1
      end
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
        let nmargin = nmargin + 1
        if m_d - m_k < hold
          let hold = m_d - m_k
        end
      end
    end
    let n = n + 1
  end
  let k = k + 1
end
if nmargin < 20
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
    let k = k + 1
  end
  let w = w + 1
end

* alignment search over even offsets, rd0 must hold an even bit
let off = 0
while off <= 20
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

let setup_margin_ps = setup*1e12
let hold_margin_ps  = hold*1e12
let current_ua      = -cur*1e6
echo rx_des words start at pattern bit $&bestoff
print errors bits setup_margin_ps hold_margin_ps current_ua
.endc

.end

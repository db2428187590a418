Biaxo TX serial path: tx_clkgen, tx_ser and two tx_mux_cml into the driver loads

* ==============================================================================
* tx_ser.sp  TX serial path as the lane wires it
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Each block has its own source so that its current can be read. Bench-side
* circuits run from vbench.
vclk    vdd_clk 0 {vdd}
vser    vdd_ser 0 {vdd}
vmux    vdd_mux 0 {vdd}
vbench  vbench  0 {vdd}

* ------------------------------------------------------------------------------
* Bench circuits
* ------------------------------------------------------------------------------
.subckt bench_inv a y vb wn=1u wp=2u
xn y a 0  0  sg13_lv_nmos w={wn} l=0.13u
xp y a vb vb sg13_lv_pmos w={wp} l=0.13u
.ends bench_inv

* positive-edge flop in place of the data flops of the TX logic
.subckt bench_dff d ck q vb
xc1  ck  ckb vb bench_inv wn=0.5u wp=1u
xmn  d   ckb xm 0  sg13_lv_nmos w=0.5u l=0.13u
xmp  d   ck xm vb sg13_lv_pmos w=0.75u l=0.13u
xm1  xm  ym vb bench_inv wn=0.5u wp=1u
xm2  ym  zm vb bench_inv wn=0.3u wp=0.6u
xmfn zm  ck xm 0  sg13_lv_nmos w=0.3u l=0.13u
xmfp zm  ckb xm vb sg13_lv_pmos w=0.3u l=0.13u
xsn  ym  ck xs 0  sg13_lv_nmos w=0.5u l=0.13u
xsp  ym  ckb xs vb sg13_lv_pmos w=0.75u l=0.13u
xs1  xs  ys vb bench_inv wn=0.5u wp=1u
xs2  ys  zs vb bench_inv wn=0.3u wp=0.6u
xsfn zs  ckb xs 0  sg13_lv_nmos w=0.3u l=0.13u
xsfp zs  ck xs vb sg13_lv_pmos w=0.3u l=0.13u
xo1  ys  qb vb bench_inv wn=0.5u wp=1u
xo2  qb  q  vb bench_inv wn=1u wp=2u
.ends bench_dff

* 1 GHz clock, 40 ps edges, through 100 ohm and two inverters
vck   ck_src 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
rck   ck_src ck_r 100
xck1  ck_r  ck_a    vbench bench_inv wn=1u wp=2u
xck2  ck_a  ck1g_in vbench bench_inv wn=2u wp=4u

* reset released while ck1g_in is high
vrst  rst_src 0 pwl(0 {vdd} 2.2n {vdd} 2.24n 0)
rrst  rst_src rst 1k

* CML bias: 100 uA into one unit device
ibc   vbench vbc 100u
xmbc  vbc vbc 0 0 sg13_lv_nmos w=4u l=0.5u

* words in send order dat0 first: d2 b9 e6 55, then zeros
vw0 w0 0 pwl(0 0 1.30n 0 1.34n {vdd} 9.30n {vdd} 9.34n 0 13.30n 0 13.34n {vdd} 17.30n {vdd} 17.34n 0)
vw1 w1 0 pwl(0 0 1.30n 0 1.34n {vdd} 5.30n {vdd} 5.34n 0 9.30n 0 9.34n {vdd} 13.30n {vdd} 13.34n 0)
vw2 w2 0 pwl(0 0 9.30n 0 9.34n {vdd} 17.30n {vdd} 17.34n 0)
vw3 w3 0 pwl(0 0 1.30n 0 1.34n {vdd} 9.30n {vdd} 9.34n 0)
vw4 w4 0 pwl(0 0 5.30n 0 5.34n {vdd} 9.30n {vdd} 9.34n 0 13.30n 0 13.34n {vdd} 17.30n {vdd} 17.34n 0)
vw5 w5 0 pwl(0 0 5.30n 0 5.34n {vdd} 13.30n {vdd} 13.34n 0)
vw6 w6 0 pwl(0 0 1.30n 0 1.34n {vdd} 5.30n {vdd} 5.34n 0 9.30n 0 9.34n {vdd} 17.30n {vdd} 17.34n 0)
vw7 w7 0 pwl(0 0 5.30n 0 5.34n {vdd} 13.30n {vdd} 13.34n 0)

* ck250 buffer into the flops, about 10 fF on ck250
xbuf1 ck250 ck250_nb vbench bench_inv wn=3u wp=6u
xbuf2 ck250_nb ck250_b vbench bench_inv wn=4u wp=8u
xf0 w0 ck250_b dat0 vbench bench_dff
xf1 w1 ck250_b dat1 vbench bench_dff
xf2 w2 ck250_b dat2 vbench bench_dff
xf3 w3 ck250_b dat3 vbench bench_dff
xf4 w4 ck250_b dat4 vbench bench_dff
xf5 w5 ck250_b dat5 vbench bench_dff
xf6 w6 ck250_b dat6 vbench bench_dff
xf7 w7 ck250_b dat7 vbench bench_dff

* ------------------------------------------------------------------------------
* TX serial path
* ------------------------------------------------------------------------------
xclk ck1g_in rst vbc ck1g_p ck1g_n ck1g ck1gb ck500 ck500b ck250 ck250b
+    vdd_clk 0 tx_clkgen
xser dat0 dat1 dat2 dat3 dat4 dat5 dat6 dat7 ck250 ck250b ck500 ck500b
+    ck1g ck1gb e_p e_n o_p o_n ep_p ep_n op_p op_n vdd_ser 0 tx_ser
* both muxes at edge code 0, the lane's code before training
xmd  e_p e_n o_p o_n ck1g_p ck1g_n vbc 0 0 d_p d_n vdd_mux 0 tx_mux_cml
xmdd op_p op_n ep_p ep_n ck1g_p ck1g_n vbc 0 0 dd_p dd_n vdd_mux 0 tx_mux_cml

* tx_driver input capacitance as measured on its own testbench (main pair
* gates with Miller, 118 to 124 fF a side, and post tap gates, 26 to 28 fF)
cdp  d_p  0 121f
cdn  d_n  0 121f
cddp dd_p 0 27f
cddn dd_n 0 27f

.control
set num_threads=1
tran 5p 27n

* ------------------------------------------------------------------------------
* Signals and expected bits
* ------------------------------------------------------------------------------
let vsup  = mean(v(vbench))
let half  = vsup/2
let thr   = 0.8*vsup
let ck    = v(ck1g_p) - v(ck1g_n)
let dv    = v(d_p) - v(d_n)
let ddv   = v(dd_p) - v(dd_n)
let se    = abs(v(e_p) - v(e_n))
let so    = abs(v(o_p) - v(o_n))
let sep   = abs(v(ep_p) - v(ep_n))
let sop   = abs(v(op_p) - v(op_n))
compose bits values 1 1 0 1 0 0 1 0 1 0 0 1 1 1 0 1 0 1 1 0 0 1 1 1 1 0 1 0 1 0 1 0
let nbits = length(bits)
let failed = 0

* ------------------------------------------------------------------------------
* Launch edges and the first bit at the mux
* ------------------------------------------------------------------------------
* dat4 rises with word 1. Word 0 starts at the mux about 4 ns after its
* launch edge.
let tl0 = -1
meas tran tl0 when v(ck250)=half rise=1 > /dev/null
let tl1 = -1
meas tran tl1 when v(ck250)=half rise=2 > /dev/null
let tlaunch = -1
meas tran tlaunch when v(dat4)=half rise=1 from=$&tl1 > /dev/null
if tl0 < 0 | tl1 < 0 | tlaunch < 0
  let failed = failed + 1
end
let tfrom = tl0 + 3.5e-9
let tui0 = -1
meas tran tui0 when ck=0 rise=1 from=$&tfrom > /dev/null
if tui0 < 0
  let failed = failed + 1
end

* latency: word 1 starts with a rising d
let tfrom = tui0 + 4e-9 - 0.15e-9
let tw1 = -1
meas tran tw1 when dv=0 rise=1 from=$&tfrom > /dev/null
if tw1 < 0
  let failed = failed + 1
end

* ------------------------------------------------------------------------------
* Bits of d and dd, and dd delay at every d edge
* ------------------------------------------------------------------------------
let errors = 0
let ddmin = 1
let ddmax = -1
let k = 0
while k < nbits
  let ts = tui0 + k*0.5e-9 + 0.3e-9
  let vs = 0
  meas tran vs find dv at=$&ts > /dev/null
  let vsd = 0
  let ts2 = ts + 0.5e-9
  meas tran vsd find ddv at=$&ts2 > /dev/null
  if vs = 0 | vsd = 0
    let failed = failed + 1
  end
  if (vs > 0) ne (bits[k] > 0)
    let errors = errors + 1
  end
  if (vsd > 0) ne (bits[k] > 0)
    let errors = errors + 1
  end
  if k > 0
    if bits[k] ne bits[k-1]
      let t1 = tui0 + k*0.5e-9 - 0.2e-9
      let t2 = t1 + 0.45e-9
      let te = -1
      meas tran te when dv=0 cross=1 from=$&t1 to=$&t2 > /dev/null
      let t1 = t1 + 0.5e-9
      let t2 = t2 + 0.5e-9
      let tee = -1
      meas tran tee when ddv=0 cross=1 from=$&t1 to=$&t2 > /dev/null
      if te < 0 | tee < 0
        let failed = failed + 1
      else
        let delta = tee - te
        if delta < ddmin
          let ddmin = delta
        end
        if delta > ddmax
          let ddmax = delta
        end
      end
    end
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Settling and hold at the mux inputs
* ------------------------------------------------------------------------------
* in0 of both muxes (e, op) is read while ck is high, in1 (o, ep) while it
* is low. Settled means the pair is apart by 80 % of the supply.
let setup = 1
let hold = 1
let m = 0
while m < nbits
  let t1 = tui0 + m*0.5e-9 - 0.15e-9
  let t2 = t1 + 0.3e-9
  let tsel = -1
  meas tran tsel when ck=0 cross=1 from=$&t1 to=$&t2 > /dev/null
  let t1 = t1 + 0.5e-9
  let t2 = t2 + 0.5e-9
  let tcls = -1
  meas tran tcls when ck=0 cross=1 from=$&t1 to=$&t2 > /dev/null
  if tsel < 0 | tcls < 0
    let failed = failed + 1
  end
  let j = 0
  while j < 2
    if m % 2 = 0
      if j = 0
        let sx = se
      else
        let sx = sop
      end
    else
      if j = 0
        let sx = so
      else
        let sx = sep
      end
    end
    let tb = tsel - 1e-9
    let vsel = 0
    meas tran vsel find sx at=$&tsel > /dev/null
    let smin = 0
    meas tran smin min sx from=$&tb to=$&tsel > /dev/null
    if vsel < thr
      let margin = -1e-9
    else
      if smin >= thr
        let margin = 1e-9
      else
        let tu = -1
        meas tran tu when sx=$&thr cross=last from=$&tb to=$&tsel > /dev/null
        if tu < 0
          let failed = failed + 1
        end
        let margin = tsel - tu
      end
    end
    if margin < setup
      let setup = margin
    end
    let tb = tcls + 0.5e-9
    let hmin = 0
    meas tran hmin min sx from=$&tsel to=$&tcls > /dev/null
    if hmin < thr
      let hmargin = -1e-9
    else
      let hmin = 0
      meas tran hmin min sx from=$&tcls to=$&tb > /dev/null
      if hmin >= thr
        let hmargin = 0.5e-9
      else
        let tu = -1
        meas tran tu when sx=$&thr cross=1 from=$&tcls to=$&tb > /dev/null
        if tu < 0
          let failed = failed + 1
        end
        let hmargin = tu - tcls
      end
    end
    if hmargin < hold
      let hold = hmargin
    end
    let j = j + 1
  end
  let m = m + 1
end

* ------------------------------------------------------------------------------
* Supply current over four words
* ------------------------------------------------------------------------------
let tb = tl0 + 4e-9
let te = tl0 + 20e-9
meas tran iclk avg i(vclk) from=$&tb to=$&te > /dev/null
meas tran iser avg i(vser) from=$&tb to=$&te > /dev/null
meas tran imux avg i(vmux) from=$&tb to=$&te > /dev/null

if failed > 0
  echo tx_ser bench: $&failed measurements failed, no figures printed
  quit 1
end

let settle_margin_ps = setup*1e12
let hold_margin_ps   = hold*1e12
let latency_ps       = (tw1 - tl1)*1e12
let launch_ps        = (tlaunch - tl1)*1e12
let dd_delay_ps      = ddmax*1e12
if (0.5e-9 - ddmin) > (ddmax - 0.5e-9)
  let dd_delay_ps = ddmin*1e12
end
let clkgen_ma  = -iclk*1e3
let ser_ma     = -iser*1e3
let mux_ma     = -imux*1e3
let current_ma = clkgen_ma + ser_ma + mux_ma
let power_mw   = current_ma*vsup
print settle_margin_ps hold_margin_ps latency_ps launch_ps dd_delay_ps errors
print clkgen_ma ser_ma mux_ma current_ma power_mw
.endc

.end

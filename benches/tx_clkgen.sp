Biaxo tx_clkgen: CML clock, CMOS clocks and divider phase after reset

* ==============================================================================
* tx_clkgen.sp  clock generator into the serial path loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The serialiser and the muxes are loads here and run from vload.
vdut    vdd    0 {vdd}
vload   vload  0 {vdd}
vbench  vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Bench circuits
* ------------------------------------------------------------------------------
.subckt bench_inv a y vb wn=1u wp=2u
xn y a 0  0  sg13_lv_nmos w={wn} l=0.13u
xp y a vb vb sg13_lv_pmos w={wp} l=0.13u
.ends bench_inv

* 1 GHz clock, 40 ps edges, through 100 ohm and two inverters
vck   ck_src 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
rck   ck_src ck_r 100
xck1  ck_r  ck_a    vbench bench_inv wn=1u wp=2u
xck2  ck_a  ck1g_in vbench bench_inv wn=2u wp=4u

* reset released in the middle of a high phase of ck1g_in
vrst  rst_src 0 pwl(0 {vdd} 2.3n {vdd} 2.34n 0)
rrst  rst_src rst 1k

* CML bias: 100 uA into one unit device
ibc   vbench vbc 100u
xmbc  vbc vbc 0 0 sg13_lv_nmos w=4u l=0.5u

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
xdut ck1g_in rst vbc ck1g_p ck1g_n ck1g ck1gb ck500 ck500b ck250 ck250b
+    vdd 0 tx_clkgen

* serialiser on the CMOS clocks, data held low
xser 0 0 0 0 0 0 0 0 ck250 ck250b ck500 ck500b ck1g ck1gb
+    e_p e_n o_p o_n ep_p ep_n op_p op_n vload 0 tx_ser

* both muxes at edge code 0 on the CML clock, with the input capacitance of
* tx_driver as measured on its own testbench (118 to 124 fF a side at d, 26 to
* 28 fF at dd)
xmd  e_p e_n o_p o_n ck1g_p ck1g_n vbc 0 0 d_p d_n vload 0 tx_mux_cml
xmdd op_p op_n ep_p ep_n ck1g_p ck1g_n vbc 0 0 dd_p dd_n vload 0 tx_mux_cml
cdp  d_p  0 121f
cdn  d_n  0 121f
cddp dd_p 0 27f
cddn dd_n 0 27f

* buffer of the bench data flops on ck250, about 10 fF
xbuf ck250 ck250_nb vbench bench_inv wn=3u wp=6u

.control
set num_threads=1
tran 2p 12n

let vsup = mean(v(vbench))
let half = vsup/2
let ck   = v(ck1g_p) - v(ck1g_n)
let failed = 0

* ------------------------------------------------------------------------------
* CML clock over 8 to 12 ns
* ------------------------------------------------------------------------------
meas tran vph max v(ck1g_p) from=8n to=12n > /dev/null
meas tran vpl min v(ck1g_p) from=8n to=12n > /dev/null
meas tran vnh max v(ck1g_n) from=8n to=12n > /dev/null
meas tran vnl min v(ck1g_n) from=8n to=12n > /dev/null
meas tran vdh max ck from=8n to=12n > /dev/null
meas tran vdl min ck from=8n to=12n > /dev/null
let swing = vph - vpl
if (vnh - vnl) < swing
  let swing = vnh - vnl
end
let d20 = vdl + 0.2*(vdh - vdl)
let d80 = vdl + 0.8*(vdh - vdl)
let p20 = vpl + 0.2*(vph - vpl)
let p80 = vpl + 0.8*(vph - vpl)
let tr = -1
meas tran tr trig ck val=$&d20 rise=1 td=8n targ ck val=$&d80 rise=1 td=8n > /dev/null
let tf = -1
meas tran tf trig ck val=$&d80 fall=1 td=8n targ ck val=$&d20 fall=1 td=8n > /dev/null
let tpr = -1
meas tran tpr trig v(ck1g_p) val=$&p20 rise=1 td=8n targ v(ck1g_p) val=$&p80 rise=1 td=8n > /dev/null
let tpf = -1
meas tran tpf trig v(ck1g_p) val=$&p80 fall=1 td=8n targ v(ck1g_p) val=$&p20 fall=1 td=8n > /dev/null
let thigh = -1
meas tran thigh trig ck val=0 rise=1 td=8n targ ck val=0 fall=1 td=8n > /dev/null
let tper = -1
meas tran tper trig ck val=0 rise=1 td=8n targ ck val=0 rise=2 td=8n > /dev/null
let tdcml = -1
meas tran tdcml trig v(ck1g_in) val=$&half rise=1 td=8n targ ck val=0 rise=1 td=8n > /dev/null
let tdcmos = -1
meas tran tdcmos trig v(ck1g_in) val=$&half rise=1 td=8n targ v(ck1g) val=$&half rise=1 td=8n > /dev/null
let tskew = -1
meas tran tskew trig v(ck1g) val=$&half rise=1 td=8n targ v(ck1gb) val=$&half fall=1 td=8n > /dev/null

* ------------------------------------------------------------------------------
* Divider phase: ck500 and ck250 rise after the first falling edge of
* ck1g_in that follows the release of rst
* ------------------------------------------------------------------------------
let trel = -1
meas tran trel when v(rst)=$&half fall=1 > /dev/null
let tedge = -1
meas tran tedge when v(ck1g_in)=$&half fall=1 from=$&trel > /dev/null
let t500 = -1
meas tran t500 when v(ck500)=$&half rise=1 > /dev/null
let t250 = -1
meas tran t250 when v(ck250)=$&half rise=1 > /dev/null
let t500b = -1
meas tran t500b when v(ck500b)=$&half fall=1 > /dev/null
if tr < 0 | tf < 0 | tpr < 0 | tpf < 0 | thigh < 0 | tper < 0 | tdcml < 0 | tdcmos < 0
  let failed = failed + 1
end
if trel < 0 | tedge < 0 | t500 < 0 | t250 < 0 | t500b < 0 | tskew < -0.5
  let failed = failed + 1
end

meas tran idut avg i(vdut) from=4n to=12n > /dev/null

if failed > 0
  echo tx_clkgen bench: a clock measurement failed, no figures printed
  quit 1
end

let ck_cml_swing_v   = swing
let ck_cml_edge_ps   = tr*1e12
if tf > tr
  let ck_cml_edge_ps = tf*1e12
end
let ck_cml_edge_se_ps = tpr*1e12
if tpf > tpr
  let ck_cml_edge_se_ps = tpf*1e12
end
let ck_cml_duty_pct  = 100*thigh/tper
let ck_cml_delay_ps  = tdcml*1e12
let ck1g_delay_ps    = tdcmos*1e12
let ck1g_skew_ps     = tskew*1e12
let ck500_delay_ps   = (t500 - tedge)*1e12
let ck250_delay_ps   = (t250 - tedge)*1e12
let ck500b_skew_ps   = (t500b - t500)*1e12
let current_ma       = -idut*1e3
print ck_cml_swing_v ck_cml_edge_ps ck_cml_edge_se_ps ck_cml_duty_pct ck_cml_delay_ps
print ck1g_delay_ps ck1g_skew_ps ck500_delay_ps ck250_delay_ps ck500b_skew_ps current_ma
.endc

.end

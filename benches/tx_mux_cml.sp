Biaxo tx_mux_cml: swing, edges and delay into the main pair load at each edge code

* ==============================================================================
* tx_mux_cml.sp  2:1 CML mux into the driver main pair
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdut    vdd    0 {vdd}
vbench  vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Bench circuits
* ------------------------------------------------------------------------------
.subckt bench_inv a y vb wn=1u wp=2u
xn y a 0  0  sg13_lv_nmos w={wn} l=0.13u
xp y a vb vb sg13_lv_pmos w={wp} l=0.13u
.ends bench_inv

* CML clock, crossings at 1.0 ns + k x 0.5 ns, 40 ps edges through the
* 293 ohm load resistance of the clock buffer
vckp  ckp_src 0 pulse({vdd-0.6} {vdd} 0.98n 40p 40p 460p 1n)
vckn  ckn_src 0 pulse({vdd} {vdd-0.6} 0.98n 40p 40p 460p 1n)
rckp  ckp_src ck_p 293
rckn  ckn_src ck_n 293

* CMOS data from inverters sized as the serialiser outputs. The sources
* change 100 ps after ck_p falls (in0) or rises (in1), so that the inverters
* settle in the middle of the deselected half period at every corner. The line carries
* 1111 0000 1010 1100 1001 from 1.0 ns.
vin0  in0_src 0 pwl(0 0 0.60n 0 0.64n {vdd} 2.60n {vdd} 2.64n 0 4.60n 0 4.64n {vdd} 7.60n {vdd} 7.64n 0 8.60n 0 8.64n {vdd} 9.60n {vdd} 9.64n 0)
vin1  in1_src 0 pwl(0 0 1.10n 0 1.14n {vdd} 3.10n {vdd} 3.14n 0 7.10n 0 7.14n {vdd} 8.10n {vdd} 8.14n 0 10.10n 0 10.14n {vdd})
xi0n  in0_src in0_n vbench bench_inv wn=1u wp=2u
xi0p  in0_n   in0_p vbench bench_inv wn=3u wp=6u
xi1n  in1_src in1_n vbench bench_inv wn=1u wp=2u
xi1p  in1_n   in1_p vbench bench_inv wn=3u wp=6u

* CML bias: 100 uA into one unit device
ibc   vbench vbc 100u
xmbc  vbc vbc 0 0 sg13_lv_nmos w=4u l=0.5u

* edge code, CMOS levels, set for each transient below
v_edge0 edge0 0 dc 0
v_edge1 edge1 0 dc 0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut in0_p in0_n in1_p in1_n ck_p ck_n vbc edge0 edge1 out_p out_n vdd 0 tx_mux_cml

* tx_driver main pair gates with Miller, 125 to 132 fF a side as measured on
* its own testbench behind this mux
cop out_p 0 128f
con out_n 0 128f

.control
set num_threads=1
op
let x = v(vdd)
set vdd_v = $&x
set failed = 0

foreach k 0 1 2 3
  let level = $vdd_v*($k - 2*floor($k/2))
  alter v_edge0 dc = $&level
  let level = $vdd_v*floor($k/2)
  alter v_edge1 dc = $&level
  tran 2p 11.5n

  let ck   = v(ck_p) - v(ck_n)
  let dout = v(out_p) - v(out_n)

  * settled levels at the ends of the 1111 and 0000 runs
  meas tran vph find v(out_p) at=2.98n > /dev/null
  meas tran vpl find v(out_p) at=4.98n > /dev/null
  meas tran vnh find v(out_n) at=4.98n > /dev/null
  meas tran vnl find v(out_n) at=2.98n > /dev/null
  meas tran vdh find dout at=2.98n > /dev/null
  meas tran vdl find dout at=4.98n > /dev/null
  let swing = vph - vpl
  if (vnh - vnl) < swing
    let swing = vnh - vnl
  end

  * 20-80 % edges: fall at 3.0 ns after 1111, rise at 5.0 ns after 0000
  let d20 = vdl + 0.2*(vdh - vdl)
  let d80 = vdl + 0.8*(vdh - vdl)
  let p20 = vpl + 0.2*(vph - vpl)
  let p80 = vpl + 0.8*(vph - vpl)
  let trise = -1
  meas tran trise trig dout val=$&d20 rise=1 td=4.9n targ dout val=$&d80 rise=1 td=4.9n > /dev/null
  let tfall = -1
  meas tran tfall trig dout val=$&d80 fall=1 td=2.9n targ dout val=$&d20 fall=1 td=2.9n > /dev/null
  let tprise = -1
  meas tran tprise trig v(out_p) val=$&p20 rise=1 td=4.9n targ v(out_p) val=$&p80 rise=1 td=4.9n > /dev/null
  let tpfall = -1
  meas tran tpfall trig v(out_p) val=$&p80 fall=1 td=2.9n targ v(out_p) val=$&p20 fall=1 td=2.9n > /dev/null

  * delay from the clock crossing to the output crossing
  let tdr = -1
  meas tran tdr trig ck val=0 rise=1 td=4.8n targ dout val=0 rise=1 td=4.8n > /dev/null
  let tdf = -1
  meas tran tdf trig ck val=0 rise=1 td=2.8n targ dout val=0 fall=1 td=2.8n > /dev/null
  if trise < 0 | tfall < 0 | tprise < 0 | tpfall < 0 | tdr < 0 | tdf < 0
    set failed = 1
  end
  meas tran idut avg i(vdut) from=1n to=11n > /dev/null

  let x = swing
  set swing$k = $&x
  let x = vdh - vdl
  set swing_diff$k = $&x
  let x = 1e12*trise
  if tfall > trise
    let x = 1e12*tfall
  end
  set edge$k = $&x
  let x = 1e12*tprise
  if tpfall > tprise
    let x = 1e12*tpfall
  end
  set edge_se$k = $&x
  let x = 1e12*tdr
  if tdf > tdr
    let x = 1e12*tdf
  end
  set delay$k = $&x
  let x = -1e3*idut
  set current$k = $&x
  let x = swing/(-idut)
  set rload$k = $&x
end

if $failed > 0
  echo tx_mux_cml bench: an edge or delay measurement failed, no figures printed
  quit 1
end

* swing and edge at each edge code
echo "swing0_v = $swing0"
echo "swing1_v = $swing1"
echo "swing2_v = $swing2"
echo "swing3_v = $swing3"
echo "swing_diff0_v = $swing_diff0"
echo "swing_diff1_v = $swing_diff1"
echo "swing_diff2_v = $swing_diff2"
echo "swing_diff3_v = $swing_diff3"
echo "edge0_ps = $edge0"
echo "edge1_ps = $edge1"
echo "edge2_ps = $edge2"
echo "edge3_ps = $edge3"
echo "edge_se0_ps = $edge_se0"
echo "edge_se1_ps = $edge_se1"
echo "edge_se2_ps = $edge_se2"
echo "edge_se3_ps = $edge_se3"
echo "delay0_ps = $delay0"
echo "delay1_ps = $delay1"
echo "delay2_ps = $delay2"
echo "delay3_ps = $delay3"
echo "current_ma = $current0"
echo "rload_ohm = $rload0"
.endc

.end

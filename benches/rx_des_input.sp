Biaxo RX deserialiser input stage against the whole rx_des

* ==============================================================================
* rx_des_input.sp  pin charges of rx_des and of its input stage model
* ==============================================================================
* Flop outputs float while their clock is low, so every node gets 1 Tohm to
* ground for the operating point at -40 C, as in the rx_des testbench. The
* whole rx_des below brings the flop and inverter subcircuits.
.option rshunt=1e12
.include benches/rx_des_input.inc

vdd  vdd  0 {vdd}

* ------------------------------------------------------------------------------
* Flop pins
* ------------------------------------------------------------------------------
* One flop's clock pin with its d at 0 and at 1, and one flop's d pin that
* toggles every other period, each flop feeding a second as in the chains.
vclk ckp  0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
vdat dp   0 pulse(0 {vdd} 0.45n 50p 50p 950p 2n)
vm0  ckp ck0 0
vm1  ckp ck1 0
xf0  ck0 0   q0b vdd 0 rx_des_flop
xf1  ck1 vdd q1b vdd 0 rx_des_flop
xg0  ckp q0b g0b vdd 0 rx_des_flop
xg1  ckp q1b g1b vdd 0 rx_des_flop
vmd  dp  dd  0
xfd  ckp dd  qdb vdd 0 rx_des_flop
xgd  ckp qdb gdb vdd 0 rx_des_flop
xcm  cm  0   cap_cmim w=5.26u l=5.26u
vmc  ckp cm  0

* ------------------------------------------------------------------------------
* Whole rx_des and its input stage model on the same clocks and data
* ------------------------------------------------------------------------------
* Sampler clocks of 50 ps edges, ck250 with cks, and slicer outputs that
* change 300 ps after a sampler clock rises, each through its own ammeter to
* each load.
vcks  cks  0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
vcksb cksb 0 pulse({vdd} 0 0.2n 50p 50p 450p 1n)
vc250 c250 0 pulse(0 {vdd} 0.2n 50p 50p 1950p 4n)
vde   sde  0 pulse(0 {vdd} 0.5n 50p 50p 1950p 4n)
vdo   sdo  0 pulse({vdd} 0 1.0n 50p 50p 2950p 6n)
vde2  sx   0 pulse(0 {vdd} 1.5n 50p 50p 950p 2n)

vfs   cks  fs  0
vfsb  cksb fsb 0
vfw   c250 fw  0
vfe   sde  fe  0
vfo   sdo  fo  0
vfx   sx   fx  0
xfull fe fo fx fs fsb 0 fw 0 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 re0 re1 re2 re3 vdd 0 rx_des

vls   cks  ls  0
vlsb  cksb lsb 0
vlw   c250 lw  0
vle   sde  le  0
vlo   sdo  lo  0
vlx   sx   lx  0
xlight le lo lx ls lsb lw vdd 0 rx_des_input

.control
set num_threads=1
tran 5p 24.2n
let vh = v(vdd)[0]
let half = vh/2

* flop pins over one period, charge over swing
meas tran qr0 integ i(vm0) from=3.2n to=3.7n
meas tran qf0 integ i(vm0) from=3.7n to=4.2n
meas tran qr1 integ i(vm1) from=3.2n to=3.7n
meas tran qf1 integ i(vm1) from=3.7n to=4.2n
meas tran qdr integ i(vmd) from=2.45n to=3.45n
meas tran qdf integ i(vmd) from=3.45n to=4.45n
meas tran qcm integ i(vmc) from=3.2n to=3.7n
let clock_pin_d0_ff = (qr0 - qf0)/2/vh*1e15
let clock_pin_d1_ff = (qr1 - qf1)/2/vh*1e15
let d_pin_ff        = (qdr - qdf)/2/vh*1e15
let cmim_ckbit_ff   = qcm/vh*1e15
print clock_pin_d0_ff clock_pin_d1_ff d_pin_ff cmim_ckbit_ff

* charge each source gives the two loads on one rising edge
meas tran wfs  integ i(vfs)  from=12.2n to=12.7n
meas tran wls  integ i(vls)  from=12.2n to=12.7n
meas tran wfsb integ i(vfsb) from=12.7n to=13.2n
meas tran wlsb integ i(vlsb) from=12.7n to=13.2n
meas tran wfw  integ i(vfw)  from=12.2n to=14.2n
meas tran wlw  integ i(vlw)  from=12.2n to=14.2n
meas tran wfe  integ i(vfe)  from=12.5n to=14.5n
meas tran wle  integ i(vle)  from=12.5n to=14.5n
meas tran wfo  integ i(vfo)  from=13.0n to=16.0n
meas tran wlo  integ i(vlo)  from=13.0n to=16.0n
meas tran wfx  integ i(vfx)  from=13.5n to=14.5n
meas tran wlx  integ i(vlx)  from=13.5n to=14.5n
let cks_full_ff    = wfs/vh*1e15
let cks_light_ff   = wls/vh*1e15
let cksb_full_ff   = wfsb/vh*1e15
let cksb_light_ff  = wlsb/vh*1e15
let ck250_full_ff  = wfw/vh*1e15
let ck250_light_ff = wlw/vh*1e15
let de_full_ff     = wfe/vh*1e15
let de_light_ff    = wle/vh*1e15
let do_full_ff     = -wfo/vh*1e15
let do_light_ff    = -wlo/vh*1e15
let e_full_ff      = wfx/vh*1e15
let e_light_ff     = wlx/vh*1e15
print cks_full_ff cks_light_ff cksb_full_ff cksb_light_ff ck250_full_ff ck250_light_ff
print de_full_ff de_light_ff do_full_ff do_light_ff e_full_ff e_light_ff

* inner clocks of the first flops, crossing after the sampler clock edge
meas tran tbf when v(xfull.ckbit)=half fall=13
meas tran tbl when v(xlight.ckbit)=half fall=13
meas tran thf when v(xfull.ckhalf)=half fall=13
meas tran thl when v(xlight.ckhalf)=half fall=13
meas tran twf when v(xfull.ckword)=half fall=4
meas tran twl when v(xlight.ckword)=half fall=4
let ckbit_skew_ps  = (tbl - tbf)*1e12
let ckhalf_skew_ps = (thl - thf)*1e12
let ckword_skew_ps = (twl - twf)*1e12
print ckbit_skew_ps ckhalf_skew_ps ckword_skew_ps
.endc
.end

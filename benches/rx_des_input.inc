* ==============================================================================
* rx_des_input.inc  rx_des input stage, the rest as capacitance
* ==============================================================================
* Needs the subcircuits of cells/rx_des.spice. Every device that a slicer
* output or a sampler clock reaches is kept as in rx_des: the first flop of
* each chain with its inverter, and the first two buffers of each clock. The
* flops behind them are kit capacitors of the charge that their pins draw at
* tt (rx_des_input testbench). A clock pin draws 4.23 fF while its flop
* holds 0 and 3.46 fF while it holds 1, and the mean is used.
*
* The MIM capacitors follow the cap corner, which runs against the gates'
* charge, so the first flops' clocks cross up to 8 ps late at slow and 2 ps
* early at fast. The sampler clocks and slicer outputs draw the same charge
* as with the whole rx_des within 0.1 % at every corner.
.subckt rx_des_input de do e cks cksb ck250 vdd vss

* clock buffers
xbc1 cks   ckb    vdd vss rx_des_inv wn=0.7u wp=1.4u
xbc2 ckb   ckbit  vdd vss rx_des_inv wn=3u wp=6u
xbs1 cksb  cksbb  vdd vss rx_des_inv wn=0.7u wp=1.4u
xbs2 cksbb ckhalf vdd vss rx_des_inv wn=1u wp=2u
xbw1 ck250 ckw    vdd vss rx_des_inv wn=0.7u wp=1.4u
xbw2 ckw   ckword vdd vss rx_des_inv wn=3u wp=6u

* first flop of each chain
xe0 ckhalf de ev0b vdd vss rx_des_flop
xie ev0b   ev0     vdd vss rx_des_inv
xo1 ckbit  do od1  vdd vss rx_des_flop
xr0 ckhalf e  er0b vdd vss rx_des_flop
xir er0b   er0     vdd vss rx_des_inv

* later flops and word register
xcbit  ckbit  vss cap_cmim w=5.26u l=5.26u    ; 11 clock pins, 42.3 fF
xcword ckword vss cap_cmim w=5.50u l=5.50u    ; 12 clock pins, 46.2 fF
xcev0  ev0    vss cap_cmim w=1.17u l=1.17u    ; one d pin, 2.24 fF
xcod1  od1    vss cap_cmim w=1.68u l=1.68u    ; two d pins, 4.49 fF
xcer0  er0    vss cap_cmim w=1.17u l=1.17u    ; one d pin, 2.24 fF

* wire loads as in rx_des
cw_ckbit  ckbit  vss 15f
cw_ckword ckword vss 15f
.ends rx_des_input

* ==============================================================================
* rx_des.spice  2:8 data and 1:4 error deserialiser
* ==============================================================================
* Junction areas are left unset, so the PDK computes pre-layout values.

* ------------------------------------------------------------------------------
* True single-phase flop, qb = not d after clk rises
* ------------------------------------------------------------------------------
* qb is driven while clk is high and held on its own node while clk is low.
* When qb ends high it can dip for one gate delay after clk rises, which the
* next flop ignores because its input stage is closed by then.
.subckt rx_des_flop clk d qb vdd vss
* input stage, follows d while clk is low
xp1 s1 d vdd vdd sg13_lv_pmos w=1u l=0.13u           ; stack of two sets the setup time
xp2 x clk s1 vdd sg13_lv_pmos w=1u l=0.13u           ; stack of two sets the setup time
xn1 x d vss vss sg13_lv_nmos w=0.3u l=0.13u          ; single device, small

* precharged stage, y = not x after clk rises
xp3 y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; precharge in 250 ps of low clock at slow
xn2 y x s2 vss sg13_lv_nmos w=0.6u l=0.13u           ; stack of two, discharges y before qb dips far
xn3 s2 clk vss vss sg13_lv_nmos w=0.6u l=0.13u       ; stack of two

* output stage
xp4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u           ; 5 fF of next flop or logic
xn4 qb clk s3 vss sg13_lv_nmos w=0.6u l=0.13u        ; stack of two
xn5 s3 y vss vss sg13_lv_nmos w=0.6u l=0.13u         ; stack of two
.ends rx_des_flop

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt rx_des_inv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u           ; width from the instance
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u           ; pmos 2x
.ends rx_des_inv

* ==============================================================================
* Deserialiser
* ==============================================================================
* Every slicer bit reaches its chain on the cks edge after its own. Even and
* error bits are first taken on cksb, half a period after their own edge,
* because a slicer with a large input answers within 130 ps of cks, inside
* the hold time of a flop on the same edge. ck500 and rst are not used. The
* flops need no reset, since the word boundary is set by the phase of ck250
* and the chains fill within four periods.
.subckt rx_des de do e cks cksb ck500 ck250 rst rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7
+ re0 re1 re2 re3 vdd vss
* shared clock buffers
xbc1 cks ckb vdd vss rx_des_inv wn=0.7u wp=1.4u       ; 3 fF on the sampler clock
xbc2 ckb ckbit vdd vss rx_des_inv wn=3u wp=6u         ; 12 flops, 50 fF
xbs1 cksb cksbb vdd vss rx_des_inv wn=0.7u wp=1.4u    ; 3 fF on the sampler clock
xbs2 cksbb ckhalf vdd vss rx_des_inv wn=1u wp=2u      ; 2 flops, 10 fF
xbw1 ck250 ckw vdd vss rx_des_inv wn=0.7u wp=1.4u     ; 3 fF on the divider output
xbw2 ckw ckword vdd vss rx_des_inv wn=3u wp=6u        ; 12 flops, 50 fF

* even chain, newest first
xe0 ckhalf de ev0b vdd vss rx_des_flop
xie ev0b ev0 vdd vss rx_des_inv                       ; keeps the chain's polarity
xe1 ckbit ev0 ev1 vdd vss rx_des_flop
xe2 ckbit ev1 ev2 vdd vss rx_des_flop
xe3 ckbit ev2 ev3 vdd vss rx_des_flop
xe4 ckbit ev3 ev4 vdd vss rx_des_flop

* odd chain
xo1 ckbit do od1 vdd vss rx_des_flop
xo2 ckbit od1 od2 vdd vss rx_des_flop
xo3 ckbit od2 od3 vdd vss rx_des_flop
xo4 ckbit od3 od4 vdd vss rx_des_flop

* error chain
xr0 ckhalf e er0b vdd vss rx_des_flop
xir er0b er0 vdd vss rx_des_inv                       ; keeps the chain's polarity
xr1 ckbit er0 er1 vdd vss rx_des_flop
xr2 ckbit er1 er2 vdd vss rx_des_flop
xr3 ckbit er2 er3 vdd vss rx_des_flop
xr4 ckbit er3 er4 vdd vss rx_des_flop

* word register, oldest bit in rd0
xw0 ckword ev4 rd0b vdd vss rx_des_flop
xw1 ckword od4 rd1b vdd vss rx_des_flop
xw2 ckword ev3 rd2 vdd vss rx_des_flop
xw3 ckword od3 rd3 vdd vss rx_des_flop
xw4 ckword ev2 rd4b vdd vss rx_des_flop
xw5 ckword od2 rd5b vdd vss rx_des_flop
xw6 ckword ev1 rd6 vdd vss rx_des_flop
xw7 ckword od1 rd7 vdd vss rx_des_flop
xx0 ckword er4 re0b vdd vss rx_des_flop
xx1 ckword er3 re1 vdd vss rx_des_flop
xx2 ckword er2 re2b vdd vss rx_des_flop
xx3 ckword er1 re3 vdd vss rx_des_flop

* second and fourth chain stages hold true data, so their words are inverted
xi0 rd0b rd0 vdd vss rx_des_inv                       ; 5 fF of logic
xi1 rd1b rd1 vdd vss rx_des_inv                       ; 5 fF of logic
xi4 rd4b rd4 vdd vss rx_des_inv                       ; 5 fF of logic
xi5 rd5b rd5 vdd vss rx_des_inv                       ; 5 fF of logic
xj0 re0b re0 vdd vss rx_des_inv                       ; 5 fF of logic
xj2 re2b re2 vdd vss rx_des_inv                       ; 5 fF of logic

* wire loads, dropped once the block is drawn
cw_ckbit  ckbit  vss 15f    ; wire load, estimate: clock of the chain flops
cw_ckword ckword vss 15f    ; wire load, estimate: clock of the word register
.ends rx_des

* ==============================================================================
* rx_des.spice  2:8 data and 1:4 error deserialiser
* ==============================================================================
* Junction areas are left unset, so the PDK computes pre-layout values.
* Gates are sized from the FO4 table (65 ps at tt, 95 ps at slow for wn 1u).

* ------------------------------------------------------------------------------
* Static flop with reset, q = d after clk rises, q = 0 while rst is high
* ------------------------------------------------------------------------------
.subckt rx_des_dff clk d rst q qb vdd vss
* clock phases
xcn  clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u    ; FO2, four gates
xcp  clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u      ; pmos 2x

* master, open while clk is low
xmtn d clkb a vss sg13_lv_nmos w=0.5u l=0.13u        ; input gate, FO2 into the nor
xmtp d clk a vdd sg13_lv_pmos w=0.5u l=0.13u         ; input gate
xmn1 b a vss vss sg13_lv_nmos w=0.5u l=0.13u         ; nor, one device on at a time
xmn2 b rst vss vss sg13_lv_nmos w=0.5u l=0.13u       ; reset pull-down
xmp1 b rst m1 vdd sg13_lv_pmos w=1u l=0.13u          ; stacked pmos 2x
xmp2 m1 a vdd vdd sg13_lv_pmos w=1u l=0.13u          ; stacked pmos 2x
xmfn af b vss vss sg13_lv_nmos w=0.3u l=0.13u        ; keeper, minimum
xmfp af b vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; keeper, minimum
xmkn af clk a vss sg13_lv_nmos w=0.3u l=0.13u        ; keeper gate, minimum
xmkp af clkb a vdd sg13_lv_pmos w=0.3u l=0.13u       ; keeper gate, minimum

* slave, open while clk is high
xstn b clk c vss sg13_lv_nmos w=0.5u l=0.13u         ; FO2 into the nor
xstp b clkb c vdd sg13_lv_pmos w=0.5u l=0.13u        ; matches xstn
xsn1 q c vss vss sg13_lv_nmos w=0.5u l=0.13u         ; nor, drives keeper and buffer
xsn2 q rst vss vss sg13_lv_nmos w=0.5u l=0.13u       ; reset pull-down
xsp1 q rst m2 vdd sg13_lv_pmos w=1u l=0.13u          ; stacked pmos 2x
xsp2 m2 c vdd vdd sg13_lv_pmos w=1u l=0.13u          ; stacked pmos 2x
xsfn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u        ; keeper and qb, FO2
xsfp qb q vdd vdd sg13_lv_pmos w=1u l=0.13u          ; pmos 2x
xskn qb clkb c vss sg13_lv_nmos w=0.3u l=0.13u       ; keeper gate, minimum
xskp qb clk c vdd sg13_lv_pmos w=0.3u l=0.13u        ; keeper gate, minimum
.ends rx_des_dff

* ------------------------------------------------------------------------------
* Clock buffer, six inverters
* ------------------------------------------------------------------------------
* The four middle stages delay every capture edge by about 180 ps at slow, so
* that the edge sits near the middle of a slicer bit that changes 250 ps after
* its own clock. The delay follows the corner as the slicer's does.
.subckt rx_des_clkbuf a y vdd vss
xn1 m1 a vss vss sg13_lv_nmos w=0.5u l=0.13u         ; 2 fF on the sampler clock
xp1 m1 a vdd vdd sg13_lv_pmos w=1u l=0.13u           ; pmos 2x
xn2 m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; delay stage, FO1
xp2 m2 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; pmos 2x
xn3 m3 m2 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; delay stage, FO1
xp3 m3 m2 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; pmos 2x
xn4 m4 m3 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; delay stage, FO1
xp4 m4 m3 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; pmos 2x
xn5 m5 m4 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; delay stage, FO6 into the driver
xp5 m5 m4 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; pmos 2x
xn6 y m5 vss vss sg13_lv_nmos w=3u l=0.13u           ; 14 flops, 60 fF
xp6 y m5 vdd vdd sg13_lv_pmos w=6u l=0.13u           ; pmos 2x
.ends rx_des_clkbuf

* ==============================================================================
* Deserialiser
* ==============================================================================
* Every slicer bit is moved onto the cksb clock: even and error bits are taken
* there, half a period after their own edge, and odd bits are taken on cks and
* then retimed on cksb. The word register loads on ck250, which rises shortly
* after cks, so the shift chains are half a period from changing.
.subckt rx_des de do e cks cksb ck500 ck250 rst rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7
+ re0 re1 re2 re3 vdd vss
* local clocks
xcke cks ckeven vdd vss rx_des_clkbuf
xcko cksb ckodd vdd vss rx_des_clkbuf
xckw ck250 ckword vdd vss rx_des_clkbuf

* even chain, newest first
xe0 ckodd de rst ev0 ev0b vdd vss rx_des_dff
xe1 ckodd ev0 rst ev1 ev1b vdd vss rx_des_dff
xe2 ckodd ev1 rst ev2 ev2b vdd vss rx_des_dff
xe3 ckodd ev2 rst ev3 ev3b vdd vss rx_des_dff
xe4 ckodd ev3 rst ev4 ev4b vdd vss rx_des_dff

* error chain, beside the even chain
xr0 ckodd e rst er0 er0b vdd vss rx_des_dff
xr1 ckodd er0 rst er1 er1b vdd vss rx_des_dff
xr2 ckodd er1 rst er2 er2b vdd vss rx_des_dff
xr3 ckodd er2 rst er3 er3b vdd vss rx_des_dff
xr4 ckodd er3 rst er4 er4b vdd vss rx_des_dff

* odd chain, taken on cks and retimed, so one place behind the even chain
xo  ckeven do rst odd odd_b vdd vss rx_des_dff
xo0 ckodd odd rst od0 od0b vdd vss rx_des_dff
xo1 ckodd od0 rst od1 od1b vdd vss rx_des_dff
xo2 ckodd od1 rst od2 od2b vdd vss rx_des_dff
xo3 ckodd od2 rst od3 od3b vdd vss rx_des_dff

* word register, oldest bit in rd0
xw0 ckword ev4 rst rd0 rd0b vdd vss rx_des_dff
xw1 ckword od3 rst rd1 rd1b vdd vss rx_des_dff
xw2 ckword ev3 rst rd2 rd2b vdd vss rx_des_dff
xw3 ckword od2 rst rd3 rd3b vdd vss rx_des_dff
xw4 ckword ev2 rst rd4 rd4b vdd vss rx_des_dff
xw5 ckword od1 rst rd5 rd5b vdd vss rx_des_dff
xw6 ckword ev1 rst rd6 rd6b vdd vss rx_des_dff
xw7 ckword od0 rst rd7 rd7b vdd vss rx_des_dff
xx0 ckword er4 rst re0 re0b vdd vss rx_des_dff
xx1 ckword er3 rst re1 re1b vdd vss rx_des_dff
xx2 ckword er2 rst re2 re2b vdd vss rx_des_dff
xx3 ckword er1 rst re3 re3b vdd vss rx_des_dff
.ends rx_des

=========
tx_calcmp
=========

1. Design
=========

tx_calcmp sets the driver's main tail. With d held at 1 the main current
flows into the driver's 25 ohm replica, and the comparator decides whether the
replica drop is larger than a reference drop made by iref in rppd of the same
unit. The trimmed current is then iref x R_ref / R_rep whatever the sheet and
head resistance of the rppd.

The reference is five 400 ohm units (w 4 um, l 5.9 um) in series from vdd to
ref, the unit of which 16 in parallel make the replica, so R_ref / R_rep = 80
by construction and 100 uA gives the 200 mV that 8 mA gives in the replica.
The bench current enters tx_bias, where it flows into a diode (w 8 um, l 2 um).
The iref pin of tx_calcmp is that diode's gate. The copy xm_copy is the same
device and sinks the reference current from ref through xm_shift, a
diode-connected device that drops 0.41 V and so holds the copy's drain near
the diode's own voltage. At l 2 um the copy's current rises by 12 % per volt
of drain voltage, so the copy would be 5 % high with its drain on ref.

The comparator is a StrongARM with an nmos input pair (w 24 um, l 1 um), an
nmos and pmos regeneration pair and four reset devices, followed by an
inverter on each output and a NOR SR latch, whose output dec holds the
decision for a whole clock period. The comparator decides at the rising edge
of ck and resets while ck is low. ck is meant to be the 125 MHz word clock,
so that the logic's synchroniser sees one decision a cycle. inp is ref and
inn is rep, so dec is 1 when the replica drop exceeds the reference drop (the
tail is too large).

Both inputs reach the gates through the same network: a 2 kohm source (the
reference itself, or five more units in series with rep), 2.4 pF of cap_cmim
to vdd, one pmos switch and 1 pF on the gate. The input pair's gates dip with
the common source at every decision, and equal networks make that dip common
mode. The rep filter also averages the replica's ripple over 4.8 ns, well
inside the 16 word clock cycles (128 ns) that the logic waits after a code
change.

With cal at 1 the rep filter's far end is switched from rep to ref (pmos
switches of 250 ohm), so both gates sit at ref behind their own networks and
the decision is the sign of the offset plus the trim. The logic then steps
cmp_trim, and a larger code moves dec towards 1.

The offset trim is capacitive. A unit is a minimum nmos switch with an off
device beyond it, and adds its channel and junction charge to p or r while it
is on. Units on r slow that side and move dec towards 1. The low five bits
put 1 to 16 units on r, and the complement of the MSB puts 32 units on p, so
code 32 leaves every unit off. Each bit drives its switch gates through two
inverters scaled with its unit count.

The cell has 69 transistor instances, 10 rppd units and 4 cap_cmim. Its
static current is the 100 uA of the reference.

2. Ports
========

The cell's ports are listed in the following table.

============= ========= ==========================================================
Port          Direction Function
============= ========= ==========================================================
rep           in        driver's replica node, compared with ref
ref           out       reference node, vdd - iref x R_ref, for test
iref          in        gate of the bench current's diode in tx_bias (net iref)
ck            in        CMOS clock, decision at the rising edge
trim0..trim5  in        offset trim, CMOS, LSB first, 32 = no trim
cal           in        1 joins both inputs to ref for the offset search
dec           out       1 when the replica drop exceeds the reference drop
vdd, vss      supply    1.2 V and ground
============= ========= ==========================================================

The decision is

   dec = 1 when (v(ref) - v(rep)) + offset + (trim - 32) x LSB > 0

with cal at 0, and dec = 1 when offset + (trim - 32) x LSB > 0 with cal at 1.

3. Sizes and matching
=====================

The main devices, their sizes and what their mismatch costs are given in the
following table. Sigma values are the kit's mismatch model (3.9 mV um for the
nmos threshold), and gm/ID is read from the kit's tables (``make tables``).

================== ================ ==================================================
Device             Size (w/l, um)   Reason and cost of its mismatch
================== ================ ==================================================
xm_copy            8 / 2            same as the tx_bias diode, gm/ID 5.2 at 100 uA.
                                    The pair's 1.4 mV of threshold sigma moves the
                                    reference current, and the tail, by 0.7 % a sigma.
                                    Calibration does not remove it.
xm_shift           24 / 0.5         gm/ID 14, 0.41 V at 100 uA. Its mismatch moves the
                                    copy's drain by about 1 mV, 0.01 % of current.
xr_ref1..5         rppd 4 / 5.9     the replica's unit. Its mismatch is part of each
                                    sample's own R_ref and so of the target.
xr_rep1..5         rppd 4 / 5.9     no dc current, mismatch costs nothing
xm_inp, xm_inn     24 / 1           0.8 mV threshold sigma each. Sets the trim step
                                    through its drain capacitance.
xm_ln1, xm_ln2     12 / 0.3         reaches the input almost 1:1 (10 mV on one gate
                                    moves the threshold by 11 mV), 2 mV sigma each
xm_lp1, xm_lp2     2 / 0.13         0.07 of its offset reaches the input
xm_tail            4 / 0.13         fast pull of the common source, speed is not critical
reset pmos         1 / 0.13         restore p, r, on and op to within 2 mV of vdd in
                                    the 4 ns reset
gate switches      pmos 2 / 0.13    1 kohm, no dc current
filter switches    pmos 8 / 0.13    250 ohm, small beside the filter's 2 kohm
trim units         0.15 / 0.13      0.86 mV of input each at tt, 32 units for the MSB
================== ================ ==================================================

The comparator's offset is trimmed, so its mismatch costs trim range only.
What the calibration leaves is the trim step (up to one step of the
comparator, 0.86 mV or 0.43 % of the tail, and up to one step of the tail
trim, 0.87 %) and the copy's mismatch.

4. Results
==========

The block testbench drives iref from a 100 uA source with 1 Mohm in parallel
into tx_bias, as in the transmitter, and rep from a bench source through
25 ohm. The clock is a 125 MHz CMOS pulse with 40 ps edges through 100 ohm,
and dec drives 5 fF. The reference resistance is found with iref opened and
100 uA drawn from ref by the bench. Every decision is the first clock edge
of a run from the operating point. A threshold is found by bisection on
v(ref) - v(rep) to 0.04 mV, at codes 0, 31, 32 and 63. The offset search
runs as the logic's engine does, with cal at 1, and the threshold with cal at
0 at the code that it finds is the residual. The decision time runs from the
clock's 50 % point to the first latch input (set or clear) at 50 %, with
1 mV beyond the threshold. The supply is the cell's own, over one clock
period, reference included.

The figures in the following table come from
``signoff sim signoff/biaxo.toml tx_calcmp --corner tt,slow,fast`` on the
schematic, with the estimated wire loads of the cell. The rows
calcmp_residual, calcmp_trim_step and calcmp_trim_range of the sign-off
configuration hold the residual, the step and the range at every corner.

==================== ====== ======== ======== ======== ================
Figure               Unit   tt       slow     fast     Budget
==================== ====== ======== ======== ======== ================
iref_ua              uA     100.61   100.46   100.74
ref_drop_mv          mV     201.7    219.1    186.5
ref_ohm              ohm    1999     2226     1797
ref_current_ua       uA     100.93   98.39    103.75
copy_error_pct       %      0.31     -2.06    2.98
offset_mid_mv        mV     -0.57    -0.64    -0.41
trim_low_mv          mV     -27.4    -25.8    -28.6
trim_high_mv         mV     26.9     25.2     27.7
trim_range_mv        mV     26.9     25.2     27.7     25 or more
trim_lsb_mv          mV     0.86     0.81     0.89     about 1
trim_mid_step_mv     mV     0.78     0.70     0.94
residual_mv          mV     0.86     0.81     0.94     2 or less
cal_code                    33       33       33
cal_residual_mv      mV     -0.33    -0.21    -0.49    within +-2
decision_ps          ps     403      576      299
supply_ua            uA     173      165      186
==================== ====== ======== ======== ======== ================

The trim is monotonic from code 0 to 63 at every corner, with a mean step of
0.81 to 0.89 mV. The step at the middle code, where the MSB's 32 units change
sides with the 31 low units, is within 15 % of the mean. Without mismatch the
offset search ends at code 33 and leaves 0.21 to 0.49 mV, within about half
a step. The decision time is far inside the 4 ns evaluation phase. The run
took 252 CPU seconds for the three corners, two at a time, under ``time``,
with other simulations on the machine. The trim range row asks for 25 mV,
4.4 times the offset sigma found over the tailtrim seeds (Section 5); the
slow corner meets it by 0.2 mV.

The offset trim is also judged at its major carry, with the six trim pins
driven as the placed logic drives them: the kit's sg13g2_buf_1 from an ideal
source, with 10 fF on its output and the core supply. The law is the input
that the trim adds, which rises with the code while the threshold falls. The
carry step is the step from code 31 to 32 in units of the mean step from code
0 to 63, and the law rises when codes 0, 31, 32 and 63 come in order. The
following table gives the figures of ``signoff sim signoff/biaxo.toml
tx_calcmp --corner tt`` (and ``slow``, ``fast``) at commit b004b3a,
schematic. The rows calcmp_trim_carry (0.5 to 1.5 steps) and
calcmp_trim_rising hold them at every corner.

==================== ====== ======== ======== ======== ================
Figure               Unit   tt       slow     fast     Budget
==================== ====== ======== ======== ======== ================
trim_low_mv          mV     -27.3    -25.8    -28.3
trim_high_mv         mV     27.0     25.2     28.0
trim_lsb_mv          mV     0.861    0.810    0.894
trim_mid_step_mv     mV     0.781    0.703    0.664
trim_carry           steps  0.908    0.868    0.743    0.5 to 1.5
trim_rising                 1        1        1        1
cpu_s (analysis)     s      169      151      140
==================== ====== ======== ======== ======== ================

Each threshold is bisected to 0.04 mV, so a carry figure is good to about
0.05 steps. At fast the same deck with the trim pins on ideal sources gave a
carry of 0.828 (0.742 mV), two bisection steps away, which is as close as
the bench can tell the drivers apart. The carry step is the difference
between the MSB's 32 units on p and the 31 low units on r, which are not
equally effective, and it is smallest at fast. At tt the step across the
carries 15/16 and 47/48 was also taken once, in the same bench with those
codes added (1.044 steps at the larger), and those codes were then left out
to keep the run short.

5. Calibration over mismatch
============================

The tailtrim testbench runs tx_bias, the driver and tx_calcmp as in the
transmitter, with iref from the bench as above. d and dd hold 1, every tap is
at its reset code 32, and the neighbours' inputs a, ad, b and bd switch at
2 Gb/s from CML sources through 200 ohm with 40 ps edges (a as 1010, b as
1100, ad and bd one UI later). The pad drives 50 ohm and 200 fF. The
comparator is clocked as in the block testbench.

The offset is searched first with cal at 1, and then the tail with cal at 0,
each as the logic's engine runs it: start at code 32, the first decision sets
the direction, one code a step until the decision differs, and that code is
kept. Each decision is one transient of 3.2 ns from the operating point at
its code, which is the settled state that the logic waits for, with the
decision on the clock edge at 1.98 ns after 1.75 ns of switching neighbours. The
transient is noiseless and the neighbours repeat with the clock, so a
second decision at a code would repeat the first. The vote is therefore one
decision.

The main current is the mean replica voltage with d at 0 less that with d at
1, each over one 2 ns period of b after 2.25 ns of switching neighbours,
over the replica resistance. The
taps return to vdd, so with d at 0 no current reaches the replica, and a
current that did would flow in both states and drop out. The figure uses only
the driver's own ports, so it holds on the extracted driver, whose inner
devices are renumbered. The resistances are measured with iref opened, so
that the tail and the copy are off, by drawing 8 mA from rep and 100 uA from
ref with bench sources. The error is

   error_pct = |I_main - iref x R_ref / R_rep| / 8 mA x 100

with iref the current that the bench drives into the pin (100.6 uA, with the
1 Mohm's share).

The 20 fixed seeds of the row tail_error give the figures in the following
table, from ``signoff sim signoff/biaxo.toml tailtrim --corner tt --samples 20``
with the driver's extracted netlist and the schematics of tx_bias and
tx_calcmp.

====== ======== ========= ========= ======== ======== =========
Seed   cmp_trim tail_trim decisions I_main   target   error
                                     (mA)     (mA)     (%)
====== ======== ========= ========= ======== ======== =========
1            31        35         6    8.259    8.041     +2.74
2            33        35         6    8.140    8.060     +1.00
3            48        38        24    8.147    8.075     +0.89
4            28        35         9    8.066    8.039     +0.33
5            23        30        13    8.064    8.041     +0.29
6            31        34         5    7.972    8.019     -0.59
7            37        33         8    8.115    8.036     +0.99
8            23        31        12    7.961    8.036     -0.93
9            34        37         9    8.103    8.059     +0.55
10           36        33         7    8.051    8.039     +0.15
11           27        34         9    8.108    8.041     +0.83
12           20        30        16    7.947    8.037     -1.13
13           34        30         6    7.953    8.058     -1.31
14           37        33         8    8.059    8.043     +0.20
15           38        34        10    8.035    8.065     -0.38
16           25        33        10    7.941    8.050     -1.37
17           36        35         9    8.049    8.028     +0.26
18           37        35        10    8.143    8.040     +1.28
19           29        34         7    8.111    8.032     +0.99
20           35        35         8    7.953    8.027     -0.92
====== ======== ========= ========= ======== ======== =========

The worst error is 2.74 % at seed 1, against the specification's 4 %, and
the row tail_error is met. The signed errors have a mean of +0.19 % and a
standard deviation of 1.04 %. Most searches start below the target (code 32
gives 7.98 mA against a target of 8.04 mA) and stop at the first code above
it, which leaves up to one step of 0.87 % high, and the copy is 0.3 % high.
The rest is mainly the copy's mismatch.

The comparator's offset, read from the codes that the search found at
0.86 mV a step, has a standard deviation of 5.7 mV over the 20 seeds and
spans -13.8 to +10.3 mV, inside the trim range of +-25 mV at every
corner. The searches took 2 to 17 offset decisions and 2 to 7 tail decisions. A seed
took 48 CPU seconds, two seeds at a time with other simulations on the
machine (959 CPU seconds for the 20 seeds).

6. Limits
=========

The reference copy follows the diode in tx_bias only where their drain
voltages agree. The diode's voltage rises at the slow corner while vdd falls,
and the reverse at the fast corner, so the reference current is 2.1 % low at
slow and 3.0 % high at fast (copy_error_pct). The tail current moves with it,
and the calibration cannot see it. The tail_error row is run at the typical
corner only, where the copy is 0.3 % high. At fast the copy's error adds to the
trim's, and the row is missed there (signoff/pending).

Every figure here is taken on the first decision after a code change. Clocked
on at 125 MHz, the comparator's threshold stays within +0.8 and -0.2 mV of
that of a first decision at the typical corner, measured with a slow ramp
(0.33 mV a decision) up and down across it. That was a separate ngspice run
of the block testbench's circuit on the schematic, at tt only, and is not
repeated in CI. Up to about 0.5 % of the tail can
come from this band in the logic's vote, on top of the tailtrim figures. At
250 MHz the band is +1.3 to -1.7 mV.

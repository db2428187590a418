# ==============================================================================
# biaxo_logic.sdc  clocks, ports and crossings of the logic
# ==============================================================================
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# Each die's ck250 rises with every rising ck125, so the pair is one
# synchronous group with no exception. The gearboxes move words on the ck250
# edge half-way through the ck125 cycle (4 ns) and take the word phase on the
# falling ck250 edge (2 ns), which is what the timer checks.
create_clock -name tx_ck125 -period 8.0 -waveform {0.0 4.0} [get_ports tx_ck125]
create_clock -name tx_ck250 -period 4.0 -waveform {0.0 2.0} [get_ports tx_ck250]
create_clock -name rx_ck125 -period 8.0 -waveform {0.0 4.0} [get_ports rx_ck125]
create_clock -name rx_ck250 -period 4.0 -waveform {0.0 2.0} [get_ports rx_ck250]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------------------
# Relay between the dies
# ------------------------------------------------------------------------------
# The word clocks of the two dies are mesochronous, and each side holds its
# command or reply until the toggle has passed the other side's two flops, so
# a crossing path is bounded to one word clock period without clock latency.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks rx_ck125] -to [get_clocks tx_ck125]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks tx_ck125] -to [get_clocks rx_ck125]

# The phase between the dies is arbitrary, so a hold check at one phase proves
# nothing, and the handshake holds every crossing signal past its capture.
set_false_path -hold -from [get_clocks rx_ck125] -to [get_clocks tx_ck125]
set_false_path -hold -from [get_clocks tx_ck125] -to [get_clocks rx_ck125]

# ------------------------------------------------------------------------------
# Port drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Port delays
# ------------------------------------------------------------------------------
# Every port meets a block of the slice (rx_des, tx_ser, the DACs) or the
# die's register bus beside the logic on the same clock, so a quarter of the
# port clock's period is given to that block's clock-to-output or setup and
# its wire, counted from the registers' mean clock arrival.
set tx_word [at_mean_arrival tx_ck125]
set tx_ser  [at_mean_arrival tx_ck250]
set rx_word [at_mean_arrival rx_ck125]
set rx_des  [at_mean_arrival rx_ck250]

set des_inputs [get_ports {des_d[*] des_e[*]}]
set bus_inputs [get_ports {bus_addr[*] bus_wdata[*] bus_we bus_re}]
set_input_delay {*}$rx_des  -max 1.0 $des_inputs
set_input_delay {*}$rx_des  -min 0.0 $des_inputs
set_input_delay {*}$rx_word -max 2.0 $bus_inputs
set_input_delay {*}$rx_word -min 0.0 $bus_inputs

set ser_outputs [get_ports {ser_d[*]}]
set tx_outputs  [get_ports {edge_code[*] tail_trim[*] cmp_trim[*] post[*] a0[*] a1[*] b0[*] b1[*]
                            cmp_cal tx_status[*]}]
set rx_outputs  [get_ports {vref[*] duty[*] duty_swap trim_even[*] trim_odd[*] trim_err[*] threshold[*]
                            cal bus_rdata[*] seq_step[*] seq_busy seq_done lock}]
set_output_delay {*}$tx_ser  -max 1.0 $ser_outputs
set_output_delay {*}$tx_ser  -min 0.0 $ser_outputs
set_output_delay {*}$tx_word -max 2.0 $tx_outputs
set_output_delay {*}$tx_word -min 0.0 $tx_outputs
set_output_delay {*}$rx_word -max 2.0 $rx_outputs
set_output_delay {*}$rx_word -min 0.0 $rx_outputs

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# These inputs keep their word clock at the port, with no reference pin, so
# that the bound below holds the wire alone.
set async_inputs [get_ports {cmp_dec duty_q rst_n}]
set_input_delay -clock tx_ck125 0.0 [get_ports {cmp_dec rst_n}]
set_input_delay -clock rx_ck125 0.0 [get_ports duty_q]
set_input_delay -clock rx_ck125 0.0 -add_delay [get_ports rst_n]

# The comparator and duty detector decisions change at any phase of the word
# clock and rst_n is released at any phase, and each passes two flops, so its
# wire to the first flop is bounded to a quarter of the word clock.
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs

# Those inputs have no phase to the clock, so a hold check on them means nothing.
set_false_path -hold -from $async_inputs

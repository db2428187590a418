// ==============================================================================
// files.f  logic sources in compile order
// ==============================================================================
biaxo_pkg.sv
biaxo_regs_pkg.sv
reset_sync.sv
sync_2ff.sv
reg_block.sv
prbs_gen.sv
prbs_checker.sv
word_phase.sv
tx_gearbox.sv
rx_gearbox.sv
trim_search.sv
duty_search.sv
tx_calibration.sv
relay_slave.sv
relay_master.sv
lms_tap.sv
level_tracker.sv
lms_engine.sv
vref_engine.sv
rx_sequencer.sv
tx_logic.sv
rx_logic.sv
biaxo_logic.sv

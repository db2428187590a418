# ==============================================================================
# synth.tcl  biaxo_logic on the SG13G2 standard cells
# ==============================================================================
yosys -import

set root    [file dirname [file dirname [file normalize [info script]]]]
set build   $root/build/synth
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir $build

# ------------------------------------------------------------------------------
# Read and check the RTL
# ------------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang -F $root/rtl/files.f --top biaxo_logic
hierarchy -check -top biaxo_logic
yosys proc

# The slang front end drives a variable that nothing assigns from a buffer
# of x, which check does not report, so those buffers are searched here.
write_rtlil $build/elaborated.il
set handle [open $build/elaborated.il]
set undriven {}
set buffer 0
foreach line [split [read $handle] "\n"] {
  if {[regexp {^\s*cell \$buf (\S+)} $line -> cell]} { set buffer 1 }
  if {[regexp {^\s*end$} $line]} { set buffer 0 }
  if {$buffer && [regexp {^\s*connect \\A [0-9]+'[01]*x} $line]} { lappend undriven $cell }
}
close $handle
if {[llength $undriven] > 0} {
  error "undriven variables, x buffers: $undriven"
}

# no latch, no multiple driver, no undriven net
select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$sr
check -assert -nolatches

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------
synth -top biaxo_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert -mapped -nolatches
select -assert-none t:\$*

tee -q -o $build/stat.txt stat -liberty $liberty
write_verilog -noattr $build/biaxo_logic.v

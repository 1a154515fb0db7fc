# ----------------------------------------------------------------------------
# synth.tcl    synthesis of the calibration logic to sg13g2 cells
# ----------------------------------------------------------------------------
#
# Usage: yosys -c syn/synth.tcl ?-- output_folder?   (default build/logic)

yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $root build logic]}]
set kit  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set lib  [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
file mkdir $out

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------

# Cells come in as black boxes, so the hand-placed clock gate stays one cell
# that abc cannot merge into the logic around it.
read_liberty -lib $lib
read_slang [file join $root rtl neeso_cal.sv] --top neeso_cal
hierarchy -check -top neeso_cal

# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------

synth -top neeso_cal -flatten -nofsm
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge

# ties and port buffers leave a netlist of cell instances only
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

tee -o [file join $out neeso_cal_syn.stat] stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec [file join $out neeso_cal_syn.v]

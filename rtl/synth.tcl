# Gain-step controller synthesis

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist build/rtl/gain_control_synth.v
file mkdir [file dirname $netlist]

# elaborate
# The cells are read as black boxes first, so the checks know their pins.
read_liberty -lib $liberty
read_slang rtl/gain_control.sv
hierarchy -check -top gain_control

# refuse latches before and after mapping
# A latch inferred from the RTL shows as a $dlatch after proc. The cell check
# after mapping catches the library's own latches (sg13g2_dlhq, sg13g2_dllr).
synth -top gain_control -flatten
select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*

# map to the standard cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
select -assert-none t:sg13g2_dlh* t:sg13g2_dll*

# refuse unmapped cells
select -assert-none t:\$*

# refuse undriven nets
check -assert -noinit
select -assert-count 1 o:GAIN_LOW

# write the netlist
tee -q -o build/rtl/gain_control_stat.json stat -json -liberty $liberty
write_verilog -noattr $netlist

# refuse undriven outputs
# Synthesis ties an output that nothing drives to 1'hx, which check accepts,
# so the netlist is searched for any x or z constant.
set stream [open $netlist]
set text [read $stream]
close $stream
if {[regexp {[0-9]*'[bhdo][0-9a-fA-F_]*[xXzZ?]} $text constant]} {
    file delete $netlist
    error "undriven net or output in the netlist ($constant)"
}

# print the cell count

set stream [open build/rtl/gain_control_stat.json]
set report [read $stream]
close $stream
if {![regexp {"num_cells":\s*([0-9]+)} $report -> cells] ||
    ![regexp {"area":\s*([0-9.]+)} $report -> area]} {
    error "no cell count in build/rtl/gain_control_stat.json"
}
puts "cells = $cells"
puts "area_um2 = $area"

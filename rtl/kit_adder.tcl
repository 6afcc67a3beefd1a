# Map the one-bit full adder onto the kit's standard cells with ABC
# Tcl rather than a plain Yosys script, so that the kit's Liberty is found under $PDK_ROOT

yosys -import

if {$argc != 1} {
    error "give the structural netlist to write"
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_verilog [file join [file dirname [info script]] kit_adder.v]
hierarchy -check -top kit_fa
synth -flatten -top kit_fa
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec [lindex $argv 0]

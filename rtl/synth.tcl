# Control latch synthesis for IHP SG13G2

# Find the kit through PDK_ROOT, which a plain .ys script cannot expand
if {![info exists ::env(PDK_ROOT)]} {
  error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build

# Keep abc's scratch path short, because abc can hang under a long TMPDIR
set ::env(TMPDIR) /tmp

# Read the kit cells and the design
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/erdcell_ctrl.sv
yosys hierarchy -check -top erdcell_ctrl

# Synthesise to generic gates
yosys synth -top erdcell_ctrl -flatten
yosys opt_clean -purge

# Map every latch onto sg13g2_dllrq_1
yosys dfflegalize -cell {$_DLATCH_NN0_} x
yosys techmap -map rtl/sg13g2_latch_map.v
yosys select -assert-none {t:$_DLATCH*} {t:$_DFF*} {t:$_SR*}
yosys select -assert-count 6 t:sg13g2_dllrq_1

# Map the combinational logic
yosys abc -liberty $liberty -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold
yosys opt_clean -purge

# Tie constants and buffer port-to-port wires
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean
yosys select -assert-none {t:$*}

# Write the netlist
yosys check -assert
yosys tee -o build/erdcell_ctrl.stat stat -liberty $liberty
yosys write_json build/erdcell_ctrl.json

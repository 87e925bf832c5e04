# Erdcell control latch constraints

current_design erdcell_ctrl

# Cycle of the macro, under the name the flow reads for synthesis
set clk_period 10.0

# Macro edges, ns after the CLK pin rises
# Bounds of the macro's schematic over ss at -40 and 125 C, tt and ff_hot,
# rounded outwards (signoff sim of a probe deck around erdcell_macro).
set hold_rise_min 0.12
set hold_rise_max 0.30
set hold_fall_max 6.80
set input_change 0.4
set input_cell_min 0.12
set input_cell_max 0.45
set predecode_max 0.65

# HOLD as the clock
# Time 0 is HOLD's rise, which closes the latches. They open when HOLD falls,
# after the wordlines, WR_EN and SAE are low. The latest fall is taken, so the
# outputs start as late as they can.
create_clock -name hold -period $clk_period \
  -waveform [list 0 [expr {$hold_fall_max - $hold_rise_min}]] [get_ports hold]
set_clock_uncertainty 0.05 [get_clocks hold]

# Address and enables
# They change 0.4 ns after CLK and pass the macro's input delay cell, and HOLD
# rises between 0.12 and 0.30 ns after CLK. Early inputs with a late HOLD set
# the hold check.
set data_inputs [get_ports {a[*] ce we}]
set_input_delay -clock hold -max [expr {$input_change + $input_cell_max - $hold_rise_min}] $data_inputs
set_input_delay -clock hold -min [expr {$input_change + $input_cell_min - $hold_rise_max}] $data_inputs

# Reset
# RST_N reaches the latches without an input delay cell, so its release 0.4 ns
# after CLK is timed against the latches' removal and recovery times.
set_input_delay -clock hold -max [expr {$input_change - $hold_rise_min}] [get_ports rst_n]
set_input_delay -clock hold -min [expr {$input_change - $hold_rise_max}] [get_ports rst_n]

# Decoder and timer
# The predecoded lines must settle by the next CLK edge, which comes one HOLD
# delay before HOLD's next rise. READ and WRITE pass one gate to the same
# edge. WL_EN rises 0.19 to 0.42 ns after that edge, and is kept as margin.
set_output_delay -clock hold -max [expr {$hold_rise_max + $predecode_max}] [all_outputs]

# The timer opens the latches only after the access has ended, so the outputs
# have no hold requirement of their own.
set_output_delay -clock hold -min 0 [all_outputs]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

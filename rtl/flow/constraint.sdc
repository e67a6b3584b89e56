current_design stork_ctrl

# clock
# 1.1 ns is shorter than the period of the highest DIV32 (0.83 GHz)
create_clock -name div32 -period 1.1 [get_ports div32]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# divout load
# divout drives one CMOS gate and 50 fF into the synthesiser's phase detector, whose reference
# is no clock of this block, so it gets a load and no output delay
set gate_load 0.0
foreach pin [get_lib_pins */sg13g2_inv_1/A] {
  set gate_load [expr {max($gate_load, [get_property $pin capacitance])}]
}
set_load [expr {$gate_load + 0.050}] [get_ports divout]

# reset_n and div are asynchronous and reach only their synchronisers, so every path from them
# is false. The release from reset_chain[2] to the other registers' reset pins stays timed.
set_input_delay 0.0 -clock div32 [get_ports {reset_n div[*]}]
set_false_path -from [get_ports {reset_n div[*]}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

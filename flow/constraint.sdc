current_design wavrix_ctrl

# the flow reads clk_period by this name for ABC's delay target
set clk_period 3200
set bus_share 0.2

# DIV has no fixed phase to REF, and every crossing goes through a synchroniser
create_clock -name ref_clock -period $clk_period [get_ports ref_clock]
create_clock -name div_clock -period $clk_period [get_ports div_clock]
set_clock_groups -asynchronous -group ref_clock -group div_clock

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
set_clock_transition 20 [all_clocks]

# ports
set analog_inputs [get_ports {el inwin vc_hi vc_lo reset_n}]
set bus_inputs [get_ports {register_write register_address[*] register_write_data[*]}]
set control_outputs [get_ports {register_read_data[*] band[*] cp_en vc_pre div_en repl_en lock}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# The analog outputs and reset_n have no phase to REF and reach only synchronisers, so their delay is
# half a period to keep the first stage's checks at a realistic arrival and slew.
set_input_delay -max [expr {$clk_period * 0.5}] -clock ref_clock $analog_inputs
set_input_delay -min 0 -clock ref_clock $analog_inputs

set_input_delay -max [expr {$clk_period * $bus_share}] -clock ref_clock $bus_inputs
set_input_delay -min [expr {$clk_period * 0.05}] -clock ref_clock $bus_inputs
set_output_delay -max [expr {$clk_period * $bus_share}] -clock ref_clock $control_outputs
set_output_delay -min 0 -clock ref_clock $control_outputs

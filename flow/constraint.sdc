current_design acquire

# clocks
# The reference runs to 16.6 MHz and the oscillator to about 20.1 MHz at ff_hot with code 31.
# Both are constrained faster, at 17.2 MHz and 22.2 MHz, for tolerance.
set reference_period 58.0
set oscillator_period 45.0
set output_budget [expr {0.2 * $reference_period}]

create_clock -name reference -period $reference_period [get_ports reference_clock]
create_clock -name oscillator -period $oscillator_period [get_ports oscillator_clock]
create_generated_clock -name count -combinational -source [get_ports oscillator_clock] \
    [get_pins count_gate*/GCLK]
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# clock domain crossings
# Every control signal between the domains passes a two-flop synchroniser, but the window count
# reaches the controller as a bus. The controller reads it only after the end of the window has come
# back through the acknowledgement synchroniser, so the bus must settle within one reference period.
# Each direction is bounded by one period of the receiving clock, and hold is not checked between
# the asynchronous clocks.
set_max_delay $reference_period -from [get_clocks {oscillator count}] -to [get_clocks reference]
set_max_delay $oscillator_period -from [get_clocks reference] -to [get_clocks {oscillator count}]
set_false_path -hold -from [get_clocks {oscillator count}] -to [get_clocks reference]
set_false_path -hold -from [get_clocks reference] -to [get_clocks {oscillator count}]

# inputs and outputs
# RST_N and PD act asynchronously. PD enters through its own synchroniser on the ungated reference,
# and each domain releases its reset through its own synchroniser.
set_input_delay 0 -clock reference [get_ports {reset_n power_down}]
set_false_path -from [get_ports {reset_n power_down}]
set_input_transition 0.5 [all_inputs]
set_output_delay $output_budget -clock reference [all_outputs]
set_load 0.02 [all_outputs]

if {[info exists ::clock_tree_built]} {
  set_propagated_clock [all_clocks]
}

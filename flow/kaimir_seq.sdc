# ------------------------------------------------------------------------------
#  kaimir_seq.sdc  Sequencer timing constraints
# ------------------------------------------------------------------------------
current_design kaimir_seq

# ---- Clock -------------------------------------------------------------------
set clk_period 2000
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks CLK]
set_clock_uncertainty -hold  0.1 [get_clocks CLK]

# ---- Ports -------------------------------------------------------------------
# The inputs come from the POR and the configuration pins, and the outputs
# feed the level shifters and the phase gating. Each side is given a fifth of
# the period.
set port_delay [expr {$clk_period * 0.2}]
set inputs     [delete_from_list [all_inputs] [get_ports CLK]]

set_input_delay  $port_delay -clock CLK $inputs
set_output_delay $port_delay -clock CLK [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------------
# synth_ctrl.sdc   timing constraints of the control logic
# ----------------------------------------------------------------------------

set period    8.0
set fb_period 6.0
set bus_delay 2.0

# ---------------------------------------------------------------- clocks
# Both clocks are ideal, with no latency, no transition and no uncertainty,
# because the netlist has no clock tree and no wires.
create_clock -name ref_clk -period $period [get_ports ref_clk]

# fb is fastest with the top VCO band at fast (3.98 GHz) divided by 24.
create_clock -name fb -period $fb_period [get_ports fb]

# The Gray count is the only path from fb to ref_clk. Its bits must arrive
# within one fb period of each other, so the path is bounded by that period
# and has no hold check between the unrelated clocks.
set_max_delay $fb_period -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# ---------------------------------------------------------------- derate
# The 5 % margin is a late derate on every cell delay rather than a shorter
# period. The early derate keeps the hold check pessimistic by the same amount.
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ---------------------------------------------------------------- inputs
set bus_inputs [get_ports {bus_address[*] bus_write_data[*] bus_write}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {bus_address[*] bus_write_data[*] bus_write early rst_n}]

# The bus is synchronous to ref_clk, and a quarter of the period is left to
# the host on each side.
set_input_delay $bus_delay -clock ref_clk $bus_inputs

# early enters a two-flop synchroniser with no relation to ref_clk. Its path
# is bounded by one period rather than cut, so that the first stage keeps a
# setup check and stays listed as constrained.
set_input_delay 0.0 -clock ref_clk [get_ports early]
set_max_delay $period -from [get_ports early]
set_false_path -hold -from [get_ports early]

# rst_n is asserted and released with no relation to ref_clk.
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ---------------------------------------------------------------- outputs
# Each control line drives one sg13g2_buf_1 on its block's rail. The load is
# the larger of its input capacitances at slow and fast (2.1 and 2.4 fF).
set_load 0.0025 [all_outputs]

set_output_delay $bus_delay -clock ref_clk [get_ports {bus_read_data[*]}]

# The DTC code must change within 1 ns of the reference edge and mc within
# 2 ns (Clock Synthesiser Architecture, section 3, rules 1 and 2).
set_output_delay [expr {$period - 1.0}] -clock ref_clk [get_ports {cc[*] cf[*]}]
set_output_delay [expr {$period - 2.0}] -clock ref_clk [get_ports mc]

# Band, trim and preset lines steer analog settings that settle over many
# reference cycles, so they are given the whole period.
set_output_delay 0.0 -clock ref_clk [get_ports {vco_band[*] ilfd_band[*] trim[*] pre}]

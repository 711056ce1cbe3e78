# ------------------------------------------------------------------------------
# constraint.sdc    timing constraints of pll_control
# ------------------------------------------------------------------------------

current_design pll_control

# ==============================================================================
# Clocks
# ==============================================================================
# ref_half is fref/2, 64.05 MHz at the top reference of 128.1 MHz. tap is
# fvco/64, at most 72 MHz in the band search (4.62 GHz), and is timed at twice
# that rate, 144 MHz (fvco/32).

create_clock -name ref_half -period 15.6 [get_ports clk]
create_clock -name tap      -period 6.9  [get_ports tap]
create_clock -name sclk     -period 40.0 [get_ports sclk]
create_clock -name sle      -period 40.0 [get_ports sle]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ==============================================================================
# Derates
# ==============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Ports
# ==============================================================================

set analog_inputs  [get_ports {rst_n swing_ok late vz_low vz_high}]
set analog_outputs [get_ports {band* tail* rp_sel* cp_trim* cp_en cz_preset det_reset lock cal_done cal_fail}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# flags and controls of the analog blocks
set_input_delay  -clock ref_half -max 4.0 $analog_inputs
set_input_delay  -clock ref_half -min 0.5 $analog_inputs
set_output_delay -clock ref_half -max 4.0 $analog_outputs
set_output_delay -clock ref_half -min 0.0 $analog_outputs

# serial port, sdi and sdo move on the falling edge of sclk
set_input_delay  -clock sclk -clock_fall -max 5.0 [get_ports sdi]
set_input_delay  -clock sclk -clock_fall -min 0.0 [get_ports sdi]
set_output_delay -clock sclk -clock_fall -max 5.0 [get_ports sdo]
set_output_delay -clock sclk -clock_fall -min 0.0 [get_ports sdo]

# ==============================================================================
# Crossings
# ==============================================================================
# Each crossing between these unrelated clocks gets a max delay without clock
# latency in place of a cycle relation, and no hold check. tap and ref_half
# meet only on the first stage of a synchroniser (the Gray count, the lost
# flag, the watchdog's toggle, tap's reset) and on the lost flag's gating of
# cp_en and lock. One tap period keeps the Gray bits less than a count apart.

set_max_delay -ignore_clock_latency 6.9 -from [get_clocks tap] -to [get_clocks ref_half]
set_max_delay -ignore_clock_latency 6.9 -from [get_clocks ref_half] -to [get_clocks tap]
set_false_path -hold -from [get_clocks tap] -to [get_clocks ref_half]
set_false_path -hold -from [get_clocks ref_half] -to [get_clocks tap]

# The write toggle enters ref_half through a synchroniser, and settings copies
# shadow two ref_half cycles after shadow has settled.
set_max_delay -ignore_clock_latency 15.6 -from [get_clocks sle] -to [get_clocks ref_half]
set_false_path -hold -from [get_clocks sle] -to [get_clocks ref_half]

# sle rises only while sclk is still, half an sclk period after its last edge.
set_max_delay -ignore_clock_latency 20.0 -from [get_clocks sclk] -to [get_clocks sle]
set_false_path -hold -from [get_clocks sclk] -to [get_clocks sle]

# rst_n clears the serial port directly, and its release never overlaps a
# write, so it is bounded by a ref_half period alone.
set_max_delay -ignore_clock_latency 15.6 -from [get_ports rst_n] -to [get_clocks {sclk sle}]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks {sclk sle}]

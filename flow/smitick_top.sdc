# smitick_top constraints, read by the OpenROAD flow before and after the clock tree
current_design smitick_top
source /opt/signoff/sdc.tcl

# clocks
set ref_period 20.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# We time fb at the fastest it can run in calibration, the ring's top band at the
# window's top (1999 MHz at ff) over the smallest N (9), not at the 50 MHz of lock.
set fb_period 4.5
create_clock -name fb -period $fb_period [get_ports fb]

# The tester's strobe follows the output divided by 8, so 112.5 MHz at 900 MHz.
set strobe_period 8.888
create_clock -name strobe -period $strobe_period [get_ports strobe]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set clock_ports [get_ports {ref_clk fb strobe}]
set ref_inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*] wide hi lo above}]
set strobe_inputs [get_ports edge_pulse]
set ref_outputs [get_ports {prdata[*] pready cal drive level[*] half boost acq en mon_en clk_gate}]
set fb_outputs [get_ports {p[*] s band[*] code[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.0 [current_design]

# Port budgets, 30% of the period either side. boost and acq fall from a
# falling-edge flop, so they keep half a period less than the other outputs.
set ref_outside [at_mean_arrival ref_clk]
set_input_delay {*}$ref_outside -max [expr {0.3 * $ref_period}] $ref_inputs
set_input_delay {*}$ref_outside -min 0.0 $ref_inputs
set_output_delay {*}$ref_outside -max [expr {0.3 * $ref_period}] $ref_outputs
set_output_delay {*}$ref_outside -min 0.0 $ref_outputs

set strobe_outside [at_mean_arrival strobe]
set_input_delay {*}$strobe_outside -max [expr {0.3 * $strobe_period}] $strobe_inputs
set_input_delay {*}$strobe_outside -min 0.0 $strobe_inputs

set fb_outside [at_mean_arrival fb]
set_output_delay {*}$fb_outside -max [expr {0.3 * $fb_period}] $fb_outputs
set_output_delay {*}$fb_outside -min 0.0 $fb_outputs

# Crossings between the domains go through two-flop synchronisers, a Gray count or a
# handshake whose data is held still, so each keeps a bound of the faster clock's
# period and no hold check.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref_clk] -to [get_clocks fb]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [get_clocks ref_clk]
set_max_delay -ignore_clock_latency $strobe_period -from [get_clocks ref_clk] -to [get_clocks strobe]
set_max_delay -ignore_clock_latency $strobe_period -from [get_clocks strobe] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks {fb strobe}]
set_false_path -hold -from [get_clocks {fb strobe}] -to [get_clocks ref_clk]

# The reset is released into fb and strobe through their own reset synchronisers, so
# it keeps one reference period from the port and no hold check there.
set_max_delay -ignore_clock_latency $ref_period -from [get_ports rst_n] -to [get_clocks {fb strobe}]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks {fb strobe}]

current_design pll_ctrl

# CLOCKS
set ref_period 22.222
set fb_period 10.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name ref_late -period $ref_period [get_ports ref_late]

# fb is timed for the fastest free-running ring that the trim search can meet, not for 45 MHz. Code 15 at ff
# runs the ring at 1258 MHz, 78.6 MHz at fb; 100 MHz leaves room for mismatch.
create_clock -name fb -period $fb_period [get_ports fb]
create_clock -name fb_late -period $fb_period [get_ports fb_late]

# Every crossing between these four is a two-flop synchroniser, the phase-window flops that take ref_clk and fb
# as data, or the asynchronous set of the lost flag.
set_clock_groups -asynchronous -group {ref_clk} -group {ref_late} -group {fb} -group {fb_late}

# The 5 % on-chip variation that the specification asks for, on cells and wires, clock and data alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The reference is a CMOS clock, and fb and the late copies leave the tap buffer and the delay cells
set_clock_transition 0.15 [all_clocks]
set_input_transition 0.15 [get_ports {ref_clk ref_late fb fb_late}]

# REGISTER PORT
# A host in the ref domain launches address, data and write enable from its own flops. It gets half a period,
# and the combinational read gets a quarter back to its flops.
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay [expr $ref_period * 0.5] -clock ref_clk $register_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $register_inputs
set_output_delay [expr $ref_period * 0.25] -clock ref_clk [get_ports {reg_rdata[*]}]
set_load 0.02 [get_ports {reg_rdata[*]}]

# ANALOG CONTROLS AND STATUS
# band, trim and the enables drive static analog inputs (switch and tail gates, the ladder DAC, the pump), and
# locked and cal_fail are status levels. Nothing samples them on an edge, and the sequencer waits 12 cycles after
# a code before it counts, so the only budget is to settle within the cycle. locked and loop_en also leave the
# fb-domain watchdog through a gate, so they are timed against fb as well.
set analog_controls [get_ports {band[*] trim[*] vco_en loop_en locked cal_fail}]
set_output_delay 0 -clock ref_clk $analog_controls
set_output_delay 0 -clock fb -add_delay [get_ports {loop_en locked}]
set_load 0.05 $analog_controls

# RESET
# rst_n is asserted asynchronously and released through a two-flop synchroniser in each clock domain, so its
# path into the synchronisers and the phase-window flops carries no timing.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_false_path -from [get_ports rst_n]

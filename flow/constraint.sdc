# trim_sar on its 1 MHz test clock
source /opt/signoff/sdc.tcl

create_clock -name tck -period 1000 [get_ports tck]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
# TCK and TM come in from the package through a pad's input buffer. OK leaves the
# comparator through a NOR whose PMOS are 1 um wide at l=0.35, and nor2_1 is the
# nearest hd cell.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {tck tm}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports cmp]

# loads
# The code and PRESET reach the divider's switch logic and the comparator's SET gate
# over about 100 um of met1 and met2. TDO and DONE leave the macro for pads.
set_load 0.015 [get_ports {sar[*] preset}]
set_load 0.05 [get_ports {tdo done}]

# port budgets from the mean clock arrival
set outside [at_mean_arrival tck]

# The tester moves TM while TCK is low, at the falling edge give or take 50 ns of pin
# skew. Low, it clears the logic at once; its release is timed for recovery and removal.
set_input_delay {*}$outside -max 550 [get_ports tm]
set_input_delay {*}$outside -min 450 [get_ports tm]

# OK moves as the comparator decides, inside the four-cycle window whose last edge
# samples it. We time it as settled 100 ns before that edge, a decision of up to 3.9 us
# after PRESET falls, and as moving no sooner than 20 ns after an edge, the fastest that a
# new trial code or PRESET gets through the comparator's output stage.
set_input_delay {*}$outside -max 900 [get_ports cmp]
set_input_delay {*}$outside -min 20 [get_ports cmp]

# The tap needs 0.45 us of the 1 us preset cycle to settle, so the code and PRESET must be
# out within 500 ns. Nothing downstream holds on a TCK edge.
set_output_delay {*}$outside -max 500 [get_ports {sar[*] preset}]
set_output_delay {*}$outside -min 0 [get_ports {sar[*] preset}]

# The tester strobes TDO and DONE on the next rising edge, and the pad, the board and the
# strobe's setup take 200 ns of the cycle.
set_output_delay {*}$outside -max 200 [get_ports {tdo done}]
set_output_delay {*}$outside -min 0 [get_ports {tdo done}]

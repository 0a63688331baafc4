# Giltune ctrl: timing constraints of static logic (rtl/ctrl.sv), which has no clock.
# Reading: every path runs from an input pin (EN, BAND, TRIM) to an output pin. ip/ctrl.spice's header
# gives the budget: EN's edge must reach the bias switches within a nanosecond (of the 80 ns enable
# budget); the codes are static. So a virtual clock (no port, no tree) of 1.0 ns stands for that
# budget: an input changes at an edge (input delay 0: the pin is the reference) and every output must
# have settled by the next edge (output delay 0: the receiving gates, bias switches and bank switch
# gates, store nothing). Setup is then input-to-output delay within 1.0 ns; hold is timed at the
# same edge with the -min delays of 0: a path's least delay must not be negative (the receivers need
# no hold time), which every real path meets by its cells' delay.
current_design ctrl

create_clock -name vclk -period 1.0

set ctrl_inputs [all_inputs]
set ctrl_outputs [all_outputs]

set_input_delay -clock vclk -max 0.0 $ctrl_inputs
set_input_delay -clock vclk -min 0.0 $ctrl_inputs
set_output_delay -clock vclk -max 0.0 $ctrl_outputs
set_output_delay -clock vclk -min 0.0 $ctrl_outputs

# The pins are driven from the chip's own logic: a buffer of the same library.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $ctrl_inputs
# Loads (hand estimates from ip/bias.spice and ip/bank.spice): EN_OFF drives about 210 um of pfet
# source-switch gate and two small pulldowns (about 0.3 pF); every other output a few small gates or
# the bank's 59 kOhm gate resistors, and a route across the 250 um core (about 0.05 pF).
set_load 0.05 $ctrl_outputs
set_load 0.30 [get_ports EN_OFF]

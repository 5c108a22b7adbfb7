create_clock -name virtual -period 20
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.08 [all_inputs]
# The receiver's pad: 100 ps edges from 10 to 90 %, 75 ps from 20 to 80 %, on the VDDL swing that PAD's Liberty pin is related to.
set_input_transition 0.075 [get_ports -quiet rx_pad]
set_load 0.01 [all_outputs]

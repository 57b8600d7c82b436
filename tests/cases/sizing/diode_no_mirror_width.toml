[diode]
network_width = 0.64
network_length = 0.13
diode_width = 0.64
diode_fingers = 1
mirror_fingers = 2
footer_width = 0.64
footer_fingers = 2
discharge_width = 0.30
clock_p_width = 0.40
clock_n_width = 0.30
precharge_width = 0.40
precharge_length = 0.13
keeper_width = 0.30
keeper_length = 0.225
output_p_width = 0.85
output_p_fingers = 1
output_n_width = 0.40
output_length = 0.13

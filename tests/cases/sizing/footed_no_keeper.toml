[footed]
network_width = 0.64
network_length = 0.13
footer_fingers = 2
precharge_width = 0.5
precharge_length = 0.13
keeper_length = 0.5
output_p_width = 1.0
output_p_fingers = 2
output_n_width = 0.4
output_length = 0.13

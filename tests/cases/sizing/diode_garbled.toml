[diode]
network_width = 0.64
mirror_fingers = = 2

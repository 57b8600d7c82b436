[footed
network_width = 0.64

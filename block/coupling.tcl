# OpenRCX on the routed port with every coupling capacitor kept, for the bias nets' figures
# Environment: ODB, RULES, SPEF
read_db $::env(ODB)
extract_parasitics -ext_model_file $::env(RULES) -coupling_threshold 0.0
write_spef $::env(SPEF)

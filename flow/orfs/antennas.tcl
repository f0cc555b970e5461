# antenna check of the routed ctrl_core as the flow left it
read_db $::env(CHECK_ODB)
check_antennas

# Writes the routed design's netlist with its supply pins and every cell, physical ones too
# (taps, fill), for flow/spice_netlist.py. Called by flow/run.sh with ODB and OUT in the
# environment (SALVO_ODB, SALVO_PG_NETLIST).
read_db $::env(SALVO_ODB)
write_verilog -include_pwr_gnd $::env(SALVO_PG_NETLIST)

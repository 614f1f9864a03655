# Minocta xschem setup: own ASAP7 device symbols, then xschem's pins and labels
set MINOCTA_XSCHEM [file dirname [file normalize [info script]]]
set XSCHEM_LIBRARY_PATH $MINOCTA_XSCHEM/symbols:$MINOCTA_XSCHEM:${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1

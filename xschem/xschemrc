# sevrx leaf cells: own device symbols first, then the stock devices
set XSCHEM_LIBRARY_PATH "[file dirname [file normalize [info script]]]/sym:${XSCHEM_SHAREDIR}/xschem_library/devices"
set netlist_type spice

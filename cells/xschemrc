# Project symbols and subcells first, then xschem's own devices for pins and labels
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]/symbols
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/units
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set top_is_subckt 1
set undo_type memory

# xschem set-up for the project's cells: the project's own ASAP7 symbols (cells/asap7) and
# xschem's generic pins and labels. Read by the build with --rcfile.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set top_is_subckt 1

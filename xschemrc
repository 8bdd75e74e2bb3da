# xschem set-up for qclk
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/design
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/design/sym
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/build/sym
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set top_is_subckt 1
set spiceprefix 1

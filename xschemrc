# Kit set-up first, then the project's own leaves
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/xschem

set netlist_type spice
set top_is_subckt 1

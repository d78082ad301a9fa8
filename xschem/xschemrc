# brace-rail xschem set-up: the kit's symbols, then our own cells
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set undo_type memory

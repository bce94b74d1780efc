# narkick xschem set-up: the kit's rc, then this folder for the project's cells.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

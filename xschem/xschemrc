# the kit's settings, then the symbols that lazcell writes for its cells
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]/../build/xschem/symbols]
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]

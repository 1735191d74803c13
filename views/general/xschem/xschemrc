# xschem set-up of this folder, written by kon-gmbias schematic: the kit's rc file, then our own symbols
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# xschem set-up for the Sulwick leaves: the kit's own rc file, then this folder for our symbols.
# PDK_ROOT and PDK come from the environment (PDK defaults to sky130A in the kit's rc file).
source $env(PDK_ROOT)/[expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

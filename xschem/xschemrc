set boxwood_xschem [file normalize [file dirname [info script]]]
set ::env(XSCHEM_USER_LIBRARY_PATH) $boxwood_xschem

# The machine's PDK variable names another kit, and the kit's rc stops at its missing menu file
set ::env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
set netlist_dir [file normalize $boxwood_xschem/../build/netlist]

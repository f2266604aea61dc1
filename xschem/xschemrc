set freta_xschem [file dirname [file normalize [info script]]]
set env(PDK) ihp-sg13g2
set env(XSCHEM_USER_LIBRARY_PATH) $freta_xschem
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

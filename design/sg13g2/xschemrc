# xschem start-up for the SG13G2 cells: the kit's settings, then this folder first
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]:$XSCHEM_LIBRARY_PATH

# xschem start-up for the SKY130 cells: the kit's settings, then this folder first
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]:$XSCHEM_LIBRARY_PATH

# Pacmix xschem set-up: the kit's symbols and models, and this folder for the project's own.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

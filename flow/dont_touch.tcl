# CODE's power-down gates (rtl/pacmix_decoder.sv) stay as drawn: no buffer on CODE ahead of them and
# no change of cell, so CODE switches nothing but their B inputs while PD is high (R11). Hold repair
# delays CODE after the gates instead.
set gates [get_cells -hierarchical *code_gate*]
if { [llength $gates] != 8 } {
  error "expected the 8 CODE gates, found [llength $gates]"
}
set_dont_touch $gates
set_dont_touch [get_nets {CODE[*]}]

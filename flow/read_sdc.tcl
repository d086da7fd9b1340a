# The SDC again, on the built tree: after CTS for timing repair, and after global route, whose
# reference SDC redefines the clock at a 50% duty.
read_sdc $::env(PACMIX_SDC)
set_propagated_clock [all_clocks]

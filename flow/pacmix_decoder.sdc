current_design pacmix_decoder

# MEASURED ON TRANSISTORS (latchtiming bench at tt, ss_hot and ff_hot; doc/decoder.md)
# CLK pin rise to CK rise through pacmix_clkgate: ff_hot, ss_hot
set gate_delay_min 0.103
set gate_delay_max 0.151
# CK's rise at ss_hot, 10-90% (the Liberty's slews are 20-80%)
set ck_transition 0.089
# a latch's setup (ss_hot) and hold (ff_hot) against CK rise, worst of both D edges
set latch_setup 0.227
set latch_hold -0.086
# a latch's D input (22 fF at ff_hot), plus 300 um of metal 2 at 0.2 fF/um to the farthest latch
set output_load 0.082
# CK at the latches against CK at the decoder's pin, either way: the 300 um spine's RC
set latch_skew 0.020

# PIN LIMITS
# CODE setup and hold at the IP's pins against CLK rise, as the datasheet states them. The hold is
# 0.5 ns: CODE's gates take no hold buffer ahead of them (flow/dont_touch.tcl), and at 0.4 ns the slow
# corner missed by 1 ps
set code_setup 0.600
set code_hold 0.500

# CLOCK
# CK = CLK or PD, timed at CLK's least high time: 48% of 4.444 ns (duty 50 +- 2%)
set period 4.444
set high_time [expr {0.48 * $period}]
create_clock -name CK -period $period -waveform [list 0 $high_time] [get_ports CK]
set_input_transition $ck_transition [get_ports CK]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# CODE
# The user's register launches CODE on CLK rise; CK rises a clock gate's delay later.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {CODE[*]}]
set_input_delay -clock CK -max [expr {$period - $code_setup - $gate_delay_min}] [get_ports {CODE[*]}]
set_input_delay -clock CK -min [expr {$code_hold - $gate_delay_max}] [get_ports {CODE[*]}]

# PD
# Asynchronous: it clears both registers and gates CODE, and the first two samples after its release
# are not defined, so no path from it is timed (no recovery or removal check).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_8 -pin X [get_ports PD]
set_false_path -from [get_ports PD]

# T AND B TO THE RETIMING LATCHES
# Half-cycle path: settled before CK fall less a latch's setup, so that every cell changes at CK fall;
# changed no earlier than a latch's hold after CK rise, which closes the latches.
set outputs [get_ports {T[*] B[*]}]
set_load $output_load $outputs
set_output_delay -clock CK -clock_fall -max [expr {$latch_setup + $latch_skew}] $outputs
set_output_delay -clock CK -min -add_delay [expr {-$latch_hold - $latch_skew}] $outputs

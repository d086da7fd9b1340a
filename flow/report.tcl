# THE FINAL DESIGN AT THREE CORNERS
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
define_corners tt slow fast
read_liberty -corner tt $lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
source flow/pacmix_decoder.sdc
set_propagated_clock [all_clocks]
source $::env(ACTIVITY)

set out [open $::env(REPORT) w]
puts $out "code_setup_ns $code_setup"
puts $out "code_hold_ns $code_hold"

# CLOCK TO OUTPUT
# arrival at each T/B pin after CK rise at the CK pin, the latest (max) and earliest (min) over bits
foreach corner {tt slow fast} {
  foreach {delay kind} {max cq_max_ns min cq_min_ns} {
    set arrivals {}
    foreach path [find_timing_paths -to [all_outputs] -path_delay $delay -corner $corner \
                    -group_path_count 100 -endpoint_path_count 1] {
      lappend arrivals [get_property [lindex [get_property $path points] end] arrival]
    }
    if { [llength $arrivals] != 19 } {
      error "$corner $delay: [llength $arrivals] output paths, not 19"
    }
    set sorted [lsort -real $arrivals]
    set value [expr { $delay == "max" ? [lindex $sorted end] : [lindex $sorted 0] }]
    puts $out "$kind $corner $value"
  }
}

# CODE PINS
foreach corner {slow fast} {
  foreach {delay kind} {max code_setup_slack_ns min code_hold_slack_ns} {
    set path [find_timing_paths -from [get_ports {CODE[*]}] -path_delay $delay -corner $corner]
    puts $out "$kind $corner [get_property $path slack]"
  }
}

# POWER
close $out
report_power -corner tt -digits 6 >> $::env(REPORT)

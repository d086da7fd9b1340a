# VBC CAPACITOR
set mim_count 4
set mim_w 20
set mim_l 20

# PITCHES (um)
set slot 9.0       ;# one source half, 8 fingers of 1.04 um
set column 18.0    ;# one cell's cascode, data pair and quad
set track 1.6      ;# cascode-source tracks, 1 um met3 at 0.6 um space

# NODE C CAPACITOR AND DATA PAIR (k = 16)
set cc_side 12.25  ;# sqrt(k * 150 / 16) um, about 300 fF
set data_w 10.0    ;# data pair fingers, 40/0.15 in 4

# ROWS (um)
set y_bus 0.0      ;# VSS return, 20 um of met1 to met5
set bus_height 20.0
set y_source 23.5
set y_vbn 27.5
set y_mim [expr {31.3 + $mim_l / 2.0}]
set y_tracks [expr {$y_mim + $mim_l / 2.0 + 2.7}]
set y_cascode [expr {$y_tracks + 26.0}]
set y_vbc [expr {$y_cascode + 2.48}]
set y_cc [expr {$y_cascode + 4.2 + $cc_side / 2.0}]
set y_cc_tap [expr {$y_cc + $cc_side / 2.0 + 1.75}]
set y_data [expr {$y_cc_tap + 1.6 + $data_w / 2.0}]
set y_quad [expr {$y_data + $data_w / 2.0 + 6.5}]
set y_outp [expr {$y_quad + 10.5}]
set y_outn [expr {$y_quad + 15.5}]
set y_tree [expr {$y_quad + 19.5}]

file mkdir build/layout
set segments [open build/layout/segments.txt w]
drc off
snap internal
load pacmix_unary_array -silent
cellname rename pacmix_unary_array pacmix_unary_array

proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}
proc wire {net layer x0 y0 x1 y1} {
    global segments
    rect $layer $x0 $y0 $x1 $y1
    puts $segments "$net $layer [q $x0] [q $y0] [q $x1] [q $y1]"
}
# Via pads: metal below and above, cut area at the kit's minimum
proc via1 {x y} { rect metal1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
proc via2 {x y} { rect metal2 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
proc via3 {x y} { rect metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect metal4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
proc pin {name layer x y} {
    box [q [expr {$x-0.1}]]um [q [expr {$y-0.1}]]um [q [expr {$x+0.1}]]um [q [expr {$y+0.1}]]um
    label $name c $layer
}

# One generated cell of each kind and size (the kit's generator parameters), placed by its centre
set made {}
proc device {kind args} {
    global made
    set key "$kind $args"
    if {[dict exists $made $key]} { return [dict get $made $key] }
    set before [cellname list children pacmix_unary_array]
    box 0 0 0 0
    magic::gencell sky130::$kind proto {*}$args
    set new {}
    foreach c [cellname list children pacmix_unary_array] {
        if {[lsearch $before $c] < 0} { set new $c }
    }
    select cell proto
    delete
    dict set made $key $new
    return $new
}
proc place {name kind w l nf x y} {
    box 0 0 0 0
    getcell [device $kind w $w l $l nf $nf guard 0] child 0 0 parent [q $x]um [q $y]um
    identify $name
}

# An nfet's own wiring: sources (even stripes) to a met2 bar in the lower half, drains (odd
# stripes) to one in the upper half, gates to a met1 bar on top; short gates (contacts alternating
# top and bottom) also get a bottom bar and a met1 loop on the left
proc nfet {name w l nf x y {loop 0}} {
    set p [expr {max($l + 0.29, 0.48)}]
    set half [expr {$nf * $p / 2.0}]
    place $name sky130_fd_pr__nfet_01v8 $w $l $nf $x $y
    set top [expr {$y + $w/2.0}]
    set bottom [expr {$y - $w/2.0}]
    set left [expr {$loop ? $x - $half - 0.75 : $x - $half - 0.3}]
    rect metal1 $left [expr {$top + 0.16}] [expr {$x + $half + 0.2}] [expr {$top + 0.8}]
    if {$loop} {
        rect metal1 $left [expr {$bottom - 0.8}] [expr {$x + $half + 0.2}] [expr {$bottom - 0.16}]
        rect metal1 $left [expr {$bottom - 0.8}] [expr {$left + 0.4}] [expr {$top + 0.8}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x - $half + $k * $p}]
        if {$k % 2 == 0} {
            set v0 [expr {$bottom + 0.3}]; set v1 [expr {$y - 0.25}]
        } else {
            set v0 [expr {$y + 0.25}]; set v1 [expr {$top - 0.3}]
        }
        rect metal1 [expr {$xs - 0.16}] [expr {$v0 - 0.05}] [expr {$xs + 0.16}] [expr {$v1 + 0.05}]
        rect via1 [expr {$xs - 0.13}] $v0 [expr {$xs + 0.13}] $v1
    }
    rect metal2 [expr {$x - $half - 0.2}] [expr {$bottom + 0.25}] [expr {$x + $half + 0.2}] [expr {$y - 0.2}]
    rect metal2 [expr {$x - $half - 0.2}] [expr {$y + 0.2}] [expr {$x + $half + 0.2}] [expr {$top - 0.25}]
}

# Thermometer order alternating about the centre: T0 at column 7, T1 at 8, T2 at 6, ...
set columns {}
for {set i 0} {$i < 15} {incr i} {
    lappend columns [expr {$i % 2 == 0 ? 7 - $i / 2 : 8 + $i / 2}]
}
proc column_x {c} { global column; return [expr {($c - 7.5) * $column}] }
proc slot_x {j} { global slot; return [expr {($j - 15.5) * $slot}] }

# VSS RETURN
# under the source row: met1 to met5 in parallel, with the substrate tap
set x_end 146.0
foreach layer {metal1 metal2 metal3 metal4 metal5} {
    wire VSS $layer -$x_end $y_bus $x_end [expr {$y_bus + $bus_height}]
}
rect via1 [expr {-$x_end + 0.5}] [expr {$y_bus + 2.5}] [expr {$x_end - 0.5}] [expr {$y_bus + $bus_height - 0.5}]
rect via2 [expr {-$x_end + 0.5}] [expr {$y_bus + 0.5}] [expr {$x_end - 0.5}] [expr {$y_bus + $bus_height - 0.5}]
rect via3 [expr {-$x_end + 0.5}] [expr {$y_bus + 0.5}] [expr {$x_end - 0.5}] [expr {$y_bus + $bus_height - 0.5}]
rect via4 [expr {-$x_end + 1.0}] [expr {$y_bus + 1.0}] [expr {$x_end - 1.0}] [expr {$y_bus + $bus_height - 1.0}]
proc tap {x0 x1 y} {
    rect psd [expr {$x0 + 0.5}] [expr {$y - 0.6}] [expr {$x1 - 0.5}] [expr {$y + 0.6}]
    rect psc [expr {$x0 + 0.8}] [expr {$y - 0.15}] [expr {$x1 - 0.8}] [expr {$y + 0.15}]
    rect li [expr {$x0 + 0.6}] [expr {$y - 0.5}] [expr {$x1 - 0.6}] [expr {$y + 0.5}]
    rect mcon [expr {$x0 + 0.8}] [expr {$y - 0.35}] [expr {$x1 - 0.8}] [expr {$y + 0.35}]
    rect metal1 $x0 [expr {$y - 0.5}] $x1 [expr {$y + 0.5}]
}
# substrate taps: under the source row, under the cascodes, over the quads; met1 rails at the ends
tap -$x_end $x_end [expr {$y_bus + $bus_height - 1.2}]
tap -$x_end $x_end [expr {$y_cascode - 3.5}]
tap -$x_end $x_end $y_cc_tap
tap -$x_end $x_end [expr {$y_quad + 8.0}]
rect metal1 -$x_end $y_bus [expr {-$x_end + 1.0}] [expr {$y_quad + 8.5}]
rect metal1 [expr {$x_end - 1.0}] $y_bus $x_end [expr {$y_quad + 8.5}]
pin VSS metal5 0 [expr {$y_bus + $bus_height / 2.0}]

# SOURCE ROW
# each source in two halves (32/0.75, 8 fingers) at slots j and 31 - j, so every
# source's centroid is the array's centre; dummies (all terminals VSS) at slots 0 and 31
set bus_top [expr {$y_bus + $bus_height}]
for {set j 0} {$j < 32} {incr j} {
    set x [slot_x $j]
    nfet m1s$j 4 0.75 8 $x $y_source
    set half 4.16
    if {$j == 0 || $j == 31} {
        rect metal2 [expr {$x - $half - 0.2}] $bus_top [expr {$x + $half + 0.2}] [expr {$y_source + 1.75}]
        set side [expr {$j == 0 ? -1 : 1}]
        set xg [expr {$x + $side * 4.9}]
        rect metal1 [expr {$xg - 0.2}] [expr {$bus_top}] [expr {$xg + 0.2}] [expr {$y_source + 2.8}]
        rect metal1 [expr {min($xg, $x) - 0.2}] [expr {$y_source + 2.16}] [expr {max($xg, $x) + 0.2}] [expr {$y_source + 2.8}]
        continue
    }
    set cell [expr {$j < 16 ? 15 - $j : $j - 16}]
    puts $segments "source [q $x]"
    rect metal2 [expr {$x - $half - 0.2}] $bus_top [expr {$x + $half + 0.2}] [expr {$y_source - 0.2}]
    # drain to its cascode-source track
    set yt [expr {$y_tracks + $cell * $track + 0.5}]
    wire S$cell metal2 [expr {$x + 0.5}] [expr {$y_source + 0.2}] [expr {$x + 1.5}] [expr {$yt + 0.3}]
    via2 [expr {$x + 1.0}] $yt
    # gate to VBN
    via1 [expr {$x - 2.5}] [expr {$y_source + 2.48}]
    via2 [expr {$x - 2.5}] [expr {$y_source + 2.48}]
    rect metal3 [expr {$x - 2.75}] [expr {$y_source + 2.48}] [expr {$x - 2.25}] $y_vbn
}
wire VBN metal3 [expr {[slot_x 1] - 4}] [expr {$y_vbn - 0.5}] [expr {[slot_x 30] + 4}] [expr {$y_vbn + 0.5}]
pin VBN metal3 [expr {[slot_x 1] - 3.5}] $y_vbn

# VBC CAPACITOR
# above the source row: top plates to VSS, bottom plates to VBC
set mim_pitch [expr {$mim_w + 3.0}]
set mim_x0 [expr {-($mim_count - 1) * $mim_pitch / 2.0}]
set mim_cell [device sky130_fd_pr__cap_mim_m3_1 w $mim_w l $mim_l]
for {set m 0} {$m < $mim_count} {incr m} {
    set xm [expr {$mim_x0 + $m * $mim_pitch}]
    box 0 0 0 0
    getcell $mim_cell child 0 0 parent [q $xm]um [q $y_mim]um
    identify cvbc$m
    set wx [expr {$mim_w / 2.0}]
    set ly [expr {$mim_l / 2.0}]
    # top plate down to the VSS bar, bottom-plate strip up to the VBC bar
    rect metal4 [expr {$xm - $wx + 0.5}] [expr {$y_mim - $ly - 0.6}] [expr {$xm + $wx - 2.0}] [expr {$y_mim - $ly + 0.3}]
    rect metal4 [expr {$xm + $wx + 0.43}] [expr {$y_mim + $ly - 1.0}] [expr {$xm + $wx + 0.91}] [expr {$y_mim + $ly + 1.6}]
    # VSS straps down to the return
    wire VSS metal4 [expr {$xm - 4.0}] $bus_top [expr {$xm}] [expr {$y_mim - $ly - 0.6}]
}
set mim_left [expr {$mim_x0 - $mim_w / 2.0}]
set mim_right [expr {$mim_x0 + ($mim_count - 1) * $mim_pitch + $mim_w / 2.0 + 0.91}]
wire VSS metal4 $mim_left [expr {$y_mim - $mim_l / 2.0 - 1.6}] $mim_right [expr {$y_mim - $mim_l / 2.0 - 0.6}]
wire VBC metal4 $mim_left [expr {$y_mim + $mim_l / 2.0 + 0.6}] $mim_right [expr {$y_mim + $mim_l / 2.0 + 1.6}]
wire VBC metal4 [expr {[column_x 0] - 7.0}] [expr {$y_vbc - 0.5}] [expr {[column_x 14] + 1.0}] [expr {$y_vbc + 0.5}]
pin VBC metal4 [expr {[column_x 0] - 6.5}] $y_vbc
foreach xv [list [expr {$mim_left + 1.0}] [expr {$mim_right - 1.0}]] {
    wire VBC metal4 [expr {$xv - 0.5}] [expr {$y_mim + $mim_l / 2.0 + 0.6}] [expr {$xv + 0.5}] [expr {$y_vbc + 0.5}]
}

# CASCODE-SOURCE TRACKS
# one a cell, each spanning its two source halves and its column
for {set i 0} {$i < 15} {incr i} {
    set c [lindex $columns $i]
    set xa [expr {min([slot_x [expr {15 - $i}]], [column_x $c]) - 1.0}]
    set xb [expr {max([slot_x [expr {16 + $i}]], [column_x $c]) + 4.0}]
    set yt [expr {$y_tracks + $i * $track}]
    wire S$i metal3 $xa $yt $xb [expr {$yt + 1.0}]
}

# CELL COLUMNS
# cascode (64/0.5, 16 fingers), node C capacitor, data pair (40/0.15, 4), quad (32/0.15, 4)
set tree_taps {}
set cc_cell [device sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side]
for {set i 0} {$i < 15} {incr i} {
    set c [lindex $columns $i]
    set x [column_x $c]
    nfet m2_$i 4 0.5 16 $x $y_cascode
    # cascode source down to its track
    set yt [expr {$y_tracks + $i * $track + 0.5}]
    wire S$i metal2 [expr {$x + 2.5}] [expr {$yt - 0.3}] [expr {$x + 3.5}] [expr {$y_cascode - 0.2}]
    via2 [expr {$x + 3.0}] $yt
    # cascode gate to VBC
    via1 [expr {$x - 6.0}] $y_vbc
    via2 [expr {$x - 6.0}] $y_vbc
    via3 [expr {$x - 6.0}] $y_vbc
    # node C capacitor over the column: top plate to node C above it, bottom plate to the tap
    box 0 0 0 0
    getcell $cc_cell child 0 0 parent [q $x]um [q $y_cc]um
    identify cc_$i
    set h [expr {$cc_side / 2.0}]
    rect metal4 [expr {$x - 0.5}] $y_cc [expr {$x + 0.5}] [expr {$y_cc_tap + 0.3}]
    via3 $x $y_cc_tap
    via2 $x $y_cc_tap
    rect metal3 [expr {$x + $h - 0.6}] [expr {$y_cc + $h - 1.0}] [expr {$x + $h + 0.7}] [expr {$y_cc_tap + 0.3}]
    via2 [expr {$x + $h + 0.1}] $y_cc_tap
    via1 [expr {$x + $h + 0.1}] $y_cc_tap
    # data pair: M3 under M5/M6 (node A), M4 under M8/M7 (node B), sources shared (node C)
    nfet m3_$i $data_w 0.15 4 [expr {$x - 4.0}] $y_data 1
    nfet m4_$i $data_w 0.15 4 [expr {$x + 4.0}] $y_data 1
    rect metal2 [expr {$x - 5.08}] [expr {$y_data - $data_w / 2.0 + 0.25}] [expr {$x + 5.08}] [expr {$y_data - 0.2}]
    rect metal2 [expr {$x - 0.5}] [expr {$y_cascode + 0.2}] [expr {$x + 0.5}] [expr {$y_data - 0.2}]
    set y_gate [expr {$y_data + $data_w / 2.0 + 0.48}]
    foreach {dev pol} {m3 P m4 N} {
        set xd [expr {$dev eq "m3" ? $x - 4.0 : $x + 4.0}]
        via1 [expr {$xd - 1.43}] $y_gate
        via2 [expr {$xd - 1.43}] $y_gate
        pin D$pol$i metal3 [expr {$xd - 1.43}] $y_gate
        # drain up to the quad's shared source
        rect metal2 [expr {$xd - 0.5}] [expr {$y_data + 0.2}] [expr {$xd + 0.5}] [expr {$y_quad - 0.2}]
    }
    # quad: M5 (LOP, OUTP), M6 (LON, OUTN) on A; M8 (LON, OUTP), M7 (LOP, OUTN) on B
    foreach {dev dx out} {m5 -6 P m6 -2 N m8 2 P m7 6 N} {
        set xd [expr {$x + $dx}]
        nfet ${dev}_$i 8 0.15 4 $xd $y_quad 1
        via2 $xd [expr {$y_quad + 2.0}]
        set yo [expr {$out eq "P" ? $y_outp : $y_outn}]
        wire OUT$out metal3 [expr {$xd - 0.25}] [expr {$y_quad + 2.0}] [expr {$xd + 0.25}] $yo
        via3 $xd $yo
    }
    rect metal2 [expr {$x - 7.08}] [expr {$y_quad - 3.75}] [expr {$x - 0.92}] [expr {$y_quad - 0.2}]
    rect metal2 [expr {$x + 0.92}] [expr {$y_quad - 3.75}] [expr {$x + 7.08}] [expr {$y_quad - 0.2}]
    # LON: M6 and M8 gate bars joined, tapped 2 um above the LOP strap
    rect metal1 [expr {$x - 2.0}] [expr {$y_quad + 4.16}] [expr {$x + 0.5}] [expr {$y_quad + 4.8}]
    set y_lop [expr {$y_quad + 4.48}]
    set y_lon [expr {$y_lop + 2.0}]
    rect metal1 [expr {$x - 0.7}] [expr {$y_quad + 4.5}] [expr {$x - 0.3}] $y_lon
    via1 [expr {$x - 0.5}] $y_lon
    via2 [expr {$x - 0.5}] $y_lon
    # LOP: M5 and M7 gate bars joined on met2
    via1 [expr {$x - 6.0}] $y_lop
    via1 [expr {$x + 6.0}] $y_lop
    rect metal2 [expr {$x - 6.2}] [expr {$y_lop - 0.3}] [expr {$x + 6.2}] [expr {$y_lop + 0.3}]
    via2 [expr {$x + 0.9}] $y_lop
    lappend tree_taps $c
}

# OUTPUT BUSES
# 4 um met4, over the whole row
wire OUTP metal4 -$x_end [expr {$y_outp - 2.0}] $x_end [expr {$y_outp + 2.0}]
wire OUTN metal4 -$x_end [expr {$y_outn - 2.0}] $x_end [expr {$y_outn + 2.0}]
pin OUTP metal4 [expr {-$x_end + 1.0}] $y_outp
pin OUTN metal4 [expr {-$x_end + 1.0}] $y_outn

# LO TREES
# binary, 16 leaves at the column pitch (position 15 unused), met4 levels 4 um apart,
# met3 risers; LON is LOP's copy 2 um higher and 1.4 um to the left
foreach {net dx y_tap y0} [list LOP 0.9 [expr {$y_quad + 4.48}] $y_tree LON -0.5 [expr {$y_quad + 6.48}] [expr {$y_tree + 2.0}]] {
    foreach c $tree_taps {
        set xl [expr {[column_x $c] + $dx}]
        wire $net metal3 [expr {$xl - 0.25}] $y_tap [expr {$xl + 0.25}] $y0
        via3 $xl $y0
    }
    set span $column
    set xs {}
    for {set c 0} {$c < 16} {incr c} { lappend xs [expr {[column_x $c] + $dx}] }
    for {set level 1} {$level <= 4} {incr level} {
        set yl [expr {$y0 + ($level - 1) * 4.0}]
        set mids {}
        foreach {xa xb} $xs {
            wire $net metal4 [expr {$xa - 0.5}] [expr {$yl - 0.5}] [expr {$xb + 0.5}] [expr {$yl + 0.5}]
            set xm [expr {($xa + $xb) / 2.0}]
            lappend mids $xm
            if {$level < 4} {
                via3 $xm $yl
                wire $net metal3 [expr {$xm - 0.25}] $yl [expr {$xm + 0.25}] [expr {$yl + 4.0}]
                via3 $xm [expr {$yl + 4.0}]
            } else {
                pin $net metal4 $xm $yl
                puts $segments "root $net [q $xm] [q $yl]"
            }
        }
        set xs $mids
    }
    foreach c $tree_taps { puts $segments "leaf $net [q [expr {[column_x $c] + $dx}]] [q $y_tap]" }
}
close $segments

# PORTS
# in the schematic's order
set order {OUTP OUTN LOP LON}
for {set i 0} {$i < 15} {incr i} { lappend order DP$i }
for {set i 0} {$i < 15} {incr i} { lappend order DN$i }
lappend order VBN VBC VSS
set n 1
foreach p $order {
    select clear
    findlabel $p
    port make $n
    incr n
}

select top cell
gds write build/layout/pacmix_unary_array.gds
foreach c [concat pacmix_unary_array [cellname list children pacmix_unary_array]] {
    cellname filepath $c build/layout
}
writeall force
puts "size [box width] x [box height]"
quit -noprompt

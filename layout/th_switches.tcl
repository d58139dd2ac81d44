# th_switches layout, the n side drawn as the p side's mirror image about x = 0

source [file join [file dirname [info script]] geometry.tcl]

cellname rename (UNNAMED) th_switches
load th_switches

# Every contact or gate stub drops to a horizontal metal3 track, one for each
# net and height, drawn at the end over all its drops.
set tracks [dict create]
proc drop {net x y} {
    global tracks
    dict lappend tracks "$net $y" $x
}

# One device at distance u from the axis on one side (-1 left, +1 right), in
# its own guard ring. Its source and drain contacts, innermost first, drop to
# their nets' tracks at the heights in levels. The gate fingers are joined by
# metal2 bars above and below the diffusion, and one bar runs to the gate
# track at gate_y. The ring is strapped on metal1 to the rail at rail_y.
proc device {name generator w l ng side u y contacts levels gate gate_y rail_y} {
    set wf [finger $w $ng]
    place $name [expr {$side * $u}] $y [expr {$side > 0}] $generator w $wf l $l nf $ng guard 1

    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $ng} {incr k} {
        set net [lindex $contacts $k]
        set x [expr {$side * ($u + ($k - $ng / 2.0) * $pitch)}]
        drop $net $x [expr {$y + [dict get $levels $net]}]
    }

    set first [expr {$u + (0.5 - $ng / 2.0) * $pitch}]
    set last [expr {$u + ($ng / 2.0 - 0.5) * $pitch}]
    # The bars sit a little beyond the pads, because the contact stripes of
    # the long devices end only 0.105 um short of the pads.
    foreach dir {-1 1} {
        rect metal2 [expr {$side * ($first - 0.3)}] [expr {$y + $dir * ($wf / 2.0 + 0.18)}] \
            [expr {$side * ($last + 0.3)}] [expr {$y + $dir * ($wf / 2.0 + 0.47)}]
    }
    set dir [expr {$gate_y > $y ? 1 : -1}]
    set x [expr {$side * $u}]
    rect metal2 [expr {$x - 0.15}] [expr {$y + $dir * ($wf / 2.0 + 0.2)}] \
        [expr {$x + 0.15}] [expr {$gate_y + $dir * 0.15}]
    drop $gate $x $gate_y

    set dir [expr {$rail_y > $y ? 1 : -1}]
    rect metal1 [expr {$x - 0.3}] [expr {$y + $dir * ($wf / 2.0 + 0.6)}] [expr {$x + 0.3}] $rail_y
}

# half width of a device with its ring (n-well for the PMOS)
proc half {generator l ng} {
    return [expr {$ng * ($l + 0.38) / 2.0 + ([string match *pmos $generator] ? 0.97 : 0.66)}]
}

# rows, tracks and rails
set nmos_y 0.0
set pmos_y 9.4
set nmos_levels {outp 1.0 outn 1.0 sum_p 1.0 sum_n 1.0 plate_p -1.0 plate_n -1.0 vcmi -1.0 vcm -1.8}
set pmos_levels {outp -1.0 outn -1.0 plate_p 1.0 plate_n 1.0 vcm 1.8}
set gate_y {track_early -4.35 track_early_b -4.95 hold -5.55 clear -6.15 hold_b 13.75 clear_b 14.35}
set vssa_y {-7.3 -6.7}
set vdda_y {14.9 15.5}

# positions from the axis out
set sum_u [expr {0.2 + [half nmos 0.13 1]}]
set dummy_u [expr {$sum_u + [half nmos 0.13 1] + 0.4 + [half nmos 0.13 1]}]
set flip_u [expr {$dummy_u + [half nmos 0.13 1] + 0.6 + [half nmos 0.5 4]}]
set reset_u [expr {$flip_u + [half nmos 0.5 4] + 0.6 + [half nmos 0.5 10]}]
set edge [expr {$reset_u + [half nmos 0.5 10] + 0.1}]

# contact patterns, innermost first
proc alternate {ng a b} {
    set c {}
    for {set k 0} {$k <= $ng} {incr k} { lappend c [expr {$k % 2 ? $b : $a}] }
    return $c
}

# devices, both sides
foreach side {-1 1} tag {p n} {
    set out [expr {$tag eq "p" ? "outp" : "outn"}]
    set plate plate_$tag
    set sum sum_$tag

    device xsum_$tag sg13_lv_nmos 6 0.13 1 $side $sum_u $nmos_y [list vcmi $sum] \
        $nmos_levels track_early [dict get $gate_y track_early] [lindex $vssa_y 1]
    device xdummy_$tag sg13_lv_nmos 3 0.13 1 $side $dummy_u $nmos_y [list $sum $sum] \
        $nmos_levels track_early_b [dict get $gate_y track_early_b] [lindex $vssa_y 1]

    # The plate takes the inner contacts of the flip switches, which have the smaller diffusion area.
    device xflip_n$tag sg13_lv_nmos 24 0.5 4 $side $flip_u $nmos_y [alternate 4 $out $plate] \
        $nmos_levels hold [dict get $gate_y hold] [lindex $vssa_y 1]
    device xflip_p$tag sg13_lv_pmos 24 0.3 4 $side $flip_u $pmos_y [alternate 4 $out $plate] \
        $pmos_levels hold_b [dict get $gate_y hold_b] [lindex $vdda_y 0]
    device xreset_n$tag sg13_lv_nmos 60 0.5 10 $side $reset_u $nmos_y [alternate 10 vcm $out] \
        $nmos_levels clear [dict get $gate_y clear] [lindex $vssa_y 1]
    device xreset_p$tag sg13_lv_pmos 60 0.3 10 $side $reset_u $pmos_y [alternate 10 vcm $out] \
        $pmos_levels clear_b [dict get $gate_y clear_b] [lindex $vdda_y 0]

    # one n-well over both PMOS
    rect nwell [expr {$side * ($flip_u - [half pmos 0.3 4])}] [expr {$pmos_y - 4.05}] \
        [expr {$side * ($reset_u + [half pmos 0.3 10])}] [expr {$pmos_y + 4.05}]
}

# metal3 tracks, those of the gates across the full width
dict for {key xs} $tracks {
    lassign $key net y
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {[dict exists $gate_y $net]} {
        set x1 -$edge
        set x2 $edge
    }
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    foreach x $xs { via via2 $x $y }
}

# rails
rect metal1 -$edge [lindex $vssa_y 0] $edge [lindex $vssa_y 1]
rect metal1 -$edge [lindex $vdda_y 0] $edge [lindex $vdda_y 1]

# Vertical metal4 trunks join the rows and end at the bottom edge, where the
# ports are. Both vcm trunks are drawn, to keep the two sides alike.
set bottom [lindex $vssa_y 0]
proc trunk {x ys} {
    global bottom
    foreach y $ys { via via3 $x $y }
    rect metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}
# The trunks keep off the gate stubs at the device centres.
set plate_u [expr {$flip_u - 0.44}]
set out_u [expr {$flip_u + [half nmos 0.5 4] + 0.3}]
set vcm_u [expr {$reset_u - 0.44}]
set sum_trunk_u [expr {($sum_u + $dummy_u) / 2.0}]
foreach side {-1 1} tag {p n} {
    set out [expr {$tag eq "p" ? "outp" : "outn"}]
    trunk [expr {$side * $plate_u}] [list [expr {$nmos_y - 1.0}] [expr {$pmos_y + 1.0}]]
    trunk [expr {$side * $out_u}] [list [expr {$nmos_y + 1.0}] [expr {$pmos_y - 1.0}]]
    trunk [expr {$side * $vcm_u}] [list [expr {$nmos_y - 1.8}] [expr {$pmos_y + 1.8}]]
    trunk [expr {$side * $sum_trunk_u}] [list [expr {$nmos_y + 1.0}]]

    foreach net [list plate_$tag $out sum_$tag] u [list $plate_u $out_u $sum_trunk_u] {
        set x [expr {$side * $u}]
        pin $net metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.3}]
    }
}
trunk 0 [list [expr {$nmos_y - 1.0}]]

# ports
pin vcmi metal4 -0.15 $bottom 0.15 [expr {$bottom + 0.3}]
pin vcm metal4 [expr {-$vcm_u - 0.15}] $bottom [expr {-$vcm_u + 0.15}] [expr {$bottom + 0.3}]
foreach {net y} $gate_y {
    pin $net metal3 -$edge [expr {$y - 0.15}] [expr {-$edge + 0.3}] [expr {$y + 0.15}]
}
pin vssa metal1 -$edge [lindex $vssa_y 0] [expr {-$edge + 0.6}] [lindex $vssa_y 1]
pin vdda metal1 -$edge [lindex $vdda_y 0] [expr {-$edge + 0.6}] [lindex $vdda_y 1]

select top cell
puts "th_switches bbox [box values]"
gds write build/layout/th_switches.gds
quit -noprompt

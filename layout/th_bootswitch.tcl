# th_bootswitch: the switch and its boost loop in two rows below the boost capacitor

source [file join [file dirname [info script]] geometry.tcl]

file delete -force build/layout/th_bootswitch
file mkdir build/layout/th_bootswitch
cd build/layout/th_bootswitch
load th_bootswitch -silent

# Terminal stubs waiting for a track, by channel: {net x ystart}
set pins [dict create]
proc pin_to {channel net x y} {
    global pins
    dict lappend pins $channel [list $net [snap $x] [snap $y]]
}

# One MOS with its guard ring, centred at (xc, yc). The gate contacts face side (+1 up, -1
# down) and go to channel gate_channel; sources and drains leave the other way to sd_channel.
# The ring is tapped at its right-hand corner on the body side.
proc mos {name type w l ng xc yc side columns gate body body_side gate_channel sd_channel body_channel} {
    set wf [finger $w $ng]
    place $name $xc $yc 0 sg13_lv_$type w $wf l $l nf $ng guard 1 viasrc 0 viadrn 0 viagate 0
    set pitch [expr {$l + 0.38}]
    set half [expr {$ng * $pitch / 2.0}]

    # sources and drains, each through a via1 at its end
    set ysd [expr {$yc - $side * ($wf / 2.0 - 0.215)}]
    for {set k 0} {$k <= $ng} {incr k} {
        set x [expr {$xc - $half + $k * $pitch}]
        via via1 $x $ysd
        pin_to $sd_channel [lindex $columns $k] $x $ysd
    }

    # Gate contacts stay on both ends, since the ring is drawn for them. Both ends are joined
    # on metal1 across the fingers, and only the near end goes up to metal2.
    foreach end {1 -1} {
        set yg [expr {$yc + $end * $side * ($wf / 2.0 + 0.22)}]
        set g1 [expr {$xc - $half + 0.5 * $pitch}]
        set g2 [expr {$xc + $half - 0.5 * $pitch}]
        rect metal1 [expr {$g1 - 0.215}] [expr {$yg - 0.105}] [expr {$g2 + 0.215}] [expr {$yg + 0.105}]
    }
    set yg [expr {$yc + $side * ($wf / 2.0 + 0.22)}]
    via via1 $xc $yg
    pin_to $gate_channel $gate $xc $yg

    # body tap
    set xb [expr {$xc + $half + 0.51}]
    set yb [expr {$yc + $body_side * ($wf / 2.0 + 0.59)}]
    rect metal1 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    via via1 $xb $yb
    pin_to $body_channel $body $xb $yb
}

# Pack one channel's nets into metal3 tracks, dir -1 below ybase or +1 above it, and drop
# a metal2 stub from every pin to its track. Returns the far edge of the channel.
set net_tracks [dict create]
proc tracks {channel ybase dir} {
    global pins trunk_x ports left_edge net_tracks
    set span [dict create]
    foreach p [dict get $pins $channel] {
        lassign $p net x
        set ends [list $x]
        if {[dict exists $span $net]} { lappend ends {*}[dict get $span $net] }
        dict set span $net [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    }
    foreach net [dict keys $span] {
        lassign [dict get $span $net] a b
        if {[dict exists $trunk_x $net]} {
            set a [expr {min($a, [dict get $trunk_x $net])}]
            set b [expr {max($b, [dict get $trunk_x $net])}]
        }
        if {[dict exists $ports $net] && [dict get $ports $net] eq $channel} {
            set a [expr {$left_edge + 0.15}]
        }
        dict set span $net [list $a $b]
    }

    set levels {}
    set level_of [dict create]
    foreach net [lsort [dict keys $span]] {
        lassign [dict get $span $net] a b
        dict set level_of $net [take_level levels $a $b 1.0]
    }

    foreach net [dict keys $span] {
        lassign [dict get $span $net] a b
        set y [snap [expr {$ybase + $dir * (0.45 + [dict get $level_of $net] * 0.6)}]]
        track $y $a $b
        dict lappend net_tracks $net [list $y $a $b]
    }
    foreach p [dict get $pins $channel] {
        lassign $p net x ystart
        set y [snap [expr {$ybase + $dir * (0.45 + [dict get $level_of $net] * 0.6)}]]
        rect metal2 [expr {$x - 0.1}] [expr {$ystart - $dir * 0.15}] [expr {$x + 0.1}] [expr {$y + $dir * 0.15}]
        via metal2 $x $y 0.15
        via via2 $x $y
    }
    return [expr {$ybase + $dir * (0.45 + ([llength $levels] - 1) * 0.6 + 0.15)}]
}

# floorplan
set left_edge 0.0
set gap 0.4
set gate_gap 4.0
set cap 23.0
set cap_half [expr {$cap / 2.0 + 0.6}]

# nets shared between channels run on metal4 at these x
set trunk_x [dict create boost 4.0 top 7.6 bottom 10.5 pgate 12.4 track 13.6 vdda 15.0 track_b 17.5 discharge 18.5]
# port tracks run to the left edge, in this channel
set ports [dict create in below out below track gate_n track_b gate_n vdda above vssa below]

# NMOS row, gates up, its ring tops at y = 0: name w l ng columns gate side
set nmos_row {
    xsample       24 0.13 4 {in out in out in} boost      1
    xbottom_in    2  0.13 1 {in bottom}        boost      1
    xbottom_clamp 1  0.13 1 {in bottom}        track      1
    xbottom_rst   4  0.13 1 {vssa bottom}      track_b    1
    xpgate_lo     1  0.13 1 {bottom pgate}     boost      1
    xpgate_start  1  0.13 1 {pgate bottom}     track      1
    xprotect      3  0.5  1 {boost discharge}  vdda      -1
    xdischarge    1  0.5  1 {discharge vssa}   track_b    1
}
set x [expr {$left_edge + 0.5}]
foreach {name w l ng columns gate side} $nmos_row {
    set wf [finger $w $ng]
    set half [expr {$ng * ($l + 0.38) / 2.0 + 0.69}]
    set xc [expr {$x + $half}]
    set yc [expr {-($wf / 2.0 + 0.77)}]
    if {$side > 0} {
        mos $name nmos $w $l $ng $xc $yc 1 $columns $gate vssa -1 gate_n below below
    } else {
        mos $name nmos $w $l $ng $xc $yc -1 $columns $gate vssa -1 below gate_n below
    }
    set x [expr {$xc + $half + $gap}]
}
set right_nmos [expr {$x - $gap}]

# PMOS row, gates down, its wells from y = gate_gap: name w l ng x columns gate side body
set pmos_row {
    xcharge       3   0.13 1 3.0  {top vdda}          boost   -1 top
    xconnect      4   0.13 1 5.8  {top boost}         pgate    1 top
    xpgate_hi     1   0.13 1 13.5 {pgate vdda}        track   -1 vdda
    xdischarge_hi 0.5 0.13 1 16.3 {discharge vdda}    track_b -1 vdda
}
set ptop 0
foreach {name w l ng xc columns gate side body} $pmos_row {
    set wf [finger $w $ng]
    set yc [expr {$gate_gap + $wf / 2.0 + 1.05}]
    set ptop [expr {max($ptop, $yc + $wf / 2.0 + 1.05)}]
    if {$side < 0} {
        mos $name pmos $w $l $ng $xc $yc -1 $columns $gate $body 1 gate_p above above
    } else {
        mos $name pmos $w $l $ng $xc $yc 1 $columns $gate $body 1 above gate_p above
    }
}

# The charge and connect devices sit in their own well on the top plate, 1.8 um from the vdda well.
rect nwell 1.775 $gate_gap 7.025 $ptop
rect nwell 12.275 $gate_gap 17.525 $ptop

# channels
set bottom_edge [tracks below [expr {-(6.0 + 1.54)}] -1]
set gate_n_top [tracks gate_n 0.0 1]
set gate_p_bottom [tracks gate_p $gate_gap -1]
if {$gate_n_top > $gate_p_bottom - 0.3} { error "gate channels overlap: $gate_n_top $gate_p_bottom" }
set above_top [tracks above $ptop 1]

# boost capacitor
set cap_x [expr {$left_edge + $cap_half}]
set cap_y [expr {$above_top + 0.6 + $cap_half}]
set cap_low [expr {$cap_y - $cap_half}]
place xboost $cap_x $cap_y 0 cap_cmim w $cap l $cap

# top plate: TopMetal1 down past the plate to a TopVia1, then metal5 to the top trunk
set xt [dict get $trunk_x top]
set yv [expr {$cap_low - 1.2}]
set ytop_end [expr {$yv - 1.0}]
rect metal6 [expr {$xt - 1.0}] [expr {$cap_low - 2.2}] [expr {$xt + 1.0}] $cap_y
via via5 $xt $yv 0.4
rect metal5 [expr {$xt - 0.6}] [expr {$yv - 0.6}] [expr {$xt + 0.6}] [expr {$yv + 0.6}]
rect metal5 [expr {$xt - 0.3}] [expr {$ytop_end - 0.3}] [expr {$xt + 0.3}] $yv
via via4 $xt $ytop_end

# bottom plate: a metal5 tab down to the bottom trunk
set xbot [dict get $trunk_x bottom]
set ybot_end [expr {$cap_low - 1.0}]
rect metal5 [expr {$xbot - 0.5}] [expr {$ybot_end - 0.5}] [expr {$xbot + 0.5}] [expr {$cap_low + 0.5}]
via via4 $xbot $ybot_end

# trunks
set trunk_ends [dict create top $ytop_end bottom $ybot_end]
foreach net [dict keys $trunk_x] {
    set x [dict get $trunk_x $net]
    set ylist {}
    foreach t [dict get $net_tracks $net] {
        lassign $t yt a b
        if {$x >= $a - 0.01 && $x <= $b + 0.01} {
            lappend ylist $yt
            via via3 $x $yt
        }
    }
    if {[dict exists $trunk_ends $net]} { lappend ylist [dict get $trunk_ends $net] }
    if {[llength $ylist] < 2} { error "trunk of $net joins [llength $ylist] point" }
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ylist] - 0.3}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ylist] + 0.3}]
}

# ports at the left edge, in the order of the subcircuit
foreach net {in out track track_b vdda vssa} {
    lassign [lindex [dict get $net_tracks $net] 0] y
    foreach t [dict get $net_tracks $net] {
        lassign $t yt a
        if {$a < $left_edge + 0.2} { set y $yt }
    }
    pin $net metal3 $left_edge [expr {$y - 0.15}] [expr {$left_edge + 0.3}] [expr {$y + 0.15}]
}

select top cell
puts "th_bootswitch bbox [box values]"
gds write ../th_bootswitch.gds
quit -noprompt

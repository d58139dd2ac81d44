# th_ota layout, written to build/layout/th_ota.gds

# device sizes as in cells/th_ota.spice (total width, fingers)
set size {
    tail_switch    {w 8    l 0.13 ng 10}
    tail           {w 80   l 2    ng 10}
    pair           {w 48   l 0.7  ng 8}
    load           {w 24   l 0.8  ng 10}
    load_switch    {w 2    l 0.13 ng 5}
    cross          {w 0.36 l 3    ng 1}
    stage2         {w 53.2 l 0.8  ng 20}
    stage2_switch  {w 9.6  l 0.13 ng 20}
    stage2_load    {w 48   l 0.4  ng 20}
    load2_switch   {w 24   l 0.13 ng 20}
    equalizer      {w 2    l 0.4  ng 1}
    preset         {w 2    l 0.5  ng 1}
    sense          {w 0.5  l 640  segments 16}
    nulling        {w 1    l 16}
    miller         {w 23.1 l 23.1}
    bypass         {w 14.1 l 14.1}
    comp_vbp       {w 34   l 2    ng 8}
    comp_cmfb      {w 5    l 5}
}

# The kit's PMOS loses current in fingers wider than this.
set max_finger 6.0
set min_finger 0.45

set track_pitch 0.6

source [file join [file dirname [info script]] geometry.tcl]

# Fingers wider than max_finger are split into the fewest even number of
# fingers that keeps every finger on the 5 nm grid.
proc fingers {key} {
    global size max_finger min_finger
    set d [dict get $size $key]
    set w [expr {double([dict get $d w])}]
    set nf [dict get $d ng]
    if {$w / $nf > $max_finger} {
        set nf [expr {int(ceil($w / $max_finger))}]
        while {$nf % 2 || ![on_grid [expr {$w / $nf}]]} { incr nf }
    }
    # Narrower fingers leave source and drain islands under the metal1 minimum area.
    if {$nf > 1 && $w / $nf < $min_finger} {
        set nf [expr {int(floor($w / $min_finger))}]
        while {$nf > 1 && ![on_grid [expr {$w / $nf}]]} { incr nf -1 }
    }
    return [list [snap [expr {double($w) / $nf}]] [dict get $d l] $nf]
}

# Each region of horizontal metal3 tracks collects pins {net x ystub width}:
# a metal2 stub runs from ystub to the net's track. Nets that leave the
# region do so on vertical metal4 trunks at fixed x.
set net_tracks [dict create]

# A MOS row holds gencells side by side, centred at yc. Each spec is
# {name device w l nf contacts gates body}, contacts and gates as lists of nets.
proc mos_row {specs xc yc gap} {
    set total 0
    set widths {}
    foreach spec $specs {
        lassign $spec name dev w l nf contacts gates body
        set pitch [expr {$l + 0.38}]
        set margin [expr {[string match *pmos $dev] ? 0.97 : 0.66}]
        set hw [expr {$nf * $pitch / 2.0 + $margin}]
        lappend widths $hw
        set total [expr {$total + 2 * $hw}]
    }
    set total [expr {$total + $gap * ([llength $specs] - 1)}]
    set x [expr {$xc - $total / 2.0}]
    set result {}
    foreach spec $specs hw $widths {
        set x [expr {$x + $hw}]
        lappend result [list {*}$spec [snap $x] $yc]
        set x [expr {$x + $hw + $gap}]
    }
    foreach placed $result {
        lassign $placed name dev w l nf contacts gates body x y
        place $name $x $y 0 $dev w $w l $l nf $nf guard 1 viasrc 0 viadrn 0 viagate 0
    }
    return $result
}

# Wire a placed MOS. Each source and drain drops to metal2 at its lower end
# and runs down across the guard ring, whose metal1 is closed. Gates join on
# metal1 bars at both ends, one per run of fingers on one net, and the top
# bar takes a metal2 stub up, or one every so many fingers (stub_every).
proc mos_wire {placed below above} {
    global stub_every
    upvar $below down
    upvar $above up
    lassign $placed name dev w l nf contacts gates body xc yc
    set pitch [expr {$l + 0.38}]
    set x0 [expr {$xc - $nf * $pitch / 2.0}]
    set clo [expr {$yc - $w / 2.0 + 0.07}]
    set patch [expr {min($w - 0.14, 0.29)}]
    set half [expr {min(($pitch - 0.18) / 2.0, 0.25)}]
    set yv [expr {$clo + $patch / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        rect metal1 [expr {$x - $half}] $clo [expr {$x + $half}] [expr {$clo + $patch}]
        via via1 $x $yv
        # metal2 end caps left and right, to keep clear of the gate stubs above
        rect metal2 [expr {$x - 0.145}] [expr {$yv - 0.1}] [expr {$x + 0.145}] [expr {$yv + 0.1}]
        lappend down [list [lindex $contacts $k] $x [expr {$yv + 0.1}] 0.2]
    }
    set xb [expr {$xc > 0.01 ? $x0 + $nf * $pitch + 0.51 : $x0 - 0.51}]
    set yb [expr {$yc - $w / 2.0 - 0.59}]
    rect metal1 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    via via1 $xb $yb
    lappend down [list $body $xb [expr {$yb + 0.15}] 0.2]

    set pad [expr {max($l - 0.14, 0.16)}]
    set ybar [expr {$yc + $w / 2.0 + 0.22}]
    set j 0
    while {$j < $nf} {
        set net [lindex $gates $j]
        set first $j
        while {$j < $nf && [lindex $gates $j] eq $net} { incr j }
        set last [expr {$j - 1}]
        set g1 [expr {$x0 + ($first + 0.5) * $pitch}]
        set g2 [expr {$x0 + ($last + 0.5) * $pitch}]
        set every [expr {[dict exists $stub_every $name] ? [dict get $stub_every $name] : 0}]
        if {$every > 0 && ($j - $first) % $every == 0} {
            set stubs {}
            for {set k $first} {$k < $j} {incr k $every} {
                lappend stubs [snap [expr {$x0 + ($k + $every / 2.0) * $pitch}]]
            }
        } else {
            set stubs [list [snap [expr {($g1 + $g2) / 2.0}]]]
        }
        foreach yg [list $ybar [expr {2 * $yc - $ybar}]] {
            rect metal1 [expr {min($g1 - $pad / 2.0, [lindex $stubs 0] - 0.225)}] [expr {$yg - 0.105}] \
                [expr {max($g2 + $pad / 2.0, [lindex $stubs end] + 0.225)}] [expr {$yg + 0.105}]
        }
        foreach gv $stubs {
            via via1 $gv $ybar
            rect metal2 [expr {$gv - 0.145}] [expr {$ybar - 0.1}] [expr {$gv + 0.145}] [expr {$ybar + 0.1}]
            lappend up [list $net $gv $ybar 0.2]
        }
    }
}

# gate stubs every so many fingers, per device, instead of one a run
set stub_every [dict create]

# Track levels are filled in this order, so that d1p and d1n see mirrored
# neighbours; other nets follow by name.
set track_order {ld_sp d1p tail d1n ld_sn}
proc by_track_order {a b} {
    global track_order
    set i [lsearch $track_order $a]
    set j [lsearch $track_order $b]
    if {$i < 0} { set i 100 }
    if {$j < 0} { set j 100 }
    if {$i != $j} { return [expr {$i - $j}] }
    return [string compare $a $b]
}

# Pack the nets of one region into track levels and draw them. dir -1 puts
# the levels below ystart, +1 above. Returns the far edge of the region.
proc tracks {pinlist ystart dir} {
    global trunk_x net_tracks track_pitch
    set span [dict create]
    foreach p $pinlist {
        lassign $p net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    foreach net [dict keys $span] {
        if {[dict exists $trunk_x $net]} {
            lassign [dict get $span $net] a b
            foreach t [dict get $trunk_x $net] {
                set a [expr {min($a, $t)}]
                set b [expr {max($b, $t)}]
            }
            dict set span $net [list $a $b]
        }
    }
    set levels {}
    set level_of [dict create]
    foreach net [lsort -command by_track_order [dict keys $span]] {
        lassign [dict get $span $net] a b
        set a [expr {$a - 0.3}]
        set b [expr {$b + 0.3}]
        dict set level_of $net [take_level levels $a $b 0.4]
    }
    foreach net [dict keys $span] {
        lassign [dict get $span $net] a b
        set y [snap [expr {$ystart + $dir * (0.45 + [dict get $level_of $net] * $track_pitch)}]]
        track $y $a $b
        dict lappend net_tracks $net [list $y $a $b]
    }
    foreach p $pinlist {
        lassign $p net x ystub width
        set y [snap [expr {$ystart + $dir * (0.45 + [dict get $level_of $net] * $track_pitch)}]]
        set hw [expr {$width / 2.0}]
        rect metal2 [expr {$x - $hw}] $ystub [expr {$x + $hw}] [expr {$y + $dir * 0.15}]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        via via2 $x $y
    }
    return [expr {$ystart + $dir * (0.45 + ([llength $levels] - 1) * $track_pitch + 0.15)}]
}

# One row of MOS gencells with its tracks. ytop is the top of its gate
# tracks; returns the bottom of its source and drain tracks. Each entry of
# crossed, {dir pos neg shield}, takes two nets off the shared tracks on that
# side and draws them with crossed_routes.
proc row {specs ytop {gap 0.3} {crossed {}}} {
    set wmax 0
    foreach spec $specs {
        set wmax [expr {max($wmax, [lindex $spec 2])}]
    }
    set pmos [string match *pmos [lindex $specs 0 1]]
    set ngate_nets [llength [lsort -unique [concat {*}[lmap s $specs {lindex $s 6}]]]]
    set gate_region [expr {0.45 + ($ngate_nets - 1) * 0.6 + 0.15 + 0.4}]
    set yc [snap [expr {$ytop - $gate_region - $wmax / 2.0 - 0.3}]]
    set placed [mos_row $specs 0 $yc $gap]
    set down {}
    set up {}
    foreach p $placed { mos_wire $p down up }

    set held [concat {*}[lmap c $crossed {lrange $c 1 2}]]
    set shared_up {}
    set shared_down {}
    foreach p $up { if {[lindex $p 0] ni $held} { lappend shared_up $p } }
    foreach p $down { if {[lindex $p 0] ni $held} { lappend shared_down $p } }
    set top [tracks $shared_up [expr {$yc + $wmax / 2.0 + 0.45}] 1]
    set bottom [tracks $shared_down [expr {$yc - $wmax / 2.0 - 0.45}] -1]
    foreach c $crossed {
        lassign $c dir pos neg shield
        set pins {}
        foreach p [expr {$dir > 0 ? $up : $down}] {
            if {[lindex $p 0] in [list $pos $neg]} { lappend pins $p }
        }
        set edge [crossed_routes $pins [expr {$dir > 0 ? $top : $bottom}] $dir $pos $neg $shield]
        if {$dir < 0} { set bottom [expr {min($bottom, $edge)}] }
    }
    set ring [expr {$yc - $wmax / 2.0 - ($pmos ? 1.05 : 0.74)}]
    return [expr {min($bottom, $ring)}]
}

# Two nets of a mirrored pair share the next two track levels beyond the edge
# of the shared ones. Each takes the near level on its own side of the axis
# (pos on the left) and the far level on the other, so that both see the same
# neighbours, and both far levels reach the outermost pin. At the axis neg
# crosses under pos on metal2. A shield net, if given, runs one level beyond.
# Returns the outer edge of the last level.
proc crossed_routes {pins edge dir pos neg shield} {
    global net_tracks trunk_x
    set near [snap [expr {$edge + $dir * 0.45}]]
    set far [snap [expr {$near + $dir * 0.6}]]
    set reach 0
    foreach p $pins {
        lassign $p net x ystub width
        set reach [expr {max($reach, abs($x))}]
        set y [expr {($net eq $pos) == ($x < 0) ? $near : $far}]
        set hw [expr {$width / 2.0}]
        rect metal2 [expr {$x - $hw}] $ystub [expr {$x + $hw}] [expr {$y + $dir * 0.15}]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        via via2 $x $y
    }
    set end [expr {$reach + 0.15}]
    set left [expr {-$end}]
    set right $end
    if {[dict exists $trunk_x $pos]} { set left [expr {min($left, [lindex [dict get $trunk_x $pos] 0])}] }
    if {[dict exists $trunk_x $neg]} { set right [expr {max($right, [lindex [dict get $trunk_x $neg] end])}] }

    # pos: near level, metal3 jog at -0.4, far level with a metal2 stretch
    # from 1.6 to 3.2 that matches neg's path under the jog
    rect metal3 [expr {$left - 0.15}] [expr {$near - 0.15}] -0.25 [expr {$near + 0.15}]
    rect metal3 -0.55 [expr {$near - $dir * 0.15}] -0.25 [expr {$far + $dir * 0.15}]
    rect metal3 -0.55 [expr {$far - 0.15}] 1.75 [expr {$far + 0.15}]
    via via2 1.6 $far
    rect metal2 1.45 [expr {$near - $dir * 0.15}] 1.75 [expr {$far + $dir * 0.15}]
    rect metal2 1.45 [expr {$far - 0.15}] 3.35 [expr {$far + 0.15}]
    via via2 3.2 $far
    rect metal3 3.05 [expr {$far - 0.15}] $end [expr {$far + 0.15}]

    # neg: near level, metal2 under the jog from 0.4 to -1.2, far level
    rect metal3 0.25 [expr {$near - 0.15}] [expr {$right + 0.15}] [expr {$near + 0.15}]
    via via2 0.4 $near
    rect metal2 0.25 [expr {$near - $dir * 0.15}] 0.55 [expr {$far + $dir * 0.15}]
    rect metal2 -1.35 [expr {$far - 0.15}] 0.55 [expr {$far + 0.15}]
    via via2 -1.2 $far
    rect metal3 [expr {-$end}] [expr {$far - 0.15}] -1.05 [expr {$far + 0.15}]

    dict lappend net_tracks $pos [list $near $left -0.4]
    dict lappend net_tracks $neg [list $near 0.4 $right]
    if {$shield eq ""} { return [expr {$far + $dir * 0.15}] }

    # The shield is tied to the trunks of its net that it crosses.
    set ys [expr {$far + $dir * 0.6}]
    rect metal3 [expr {-$end}] [expr {$ys - 0.15}] $end [expr {$ys + 0.15}]
    foreach x [dict get $trunk_x $shield] {
        if {abs($x) < $end} { via via3 $x $ys }
    }
    return [expr {$ys + $dir * 0.15}]
}

proc repeat {n item} { return [lrepeat $n $item] }

# contact pattern a b a b ... a over nf fingers
proc alternate {nf a b} {
    set c {}
    for {set k 0} {$k <= $nf} {incr k} { lappend c [expr {$k % 2 ? $b : $a}] }
    return $c
}

cellname rename (UNNAMED) th_ota
load th_ota

# trunk positions, x in um
set trunk_x [dict create \
    vdda {-27.0 27.0}  vssa {-27.6 27.6} \
    d1p -6.0  d1n 6.0  g1 0.0  tail {-3.6 3.6} \
    outp -17.6  outn 17.6  cz_p -26.4  cz_n 26.4 \
    lp_s -7.6  ln_s 7.6  s2_sp -8.4  s2_sn 8.4 \
    ld_sp -20.4  ld_sn 20.4  stp1p -22.0  stp1n 22.0  stp2p -21.2  stp2n 21.2 \
    vbp -12.4  on_b -13.2  cmfb 13.2  on 9.2  hold_b -9.2  vpre 10.0]
set top_ports {vdda vbp on_b cmfb outp outn}
set bottom_ports {vssa on hold_b vpre}

set y 0.0

# second-stage PMOS load switches and loads
lassign [fingers load2_switch] w l nf
set y [row [list \
    [list sw_lp sg13_lv_pmos $w $l $nf [alternate $nf vdda lp_s] [repeat $nf on_b] vdda] \
    [list sw_ln sg13_lv_pmos $w $l $nf [alternate $nf vdda ln_s] [repeat $nf on_b] vdda]] $y 0]
lassign [fingers stage2_load] w l nf
set y [row [list \
    [list m_lp sg13_lv_pmos $w $l $nf [alternate $nf lp_s outp] [repeat $nf cmfb] vdda] \
    [list m_ln sg13_lv_pmos $w $l $nf [alternate $nf ln_s outn] [repeat $nf cmfb] vdda]] [expr {$y - 0.5}] 0]

# gated tail, the current source split in two about its switch
lassign [fingers tail] w l nf
set half [expr {$nf / 2}]
lassign [fingers tail_switch] ws ls nfs
set y [row [list \
    [list m_tail_l sg13_lv_pmos $w $l $half [alternate $half tail tail_s] [repeat $half vbp] vdda] \
    [list sw_tail sg13_lv_pmos $ws $ls $nfs [alternate $nfs tail_s vdda] [repeat $nfs on_b] vdda] \
    [list m_tail_r sg13_lv_pmos $w $l $half [alternate $half tail tail_s] [repeat $half vbp] vdda]] \
    [expr {$y - 0.5}] 0]

# vbp compensation device on the axis, its sources and drains all on on_b
lassign [fingers comp_vbp] w l nf
set y [row [list [list ck_bp sg13_lv_pmos $w $l $nf [repeat [expr {$nf + 1}] on_b] [repeat $nf vbp] vdda]] \
    [expr {$y - 0.5}] 0]

# input pair, common centroid in pairs of fingers, a dummy at each end
lassign [fingers pair] w l nf
set contacts {tail tail}
set gates {tail}
for {set i 0} {$i < $nf} {incr i} {
    set a [expr {($i % 4) == 0 || ($i % 4) == 3}]
    lappend contacts [expr {$a ? "d1p" : "d1n"}] tail
    lappend gates {*}[lrepeat 2 [expr {$a ? "inp" : "inn"}]]
}
lappend contacts tail
lappend gates tail
# The pair's own well sits at the tail, so it is kept well clear of the vdda wells.
dict set stub_every m_pair 2
set y [row [list [list m_pair sg13_lv_pmos $w $l [expr {2 * $nf + 2}] $contacts $gates tail]] \
    [expr {$y - 2.0}] 0.3 {{1 inp inn tail} {-1 d1p d1n {}}}]

# first-stage loads: units of the three stacked segments, two fingers of
# each, in a checkerboard over two rows with dummies at the row ends
lassign [fingers load] w l nf
set units [expr {$nf / 2}]
foreach line {0 1} {
    set specs [list [list dummy_l$line sg13_lv_nmos $w $l 2 {vssa vssa vssa} {vssa vssa} vssa]]
    for {set i 0} {$i < $units} {incr i} {
        set s [expr {($i + $line) % 2 ? "n" : "p"}]
        lappend specs [list load_${line}_$i sg13_lv_nmos $w $l 6 \
            [list ld_s$s stp2$s stp1$s d1$s stp1$s stp2$s ld_s$s] [repeat 6 g1] vssa]
    }
    lappend specs [list dummy_r$line sg13_lv_nmos $w $l 2 {vssa vssa vssa} {vssa vssa} vssa]
    set y [row $specs [expr {$y - 2.0}]]
}

# cross-coupled pair, load switches, preset
lassign [fingers cross] wc lc
lassign [fingers load_switch] wsw lsw nfsw
lassign [fingers equalizer] we le
lassign [fingers preset] wp lp
set y [row [list \
    [list m_xp sg13_lv_nmos $wc $lc 1 {d1p ld_sp} {d1n} vssa] \
    [list sw_ldp sg13_lv_nmos $wsw $lsw $nfsw [alternate $nfsw ld_sp vssa] [repeat $nfsw on] vssa] \
    [list eq_p sg13_lv_nmos $we $le 1 {d1p g1} {hold_b} vssa] \
    [list preset sg13_lv_nmos $wp $lp 2 {g1 pr_m vpre} {on_b hold_b} vssa] \
    [list eq_n sg13_lv_nmos $we $le 1 {g1 d1n} {hold_b} vssa] \
    [list sw_ldn sg13_lv_nmos $wsw $lsw $nfsw [lreverse [alternate $nfsw ld_sn vssa]] [repeat $nfsw on] vssa] \
    [list m_xn sg13_lv_nmos $wc $lc 1 {ld_sn d1n} {d1p} vssa]] [expr {$y - 1.0}]]

# second stage and its switches, mirrored
lassign [fingers stage2] w l nf
set y [row [list \
    [list m_2p sg13_lv_nmos $w $l $nf [alternate $nf s2_sp outp] [repeat $nf d1p] vssa] \
    [list m_2n sg13_lv_nmos $w $l $nf [alternate $nf s2_sn outn] [repeat $nf d1n] vssa]] [expr {$y - 1.0}]]
lassign [fingers stage2_switch] w l nf
set y [row [list \
    [list sw_2p sg13_lv_nmos $w $l $nf [alternate $nf vssa s2_sp] [repeat $nf on] vssa] \
    [list sw_2n sg13_lv_nmos $w $l $nf [alternate $nf vssa s2_sn] [repeat $nf on] vssa]] [expr {$y - 0.5}]]

# resistors: one straight rppd gencell per segment
proc resistor {name w l x y} {
    place $name $x $y 0 rppd w $w l $l nx 1 guard 0 bar 0
}

# end pad centre, +1 top or -1 bottom
proc pad_y {l y end} { return [expr {$y + $end * ($l / 2.0 + 0.24)}] }

# common-mode sense: two chains side by side, d1p and d1n at the inner
# ends, g1 at the outer ends, nulling resistors between them
set sense [dict get $size sense]
set segments [dict get $sense segments]
set ws [dict get $sense w]
set lseg [snap [expr {double([dict get $sense l]) / $segments}]]
set null [dict get $size nulling]
set wz [dict get $null w]
set lz [dict get $null l]
set seg_pitch 1.5

set sense_pins {}
set null_pins {}
set ystart [expr {$y - 0.5 - 1.2}]
set ys [snap [expr {$ystart - 0.2 - $lseg / 2.0 - 0.425}]]
foreach side {-1 1} net {d1p d1n} tag {p n} {
    for {set i 0} {$i < $segments} {incr i} {
        set x [expr {$side * (3.0 + $i * $seg_pitch)}]
        resistor r_cm${tag}_$i $ws $lseg $x $ys
        # series links alternate between the bottom and the top ends
        if {$i < $segments - 1} {
            set end [expr {$i % 2 ? 1 : -1}]
            set x2 [expr {$side * (3.0 + ($i + 1) * $seg_pitch)}]
            set yp [pad_y $lseg $ys $end]
            set hw [expr {($ws - 0.14) / 2.0}]
            rect metal2 [expr {min($x, $x2) - $hw}] [expr {$yp - 0.185}] [expr {max($x, $x2) + $hw}] [expr {$yp + 0.185}]
        }
    }
    lappend sense_pins [list $net [expr {$side * 3.0}] [pad_y $lseg $ys 1] 0.3]
    lappend sense_pins [list g1 [expr {$side * (3.0 + ($segments - 1) * $seg_pitch)}] \
        [pad_y $lseg $ys [expr {$segments % 2 ? -1 : 1}]] 0.3]
    set yz [expr {$ys + $lseg / 2.0 - $lz / 2.0}]
    resistor r_z$tag $wz $lz [expr {$side * 1.0}] $yz
    lappend sense_pins [list $net [expr {$side * 1.0}] [pad_y $lz $yz 1] 0.3]
    lappend null_pins [list cz_$tag [expr {$side * 1.0}] [pad_y $lz $yz -1] 0.3]
}
tracks $sense_pins $ystart 1
set y [tracks $null_pins [expr {$ys - $lseg / 2.0 - 0.625}] -1]

# MIM capacitors. The top plate leaves on TopMetal1 to a TopVia1 beside the
# bottom plate and drops to metal4 at (tx, ty); the bottom plate reaches
# metal4 through a metal5 tab at (bx, by).
proc mim {name key x y tx ty bx by} {
    global size
    set w [dict get $size $key w]
    set l [dict get $size $key l]
    place $name $x $y 0 cap_cmim w $w l $l
    set hx [expr {$w / 2.0 + 0.6}]
    set hy [expr {$l / 2.0 + 0.6}]

    # top plate: TopMetal1 strip, TopVia1, metal5 landing, via4
    if {$tx > $x + $hx || $tx < $x - $hx} {
        set yv [expr {$ty + 1.0}]
        set xv [expr {$tx > $x ? $x + $hx + 1.2 : $x - $hx - 1.2}]
        rect metal6 [expr {$tx > $x ? $x : $x - $hx - 2.2}] [expr {$yv - 1.0}] \
            [expr {$tx > $x ? $x + $hx + 2.2 : $x}] [expr {$yv + 1.0}]
    } else {
        set xv $tx
        set yv [expr {$ty > $y ? $y + $hy + 1.2 : $y - $hy - 1.2}]
        rect metal6 [expr {$xv - 1.0}] [expr {$ty > $y ? $y : $y - $hy - 2.2}] \
            [expr {$xv + 1.0}] [expr {$ty > $y ? $y + $hy + 2.2 : $y}]
    }
    via via5 $xv $yv 0.4
    rect metal5 [expr {$xv - 0.6}] [expr {$yv - 0.6}] [expr {$xv + 0.6}] [expr {$yv + 0.6}]
    rect metal5 [expr {min($xv, $tx) - 0.3}] [expr {min($yv, $ty) - 0.3}] \
        [expr {max($xv, $tx) + 0.3}] [expr {max($yv, $ty) + 0.3}]
    via via4 $tx $ty
    rect metal4 [expr {$tx - 0.15}] [expr {$ty - 0.15}] [expr {$tx + 0.15}] [expr {$ty + 0.15}]

    # bottom plate: metal5 tab to via4
    set cx [expr {min(max($bx, $x - $hx), $x + $hx)}]
    set cy [expr {min(max($by, $y - $hy), $y + $hy)}]
    rect metal5 [expr {min($cx, $bx) - 0.5}] [expr {min($cy, $by) - 0.5}] \
        [expr {max($cx, $bx) + 0.5}] [expr {max($cy, $by) + 0.5}]
    via via4 $bx $by
    rect metal4 [expr {$bx - 0.15}] [expr {$by - 0.3}] [expr {$bx + 0.15}] [expr {$by + 0.3}]
}

# extra trunk ends, per net
set trunk_ends [dict create]
proc trunk_end {net x y} {
    global trunk_ends
    dict lappend trunk_ends $net [list $x $y]
}

# cmfb's charge compensation capacitor below the resistors, sense bypass capacitors below it
set hb [expr {[dict get $size bypass w] / 2.0 + 0.6}]
set hc [expr {[dict get $size comp_cmfb w] / 2.0 + 0.6}]
set yk [snap [expr {$y - 1.0 - $hc}]]
set y_onb [snap [expr {$yk - $hc - 1.5}]]
mim ck_cm comp_cmfb 16.0 $yk 15.0 [expr {$yk + $hc + 1.2 + 1.0}] 17.5 $y_onb

# The cmfb trunk mirrors on_b's, so that each input route crosses one of
# them, and it keeps off the input pair, whose middle fingers are all inp.
# It meets its capacitor through a metal3 jog.
set yj [expr {$yk + $hc + 1.2 + 1.0}]
set xcmfb [dict get $trunk_x cmfb]
rect metal4 14.85 [expr {$yj - 0.3}] 15.15 [expr {$yj + 0.3}]
via via3 15.0 $yj
via via3 $xcmfb $yj
rect metal3 [expr {$xcmfb - 0.15}] [expr {$yj - 0.15}] 15.15 [expr {$yj + 0.15}]
trunk_end cmfb $xcmfb $yj

# on_b of both compensation capacitors, below them
trunk_end on_b -13.2 $y_onb
via via3 -13.2 $y_onb
via via3 17.5 $y_onb
rect metal3 -13.35 [expr {$y_onb - 0.15}] 17.65 [expr {$y_onb + 0.15}]

# The two bypass capacitors share g1 on their bottom plates, which meet on the axis.
set xb [snap [expr {$hb + 0.45}]]
set yb [snap [expr {$y_onb - 1.6 - $hb}]]
mim c_cmp bypass -$xb $yb -6.0 [expr {$yb + $hb + 1.2 + 1.0}] 0.0 $yb
mim c_cmn bypass $xb $yb 6.0 [expr {$yb + $hb + 1.2 + 1.0}] 0.0 $yb
trunk_end d1p -6.0 [expr {$yb + $hb + 1.2 + 1.0}]
trunk_end d1n 6.0 [expr {$yb + $hb + 1.2 + 1.0}]
trunk_end g1 0.0 $yb
set ybottom [expr {$yb - $hb - 1.0}]

# Miller capacitors above the PMOS rows: outp on the bottom plate, the
# nulling resistor on the top plate
set hm [expr {[dict get $size miller w] / 2.0 + 0.6}]
set xm [expr {$hm + 1.4}]
set ym [expr {2.0 + $hm}]
foreach side {-1 1} tag {p n} {
    set xo [expr {$side * 17.6}]
    set xz [dict get $trunk_x cz_$tag]
    mim c_c$tag miller [expr {$side * $xm}] $ym $xz [expr {$ym - $hm + 1.2}] $xo [expr {$ym - $hm - 0.7}]
    trunk_end out$tag $xo [expr {$ym - $hm - 0.7}]
    trunk_end cz_$tag $xz [expr {$ym - $hm + 1.2}]
}
set ytop [expr {$ym + $hm + 0.5}]

# trunks
foreach net [dict keys $trunk_x] {
    foreach x [dict get $trunk_x $net] {
        set ylist {}
        if {[dict exists $net_tracks $net]} {
            foreach t [dict get $net_tracks $net] {
                lassign $t yt a b
                if {$x >= $a - 0.01 && $x <= $b + 0.01} {
                    lappend ylist $yt
                    via via3 $x $yt
                }
            }
        }
        if {[dict exists $trunk_ends $net]} {
            foreach e [dict get $trunk_ends $net] {
                lassign $e xe ye
                if {abs($xe - $x) < 0.01} { lappend ylist $ye }
            }
        }
        if {$net in $top_ports} { lappend ylist $ytop }
        if {$net in $bottom_ports} { lappend ylist $ybottom }
        if {[llength $ylist] < 2} {
            puts stderr "trunk of $net at $x joins [llength $ylist] point"
            continue
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ylist] - 0.15}]
        set y2 [expr {[tcl::mathfunc::max {*}$ylist] + 0.15}]
        if {$net in $top_ports} { set y2 $ytop }
        if {$net in $bottom_ports} { set y1 $ybottom }
        rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }
}

# ports, labelled where they meet the cell edge, but the inputs
foreach net $top_ports {
    set x [lindex [dict get $trunk_x $net] 0]
    pin $net metal4 [expr {$x - 0.15}] [expr {$ytop - 0.3}] [expr {$x + 0.15}] $ytop
}
foreach net $bottom_ports {
    set x [lindex [dict get $trunk_x $net] 0]
    pin $net metal4 [expr {$x - 0.15}] $ybottom [expr {$x + 0.15}] [expr {$ybottom + 0.3}]
}
# The inputs are taken from above, on metal4 pads over their near tracks.
foreach net {inp inn} x {-6.5 6.5} {
    set yt [lindex [dict get $net_tracks $net] 0 0]
    via via3 $x $yt
    rect metal4 [expr {$x - 0.3}] [expr {$yt - 0.3}] [expr {$x + 0.3}] [expr {$yt + 0.3}]
    pin $net metal4 [expr {$x - 0.3}] [expr {$yt - 0.3}] [expr {$x + 0.3}] [expr {$yt + 0.3}]
}
# The schematic leaves hold and vbn unconnected, so they are only labelled.
foreach net {hold vbn} x {-4.0 4.0} {
    rect metal4 [expr {$x - 0.15}] $ybottom [expr {$x + 0.15}] [expr {$ybottom + 1.0}]
    pin $net metal4 [expr {$x - 0.15}] $ybottom [expr {$x + 0.15}] [expr {$ybottom + 0.3}]
}

gds write build/layout/th_ota.gds
puts [exec $::env(PYTHON_EXE) layout/th_ota_extblock.py build/layout/th_ota.gds]
quit -noprompt

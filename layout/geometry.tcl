# Geometry helpers shared by the layout scripts, in um

# This replaces Magic's own snap command, so no script can set Magic's box grid with it.
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc on_grid {v} { return [expr {abs($v * 200.0 - round($v * 200.0)) <= 1e-6}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# A square centred on (x, y). By default it is one cut of via1 to via4, which the GDS output
# centres in the square.
proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A new device from the kit's generator, centred on (x, y) and mirrored left to right if asked.
# The generators centre each device on its own origin, and its well or plate is symmetric
# about it, so its box gives the centre.
proc place {name x y mirror generator args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    if {$mirror} { sideways }
    set b [box values]
    set dx [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dy [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move [snap $dx]um [snap $dy]um
    select clear
}

# Magic's w is the width of one finger.
proc finger {w ng} {
    set wf [expr {double($w) / $ng}]
    if {![on_grid $wf]} { error "finger of $w um in $ng is off the grid" }
    return [snap $wf]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

# The lowest track level whose spans all stay more than gap from a to b, which then holds a to b.
proc take_level {levels_name a b gap} {
    upvar $levels_name levels
    for {set i 0} {1} {incr i} {
        if {$i >= [llength $levels]} { lappend levels {} }
        set free 1
        foreach used [lindex $levels $i] {
            lassign $used ua ub
            if {$a < $ub + $gap && $b > $ua - $gap} { set free 0 ; break }
        }
        if {$free} {
            lset levels $i [concat [lindex $levels $i] [list [list $a $b]]]
            return $i
        }
    }
}

# A metal3 track at y over a to b, at least 0.6 um long.
proc track {y a b} {
    set grow [expr {max(0.15, 0.3 - ($b - $a) / 2.0)}]
    rect metal3 [expr {$a - $grow}] [expr {$y - 0.15}] [expr {$b + $grow}] [expr {$y + 0.15}]
}


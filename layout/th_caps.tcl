# Hold capacitors: 4 + 4 MIM units in common centroid inside a ring of shorted dummies

source [file join [file dirname [info script]] geometry.tcl]

# Top row first. Turning the map by 180 degrees must swap P and N, because the n side
# is drawn as the p side's image through the array centre.
set map {
    {D D D D D D}
    {D P N N P D}
    {D N P P N D}
    {D D D D D D}
}
set unit 14.1
set pitch 14.7
set width [expr {5 * $pitch + $unit}]
set height [expr {3 * $pitch + $unit}]

proc pair {layer x1 y1 x2 y2} {
    global width height
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] [expr {$height - $y2}] [expr {$width - $x1}] [expr {$height - $y1}]
}

proc pins {p n layer x1 y1 x2 y2} {
    global width height
    pin $p $layer $x1 $y1 $x2 $y2
    pin $n $layer [expr {$width - $x2}] [expr {$height - $y2}] [expr {$width - $x1}] [expr {$height - $y1}]
}

set rows [lmap line $map {join $line}]
set turned [lreverse [lmap line $rows {join [lreverse [string map {P N N P} $line]]}]]
if {$turned ne $rows} {error "map is not centre-symmetric with P and N swapped"}

file delete -force build/layout/th_caps
file mkdir build/layout/th_caps
cd build/layout/th_caps
load th_caps -silent

# Units
set row 0
foreach line $map {
    set y [expr {(3 - $row) * $pitch}]
    set column 0
    foreach kind $line {
        set x [expr {$column * $pitch}]
        set corner [list [snap $x]um [snap $y]um]
        box values {*}$corner {*}$corner
        magic::gencell sg13g2::cap_cmim unit_${kind}_${column}_${row} w 12.9 l 12.9
        incr column
    }
    incr row
}

# Summing node on TopMetal2 above the units, plate on Metal4 below them, both on a track in
# the upper half of every row. Vias land only on the p side's units.
set row 0
foreach line $map {
    set track [expr {(3 - $row) * $pitch + $unit / 2 + 3.25}]
    set end ""
    set column 0
    foreach kind $line {
        set xc [expr {$column * $pitch + $unit / 2}]
        if {$kind eq "P"} {
            pair via6 [expr {$xc - 5}] [expr {$track - 1}] [expr {$xc + 5}] [expr {$track + 1}]
            pair via4 [expr {$xc - 5}] [expr {$track - 0.5}] [expr {$xc + 5}] [expr {$track + 0.5}]
            set end [expr {$xc + 5}]
        }
        incr column
    }
    if {$end ne ""} {
        pair m7 -2 [expr {$track - 1}] $end [expr {$track + 1}]
        pair m4 -2 [expr {$track - 0.5}] $end [expr {$track + 0.5}]
    }
    incr row
}

# Ports at the edge, joining the two rows
set low [expr {$pitch + $unit / 2 + 2.25}]
set high [expr {2 * $pitch + $unit / 2 + 4.25}]
pair m7 -2 $low 1 $high
pair m4 -2 $low 1 $high
set sum [expr {$high - 6}]
set plate [expr {$low + 6}]
pins sum_p sum_n m7 -2 [expr {$sum - 1}] 1 [expr {$sum + 1}]
pins plate_p plate_n m4 -2 [expr {$plate - 1}] 1 [expr {$plate + 1}]

# Dummy tie: a frame on Metal5 and TopMetal1 touching both plates of every outer unit,
# joined by TopVia1 away from the MIM
pair m5 -2 -2 0 [expr {$height + 2}]
pair m5 -2 -2 [expr {$width + 2}] 0
pair m6 -2 -2 1 [expr {$height + 2}]
pair m6 -2 -2 [expr {$width + 2}] 1
pair via5 -1.5 0 -0.5 $height
pair via5 0 -1.5 $width -0.5
pin vssa m6 [expr {$width / 2 - 1}] [expr {$height + 0.5}] [expr {$width / 2 + 1}] [expr {$height + 1.5}]

gds write ../th_caps.gds
quit -noprompt

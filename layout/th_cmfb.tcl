# th_cmfb: sense capacitors side by side, switches mirrored about the cmfb axis at x = 0

source [file join [file dirname [info script]] geometry.tcl]

file mkdir build/layout/th_cmfb
cd build/layout/th_cmfb

# A th_cmfb.mag left here would be loaded in place of a new cell.
foreach stale [glob -nocomplain *.mag] { file delete $stale }
load th_cmfb -silent

# rows and columns
set nmos_y 0.0
set pmos_y 5.8
set refresh_x 5.0
set cap 18.3
set cap_x [expr {1.6 + $cap / 2}]
set cap_y [expr {13.0 + $cap / 2}]
set stack_y 11.2
set right [expr {$cap_x + $cap / 2 + 0.6}]
set left [expr {-$right}]

# devices
# The reset pair is split in two fingers with cmfb on the shared middle diffusion and vbcm on
# both outer ones, so the switch is symmetric about the axis and cmfb sees one drain area.
place rs_n 0 $nmos_y 0 sg13_lv_nmos w 2 l 0.5 nf 2 guard 1
place rs_p 0 $pmos_y 0 sg13_lv_pmos w 4 l 0.5 nf 2 guard 1
place rf_np -$refresh_x $nmos_y 0 sg13_lv_nmos w 1 l 0.5 nf 1 guard 1
place rf_nn $refresh_x $nmos_y 1 sg13_lv_nmos w 1 l 0.5 nf 1 guard 1
place rf_pp -$refresh_x $pmos_y 0 sg13_lv_pmos w 2 l 0.5 nf 1 guard 1
place rf_pn $refresh_x $pmos_y 1 sg13_lv_pmos w 2 l 0.5 nf 1 guard 1
place c_sp -$cap_x $cap_y 0 cap_cmim w $cap l $cap
place c_sn $cap_x $cap_y 1 cap_cmim w $cap l $cap

# one n-well over the PMOS row
rect nwell -6.41 [expr {$pmos_y - 3.05}] 6.41 [expr {$pmos_y + 3.05}]

# supply rails and control lines
rect metal1 $left -3.3 $right -2.7
rect metal2 $left -2.35 $right -2.05
rect metal4 $left 2.9 $right 3.3
rect metal4 $left 3.7 $right 4.1
rect metal2 $left 9.2 $right 9.5
rect metal1 $left 9.8 $right 10.4

# guard rings to the rails
rect metal1 -1.47 -2.7 1.47 -1.55
rect metal1 -1.47 [expr {$pmos_y + 2.55}] 1.47 9.8
foreach side {-1 1} {
    set x [expr {$side * $refresh_x}]
    rect metal1 [expr {$x - 1.03}] -2.7 [expr {$x + 1.03}] -1.05
    rect metal1 [expr {$x - 1.03}] [expr {$pmos_y + 1.55}] [expr {$x + 1.03}] 9.8
}

# Gate pads as the generators draw them at l = 0.5 um. Each M2 pad is joined or lengthened to
# pass M2.d, and M1 is left alone there, because a strap along the guard ring breaks M1.e.

# reset gates, fingers joined above and below
rect metal2 -0.58 1.18 0.58 1.47
rect metal2 -0.58 -1.47 0.58 -1.18
rect metal2 -0.14 -2.05 0.14 -1.18
rect metal2 -0.58 [expr {$pmos_y + 2.18}] 0.58 [expr {$pmos_y + 2.47}]
rect metal2 -0.58 [expr {$pmos_y - 2.47}] 0.58 [expr {$pmos_y - 2.18}]
rect metal2 -0.14 [expr {$pmos_y + 2.18}] 0.14 9.2

# refresh gates
foreach side {-1 1} {
    set x [expr {$side * $refresh_x}]
    rect metal2 [expr {$x - 0.14}] -2.05 [expr {$x + 0.14}] [expr {$nmos_y - 0.575}]
    rect metal2 [expr {$x - 0.14}] [expr {$nmos_y + 0.575}] [expr {$x + 0.14}] [expr {$nmos_y + 1.2}]
    rect metal2 [expr {$x - 0.14}] [expr {$pmos_y + 1.075}] [expr {$x + 0.14}] 9.2
    rect metal2 [expr {$x - 0.14}] [expr {$pmos_y - 1.7}] [expr {$x + 0.14}] [expr {$pmos_y - 1.075}]
}

# cmfb on the axis, up to the top plates
rect metal3 -0.15 -0.5 0.15 [expr {$stack_y + 0.25}]
via via2 0 $nmos_y
via via2 0 $pmos_y
via via3 0 $stack_y
rect metal4 -0.25 [expr {$stack_y - 0.25}] 0.25 [expr {$stack_y + 0.25}]
via via4 0 $stack_y
rect metal5 -0.6 [expr {$stack_y - 0.6}] 0.6 [expr {$stack_y + 0.6}]
rect via5 -0.35 [expr {$stack_y - 0.35}] 0.35 [expr {$stack_y + 0.35}]
rect metal6 -1.9 [expr {$stack_y - 0.7}] 1.9 [expr {$cap_y + $cap / 2 + 0.6}]

# vbcm on the outer reset diffusions
foreach x {-0.88 0.88} {
    rect metal3 [expr {$x - 0.15}] -0.8 [expr {$x + 0.15}] [expr {$pmos_y + 1.8}]
    via via2 $x $nmos_y
    via via2 $x $pmos_y
    via via3 $x 3.1
}

# outputs and vcm, mirrored
foreach side {-1 1} {
    set drain [expr {$side * ($refresh_x + 0.44)}]
    set source [expr {$side * ($refresh_x - 0.44)}]

    rect metal3 [expr {$drain - 0.15}] -0.3 [expr {$drain + 0.15}] [expr {$stack_y + 0.25}]
    via via2 $drain $nmos_y
    via via2 $drain $pmos_y
    via via3 $drain $stack_y
    rect metal4 [expr {$drain - 0.25}] [expr {$stack_y - 0.25}] [expr {$drain + 0.25}] [expr {$stack_y + 0.25}]
    via via4 $drain $stack_y
    rect metal5 [expr {$drain - 0.6}] [expr {$stack_y - 0.6}] [expr {$drain + 0.6}] [expr {$cap_y - $cap / 2 - 0.4}]

    rect metal3 [expr {$source - 0.15}] -0.3 [expr {$source + 0.15}] [expr {$pmos_y + 0.8}]
    via via2 $source $nmos_y
    via via2 $source $pmos_y
    via via3 $source 3.9
}

# ports
pin vssa metal1 $left -3.3 [expr {$left + 0.4}] -2.7
pin clear metal2 $left -2.35 [expr {$left + 0.4}] -2.05
pin vbcm metal4 $left 2.9 [expr {$left + 0.4}] 3.3
pin vcm metal4 $left 3.7 [expr {$left + 0.4}] 4.1
pin clear_b metal2 $left 9.2 [expr {$left + 0.4}] 9.5
pin vdda metal1 $left 9.8 [expr {$left + 0.4}] 10.4
pin outp metal5 $left [expr {$cap_y - 0.2}] [expr {$left + 0.4}] [expr {$cap_y + 0.2}]
pin outn metal5 [expr {$right - 0.4}] [expr {$cap_y - 0.2}] $right [expr {$cap_y + 0.2}]
pin cmfb metal6 -0.5 [expr {$cap_y + $cap / 2 + 0.2}] 0.5 [expr {$cap_y + $cap / 2 + 0.6}]

select top cell
puts "th_cmfb bounds [box values]"
cd ../../..
gds write build/layout/th_cmfb.gds
quit -noprompt

# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sopar_core.tcl
# writes build/layout/sopar_core.gds

set pitch 1.89
set half 82
set pad_lo 17.945
set pad_hi 20.05
set track 1.0

# box values is in internal units of 5 nm
proc iu {v} { return [expr {round($v * 200.0)}] }

proc place {x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc cut {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {name layer x y {port 0}} {
    place $x $y $x $y
    label $name FreeSans 0.5um 0 0 0 c $layer
    if {$port > 0} {
        port make $port
    }
}

proc span {from to} {
    set step [expr {$to >= $from ? 1 : -1}]
    set out {}
    for {set p $from} {$p != $to + $step} {incr p $step} { lappend out $p }
    return $out
}

proc xof {p} { return [expr {$p * $::pitch}] }

# resistor ends: top(p) and bottom(p) name the net at each end of the unit at position p

proc chain {from to prefix positions side} {
    set n [llength $positions]
    set k 0
    foreach p $positions {
        set in [expr {$k == 0 ? $from : "${prefix}_$k"}]
        incr k
        set out [expr {$k == $n ? $to : "${prefix}_$k"}]
        if {$side eq "t"} {
            set ::top($p) $in
            set ::bot($p) $out
            set side b
        } else {
            set ::bot($p) $in
            set ::top($p) $out
            set side t
        }
    }
}

proc parallel {upper lower positions} {
    foreach p $positions {
        set ::top($p) $upper
        set ::bot($p) $lower
    }
}

# R1 on the centre, then R2a, R2b with its segments, R_B, Rd1, Rd2, mirrored about it; R2a's odd
# unit faces a dummy, and R2b's odd fixed unit faces S3, so R2b is centred whenever S3 is in
chain B N1Q r1 {-1 0 1} t
parallel E2 N1Q {-3 -2 2 3}
chain VBG na_m r2al [span -20 -5] b
chain na_m A r2ar [span 20 4] b
chain VBG rb_m r2bl [span -21 -36] b
chain rb_m T5 r2br [span 22 36] b
chain T5 T4 s4 {37 -37} t
chain T4 T3 s3 {21} t
parallel T2 T3 {-38 38}
parallel T2 T1 {-40 -39 39 40}
parallel B T1 {-44 -43 -42 -41 41 42 43 44}
chain NB rb_mid rbl {-45 -46} t
chain rb_mid VSS rbr {46 45} t
chain VBG nd1 rd1l {-47} b
chain nd1 VREF rd1r {47} t
chain VREF rd2_m rd2r [span 48 81] b
chain rd2_m VSS rd2l [span -81 -48] b

# dummies at both ends, and one opposite R2a's odd unit
parallel VSS VSS {-82 -4 82}

# vertical trunks in metal3 for nets that leave the row, by x
array set trunks {
    VSS {9.0}
    NB {-9.0}
    E2 {-3.0}
    A {3.0 60.0}
    B {35.0}
    VBG {27.5}
}

# pnp array, 8 columns by 5 rows: Q1 on the centre, Q2 around it, a ring of dummies
set roles {
    {D D D D D D D D}
    {D E E E E E E D}
    {D E E A A E E D}
    {D E E E E E E D}
    {D D D D D D D D}
}
set cell 6.44

load sopar_core_clb
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 25 l 25}]
load sopar_core_cla
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 9.5 l 9.5}]

load sopar_core
snap internal

# resistor row, one call: 165 units of w 1.41 l 36 at one pitch, centred on x = 0
box 0 0 0 0
sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
    [list w 1.41 l 36 nx [expr {2 * $half + 1}] m 1 guard 0 vias 1]]

# runs: neighbouring ends on one side with one net are joined by metal1 at the pads
foreach side {t b} {
    set arr [expr {$side eq "t" ? "top" : "bot"}]
    set y1 [expr {$side eq "t" ? $pad_lo : -$pad_hi}]
    set y2 [expr {$side eq "t" ? $pad_hi : -$pad_lo}]
    set prev ""
    set start 0
    for {set p -$half} {$p <= $half + 1} {incr p} {
        set net [expr {$p <= $half ? [set ${arr}($p)] : ""}]
        if {$net ne $prev} {
            if {$prev ne ""} {
                lappend runs($prev) [list $side $start [expr {$p - 1}]]
                if {$p - 1 > $start} {
                    rect m1 [expr {[xof $start] - 0.655}] $y1 [expr {[xof [expr {$p - 1}]] + 0.655}] $y2
                }
            }
            set prev $net
            set start $p
        }
    }
}

# tracks: a net with more than one run, or with a trunk, gets one metal2 track on each side it
# ends on, packed by the left edge; each run reaches its track by a metal1 stub
foreach side {t b} {
    set wanted {}
    foreach net [array names runs] {
        set xs {}
        foreach run $runs($net) {
            if {[lindex $run 0] eq $side} { lappend xs [xof [lindex $run 1]] [xof [lindex $run 2]] }
        }
        if {$xs eq ""} continue
        if {[llength $runs($net)] < 2 && ![info exists trunks($net)]} continue
        if {[info exists trunks($net)]} { lappend xs {*}$trunks($net) }
        set xs [lsort -real $xs]
        lappend wanted [list $net [lindex $xs 0] [lindex $xs end]]
    }
    set ends {}
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net x1 x2
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $x1 - 2.0} { incr k }
        if {$k == [llength $ends]} { lappend ends $x2 } else { lset ends $k $x2 }
        set yc [expr {21.25 + $k * $track}]
        set trk($side,$net) [expr {$side eq "t" ? $yc : -$yc}]
    }
    set ntracks($side) [llength $ends]
}

foreach name [array names trk] {
    lassign [split $name ,] side net
    set yc $trk($name)
    set xs {}
    foreach run $runs($net) {
        lassign $run s p1 p2
        if {$s ne $side} continue
        set x [xof $p1]
        lappend xs $x
        if {$side eq "t"} {
            rect m1 [expr {$x - 0.2}] [expr {$pad_hi - 0.2}] [expr {$x + 0.2}] [expr {$yc + 0.3}]
        } else {
            rect m1 [expr {$x - 0.2}] [expr {$yc - 0.3}] [expr {$x + 0.2}] [expr {-$pad_hi + 0.2}]
        }
        cut via1 $x $yc 0.26
    }
    if {[info exists trunks($net)]} { lappend xs {*}$trunks($net) }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$yc - 0.25}] [expr {[lindex $xs end] + 0.3}] [expr {$yc + 0.25}]
}

# pnp array above the top tracks
set ax [expr {-(7 * $cell + 6.70) / 2.0}]
set ay [expr {21.25 + $ntracks(t) * $track + 1.5}]
place $ax $ay $ax $ay
sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_draw [dict merge [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults] {nx 8 ny 5}]
select clear

set arow(VSS) {0 1 2 3 4}
set arow(NB) {1 2 3}
set arow(E2) {1 2 3}
set arow(A) {2}
set ax2 [expr {$ax + 7 * $cell + 6.70}]
for {set r 0} {$r < 5} {incr r} {
    set y0 [expr {$ay + $r * $cell}]
    set ly($r,VSS) [expr {$y0 + 0.375}]
    set ly($r,NB) [expr {$y0 + 1.125}]
    set ly($r,E2) [expr {$y0 + 2.45}]
    set ly($r,A) [expr {$y0 + 4.15}]

    # collector ring to VSS along the row
    rect m1 [expr {$ax + 0.3}] [expr {$y0 + 0.15}] [expr {$ax2 - 0.3}] [expr {$y0 + 0.6}]
    rect mcon [expr {$ax + 0.4}] [expr {$y0 + 0.29}] [expr {$ax2 - 0.4}] [expr {$y0 + 0.46}]
    rect m2 [expr {$ax + 0.3}] [expr {$y0 + 0.15}] [expr {$ax2 - 0.3}] [expr {$y0 + 0.6}]
    foreach net {NB E2 A} {
        if {[lsearch $arow($net) $r] >= 0} {
            rect m2 [expr {$ax + 0.3}] [expr {$ly($r,$net) - 0.2}] [expr {$ax2 - 0.3}] [expr {$ly($r,$net) + 0.2}]
        }
    }

    for {set c 0} {$c < 8} {incr c} {
        set x0 [expr {$ax + $c * $cell}]
        set xc [expr {$x0 + 3.35}]
        set role [lindex $roles $r $c]
        cut via1 $xc $ly($r,VSS) 0.26

        # base ring, lower side
        rect m1 [expr {$x0 + 1.2}] [expr {$y0 + 0.925}] [expr {$x0 + 5.5}] [expr {$y0 + 1.325}]
        rect mcon [expr {$x0 + 1.3}] [expr {$y0 + 1.04}] [expr {$x0 + 5.4}] [expr {$y0 + 1.21}]
        if {$role eq "D"} {
            rect m1 [expr {$xc - 0.25}] [expr {$y0 + 0.15}] [expr {$xc + 0.25}] [expr {$y0 + 2.0}]
        } else {
            cut via1 $xc $ly($r,NB) 0.26
            cut via1 $xc $ly($r,[expr {$role eq "A" ? "A" : "E2"}]) 0.26
        }
    }
}

foreach net {VSS NB E2 A} {
    set x [lindex $trunks($net) 0]
    foreach r $arow($net) { cut via2 $x $ly($r,$net) 0.28 }
    set reach($net) [expr {$ly([lindex $arow($net) end],$net) + 0.3}]
}

# lead capacitors right of the array; their top plates are joined by a metal4 strap to VBG
set capy [expr {$ay + 1.0}]
place 29.0 $capy 29.0 $capy
getcell sopar_core_clb
place 58.0 $capy 58.0 $capy
getcell sopar_core_cla
select clear
set strap [expr {$capy - 1.2}]
rect m4 [expr {[lindex $trunks(VBG) 0] - 0.3}] [expr {$strap - 0.3}] 64.0 [expr {$strap + 0.3}]
rect m4 39.7 [expr {$strap - 0.3}] 40.7 [expr {$capy + 1.0}]
rect m4 63.0 [expr {$strap - 0.3}] 64.0 [expr {$capy + 1.0}]
set reach(VBG) [expr {$strap + 0.3}]
set reach(B) [expr {$capy + 0.6}]
lappend reach(A) [expr {$capy + 0.6}]

# trunks, from the lowest track of their net to the array rows, the plates or the strap
foreach net [array names trunks] {
    foreach x $trunks($net) y $reach($net) {
        set ys [list $y]
        foreach side {t b} {
            if {[info exists trk($side,$net)]} {
                lappend ys $trk($side,$net)
                cut via2 $x $trk($side,$net) 0.28
            }
        }
        set ys [lsort -real $ys]
        rect m3 [expr {$x - 0.25}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.25}] [lindex $ys end]
    }
}
cut via3 [lindex $trunks(VBG) 0] $strap 0.32

# ports in order, and E2 for probing
set n 0
set ylabel [expr {$ay - 0.75}]
foreach net {VBG A B NB} {
    pin $net m3 [lindex $trunks($net) 0] $ylabel [incr n]
}
pin T5 m1 [xof 36.5] 19.0 [incr n]
pin T4 m2 0.5 $trk(t,T4) [incr n]
pin T3 m2 0.5 $trk(b,T3) [incr n]
pin T2 m2 0.5 $trk(t,T2) [incr n]
pin T1 m2 0.5 $trk(b,T1) [incr n]
pin VREF m1 [xof 47.5] -19.0 [incr n]
pin VSS m3 [lindex $trunks(VSS) 0] $ylabel [incr n]
pin E2 m3 [lindex $trunks(E2) 0] $ylabel

file mkdir build/layout
gds write build/layout/sopar_core.gds
quit -noprompt

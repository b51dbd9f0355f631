# CSA leaf layout

# Drop any stale output so that a failed run leaves no GDS behind
file delete -force csa.gds

drc off
snap internal
units microns
load csa

# Geometry helpers
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# Vias are placed by centre and half size in internal units (5 nm), because
# rounding both edges apart can leave a square too small to hold a cut
proc via {layer x y hw hh} {
    set ix [expr {round($x * 200.0)}]
    set iy [expr {round($y * 200.0)}]
    set iw [expr {round($hw * 200.0)}]
    set ih [expr {round($hh * 200.0)}]
    box values [expr {$ix - $iw}]i [expr {$iy - $ih}]i [expr {$ix + $iw}]i [expr {$iy + $ih}]i
    paint $layer
}

# Generate one kit device and put its centre at (cx, cy)
proc device {name kind cx cy params} {
    box values 0um 0um 0um 0um
    puts "csa: drawing $name ($kind $params)"
    magic::gencell sg13g2::$kind $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$cx - ($x2 - $x1) / 2.0}]]um [q [expr {$cy - ($y2 - $y1) / 2.0}]]um
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Transistor finger geometry, read off the kit generator: every source or
# drain column carries a 0.2 um Metal2 strip, and the fingers repeat at L + 0.38 um.
# The strips are cut back (viasrc, viadrn) where the gate's Metal2 would sit
# closer than the 0.21 um Metal2 space at their ends.
proc mos {name kind cx cy w l nf {extra {}}} {
    global dev
    lassign [device $name $kind $cx $cy [list w $w l $l nf $nf guard 1 {*}$extra]] cx cy
    set cover 100
    if {[dict exists $extra viasrc]} { set cover [dict get $extra viasrc] }
    set own [expr {[dict exists $extra viagate] && [dict get $extra viagate] == 0}]
    set pitch [expr {$l + 0.38}]
    set hs [expr {$nf * $pitch / 2.0}]
    if {$w < 2} {
        set gap 0.105
        set top [expr {$w / 2.0 - 0.18}]
    } else {
        set gap 0.15
        set top [expr {min($cover * $w / 200.0 - 0.025, $w / 2.0 - 0.135) - 0.05}]
    }
    dict set dev($name) cx $cx
    dict set dev($name) cy $cy
    dict set dev($name) w $w
    dict set dev($name) l $l
    dict set dev($name) nf $nf
    dict set dev($name) own $own
    dict set dev($name) pitch $pitch
    dict set dev($name) left [expr {$cx - $hs}]
    dict set dev($name) ring [expr {$hs + 0.59}]
    dict set dev($name) ringy [expr {$w / 2.0 + 0.67}]
    dict set dev($name) barA [list [expr {$cy + $gap}] [expr {$cy + $top}]]
    dict set dev($name) barB [list [expr {$cy - $top}] [expr {$cy - $gap}]]
    dict set dev($name) gateT [list [expr {$cy + $w / 2.0 + 0.075}] [expr {$cy + $w / 2.0 + 0.365}]]
    dict set dev($name) gateB [list [expr {$cy - $w / 2.0 - 0.365}] [expr {$cy - $w / 2.0 - 0.075}]]
}

proc field {name key} { global dev; return [dict get $dev($name) $key] }
proc stripe_x {name i} { return [expr {[field $name left] + $i * [field $name pitch]}] }
proc gate_x {name i} { return [expr {[field $name left] + ($i + 0.5) * [field $name pitch]}] }

# Source and drain bars on Metal3: column i joins bar A or bar B as nets says
proc bars {name nets} {
    set cx [field $name cx]
    set r [field $name ring]
    foreach bar {barA barB} {
        lassign [field $name $bar] y1 y2
        rect metal3 [expr {$cx - $r - 0.6}] $y1 [expr {$cx + $r + 0.6}] $y2
    }
    set i 0
    foreach n [split $nets ""] {
        if {$n ne "-"} {
            lassign [field $name bar$n] y1 y2
            set x [stripe_x $name $i]
            via via2 $x [expr {($y1 + $y2) / 2.0}] 0.1 [expr {($y2 - $y1) / 2.0}]
        }
        incr i
    }
}

# Channels between rows: horizontal Metal3 tracks, fed by Metal4 stubs
proc channel {chan ytop nets} {
    global tracks
    set y [expr {$ytop - 0.6}]
    foreach net $nets {
        if {$net in {VDD VSS}} { set h 0.8 } else { set h 0.4 }
        dict set tracks($chan) $net [list [expr {$y - $h}] $y]
        set y [expr {$y - $h - 0.5}]
    }
    return [expr {$y - 0.1}]
}

proc track_y {chan net} {
    global tracks
    lassign [dict get $tracks($chan) $net] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Pick the free stub position nearest to pref within [xmin, xmax]. A device
# name keeps the stub's via off that device's source and drain via columns
# and guard ring contacts, so that no via half covers another.
proc free_x {chan xmin xmax {pref {}} {name {}}} {
    global used
    if {![info exists used($chan)]} { set used($chan) {} }
    if {$pref eq ""} { set pref $xmin }
    set cands {}
    for {set x $xmin} {$x <= $xmax + 1e-6} {set x [expr {$x + 0.01}]} { lappend cands [q $x] }
    set best ""
    foreach x $cands {
        if {$x < $xmin - 1e-6 || $x > $xmax + 1e-6} continue
        if {$best ne "" && abs($x - $pref) >= abs($best - $pref)} continue
        set ok 1
        foreach u $used($chan) {
            if {abs($u - $x) < 0.6} { set ok 0; break }
        }
        if {$ok && $name ne ""} { set ok [clear_of_vias $name $x] }
        if {$ok} { set best $x }
    }
    if {$best eq ""} {
        if {$xmin == $xmax} { return "" }
        error "no room for a stub in $chan between $xmin and $xmax"
    }
    lappend used($chan) $best
    return $best
}

proc clear_of_vias {name x} {
    set cx [field $name cx]
    set r [field $name ring]
    if {abs($x - ($cx - $r + 0.08)) < 0.45 || abs($x - ($cx + $r - 0.08)) < 0.45} { return 0 }
    for {set i 0} {$i <= [field $name nf]} {incr i} {
        set d [expr {abs($x - [stripe_x $name $i])}]
        if {$d < 0.3} { return 0 }
    }
    return 1
}

# Metal4 stub from a Metal3 point at (x, y) to its track, with Via3 at both ends
proc stub {chan net x y} {
    global reach
    set ty [track_y $chan $net]
    via via3 $x $y 0.1 0.1
    via via3 $x $ty 0.1 0.1
    set y1 [expr {min($y, $ty) - 0.15}]
    set y2 [expr {max($y, $ty) + 0.15}]
    rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    lappend reach($chan,$net) $x
}

# Connect a bar (A or B) of a device to a channel track
proc bar_stub {name bar chan net {at 0.0}} {
    set cx [field $name cx]
    set r [field $name ring]
    set x1 [expr {$cx - $r - 0.45}]
    set x2 [expr {$cx + $r + 0.45}]
    set x [free_x $chan $x1 $x2 [expr {$x1 + $at * ($x2 - $x1)}] $name]
    lassign [field $name bar$bar] y1 y2
    stub $chan $net $x [expr {($y1 + $y2) / 2.0}]
}

# Gate up to Metal3 and on to a channel track. With the generator's gate
# Metal2 the via sits on it; otherwise a Via1 stack on the Metal1 gate bar,
# placed over a finger centre to keep its Metal2 off the strips.
proc gate_stub {name side chan net {xmin {}} {xmax {}} {y {}}} {
    global used
    set nf [field $name nf]
    set half [expr {([field $name l] - 0.22) / 2.0 - 0.16}]
    if {$xmin eq ""} { set xmin [expr {[gate_x $name 0] - $half}] }
    if {$xmax eq ""} { set xmax [expr {[gate_x $name [expr {$nf - 1}]] + $half}] }
    lassign [field $name gate$side] y1 y2
    set sign [expr {$side eq "T" ? 1 : -1}]
    if {[field $name own]} {
        set x ""
        for {set i 0} {$i < $nf} {incr i} {
            set c [gate_x $name $i]
            if {$c < $xmin - 1e-6 || $c > $xmax + 1e-6} continue
            if {[free_x $chan $c $c] ne ""} { set x [q $c]; break }
        }
        if {$x eq ""} { error "no room for the gate stub of $name in $chan" }
        set edge [expr {[field $name cy] + $sign * [field $name w] / 2.0}]
        set ya [expr {$edge + $sign * 0.115}]
        set yb [expr {$edge + $sign * 0.37}]
        set y [expr {$edge + $sign * 0.22}]
        rect metal1 [expr {$x - 0.2}] [expr {$edge + $sign * 0.11}] [expr {$x + 0.2}] [expr {$edge + $sign * 0.33}]
        via via1 $x $y 0.1 0.1
        rect metal2 [expr {$x - 0.3}] [expr {min($ya, $yb)}] [expr {$x + 0.3}] [expr {max($ya, $yb)}]
        rect metal3 [expr {$x - 0.3}] [expr {min($ya, $yb)}] [expr {$x + 0.3}] [expr {max($ya, $yb)}]
    } else {
        set x [free_x $chan $xmin $xmax [expr {$nf == 1 ? ($xmin + $xmax) / 2.0 : $xmin}]]
        if {$y eq ""} {
            set y [expr {($y1 + $y2) / 2.0}]
            rect metal3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
        } else {
            rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
    via via2 $x $y 0.1 0.1
    stub $chan $net $x $y
}

# Guard ring tie: Metal1 tab outside the ring, stacked up to Metal3
proc ring_tie {name side x} {
    set cy [field $name cy]
    set ry [field $name ringy]
    if {$side eq "T"} {
        set y [expr {$cy + $ry + 0.2}]
        rect metal1 [expr {$x - 0.2}] [expr {$cy + $ry - 0.16}] [expr {$x + 0.2}] [expr {$cy + $ry + 0.43}]
    } else {
        set y [expr {$cy - $ry - 0.2}]
        rect metal1 [expr {$x - 0.2}] [expr {$cy - $ry - 0.43}] [expr {$x + 0.2}] [expr {$cy - $ry + 0.16}]
    }
    via via1 $x $y 0.1 0.1
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    via via2 $x $y 0.1 0.1
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    return $y
}

# Guard ring tie on a side of the ring, into a Metal3 bar that crosses it
proc ring_side_tie {name side y} {
    set x [expr {[field $name cx] + ($side eq "L" ? -1 : 1) * ([field $name ring] + 0.2)}]
    set xa [expr {[field $name cx] + ($side eq "L" ? -1 : 1) * ([field $name ring] - 0.16)}]
    set xb [expr {[field $name cx] + ($side eq "L" ? -1 : 1) * ([field $name ring] + 0.43)}]
    rect metal1 [expr {min($xa, $xb)}] [expr {$y - 0.2}] [expr {max($xa, $xb)}] [expr {$y + 0.2}]
    via via1 $x $y 0.1 0.1
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via2 $x $y 0.1 0.1
}

proc ring_stub {name side chan net} {
    set cx [field $name cx]
    set r [field $name ring]
    set x [free_x $chan [expr {$cx - $r + 0.25}] [expr {$cx + $r - 0.25}] {} $name]
    set y [ring_tie $name $side $x]
    stub $chan $net $x $y
}

# Tracks run from the spine (if any) to the farthest stub; spines join channels
proc finish {spines} {
    global tracks reach
    foreach key [array names reach] {
        lassign [split $key ,] chan net
        set xs $reach($key)
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
        if {[dict exists $spines $net]} {
            lassign [dict get $spines $net] sx hw
            set x1 [expr {min($x1, $sx - $hw)}]
        }
        lassign [dict get $tracks($chan) $net] y1 y2
        rect metal3 $x1 $y1 $x2 $y2
    }
    dict for {net spine} $spines {
        lassign $spine x hw
        set ys {}
        foreach key [array names reach "*,$net"] {
            lappend ys [track_y [lindex [split $key ,] 0] $net]
        }
        if {[llength $ys] < 2} continue
        foreach ty $ys {
            via via3 $x $ty [expr {$hw - 0.05}] 0.1
        }
        set ys [lsort -real $ys]
        rect metal4 [expr {$x - $hw}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + $hw}] [expr {[lindex $ys end] + 0.4}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name c $layer
    port make
}

# Floorplan: a column of device rows, spines on the left
set spines [dict create \
    VDD {1.0 0.6} VSS {2.6 0.6} FOLD {3.9 0.2} PB {4.8 0.2} HIGHZ {5.7 0.2} \
    NC {6.6 0.2} NBF {7.5 0.2} NB {8.4 0.2} PBF {9.3 0.2} D2 {10.2 0.2} \
    NF {11.1 0.2} D10 {12.0 0.2} NM {12.9 0.2} D23 {13.8 0.2} S4 {14.7 0.2} \
    S22 {15.6 0.2} PD {16.5 0.2}]
set x0 17.6

# Input device with a dummy finger at each end
set w1 10
set cy [expr {-6.36}]
mos m1 sg13_hv_pmos [expr {$x0 + 54.96}] $cy $w1 0.5 122 {conn_gates 0}
set nets1 "A"
for {set i 1} {$i < 122} {incr i} { append nets1 [expr {$i % 2 ? "A" : "B"}] }
append nets1 "A"
bars m1 $nets1

# Input gate: a Metal2 strip over the top gate pads, clear of the drain strips
# below them, and a Metal3 run above it out to the left edge
set ytop [expr {[field m1 cy] + $w1 / 2.0}]
set gx1 [expr {[gate_x m1 1] - 0.14}]
set gx2 [expr {[gate_x m1 120] + 0.14}]
rect metal2 $gx1 [expr {$ytop + 0.18}] $gx2 [expr {$ytop + 0.6}]
for {set i 1} {$i <= 120} {incr i} {
    set x [gate_x m1 $i]
    via via2 $x [expr {$ytop + 0.39}] 0.1 0.1
}
rect metal3 0 [expr {$ytop + 0.2}] $gx2 [expr {$ytop + 0.58}]
pin IN metal3 0 [expr {$ytop + 0.2}] 0.4 [expr {$ytop + 0.58}]

# Same strip under the bottom pads, for the Metal2 area rule
set ybot [expr {[field m1 cy] - $w1 / 2.0}]
rect metal2 $gx1 [expr {$ybot - 0.6}] $gx2 [expr {$ybot - 0.18}]

# Dummy gate pads grown away from the drain strips
foreach i {0 121} {
    set x [gate_x m1 $i]
    rect metal2 [expr {$x - 0.14}] [expr {$ytop + 0.075}] [expr {$x + 0.14}] [expr {$ytop + 0.6}]
    rect metal2 [expr {$x - 0.14}] [expr {$ybot - 0.6}] [expr {$x + 0.14}] [expr {$ybot - 0.075}]
}

# Shield the input run: VDD bar A below it, a VDD strip above it that wraps
# round the right end of the run onto bar A
lassign [field m1 barA] ay1 ay2
set xring [expr {[field m1 cx] + [field m1 ring]}]
rect metal3 0 $ay1 [expr {[field m1 cx] - [field m1 ring]}] $ay2
rect metal3 0 [expr {$ytop + 0.88}] [expr {$gx2 + 0.9}] [expr {$ytop + 1.28}]
rect metal3 [expr {$gx2 + 0.5}] [expr {$ay2 - 0.5}] [expr {$gx2 + 0.9}] [expr {$ytop + 1.28}]

# Metal2 VDD plane under the input run up to the ring, stitched to both shields
set xplane [expr {[field m1 cx] - [field m1 ring] - 0.7}]
rect metal2 0 $ay1 $xplane [expr {$ytop + 1.28}]
for {set x 0.4} {$x < $xplane - 0.3} {set x [expr {$x + 1.0}]} {
    via via2 $x [expr {($ay1 + $ay2) / 2.0}] 0.1 0.1
    via via2 $x [expr {$ytop + 1.08}] 0.1 0.1
}

# Channel C1 between the input device and its cascode
set c1top [expr {$cy - $w1 / 2.0 - 1.36}]
set c1bot [channel C1 $c1top {VDD INCAS}]
gate_stub m1 B C1 VDD [gate_x m1 0] [gate_x m1 0] [expr {$ybot - 0.35}]
gate_stub m1 B C1 VDD [gate_x m1 121] [gate_x m1 121] [expr {$ybot - 0.35}]
foreach at {0.0 0.33 0.66 1.0} {
    bar_stub m1 A C1 VDD $at
    bar_stub m1 B C1 INCAS $at
}

# Ring of the input device tied into bar A on both sides, because Metal2 of
# the input gate runs along the top and bottom of the ring
foreach side {L R} {
    foreach dy {1.0 2.5 4.0} { ring_side_tie m1 $side [expr {[field m1 cy] + $dy}] }
}

# Cascode of the input device
set cy [expr {$c1bot - 6.36}]
mos m11 sg13_hv_pmos [expr {$x0 + 48.08}] $cy 10 0.4 120 {conn_gates 1}
set nets11 ""
for {set i 0} {$i <= 120} {incr i} { append nets11 [expr {$i % 2 ? "B" : "A"}] }
bars m11 $nets11
foreach at {0.1 0.4 0.7 0.95} { bar_stub m11 A C1 INCAS $at }
ring_stub m11 T C1 VDD

set c2top [expr {$cy - 5.0 - 1.36}]
set c2bot [channel C2 $c2top {VDD FOLD IB_CSA PB PBF HIGHZ NC NB PD NF S4 S22}]
foreach at {0.2 0.5 0.8} { bar_stub m11 B C2 FOLD $at }
gate_stub m11 B C2 IB_CSA

# Load and bias mirrors, all stubs up into C2
set cy [expr {$c2bot - 11.36}]
# A row of devices side by side, 1 um apart: each entry is name, half width, W, L,
# fingers, bar pattern and generator options
proc mos_row {kind x0 cy specs} {
    set x $x0
    set last {}
    foreach {name half w l nf pattern opts} $specs {
        set x [expr {$last eq {} ? $x + $half : $x + $last + 1.0 + $half}]
        mos $name $kind $x $cy $w $l $nf $opts
        bars $name $pattern
        set last $half
    }
}
set pmos_opts {conn_gates 1 viasrc 95 viadrn 95}
mos_row sg13_hv_pmos $x0 $cy [list \
    m4 20.32 20 2 16 ABABABABABABABABA $pmos_opts  m7 10.8 20 2 8 ABABABABA $pmos_opts \
    m12 10.8 20 2 8 ABABABABA $pmos_opts  m8 3.66 20 2 2 ABA $pmos_opts \
    m21 3.66 20 2 2 ABA $pmos_opts  m22 3.66 20 2 2 ABA $pmos_opts  m24 3.66 20 2 2 ABA $pmos_opts]

gate_stub m4 T C2 PBF
gate_stub m7 T C2 PB
gate_stub m12 T C2 IB_CSA
gate_stub m8 T C2 PB
gate_stub m21 T C2 PB
gate_stub m22 T C2 PD
gate_stub m24 T C2 PB
foreach at {0.1 0.6} {
    bar_stub m4 A C2 S4 $at
    bar_stub m4 B C2 HIGHZ [expr {$at + 0.2}]
}
bar_stub m7 A C2 VDD 0.2
bar_stub m7 B C2 PB 0.6
bar_stub m12 A C2 PB 0.2
bar_stub m12 B C2 IB_CSA 0.6
bar_stub m8 A C2 VDD 0.1
bar_stub m8 B C2 NC 0.9
bar_stub m21 A C2 VDD 0.1
bar_stub m21 B C2 NB 0.9
bar_stub m22 A C2 S22 0.1
bar_stub m22 B C2 PD 0.9
bar_stub m24 A C2 VDD 0.1
bar_stub m24 B C2 NF 0.9
foreach name {m4 m7 m12 m8 m21 m22 m24} { ring_stub $name T C2 VDD }

# Follower, cascode and bias of the NMOS side, all stubs down into C3
set ytop [expr {$cy - 11.36 - 2.0}]
set cy [expr {$ytop - 6.05}]
mos_row sg13_hv_nmos $x0 $cy {
    m5 10.93 10 0.45 24 ABABABABABABABABABABABABA {conn_gates 1 viasrc 90 viadrn 90}
    m3 3.73 10 1 4 ABABA {conn_gates 1 viasrc 90 viadrn 90}
    m9 1.66 5 1 1 AB {viasrc 90 viadrn 90}
    m10 3.16 1 4 1 AB {viagate 0}
    m6 18.49 1 4 8 ABABABABA {conn_gates 1 viagate 0}
    m23 3.16 1 4 1 AB {viagate 0}
    m25 3.16 1 4 1 AB {viagate 0}
}

set c3top [expr {$cy - 6.05}]
set c3bot [channel C3 $c3top {VDD OUT HIGHZ FOLD NC NB NBF VSS PD NF D2 D10 NM D23}]
gate_stub m5 B C3 HIGHZ
gate_stub m3 B C3 NC
gate_stub m9 B C3 NC
gate_stub m10 B C3 NB
gate_stub m6 B C3 NF
gate_stub m23 B C3 NBF
gate_stub m25 B C3 NF
foreach at {0.1 0.6} {
    bar_stub m5 A C3 VDD $at
    bar_stub m5 B C3 OUT [expr {$at + 0.3}]
}
bar_stub m3 A C3 FOLD 0.1
bar_stub m3 B C3 HIGHZ 0.9
bar_stub m9 A C3 NC 0.0
bar_stub m9 B C3 NM 1.0
bar_stub m10 A C3 NB 0.1
bar_stub m10 B C3 D10 0.9
bar_stub m6 A C3 VSS 0.2
bar_stub m6 B C3 OUT 0.7
bar_stub m23 A C3 PD 0.1
bar_stub m23 B C3 D23 0.9
bar_stub m25 A C3 NF 0.1
bar_stub m25 B C3 VSS 0.9
foreach name {m5 m3 m10 m6 m23 m25} { ring_stub $name B C3 VSS }

# Sink of the folding node: three rows of 21 unit fingers
set w2 1
set cy [expr {$c3bot - 1.55}]
set xm2 [expr {$x0 + 46.96}]
mos m2a sg13_hv_nmos $xm2 $cy $w2 4 21 {conn_gates 1 viagate 0}
set cy [expr {$cy - 3.1 - 1.0}]
mos m2b sg13_hv_nmos $xm2 $cy $w2 4 21 {conn_gates 1 viagate 0}
set c4top [expr {$cy - 1.55}]
set c4bot [channel C4 $c4top {FOLD NBF VSS D2}]
set cy [expr {$c4bot - 1.55}]
mos m2c sg13_hv_nmos $xm2 $cy $w2 4 21 {conn_gates 1 viagate 0}
set nets2 ""
for {set i 0} {$i <= 21} {incr i} { append nets2 [expr {$i % 2 ? "B" : "A"}] }
foreach {name side chan} {m2a T C3 m2b B C4 m2c T C4} {
    bars $name $nets2
    gate_stub $name $side $chan NBF
    foreach at {0.1 0.6} {
        bar_stub $name A $chan D2 $at
        bar_stub $name B $chan FOLD [expr {$at + 0.3}]
    }
    ring_stub $name $side $chan VSS
}

# Sink gate capacitors: the 40 fingers of M13 to M16 in five rows of eight,
# with the MIM capacitors above them and the filter resistors at their right
set c5top [expr {$cy - 1.55}]
set c5bot [channel C5 $c5top {VDD HIGHZ PBF NC NB NBF VSS}]
# A stack of gate-capacitor rows of eight 10/10 fingers: each row named in pairs
# opens a routing channel with the given nets under it; rows named in wells merge
# their NWell with the row below, because the two wells would sit closer than the
# NWell space. Returns the rows (name, side, channel) and the top of the last row.
proc cap_stack {kind xg cy rows pairs railnets {wells {}}} {
    set caps {}
    foreach {name side chan} $rows {
        mos $name $kind $xg $cy 10 10 8 {conn_gates 1 viasrc 90 viadrn 90}
        bars $name "ABABABABA"
        if {$name in $wells} {
            set half [expr {4 * 10.38 + 2.5}]
            rect nwell [expr {$xg - $half}] [expr {$cy - 7.4}] [expr {$xg + $half}] [expr {$cy - 5.7}]
        }
        if {[dict exists $pairs $name]} {
            set cbot [channel [dict get $pairs $name] [expr {$cy - 6.05}] $railnets]
            set cy [expr {$cbot - 6.05}]
        } else {
            set cy [expr {$cy - 12.1 - 1.0}]
        }
        lappend caps $name $side $chan
    }
    return [list $caps [expr {$cy + 13.1}]]
}
set xg [expr {$x0 + 42.49}]
lassign [cap_stack sg13_hv_nmos $xg [expr {$c5bot - 6.05}] \
    {m13 T C5 m14 B C6 m15 T C6 m16 B C7 m17 T C7} {m14 C6 m16 C7} {NBF VSS}] gatecaps lastcap

# Sink gate filter: two rhigh chains of eight 46 um segments, both ends at the top
set rpitch 1.5
set rx0 [expr {$x0 + 86.7}]
set used(C5) [list $rx0 [expr {$rx0 + 15 * $rpitch}]]
# One gate filter: sixteen rhigh segments of 46 um in series, Metal2 links alternating
# between the top and bottom ends, and both ends of the chain taken up at the top to the
# channel's tracks
proc filter_chain {prefix rx0 rpitch cy chan first last} {
    for {set k 0} {$k < 16} {incr k} {
        device $prefix$k rhigh [expr {$rx0 + $k * $rpitch}] $cy {w 0.5 l 46 bar 0 guard 0}
    }
    set pt [expr {$cy + 23.24}]
    set pb [expr {$cy - 23.24}]
    for {set k 0} {$k < 15} {incr k} {
        set xa [expr {$rx0 + $k * $rpitch}]
        set yp [expr {$k % 2 ? $pt : $pb}]
        rect metal2 [expr {$xa - 0.18}] [expr {$yp - 0.185}] [expr {$xa + $rpitch + 0.18}] [expr {$yp + 0.185}]
    }
    foreach {k net} [list 0 $first 15 $last] {
        set x [expr {$rx0 + $k * $rpitch}]
        rect metal2 [expr {$x - 0.18}] [expr {$pt - 0.185}] [expr {$x + 0.18}] [expr {$pt + 0.25}]
        via via2 $x $pt 0.1 0.1
        rect metal3 [expr {$x - 0.15}] [expr {$pt - 0.25}] [expr {$x + 0.15}] [expr {$pt + 0.25}]
        stub $chan $net $x $pt
    }
}
filter_chain r $rx0 $rpitch [expr {$c5bot - 0.3 - 23.61}] C5 NB NBF

# MIM capacitors: top plate first, as in the schematic
proc mim {name cx ytop side top bottom} {
    set half [expr {$side / 2.0 + 0.6}]
    set cy [expr {$ytop - $half}]
    device $name cap_cmim $cx $cy [list w $side l $side wmax 40 lmax 40]
    # bottom plate: Metal5 tab up to its track
    set xb [free_x C5 [expr {$cx - $half + 1.0}] [expr {$cx + $half - 1.0}] [expr {$cx - $half + 1.0}]]
    set ty [track_y C5 $bottom]
    rect metal5 [expr {$xb - 0.4}] [expr {$ytop - 0.5}] [expr {$xb + 0.4}] [expr {$ty + 0.4}]
    via via4 $xb $ty 0.1 0.1
    rect metal4 [expr {$xb - 0.15}] [expr {$ty - 0.25}] [expr {$xb + 0.15}] [expr {$ty + 0.25}]
    via via3 $xb $ty 0.1 0.1
    lappend ::reach(C5,$bottom) $xb
    # top plate: TopMetal1 tab to a Metal5 island beside the plate
    set xt [free_x C5 [expr {$cx}] [expr {$cx + $half - 1.5}] [expr {$cx + 3.0}]]
    set ty [track_y C5 $top]
    rect metal6 [expr {$xt - 0.82}] [expr {$ytop - 2.0}] [expr {$xt + 0.82}] [expr {$ty + 0.82}]
    via via5 $xt $ty 0.31 0.31
    via via4 $xt $ty 0.1 0.1
    rect metal4 [expr {$xt - 0.15}] [expr {$ty - 0.25}] [expr {$xt + 0.15}] [expr {$ty + 0.25}]
    via via3 $xt $ty 0.1 0.1
    lappend ::reach(C5,$top) $xt
}
set xc [expr {$x0 + 18.85}]
mim c7 $xc $c5bot 36.5 PBF VDD
set xc [expr {$xc + 18.85 + 2.5 + 13.5}]
mim c6 $xc $c5bot 25.8 NC VSS
set xc [expr {$xc + 13.5 + 2.5 + 11.6}]
mim c1 $xc $c5bot 22 HIGHZ VDD

# The stubs of a gate-capacitor stack: gates to the filtered net, both bars and the
# ring to the rail
proc cap_stubs {caps gate rail} {
    foreach {name side chan} $caps {
        gate_stub $name $side $chan $gate
        foreach at {0.05 0.35 0.65 0.95} {
            bar_stub $name A $chan $rail $at
            bar_stub $name B $chan $rail [expr {$at + 0.1}]
        }
        ring_stub $name $side $chan $rail
    }
}
cap_stubs $gatecaps NBF VSS

# Load gate filter: the 40 fingers of M17 to M20 in five PMOS rows of eight,
# with a third rhigh chain of sixteen 46 um segments at their right
set c8top [expr {$lastcap - 6.05}]
set c8bot [channel C8 $c8top {VDD PD PBF}]
set used(C8) [list $rx0 [expr {$rx0 + 15 * $rpitch}]]
lassign [cap_stack sg13_hv_pmos $xg [expr {$c8bot - 6.05}] \
    {p17 T C8 p18 B C9 p19 T C9 p20 B C10 p21 T C10} {p18 C9 p20 C10} {PBF VDD} {p17 p19}] loadcaps lastload
cap_stubs $loadcaps PBF VDD

filter_chain rf $rx0 $rpitch [expr {$c8bot - 0.3 - 23.61}] C8 PD PBF

# Degeneration resistors: one row of 42 rppd units of 67.6 um (rppd for its
# tenth of rhigh's 1/f noise) under the load gate capacitors, each parallel
# group strapped at both ends, each string jumpered
set ru 67.6
set rend [expr {$ru / 2.0 + 0.24}]
set c11top [expr {$lastload - 6.05}]
set c11bot [channel C11 $c11top {VDD S4 S22 D2 D10 NM D23 VSS}]
set cy [expr {$c11bot - 0.3 - $rend - 0.37}]
set pt [expr {$cy + $rend}]
set pb [expr {$cy - $rend}]
set c12bot [channel C12 [expr {$pb - 0.3}] {VDD VSS}]

proc terminal {chan net x y side} {
    if {$side eq "T"} {
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.185}] [expr {$x + 0.18}] [expr {$y + 0.25}]
    } else {
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.185}]
    }
    via via2 $x $y 0.1 0.1
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    stub $chan $net $x $y
}

set bx [expr {$x0 + 2.0}]
set k 0
foreach {top end count kind} {D2 VSS 9 parallel S4 VDD 2 parallel D10 VSS 7 series
        D23 VSS 7 series NM VSS 13 series S22 VDD 4 series} {
    set first $k
    for {set i 0} {$i < $count} {incr i} {
        device ru$k rppd [expr {$bx + $k * $rpitch}] $cy [list w 0.5 l $ru bar 0 guard 0]
        incr k
    }
    set xa [expr {$bx + $first * $rpitch}]
    set xb [expr {$bx + ($k - 1) * $rpitch}]
    if {$kind eq "parallel"} {
        foreach y [list $pt $pb] {
            rect metal2 [expr {$xa - 0.18}] [expr {$y - 0.185}] [expr {$xb + 0.18}] [expr {$y + 0.185}]
        }
        terminal C11 $top $xa $pt T
        terminal C12 $end $xa $pb B
        continue
    }
    for {set i $first} {$i < $k - 1} {incr i} {
        set x [expr {$bx + $i * $rpitch}]
        set y [expr {($i - $first) % 2 ? $pt : $pb}]
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.185}] [expr {$x + $rpitch + 0.18}] [expr {$y + 0.185}]
    }
    terminal C11 $top $xa $pt T
    if {$count % 2} {
        terminal C12 $end $xb $pb B
    } else {
        terminal C11 $end $xb $pt T
    }
}

# Tracks and spines, then the ports
finish $spines

proc track_pin {chan net side} {
    global tracks reach spines
    set xs [lsort -real $reach($chan,$net)]
    lassign [dict get $tracks($chan) $net] y1 y2
    if {$side eq "left"} {
        if {[dict exists $spines $net]} {
            lassign [dict get $spines $net] sx hw
            set x [expr {$sx - $hw}]
        } else {
            set x [expr {[lindex $xs 0] - 0.3}]
        }
        pin $net metal3 $x $y1 [expr {$x + 0.4}] $y2
    } else {
        set x [expr {[lindex $xs end] + 0.3}]
        pin $net metal3 [expr {$x - 0.4}] $y1 $x $y2
    }
}
track_pin C1 VDD left
track_pin C3 VSS left
track_pin C2 IB_CSA left
track_pin C3 OUT right

# Write the GDS with its generated subcells
select top cell
puts "csa: writing csa.gds"
gds write csa.gds
quit -noprompt

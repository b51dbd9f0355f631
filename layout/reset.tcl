# Reset leaf layout

drc off
snap internal
units microns
load reset

# Set the unit counts and series lengths
# Each parallel device of the schematic is drawn as that many 1u/10u units (MK as 0.9u
# units), which LVS merges back into one device.
set count(MP) 10
set count(MQ) 10
set count(MT) 10
set count(MR3) 10
set count(M3) 8
set count(MR4) 8
set count(MR1) 4
set count(MR2) 40
set count(MR5) 4
set count(MK) 2
set count(MH1) 2
set count(MC3) 2
set count(MZ) 20
set count(MF1) 8
set count(MG1) 16
set count(MH2) 16
set count(MD2) 2
set count(MD3) 2
set stack(M4) 4
set stack(MD4) 10
set stack(MG2) 10
set stack(MH3) 10
set row_units 14

# Set the pitches
set cap_pitch 9.2
set slot_extra 2.0
set track_pitch 0.7
set trunk_pitch 1.0

# Define the drawing helpers
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Generate a kit cell at its lower left corner
proc gen {name kind x y params} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sg13g2::$kind $name {*}$params
    select clear
}

# Draw vias with their landing pads
proc via2_at {x y} { square via2 $x $y 0.145 }
proc via3_at {x y} { square via3 $x $y 0.145 }
proc via4_at {x y} { square metal4 $x $y 0.25; square metal5 $x $y 0.25; square via4 $x $y 0.145 }
proc via5_at {x y} { square metal6 $x $y 0.82; square via5 $x $y 0.31 }
proc via6_at {x y} { square via6 $x $y 0.95 }
proc drop_m5 {x y} { via4_at $x $y; via3_at $x $y }
proc drop_tm2 {x y} { via6_at $x $y; via5_at $x $y; drop_m5 $x $y }

# Collect the rows from the bottom up
proc row {name kind} {
    global row_order row_kind rows
    lappend row_order $name
    set row_kind($name) $kind
    set rows($name) {}
}

proc add {row name kind w l left gate right} {
    global rows
    lappend rows($row) [list $name $kind $w $l $left $gate $right]
}

proc dummy {row kind w {net ""}} {
    global dummies
    if {$net eq ""} { if {$kind eq "n"} { set net VSS } else { set net VDD } }
    add $row DUMMY[incr dummies] $kind $w 10 $net $net $net
}

proc chain {row prefix kind w count top gate bottom} {
    set lower $top
    for {set i 1} {$i <= $count} {incr i} {
        if {$i == $count} { set upper $bottom } else { set upper [string tolower $prefix]_$i }
        add $row ${prefix}_$i $kind $w 10 $lower $gate $upper
        set lower $upper
    }
}

# Spread groups symmetrically about the row centre
proc spread {counts} {
    set half {}
    set centre {}
    set total 0
    foreach {key n} $counts {
        lappend half $key [expr {$n / 2}]
        incr total [expr {$n / 2}]
        if {$n % 2} { lappend centre $key }
    }
    set left {}
    foreach {key h} $half { set taken($key) 0 }
    for {set s 0} {$s < $total} {incr s} {
        set best ""
        set best_score -1e9
        foreach {key h} $half {
            if {$taken($key) >= $h} { continue }
            set score [expr {double($s + 1) * $h / $total - $taken($key)}]
            if {$score > $best_score} {
                set best $key
                set best_score $score
            }
        }
        lappend left $best
        incr taken($best)
    }
    return [concat $left $centre [lreverse $left]]
}

# Split matched groups evenly over rows with end dummies
proc matched {name kind w groups} {
    global row_units serial
    set total 0
    foreach group $groups { incr total [lindex $group 1] }
    set count [expr {($total + $row_units - 1) / $row_units}]
    set centre_out {}
    for {set r 0} {$r < $count} {incr r} { lappend centre_out $r }
    set centre_out [lsort -command [list apply {{m a b} {
        expr {abs(2 * $a - $m) - abs(2 * $b - $m)}
    }} [expr {$count - 1}]] $centre_out]
    foreach group $groups {
        lassign $group key n
        for {set r 0} {$r < $count} {incr r} { set share($key,$r) [expr {$n / $count}] }
        for {set k 0} {$k < $n % $count} {incr k} { incr share($key,[lindex $centre_out $k]) }
    }
    for {set r 0} {$r < $count} {incr r} {
        set row ${name}_[expr {$r + 1}]
        row $row $kind
        set counts {}
        foreach group $groups { lappend counts [lindex $group 0] $share([lindex $group 0],$r) }
        dummy $row $kind $w
        foreach key [spread $counts] {
            foreach group $groups {
                lassign $group gkey n gw left gate right
                if {$gkey eq $key} { add $row ${key}_[incr serial($key)] $kind $gw 10 $left $gate $right }
            }
        }
        dummy $row $kind $w
    }
}

set dummies 0

# List the compensation source and servo PMOS
row mirror p
for {set i 1} {$i <= $count(MK)} {incr i} { add mirror MK_$i p 0.9 10 IN IK VDD }
chain mirror M4 p 0.3 $stack(M4) IN S VDD
add mirror MX1 p 1 10 XD XD VDD
add mirror MX2 p 1.1 10 R XD VDD
add mirror MX3 p 1 10 NL XD VDD
add mirror MD1 p 1 10 NB NB VDD
add mirror MF2 p 1 10 S YP VDD
add mirror MH4 p 1 10 PL PL VDD
add mirror MH5 p 1 10 S PL VDD
chain mirror MA p 0.3 2 R NA VSS

# Interdigitate the pair and replica over two rows
# M1 and M2 are placed one above the other next to the left dummies, so IN stays short.
# The dummy beside M1 is tied to VDD, so that IN's drain faces the signal ground.
foreach {row pair first second} {pair_a M1 MQ MP pair_b M2 MP MQ} {
    row $row n
    dummy $row n 2 [expr {$pair eq "M1" ? "VDD" : "VSS"}]
    set order [list $pair]
    for {set i 0} {$i < $count(MP)} {incr i} { lappend order [expr {$i % 2 ? $second : $first}] }
    foreach unit $order {
        switch $unit {
            M1 { add $row M1 n 2 10 IN VREF TAIL }
            M2 { add $row M2 n 2 10 XD CSA_OUT TAIL }
            MP { add $row MP[incr serial(MP)] n 2 10 RDP VREF RT }
            MQ { add $row MQ[incr serial(MQ)] n 2 10 RDQ CSA_OUT RT }
        }
    }
    dummy $row n 2
}

# Match the tails with their NMOS references
matched tail n 1 [list \
    [list MR4 $count(MR4) 1 NT NT VSS] \
    [list M3 $count(M3) 1 TAIL NT VSS] \
    [list MT $count(MT) 1 RT NREF VSS] \
    [list MR3 $count(MR3) 1 NREF NREF VSS]]

# List the linear path sink and the cascodes
row linear n
chain linear MG2 n 1 $stack(MG2) S NL VSS
add linear MC4 n 1 10 VC VC vc_2
add linear MC5 n 1 10 vc_2 vc_2 vc_1
add linear MC6 n 1 10 vc_1 vc_1 VSS
add linear MC1 n 4 2 PZ_OUT VC RDP
add linear MC2 n 4 2 VDD VC RDQ

# List the linear path diode banks
row diode_l n
for {set i 1} {$i <= $count(MG1)} {incr i} { add diode_l MG1_$i n 1 10 NL NL VSS }
row diode_h n
for {set i 1} {$i <= $count(MH2)} {incr i} { add diode_h MH2_$i n 1 10 NH NH VSS }

# List the fall path and bias chains
row fall n
chain fall MH3 n 1 $stack(MH3) PL NH VSS
chain fall MB n 0.3 2 YP NB R
chain fall MS n 1 2 R NREF VSS
row bias n
chain bias MD4 n 1 $stack(MD4) NA NREF VSS
for {set i 1} {$i <= $count(MD2)} {incr i} { add bias MD2_$i n 10 10 NB NB R0 }

# Match the PMOS mirrors from IK
matched ik p 1 [list \
    [list MR1 $count(MR1) 1 IK IK VDD] \
    [list MR2 $count(MR2) 1 NREF IK VDD] \
    [list MR5 $count(MR5) 1 NT IK VDD] \
    [list MH1 $count(MH1) 1 NH IK VDD] \
    [list MC3 $count(MC3) 1 VC IK VDD] \
    [list MZ $count(MZ) 1 PZ_OUT IK VDD]]

# List the fall source and level shift
row fast p
for {set i 1} {$i <= $count(MF1)} {incr i} { add fast MF1_$i p 1 10 YP YP VDD }
for {set i 1} {$i <= $count(MD3)} {incr i} { add fast MD3_$i p 10 10 NA NA R0 }

# Find nets that only join neighbouring pads
foreach row $row_order {
    foreach item $rows($row) {
        lassign $item name kind w l left gate right
        lappend uses($left) [list $row $name left]
        lappend uses($gate) [list $row $name gate]
        lappend uses($right) [list $row $name right]
    }
}
foreach net [array names uses] {
    set link 0
    if {[llength $uses($net)] == 2} {
        lassign $uses($net) a b
        if {[lindex $a 0] eq [lindex $b 0] && [lindex $a 2] eq "right" && [lindex $b 2] eq "left"} {
            set row [lindex $a 0]
            set names {}
            foreach item $rows($row) { lappend names [lindex $item 0] }
            if {[lsearch $names [lindex $b 1]] == [lsearch $names [lindex $a 1]] + 1} { set link 1 }
        }
    }
    set linked($net) $link
}

# Order the channel tracks
# IN runs between two VDD tracks with a free track on each side, because VDD is the
# signal ground and IN follows it. PZ_OUT takes the top track above VDD, away from the
# high-impedance mirror gates.
foreach row $row_order {
    set nets {}
    foreach item $rows($row) {
        foreach net [lrange $item 4 6] {
            if {!$linked($net) && [lsearch $nets $net] < 0} { lappend nets $net }
        }
    }
    set front {}
    set back {}
    if {"IN" in $nets} { set front {VDD - IN - VDD_SHIELD} }
    if {"PZ_OUT" in $nets} { set back {VDD PZ_OUT} }
    set rest {}
    foreach net $nets { if {$net ni $front && $net ni $back} { lappend rest $net } }
    set channel($row) [concat $front $rest $back]
    foreach net $channel($row) { if {$net ne "-"} { lappend channels_of($net) $row } }
}

# Assign the trunks
# A net gets a Metal3 trunk left of the rows when it leaves its channel or is a port.
set ports {IN TEST CSA_OUT VREF PZ_OUT IK VDD VSS}
set trunk_order {S VSS}
foreach net [lsort [array names channels_of]] {
    if {$net in {S VSS PZ_OUT TEST CSA_OUT VDD IN VDD_SHIELD}} { continue }
    if {[llength $channels_of($net)] > 1 || $net in $ports} { lappend trunk_order $net }
}
lappend trunk_order PZ_OUT TEST CSA_OUT VDD IN VDD_SHIELD
set x 0.5
foreach net $trunk_order {
    if {$net eq "IN"} { set x [expr {$x + 0.6}] }
    set trunk_x($net) $x
    set x [expr {$x + $trunk_pitch}]
    if {$net eq "IN"} { set x [expr {$x + 0.6}] }
}
set rows_x [expr {$x + 1.0}]
proc trunk_reach {net y} {
    global trunk_lo trunk_hi
    if {![info exists trunk_lo($net)] || $y < $trunk_lo($net)} { set trunk_lo($net) $y }
    if {![info exists trunk_hi($net)] || $y > $trunk_hi($net)} { set trunk_hi($net) $y }
}

# Place the capacitor array
# Cf1, Cinj and Cf2 run down the centre column of the 7 x 7 array, Cd fills a two-column
# block either side, and the dummies have both plates on VDD, under the IN route.
set cap_x [expr {$rows_x + 2.0}]
set cap_y 8.0
for {set i 0} {$i < 7} {incr i} {
    set cx($i) [expr {$cap_x + 3.485 + $i * $cap_pitch}]
    set cy($i) [expr {$cap_y + 3.485 + $i * $cap_pitch}]
}
set cd 0
set cd_units {}
for {set j 0} {$j < 7} {incr j} {
    for {set i 0} {$i < 7} {incr i} {
        if {$i == 0 || $i == 6 || $j == 0 || $j == 6} {
            set name CDUM_${i}_$j
        } elseif {$i == 3} {
            switch $j {
                2 { set name CF1 }
                3 { set name CINJ }
                4 { set name CF2 }
                default { set name CDUM_${i}_$j }
            }
        } else {
            set name CD[incr cd]
            lappend cd_units [list $i $j]
        }
        puts "reset: placing $name"
        gen $name cap_cmim [expr {$cx($i) - 3.485}] [expr {$cy($j) - 3.485}] {w 5.77 l 5.77}
    }
}
set cap_top [expr {$cy(6) + 3.485}]
set cap_right [expr {$cx(6) + 3.485}]

# Join the top plates on TopMetal1
proc cap_span {i0 j0 i1 j1 layer half} {
    global cx cy
    rect $layer [expr {$cx($i0) - $half}] [expr {$cy($j0) - $half}] [expr {$cx($i1) + $half}] [expr {$cy($j1) + $half}]
}
cap_span 1 1 2 5 metal6 2.685
cap_span 4 1 5 5 metal6 2.685
cap_span 3 2 3 4 metal6 2.685
foreach span {{0 0 6 0} {0 6 6 6} {0 0 0 6} {6 0 6 6} {3 0 3 1} {3 5 3 6}} {
    cap_span {*}$span metal6 2.685
}

# Join bottom plates in the gaps
# Metal5 is added only outside the MIM, to keep the top cell's paint off the unit devices.
proc cap_join {i0 j0 i1 j1} {
    global cx cy
    if {$i0 == $i1} {
        rect metal5 [expr {$cx($i0) - 3.485}] [expr {$cy($j0) + 3.185}] [expr {$cx($i0) + 3.485}] [expr {$cy($j1) - 3.185}]
    } else {
        rect metal5 [expr {$cx($i0) + 3.185}] [expr {$cy($j0) - 3.485}] [expr {$cx($i1) - 3.185}] [expr {$cy($j0) + 3.485}]
    }
}

# Join each Cd unit to its neighbours
for {set k 0} {$k < [llength $cd_units]} {incr k} {
    lassign [lindex $cd_units $k] i j
    if {$i == 1 || $i == 4} {
        set right [expr {$i + 1}]
        cap_join $i $j $right $j
        if {$j < 5} {
            rect metal5 [expr {$cx($i) + 3.185}] [expr {$cy($j) + 3.185}] [expr {$cx($right) - 3.185}] [expr {$cy([expr {$j + 1}]) - 3.185}]
        }
    }
    if {$j < 5} { cap_join $i $j $i [expr {$j + 1}] }
}

# Join the dummy ring and the two inner dummies
for {set k 0} {$k < 6} {incr k} {
    set n [expr {$k + 1}]
    cap_join $k 0 $n 0
    cap_join $k 6 $n 6
    cap_join 0 $k 0 $n
    cap_join 6 $k 6 $n
}
cap_join 3 0 3 1
cap_join 3 5 3 6

# Tie the dummy top plates down
for {set k 0} {$k < 6} {incr k} {
    set gx [expr {($cx($k) + $cx([expr {$k + 1}])) / 2.0}]
    set gy [expr {($cy($k) + $cy([expr {$k + 1}])) / 2.0}]
    via5_at $gx $cy(0)
    via5_at $gx $cy(6)
    via5_at $cx(0) $gy
    via5_at $cx(6) $gy
}

# Route the Cd top plates to CSA_OUT
set y_csa_top $cy(1)
set x_left [expr {($cx(1) + $cx(2)) / 2.0}]
set x_right [expr {($cx(4) + $cx(5)) / 2.0}]
via6_at $x_left $y_csa_top
via6_at $x_right $y_csa_top
rect metal7 [expr {$trunk_x(CSA_OUT) - 1.0}] [expr {$y_csa_top - 1.0}] [expr {$x_right + 1.0}] [expr {$y_csa_top + 1.0}]
drop_tm2 $trunk_x(CSA_OUT) $y_csa_top
trunk_reach CSA_OUT $y_csa_top

# Route IN up over the dummies
set y_in [expr {$cap_top + 3.0}]
via6_at $cx(3) $cy(4)
rect metal7 [expr {$cx(3) - 1.0}] [expr {$cy(4) - 1.0}] [expr {$cx(3) + 1.0}] [expr {$y_in + 1.0}]
rect metal7 [expr {$trunk_x(IN) - 1.0}] [expr {$y_in - 1.0}] [expr {$cx(3) + 1.0}] [expr {$y_in + 1.0}]
drop_tm2 $trunk_x(IN) $y_in
trunk_reach IN $y_in
trunk_reach VDD_SHIELD $y_in

# Lay Metal5 under the IN route above the array, joined to the dummy ring's bottom plates
rect metal5 [expr {$trunk_x(VDD_SHIELD) + 1.0}] $cap_top [expr {$cx(3) + 1.5}] [expr {$y_in + 1.5}]

# Route the Cd bottom plates to PZ_OUT
set y_pz [expr {($cy(4) + $cy(5)) / 2.0}]
set x_pz_left [expr {($cx(1) + $cx(2)) / 2.0}]
via4_at $x_pz_left $y_pz
via4_at $x_right $y_pz
rect metal4 [expr {$trunk_x(PZ_OUT) - 0.2}] [expr {$y_pz - 0.15}] [expr {$x_right + 0.25}] [expr {$y_pz + 0.15}]
via3_at $trunk_x(PZ_OUT) $y_pz
trunk_reach PZ_OUT $y_pz

# Route the Cf bottom plates to CSA_OUT
set x_cf [expr {$cx(3) - 3.185}]
set y_cf [expr {($cy(2) + $cy(3)) / 2.0}]
via4_at $x_cf $cy(2)
via4_at $x_cf $cy(4)
rect metal4 [expr {$x_cf - 0.15}] [expr {$cy(2) - 0.25}] [expr {$x_cf + 0.15}] [expr {$cy(4) + 0.25}]
rect metal4 [expr {$trunk_x(CSA_OUT) - 0.2}] [expr {$y_cf - 0.15}] [expr {$x_cf + 0.15}] [expr {$y_cf + 0.15}]
via3_at $trunk_x(CSA_OUT) $y_cf
trunk_reach CSA_OUT $y_cf

# Route the Cinj bottom plate to TEST
set y_test [expr {$cap_y - 2.5}]
via4_at $cx(3) [expr {$cy(3) - 3.185}]
rect metal4 [expr {$cx(3) - 0.15}] [expr {$y_test - 0.15}] [expr {$cx(3) + 0.15}] [expr {$cy(3) - 3.185 + 0.25}]
rect metal4 [expr {$trunk_x(TEST) - 0.2}] [expr {$y_test - 0.15}] [expr {$cx(3) + 0.15}] [expr {$y_test + 0.15}]
via3_at $trunk_x(TEST) $y_test
trunk_reach TEST [expr {$y_test - 1.0}]
trunk_reach TEST [expr {$y_test + 1.0}]

# Tie the dummy ring to VDD
rect metal5 [expr {$trunk_x(VDD) - 0.31}] [expr {$cy(0) - 0.31}] [expr {$cx(0) - 3.185}] [expr {$cy(0) + 0.31}]
drop_m5 $trunk_x(VDD) $cy(0)
trunk_reach VDD $cy(0)

# Place C_LC and route its plates
# The generator stops at 30 um unless told otherwise; the kit's rules allow this size.
set clc_x [expr {$cap_right + 4.0}]
puts "reset: placing CLC"
gen CLC cap_cmim $clc_x $cap_y {w 63.2 l 63.2 wmax 70 lmax 70}
set clc_top [expr {$cap_y + 64.4}]
set y_s [expr {$cap_top + 6.0}]
set y_vdd [expr {$cap_top + 8.5}]
set x_s [expr {$clc_x + 4.0}]
set x_vdd [expr {$clc_x + 8.0}]
rect metal5 [expr {$trunk_x(S) - 0.31}] [expr {$y_s - 0.31}] [expr {$x_s + 0.31}] [expr {$y_s + 0.31}]
rect metal5 [expr {$x_s - 0.31}] [expr {$clc_top - 0.3}] [expr {$x_s + 0.31}] [expr {$y_s + 0.31}]
drop_m5 $trunk_x(S) $y_s
trunk_reach S $y_s
set y_island [expr {$clc_top + 0.55}]
rect metal6 [expr {$x_vdd - 0.82}] [expr {$clc_top - 1.5}] [expr {$x_vdd + 0.82}] [expr {$y_island + 0.82}]
via5_at $x_vdd $y_island
rect metal5 [expr {$x_vdd - 0.31}] [expr {$y_island - 0.31}] [expr {$x_vdd + 0.31}] [expr {$y_vdd + 0.31}]
rect metal5 [expr {$trunk_x(VDD) - 0.31}] [expr {$y_vdd - 0.31}] [expr {$x_vdd + 0.31}] [expr {$y_vdd + 0.31}]
drop_m5 $trunk_x(VDD) $y_vdd
trunk_reach VDD $y_vdd

# Place C_N right of C_LC and route its plates
# Both plates reach their trunks on Metal4 below the first row, NREF on the bottom plate
# and VSS on the top plate, so that the top plate shields NREF.
set cn_x [expr {$clc_x + 64.4 + 4.0}]
puts "reset: placing CN"
gen CN cap_cmim $cn_x $cap_y {w 84.4 l 63.2 wmax 90 lmax 70}
set cn_top [expr {$cap_y + 64.4}]
set y_cn_vss [expr {$cap_top + 9.5}]
set y_cn_nref [expr {$cap_top + 10.2}]
set x_cn_nref [expr {$cn_x + 4.0}]
set x_cn_vss [expr {$cn_x + 8.0}]
rect metal5 [expr {$x_cn_nref - 0.31}] [expr {$cn_top - 0.3}] [expr {$x_cn_nref + 0.31}] [expr {$y_cn_nref + 0.25}]
via4_at $x_cn_nref $y_cn_nref
rect metal4 [expr {$trunk_x(NREF) - 0.2}] [expr {$y_cn_nref - 0.15}] [expr {$x_cn_nref + 0.25}] [expr {$y_cn_nref + 0.15}]
via3_at $trunk_x(NREF) $y_cn_nref
trunk_reach NREF $y_cn_nref
set y_cn_island [expr {$cn_top + 0.55}]
rect metal6 [expr {$x_cn_vss - 0.82}] [expr {$cn_top - 1.5}] [expr {$x_cn_vss + 0.82}] [expr {$y_cn_island + 0.82}]
via5_at $x_cn_vss $y_cn_island
rect metal5 [expr {$x_cn_vss - 0.31}] [expr {$y_cn_island - 0.31}] [expr {$x_cn_vss + 0.31}] [expr {$y_cn_vss + 0.25}]
via4_at $x_cn_vss $y_cn_vss
rect metal4 [expr {$trunk_x(VSS) - 0.2}] [expr {$y_cn_vss - 0.15}] [expr {$x_cn_vss + 0.25}] [expr {$y_cn_vss + 0.15}]
via3_at $trunk_x(VSS) $y_cn_vss
trunk_reach VSS $y_cn_vss

# Draw the transistor rows
set y [expr {$cap_top + 11.0}]
set previous ""
set rows_right $rows_x
foreach row $row_order {
    set kind $row_kind($row)
    set wmax 0
    foreach item $rows($row) { set wmax [expr {max($wmax, [lindex $item 2])}] }
    if {$previous ne "" && $previous ne $kind} { set y [expr {$y + 1.5}] }
    set previous $kind
    set tap_y [expr {$y + 0.3}]
    set cy_row [expr {$tap_y + 0.75 + 0.37 + $wmax / 2.0}]
    set row_y($row) $cy_row
    set x $rows_x

    # Place the units from left to right
    foreach item $rows($row) {
        lassign $item name kind w l left gate right
        set slot [expr {$l + $slot_extra}]
        set dx [expr {$x + $slot / 2.0}]
        set devx($name) $dx
        if {$kind eq "n"} {
            set hx [expr {$l / 2.0 + 0.34}]
            set hy [expr {$w / 2.0 + 0.37}]
            set generator sg13_hv_nmos
        } else {
            set hx [expr {$l / 2.0 + 0.96}]
            set hy [expr {$w / 2.0 + 0.62}]
            set generator sg13_hv_pmos
        }
        puts "reset: placing $name ($generator w $w l $l)"
        gen $name $generator [expr {$dx - $hx}] [expr {$cy_row - $hy}] [list w $w l $l nf 1]
        set x [expr {$x + $slot}]
    }
    set row_left($row) $rows_x
    set row_right($row) $x
    set rows_right [expr {max($rows_right, $x)}]

    # Lay out the channel above the row
    set channel_y [expr {$cy_row + $wmax / 2.0 + 0.37 + 0.6}]
    set k 0
    foreach net $channel($row) {
        set track($row,$net) [expr {$channel_y + 0.35 + $k * $track_pitch}]
        incr k
    }
    set top_y [expr {$channel_y + $k * $track_pitch + 0.35}]

    # Tie the substrate or well
    if {$kind eq "n"} {
        set tie_net VSS
        set diff hvpsd
        set cont hvpsc
    } else {
        set tie_net VDD
        set diff hvnsd
        set cont hvnsc
        rect nwell [expr {$rows_x - 1.0}] [expr {$tap_y - 0.8}] [expr {$x + 1.0}] [expr {$cy_row + $wmax / 2.0 + 0.7}]
    }
    rect metal1 [expr {$trunk_x($tie_net) - 0.25}] [expr {$tap_y - 0.2}] [expr {$x - 0.3}] [expr {$tap_y + 0.2}]
    rect $diff [expr {$rows_x + 0.3}] [expr {$tap_y - 0.15}] [expr {$x - 0.3}] [expr {$tap_y + 0.15}]
    rect $cont [expr {$rows_x + 0.37}] [expr {$tap_y - 0.08}] [expr {$x - 0.37}] [expr {$tap_y + 0.08}]
    square metal2 $trunk_x($tie_net) $tap_y 0.25
    square via1 $trunk_x($tie_net) $tap_y 0.145
    via2_at $trunk_x($tie_net) $tap_y
    trunk_reach $tie_net $tap_y

    # Draw the pads, links and risers
    set items $rows($row)
    for {set n 0} {$n < [llength $items]} {incr n} {
        lassign [lindex $items $n] name kind w l left gate right
        set dx $devx($name)
        set hl [expr {$l / 2.0}]
        foreach side {left right} sign {-1 1} {
            set net [set $side]

            # Widen the Metal1 of narrow pads outwards, because 0.3u units miss the minimum area
            if {$w < 0.6} {
                set inner [expr {$dx + $sign * ($hl + 0.04)}]
                set outer [expr {$dx + $sign * ($hl + 0.64)}]
                rect metal1 [expr {min($inner, $outer)}] [expr {$cy_row - 0.105}] [expr {max($inner, $outer)}] [expr {$cy_row + 0.105}]
            }
            if {$linked($net)} {
                if {$side eq "right"} {
                    set next [lindex [lindex $items [expr {$n + 1}]] 0]
                    set next_l [lindex [lindex $items [expr {$n + 1}]] 3]
                    rect metal2 [expr {$dx + $hl + 0.09}] [expr {$cy_row - 0.1}] [expr {$devx($next) - $next_l / 2.0 - 0.09}] [expr {$cy_row + 0.1}]
                }
                continue
            }
            set px [expr {$dx + $sign * ($hl + 0.54)}]
            rect metal2 [expr {min($dx + $sign * ($hl + 0.09), $px)}] [expr {$cy_row - 0.1}] [expr {max($dx + $sign * ($hl + 0.09), $px)}] [expr {$cy_row + 0.1}]
            square metal2 $px $cy_row 0.145
            rect metal2 [expr {$px - 0.25}] [expr {$cy_row - 0.145}] [expr {$px + 0.25}] [expr {$cy_row + 0.145}]
            via2_at $px $cy_row
            set ty $track($row,$net)
            rect metal3 [expr {$px - 0.15}] [expr {$cy_row - 0.145}] [expr {$px + 0.15}] [expr {$ty + 0.15}]
            via3_at $px $ty
            lappend riser($row,$net) $px
        }
        set gy [expr {$cy_row + $w / 2.0 + 0.22}]
        via2_at $dx $gy
        set ty $track($row,$gate)
        rect metal3 [expr {$dx - 0.15}] [expr {$gy - 0.145}] [expr {$dx + 0.15}] [expr {$ty + 0.15}]
        via3_at $dx $ty
        lappend riser($row,$gate) $dx
    }

    # Draw the tracks
    foreach net $channel($row) {
        if {$net eq "-"} { continue }
        set ty $track($row,$net)
        if {$net eq "VDD_SHIELD" || ![info exists riser($row,$net)]} {
            set xs $riser($row,IN)
        } else {
            set xs $riser($row,$net)
        }
        set x_end [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {[info exists trunk_x($net)]} {
            set x_start [expr {$trunk_x($net) - 0.2}]
            via3_at $trunk_x($net) $ty
            trunk_reach $net $ty
            if {$net eq "VDD" && [info exists trunk_lo(VDD_SHIELD)]} {
                via3_at $trunk_x(VDD_SHIELD) $ty
                trunk_reach VDD_SHIELD $ty
            }
        } else {
            set x_start [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        }
        if {$net eq "VDD_SHIELD"} {
            set x_start [expr {$trunk_x(VDD) - 0.2}]
            via3_at $trunk_x(VDD) $ty
            via3_at $trunk_x(VDD_SHIELD) $ty
            set x_end [expr {$x_end + 1.0}]
        }
        rect metal4 $x_start [expr {$ty - 0.15}] $x_end [expr {$ty + 0.15}]
        set track_end($row,$net) $x_end
    }

    # Lay a VDD plane on Metal2 under the IN tracks and their shields
    if {"IN" in $channel($row)} {
        set plane_y0 [expr {$track($row,VDD) - 0.15}]
        set plane_y1 [expr {$track($row,VDD_SHIELD) + 0.15}]
        rect metal2 [expr {$trunk_x(VDD) - 0.5}] $plane_y0 $track_end($row,VDD_SHIELD) $plane_y1
        via2_at $trunk_x(VDD) $track($row,VDD)
        trunk_reach VDD $track($row,VDD)
    }
    set y $top_y
}

# Lay a VDD plane on Metal2 under the IN trunk and its shields
trunk_reach VDD $y_in
rect metal2 [expr {$trunk_x(VDD) - 0.5}] [expr {$trunk_lo(IN) - 1.0}] [expr {$trunk_x(VDD_SHIELD) + 0.5}] [expr {$trunk_hi(IN) + 0.3}]
via2_at $trunk_x(VDD) $y_in
via2_at $trunk_x(VDD) $trunk_hi(IN)

# Draw the trunks and port labels
foreach net $trunk_order {
    if {![info exists trunk_lo($net)]} { continue }
    set x $trunk_x($net)
    rect metal3 [expr {$x - 0.2}] [expr {$trunk_lo($net) - 0.3}] [expr {$x + 0.2}] [expr {$trunk_hi($net) + 0.3}]
    if {$net in $ports} {
        set ly [expr {($trunk_lo($net) + $trunk_hi($net)) / 2.0}]
        box values [q [expr {$x - 0.2}]]um [q $ly]um [q [expr {$x + 0.2}]]um [q [expr {$ly + 0.4}]]um
        label $net c metal3
        port make
    }
}

# Write the GDS
select top cell
puts "reset: bounding box [box values]"
gds write reset
quit -noprompt

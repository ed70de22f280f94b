# KIT DEVICES
# Parameters as the device dialog builds them: the kit's defaults, our values, the kit's check.
proc device {model args} {
    set p [dict merge [sky130::${model}_defaults] $args]
    catch {set p [sky130::${model}_check $p]}
    set cell ${model}_[magic::get_gencell_hash $p]
    if {[cellname list exists $cell] == 0} {
        cellname create $cell
        pushstack $cell
        sky130::${model}_draw $p
        property library sky130
        property gencell $model
        property parameters $p
        popstack
    }
    return $cell
}

proc place {cell name x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [q $x]um [q $y]um
    identify $name
}

# PAINT
proc q {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}
proc at {x y half} {
    box [q [expr {$x - $half}]]um [q [expr {$y - $half}]]um [q [expr {$x + $half}]]um [q [expr {$y + $half}]]um
}
proc via1 {x y} {at $x $y 0.13; sky130::via1_draw}
proc via2 {x y} {at $x $y 0.14; sky130::via2_draw}
proc via3 {x y} {at $x $y 0.16; sky130::via3_draw}
proc via4 {x y} {rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]; at $x $y 0.59; sky130::via4_draw; rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]}
proc up {x y to} {
    # stack from met2 up to met3, met4 or met5
    via2 $x $y
    if {$to >= 4} {
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        via3 $x $y
    }
    if {$to >= 5} {via4 $x $y}
}

# ROUTING
# Each net that leaves its band has a met3 trunk in the spine at the left. Bands hold met2 buses;
# device stripes and gate stubs reach them in met1.
set trunks {vdd vss ib vbp vbpc tail f1 f2 mir p1 p2 pr0 am xn vbnc vref ctia_out}
set i 0
foreach net $trunks {set trunk($net) [expr {1.0 + 1.2 * $i}]; incr i}
set x0 [expr {$trunk(ctia_out) + 4.0}]
array set span {}

proc bus {net y x1 x2} {
    global trunk span
    if {[info exists trunk($net)]} {
        set x1 [expr {min($x1, $trunk($net))}]
        up $trunk($net) $y 3
        lappend span($net) $y
    }
    rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# ROWS
# A device is {name n|p w l nf gate even odd ?guard?}: w per finger, stripes k = 0..nf, even and odd
# nets by k. Diffusion bottoms sit on the baseline yb, gates are contacted at the top only.
proc row {x yb devices} {
    global row_top center
    set gates {}
    set stripes {}
    set wmax 0
    foreach d $devices {
        lassign $d name t w l nf gate even odd guard
        if {$guard eq ""} {set guard 0}
        set pitch [expr {$l + 0.29}]
        set half [expr {$nf * $pitch / 2.0 + ($guard ? 1.3 : 0.3)}]
        set dy [expr {$t eq "n" ? 0.155 : 0.18}]
        set a [expr {$t eq "n" ? 0.16 : 0.205}]
        set xc [expr {$x + $half}]
        set yc [expr {$yb + $w / 2.0 + $dy}]
        set center($name) $xc
        set opts [list w $w l $l nf $nf guard $guard botc 0]
        if {$guard} {lappend opts viagl 100 viagr 100}
        place [device sky130_fd_pr__${t}fet_g5v0d10v5 {*}$opts] $name $xc $yc
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$xc + ($k - $nf / 2.0) * $pitch}]
            lappend stripes [list [expr {$k % 2 ? $odd : $even}] $sx]
        }
        set top [expr {$yb + $w}]
        set bar [expr {$top + $a}]
        rect m1 [expr {$xc - $nf * $pitch / 2.0 + 0.165}] $bar [expr {$xc + $nf * $pitch / 2.0 - 0.165}] [expr {$bar + 0.5}]
        lappend gates [list $gate $xc [expr {$bar + 0.5}]]
        if {$guard} {
            # well ring to the outer stripes, both of them the source
            set ring [expr {$nf * $pitch / 2.0 + 0.67}]
            foreach side {-1 1} {
                if {$side == 1 && $nf % 2} continue
                rect m1 [expr {$xc + $side * ($ring + 0.115)}] [expr {$yc - 1.0}] [expr {$xc + $side * ($nf * $pitch / 2.0 - 0.115)}] [expr {$yc - 0.5}]
            }
        }
        set wmax [expr {max($wmax, $w + $a + 0.5)}]
        set x [expr {$xc + $half + 1.0}]
    }
    set row_top [expr {$yb + $wmax}]
    return [list $gates $stripes $x]
}

# Buses below a row for its stripes, in the order given, from yb - 1.2 down.
proc sd_band {yb stripes order} {
    set y [expr {$yb - 1.2}]
    foreach net $order {
        set xs {}
        foreach s $stripes {lassign $s n sx; if {$n eq $net} {lappend xs $sx}}
        if {[llength $xs] == 0} continue
        foreach sx $xs {
            rect m1 [expr {$sx - 0.115}] $yb [expr {$sx + 0.115}] $y
            via1 $sx $y
        }
        bus $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        set y [expr {$y - 0.8}]
    }
    return [expr {$y + 0.8}]
}

# Buses above a row for its gate bars, from the row's top + 1.0 up.
proc gate_band {ytop gates order} {
    set y [expr {$ytop + 1.0}]
    foreach net $order {
        set xs {}
        foreach g $gates {lassign $g n gx gy; if {$n eq $net} {lappend xs $gx}}
        if {[llength $xs] == 0} continue
        foreach g $gates {
            lassign $g n gx gy
            if {$n ne $net} continue
            rect m1 [expr {$gx - 0.15}] [expr {$gy - 0.1}] [expr {$gx + 0.15}] $y
            via1 $gx $y
        }
        bus $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        set y [expr {$y + 0.8}]
    }
    return [expr {$y - 0.8}]
}

# Tap ring on the centre line of a box, with contacts and met1 down its left side. Its diffusion is
# widened to 0.42 um, so the thick-oxide layer drawn around it meets its minimum width.
proc ring {kind x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    if {$kind eq "n"} {
        sky130::mvnwell_draw
        set d mvnsd
        rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    } else {
        sky130::mvsubconn_guard_draw
        set d mvpsd
    }
    foreach e {-1 1} {
        foreach x [list $x1 $x2] {rect $d [expr {$x + $e * 0.085}] [expr {$y1 - 0.21}] [expr {$x + $e * 0.21}] [expr {$y2 + 0.21}]}
        foreach y [list $y1 $y2] {rect $d [expr {$x1 - 0.21}] [expr {$y + $e * 0.085}] [expr {$x2 + 0.21}] [expr {$y + $e * 0.21}]}
    }
    box [q [expr {$x1 - 0.085}]]um [q [expr {$y1 + 0.6}]]um [q [expr {$x1 + 0.085}]]um [q [expr {$y2 - 0.6}]]um
    sky130::mcon_draw vert
}

# Tap line across a ring between two rows, so that no diffusion is more than 15 um from a tap.
proc tapline {kind x1 x2 y} {
    if {$kind eq "n"} {set d mvnsd; set c mvnsc} else {set d mvpsd; set c mvpsc}
    rect $d [expr {$x1 + 0.1}] [expr {$y - 0.21}] [expr {$x2 - 0.1}] [expr {$y + 0.21}]
    rect $c [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}


# Cap cells: met3 plate w/2 + 0.93 by w/2 + 0.2; top plate (met4) from -(w/2 + 0.535) to w/2 - 0.925;
# the bottom plate's met4 strip from w/2 + 0.43 to w/2 + 0.91 on the right.
proc cap {name w x y} {place [device sky130_fd_pr__cap_mim_m3_1 w $w l $w] $name $x $y}
proc topc {w x} {return [expr {$x + (-($w / 2.0 + 0.535) + $w / 2.0 - 0.925) / 2.0}]}
proc strip {w x} {return [expr {$x + $w / 2.0 + 0.67}]}

load ctia -force
set nmos_ring_pad 1.5

# LOAD CAPACITORS
# XCB (vbnc) and XCL (ctia_out) in one row under everything, bottoms on vss.
set yc 12.0
set units {XCB1 XCB2 XCL1 XCL2 XCL3 XCL4 XCL5}
set i 0
foreach u $units {
    set ux($u) [expr {$x0 + 12.5 + 26.0 * $i}]
    cap $u 22.2 $ux($u) $yc
    if {$i > 0} {rect m3 [expr {$ux($u) - 14.0}] [expr {$yc - 3}] [expr {$ux($u) - 12.0}] [expr {$yc + 3}]}
    incr i
}
bus vss $yc $trunk(vss) [expr {$ux(XCB1) - 12.7}]
rect m3 [expr {$ux(XCB1) - 13.1}] [expr {$yc - 0.5}] [expr {$ux(XCB1) - 11.9}] [expr {$yc + 0.5}]
via2 [expr {$ux(XCB1) - 12.7}] $yc
foreach {u net dy} {XCB1 vbnc 5 XCB2 vbnc 5 XCL1 ctia_out -5 XCL2 ctia_out -5 XCL3 ctia_out -5 XCL4 ctia_out -5 XCL5 ctia_out -5} {
    via4 [topc 22.2 $ux($u)] [expr {$yc + $dy}]
}
foreach {net dy last} {vbnc 5 XCB2 ctia_out -5 XCL5} {
    set y [expr {$yc + $dy}]
    rect m5 [expr {$trunk($net) - 0.8}] [expr {$y - 1.0}] [topc 22.2 $ux($last)] [expr {$y + 1.0}]
    via4 $trunk($net) $y
    via3 $trunk($net) $y
    lappend span($net) $y
}
set cap_top [expr {$yc + 11.3}]

# ROW F: CASCODES, REPLICA CASCODE, AMPLIFIER LOAD
set ring_f [expr {$cap_top + 3.0}]
set yb [expr {$ring_f + 1.0 + 7.6 + 0.5}]
lassign [row $x0 $yb {
    {XM5 n 20 2 10 vbnc f1 ctia_out}
    {XM6 n 20 2 10 vbnc f2 mir}
    {XMRC n 20 2 1 vbnc xn vdd}
    {XMAL1 n 2 16 1 am vss am}
    {XMAL2 n 2 16 1 am vss vbnc}
}] gates stripes xr_f
set xring [expr {$x0 - $nmos_ring_pad}]
lappend stripes [list vss $xring]
set tap_f [expr {$yb - 0.8}]
sd_band $yb $stripes {f1 ctia_out f2 mir xn vdd vss am vbnc}
set top [gate_band $row_top $gates {vbnc am}]

# ROW E: SINKS INTERDIGITATED, THEIR REFERENCE UNITS AT THE ENDS
set tap_ef [expr {$top + 0.6}]
set yb [expr {$top + 1.2 + 6.0}]
set devices {{DE1 n 20 2 1 vss vss vss} {XMB1A n 20 2 2 ib vss ib} {XMB4 n 20 2 1 ib vss vbp}}
for {set k 0} {$k < 9} {incr k} {
    lappend devices [list XM3_$k n 20 2 2 ib vss f1] [list XM4_$k n 20 2 2 ib vss f2]
}
lappend devices {XMB6 n 20 2 1 ib vss vbpc} {XMRS n 20 2 1 ib vss xn} {XMB1B n 20 2 2 ib vss ib} {DE2 n 20 2 1 vss vss vss}
lassign [row $x0 $yb $devices] gates stripes xr_e
lappend stripes [list vss $xring]
set tap_e [expr {$yb - 0.8}]
sd_band $yb $stripes {vss f1 f2 ib vbp vbpc xn}
set top [gate_band $row_top $gates {ib vss}]
set ring_e [expr {$top + 1.0}]
ring p $xring $ring_f [expr {$xr_e + 0.5}] $ring_e
foreach y [list $tap_f $tap_ef $tap_e] {tapline p $xring [expr {$xr_e + 0.5}] $y}

# ROWS D: INPUT PAIR, COMMON CENTROID WITH DUMMIES
# A is XM1 (int), B is XM2 (vref); ABBA over BAAB, inside the tail well and a vss ring.
set pring_b [expr {$ring_e + 3.0}]
set nring_b [expr {$pring_b + 2.0}]
set xp [expr {$x0 - $nmos_ring_pad - 2.0 + 3.0}]
set xn_ring [expr {$xp + 2.0}]
set pair_x [expr {$xn_ring + 1.5}]
set A {int tail f1}
set B {vref tail f2}
set pair_gates {}
set yb [expr {$nring_b + 1.0 + 2.8 + 0.5}]
foreach {rowname order} {D2 {B A A B} D1 {A B B A}} {
    set devices [list [list ${rowname}_DL p 20 2 1 tail tail tail]]
    set k 0
    foreach half $order {
        lassign [set $half] g e o
        lappend devices [list ${rowname}_[expr {$half eq "A" ? "XM1" : "XM2"}]_$k p 20 2 5 $g $e $o]
        incr k
    }
    lappend devices [list ${rowname}_DR p 20 2 1 tail tail tail]
    lassign [row $pair_x $yb $devices] gates stripes pair_r
    lappend stripes [list tail $xn_ring]
    if {$rowname eq "D2"} {lappend stripes [list vss $xp]}
    sd_band $yb $stripes {tail f1 f2 vss}
    set top [gate_band $row_top $gates {int vref tail}]
    set int_bus($rowname) [expr {$row_top + 1.0}]
    set vref_bus($rowname) [expr {$row_top + 1.8}]
    if {$rowname eq "D2"} {set tap_d [expr {$top + 0.6}]}
    set yb [expr {$top + 1.2 + 2.8}]
}
set nring_t [expr {$top + 1.0}]
set pring_t [expr {$nring_t + 2.0}]
ring n $xn_ring $nring_b [expr {$pair_r + 0.5}] $nring_t
tapline n $xn_ring [expr {$pair_r + 0.5}] $tap_d
ring p $xp $pring_b [expr {$pair_r + 2.5}] $pring_t

# INTEGRATION CAPACITOR
# Cint's four units in the middle of a 2 x 4 array, dummies (both plates on vss) at the ends.
set wc 21.44
set x_int [expr {$pair_r + 6.0}]
set cx0 [expr {$x_int + 16.0}]
set cy0 [expr {$nring_b + 11.5}]
for {set c 0} {$c < 4} {incr c} {
    for {set r 0} {$r < 2} {incr r} {
        set x [expr {$cx0 + 26.0 * $c}]
        set y [expr {$cy0 + 25.0 * $r}]
        cap CI_${c}_$r $wc $x $y
        if {$c == 0 || $c == 3} {
            rect m4 [expr {$x + $wc / 2.0 - 0.95}] [expr {$y - 1}] [expr {[strip $wc $x] + 0.2}] [expr {$y + 1}]
        } else {
            via4 [topc $wc $x] $y
        }
    }
}
# bottoms of the Cint units on met3, tops joined on met5
rect m3 [expr {$cx0 + 26 + 5}] [expr {$cy0 - 3}] [expr {$cx0 + 52 - 5}] [expr {$cy0 + 28}]
rect m5 [topc $wc [expr {$cx0 + 26}]] [expr {$cy0 - 1.0}] [topc $wc [expr {$cx0 + 52}]] [expr {$cy0 + 26.0}]
# dummy columns down to the load row's vss strips on met4
foreach {c u} {0 XCL1 3 XCL4} {
    set sx [strip $wc [expr {$cx0 + 26.0 * $c}]]
    set lx [strip 22.2 $ux($u)]
    rect m4 [expr {$sx - 0.24}] [expr {$cy0 + 25}] [expr {$sx + 0.24}] [expr {$cap_top + 1.5}]
    rect m4 [expr {min($sx, $lx) - 0.24}] [expr {$cap_top + 1.0}] [expr {max($sx, $lx) + 0.24}] [expr {$cap_top + 1.5}]
    rect m4 [expr {$lx - 0.24}] [expr {$cap_top + 1.5}] [expr {$lx + 0.24}] [expr {$yc}]
}
# int: the pair's gate buses, a met5 riser beside the pair, and the Cint plate
foreach r {D1 D2} {
    bus int $int_bus($r) $pair_x $x_int
    up $x_int $int_bus($r) 5
}
rect m5 [expr {$x_int - 1.0}] [expr {$int_bus(D2) - 1.0}] [expr {$x_int + 1.0}] [expr {$int_bus(D1) + 1.0}]
rect m5 [expr {$x_int - 1.0}] [expr {$int_bus(D2) - 1.0}] [topc $wc [expr {$cx0 + 26}]] [expr {$int_bus(D2) + 1.0}]

# ROW C: PMOS CASCODES IN THEIR OWN WELLS, THE REPLICA CASCODE, RESET SWITCH
set yb [expr {$pring_t + 1.5 + 6.0 + 1.2}]
set x $x0
set top_c 0
foreach d {{XM9 p 20 1 6 vbpc p2 mir 1} {XM10 p 20 1 6 vbpc p1 ctia_out 1} {XMBC p 12 1 1 vbpc pr0 vbpc 1}} {
    lassign [row $x $yb [list $d]] g s x
    lappend gates_c {*}$g
    lappend stripes_c {*}$s
    set x [expr {$x + 3.0}]
    set top_c [expr {max($top_c, $row_top)}]
}
set sw_x [expr {$cx0 + 26.0 - 2.0}]
lassign [row $sw_x $yb {{XMSD n 1 0.5 1 rst_b int int} {XMSW n 2 0.5 1 rst int ctia_out}}] g s sw_r
lappend gates_c {*}$g
lappend stripes_c {*}$s
lappend stripes_c [list vss [expr {$sw_x - 1.5}]]
sd_band $yb $stripes_c {p2 mir p1 ctia_out pr0 vbpc int vss}
ring p [expr {$sw_x - 1.5}] [expr {$yb - 0.7}] [expr {$sw_r + 1.0}] [expr {$yb + 4.0}]
set top [gate_band $top_c $gates_c {vbpc rst rst_b}]
# int from the switch down to the Cint plate; the switch's ctia_out stripe reaches Cint's bottom
set int_c [expr {$yb - 1.2 - 6 * 0.8}]
set x_swint [expr {$cx0 + 26 + 12.0}]
bus int $int_c $sw_x $x_swint
up $x_swint $int_c 5
rect m5 [expr {$x_swint - 1.0}] [expr {$cy0 + 25.0}] [expr {$x_swint + 1.0}] [expr {$int_c + 1.0}]
set out_c [expr {$yb - 1.2 - 3 * 0.8}]
via2 [expr {$cx0 + 26 + 8.0}] $out_c
rect m2 [expr {$sw_x}] [expr {$out_c - 0.2}] [expr {$cx0 + 26 + 8.2}] [expr {$out_c + 0.2}]
rect m3 [expr {$cx0 + 26 + 7.8}] [expr {$cy0 + 25.0}] [expr {$cx0 + 26 + 8.2}] $out_c

# ROWS A AND B: VDD WELL
set ring_ab [expr {$top + 2.5}]
set yb [expr {$ring_ab + 1.0 + 7.6 + 0.5}]
set devices {{DB1 p 8 2 1 vdd vdd vdd}}
for {set k 0} {$k < 5} {incr k} {
    lappend devices [list XM7_$k p 8 2 2 mir vdd p2] [list XM8_$k p 8 2 2 mir vdd p1]
}
lappend devices {DB2 p 8 2 1 vdd vdd vdd}
lappend devices {XMBP5 p 8 2 1 vbpc vdd pr5} {XMBP4 p 8 2 1 vbpc pr5 pr4} {XMBP3 p 8 2 1 vbpc pr4 pr3}
lappend devices {XMBP2 p 8 2 1 vbpc pr3 pr2} {XMBP1 p 8 2 1 vbpc pr2 pr1} {XMBP0 p 8 2 1 vbpc pr1 pr0}
lassign [row $x0 $yb $devices] gates stripes xr_b
set xring_ab [expr {$x0 - 1.5}]
lappend stripes [list vdd $xring_ab]
sd_band $yb $stripes {vdd p2 p1 pr5 pr4 pr3 pr2 pr1 pr0}
set top [gate_band $row_top $gates {mir vdd vbpc}]
set tap_ab [expr {$top + 0.6}]
set yb [expr {$top + 1.2 + 5.2}]
lassign [row $x0 $yb {
    {XMB5 p 5 8 1 vbp vdd vbp}
    {XMAT p 5 8 1 vbp vdd ta}
    {XM0A p 10 8 4 vbp vdd tail}
    {XM0B p 10 8 4 vbp vdd tail}
    {XM0C p 5 8 1 vbp vdd tail}
    {XMA1 p 8 8 2 xn ta vbnc}
    {XMA2 p 8 8 2 xr ta am}
}] gates stripes xr_a
lappend stripes [list vdd $xring_ab]
sd_band $yb $stripes {vdd vbp ta tail vbnc am}
set top [gate_band $row_top $gates {vbp xn xr}]
set xr_bus [expr {$row_top + 1.0 + 2 * 0.8}]
ring n $xring_ab $ring_ab [expr {max($xr_a, $xr_b) + 0.5}] [expr {$top + 1.0}]
tapline n $xring_ab [expr {max($xr_a, $xr_b) + 0.5}] $tap_ab
set cell_top [expr {$top + 3.0}]

# VREF DIVIDER
# Fifteen units in one kit cell, chained in met1 at alternate ends; xr after thirteen.
set rx [expr {$cx0 + 26 * 3 + 22.0}]
set ry [expr {$cell_top - 56.0}]
place [device sky130_fd_pr__res_high_po_0p35 l 100 nx 15 guard 0] XRD $rx $ry
for {set k 0} {$k < 14} {incr k} {
    set xa [expr {$rx - 5.81 + 0.83 * $k}]
    set yl [expr {$k % 2 ? $ry + 51.0 : $ry - 51.0}]
    rect m1 [expr {$xa - 0.125}] [expr {$yl - 0.3}] [expr {$xa + 0.955}] [expr {$yl + 0.3}]
}
set x_r0 [expr {$rx - 5.81}]
set x_r12 [expr {$rx - 5.81 + 0.83 * 12}]
set x_r14 [expr {$rx + 5.81}]
# vref down to the upper pair row's vref bus
via1 $x_r0 [expr {$ry + 51.0}]
via2 $x_r0 [expr {$ry + 51.0}]
rect m3 [expr {$x_r0 - 0.2}] [expr {$ry + 51.0}] [expr {$x_r0 + 0.2}] $vref_bus(D1)
via2 $x_r0 $vref_bus(D1)
bus vref $vref_bus(D1) $pair_x $x_r0
# xr up to row A's xr bus
via1 $x_r12 [expr {$ry - 51.0}]
via2 $x_r12 [expr {$ry - 51.0}]
rect m3 [expr {$x_r12 - 0.2}] [expr {$ry - 51.0}] [expr {$x_r12 + 0.2}] $xr_bus
via2 $x_r12 $xr_bus
bus xr $xr_bus $center(XMA2) $x_r12
# the last unit to vss through the load row's strip
set yv [expr {$ry - 51.0}]
via1 $x_r14 $yv
via2 $x_r14 $yv
via3 $x_r14 $yv
rect m3 [expr {$x_r14 - 0.3}] [expr {$yv - 0.3}] [expr {$x_r14 + 0.3}] [expr {$yv + 0.3}]
set lx [strip 22.2 $ux(XCL5)]
rect m4 [expr {$x_r14 - 0.24}] $yv [expr {$x_r14 + 0.24}] [expr {$cap_top + 2.5}]
rect m4 [expr {$lx - 0.24}] [expr {$cap_top + 2.0}] [expr {$x_r14 + 0.24}] [expr {$cap_top + 2.5}]
rect m4 [expr {$lx - 0.24}] [expr {$cap_top + 2.5}] [expr {$lx + 0.24}] $yc

# TRUNKS AND PORTS
foreach net $trunks {
    set lo [tcl::mathfunc::min {*}$span($net)]
    set hi [tcl::mathfunc::max {*}$span($net)]
    if {$net in {vdd vss ib vref ctia_out}} {set hi $cell_top}
    rect m3 [expr {$trunk($net) - 0.2}] [expr {$lo - 0.2}] [expr {$trunk($net) + 0.2}] [expr {$hi + 0.2}]
}
proc pin {name layer x y} {
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}
pin vdd metal3 $trunk(vdd) $cell_top
pin vss metal3 $trunk(vss) $cell_top
pin int metal5 $x_int $int_bus(D1)
pin ctia_out metal3 $trunk(ctia_out) $cell_top
pin vref metal3 $trunk(vref) $cell_top
pin rst metal2 $center(XMSW) [expr {$top_c + 1.8}]
pin rst_b metal2 $center(XMSD) [expr {$top_c + 2.6}]
pin ib metal3 $trunk(ib) $cell_top

select top cell
gds write ctia
quit -noprompt

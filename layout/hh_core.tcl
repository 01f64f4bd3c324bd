# hh_core layout

snap internal
set out build/layout/hh_core.gds

# Shapes, in um on the 5 nm grid
proc iu {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y w {h ""}} {
    if {$h eq ""} { set h $w }
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1 {x y} { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square metal2 $x $y 0.46 0.30; square metal3 $x $y 0.34; square via2 $x $y 0.28 }
proc via3 {x y} { square metal3 $x $y 0.50; square metal4 $x $y 0.40; square via3 $x $y 0.32 }

# Vertical wire on one layer, from y1 to y2
proc vwire {layer x y1 y2 {w 0.34}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# Devices from the kit's generators. A MOSFET is placed by its guard ring's
# left and bottom centre lines; w is the width of one finger.
proc mos {name device wf nf xl yb args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name w $wf l 0.15 nf $nf {*}$args
    set ab [instance list abutment $name]
    set rw [expr {([lindex $ab 2] - [lindex $ab 0]) / 400.0}]
    set rh [expr {([lindex $ab 3] - [lindex $ab 1]) / 400.0}]
    select cell $name
    box values {*}$ab
    move to [iu $xl] [iu $yb]
    select clear
    set pad [expr {[string match pfet* $device] ? 0.32 : 0.275}]
    return [dict create wf $wf nf $nf x [expr {$xl + $rw}] y [expr {$yb + $rh}] \
        rw $rw rh $rh xl $xl xr [expr {$xl + 2 * $rw}] pad $pad]
}

# A MIM capacitor is placed by the lower left corner of its metal3 plate
proc mim {name side xl yb} {
    box values [iu $xl] [iu $yb] [iu $xl] [iu $yb]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    set h [expr {$side / 2.0}]
    set x [expr {$xl + $h + 0.93}]
    set y [expr {$yb + $h + 0.2}]
    # top plate on metal4, bottom plate on metal3
    return [dict create x $x y $y h $h \
        top [list [expr {$x - $h - 0.535}] [expr {$y - $h + 0.195}] [expr {$x + $h - 0.925}] [expr {$y + $h - 0.195}]] \
        plate [list $xl $yb [expr {$x + $h + 0.93}] [expr {$y + $h + 0.2}]]]
}

proc stripe_x {d k} { return [expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * 0.48}] }

# Source and drain straps: even stripes on the upper strap, odd on the lower
proc strap_y {d which} {
    set wf [dict get $d wf]
    set y [dict get $d y]
    if {$wf >= 5} {
        set lo 0.5; set hi [expr {$wf / 2.0 - 0.5}]
    } elseif {$wf > 1.5} {
        set lo [expr {$wf / 4.0 - 0.16}]; set hi [expr {$wf / 4.0 + 0.16}]
    } else {
        set lo 0.08; set hi 0.40
    }
    if {$which eq "even"} { return [list [expr {$y + $lo}] [expr {$y + $hi}]] }
    return [list [expr {$y - $hi}] [expr {$y - $lo}]]
}

# Join one parity of stripes on metal2 out to x = xv; returns the strap's centre y
proc strap {d parity xv} {
    lassign [strap_y $d $parity] lo hi
    set nf [dict get $d nf]
    set xs {}
    for {set k [expr {$parity eq "even" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
        set sx [stripe_x $d $k]
        lappend xs $sx
        rect metal1 [expr {$sx - 0.13}] [expr {$lo - 0.04}] [expr {$sx + 0.13}] [expr {$hi + 0.04}]
        rect via1 [expr {$sx - 0.13}] [expr {$lo + 0.03}] [expr {$sx + 0.13}] [expr {$hi - 0.03}]
    }
    set x1 [expr {min($xv - 0.23, [lindex $xs 0] - 0.23)}]
    set x2 [expr {max($xv + 0.23, [lindex $xs end] + 0.23)}]
    rect metal2 $x1 $lo $x2 $hi
    return [expr {($lo + $hi) / 2.0}]
}

# Gate pads joined on metal1 at both ends, each end lifted to metal3 at x = xs;
# returns the two lifts' y
proc gate {d xs} {
    set nf [dict get $d nf]
    set off [expr {[dict get $d wf] / 2.0 + [dict get $d pad]}]
    set ys {}
    foreach side {1 -1} {
        set y [expr {[dict get $d y] + $side * $off}]
        set right $xs
        for {set j 0} {$j < $nf} {incr j} {
            if {$nf == 1 || ($side == 1) == ($j % 2 == 1)} {
                set right [expr {[dict get $d x] + ($j - ($nf - 1) / 2.0) * 0.48 + 0.145}]
            }
        }
        rect metal1 [expr {$xs - 0.16}] [expr {$y - 0.115}] $right [expr {$y + 0.115}]
        via1 $xs $y
        via2 $xs $y
        lappend ys $y
    }
    return $ys
}

# Bootstrapped switch, drawn once and placed four times
load hh_core_switch

# Devices beside the channel: name, device, finger width, fingers, and the
# nets of gate, even stripes, odd stripes and body
set small {
    Mcharge    pfet_01v8 2 2 gate    VDD    top     top
    Mtop       pfet_01v8 5 1 lift    top    gate    top
    Mpullup    pfet_01v8 1 1 gate    top    lift    top
    Mdischarge nfet_01v8 2 2 ONB     VSS    bottom  VSS
    Minput     nfet_01v8 3 2 gate    IN     bottom  VSS
    Mstart     nfet_01v8 1 1 ON      bottom lift    VSS
    Mhold      nfet_01v8 1 1 gate    bottom lift    VSS
    Mprotect   nfet_01v8 4 2 VDD     guard  gate    VSS
    Moff       nfet_01v8 1 2 ONB     VSS    guard   VSS
    Mpreset    nfet_01v8 1 1 ONB     VDD    release VSS
    Msense     nfet_01v8 2 1 guard   VSS    release VSS
    Mkeep      nfet_01v8 4 4 release VSS    bottom  VSS
}
set nets {bottom gate IN top lift guard release ON VDD ONB VSS}
set i 0
foreach net $nets {
    set track($net) [expr {23.9 + 0.8 * $i}]
    incr i
}

# boot capacitor and switch device below the channel
set cboot [mim Cboot 22 0 0]
set msw [mos Mswitch nfet_01v8 6.01 8 26.8 7.41]
set in_y [strap $msw even 26.2]
set out_y [strap $msw odd 32.6]
via2 26.2 $in_y
vwire metal3 26.2 $in_y $track(IN)
via2 26.2 $track(IN)
via2 32.6 $out_y
lassign [gate $msw 25.4] top_y bottom_y
vwire metal3 25.4 $bottom_y $track(gate)
via2 25.4 $track(gate)
set sw_out_y $out_y

# boot capacitor plates up to their tracks
vwire metal3 14.0 22.2 $track(bottom)
via2 14.0 $track(bottom)
via2 6.0 $track(top)
via3 6.0 $track(top)
vwire metal4 6.0 21.5 $track(top) 0.6
set reserved {6.0 14.0 25.4 26.2}

# Row of small devices; each device's lifts land clear of the lifts from below
set xl 0.8
set sw_top 0
set yb [expr {$track([lindex $nets end]) + 0.8}]
foreach {name device wf nf gnet even odd body} $small {
    set rw [expr {$nf == 1 ? 0.79 : 0.24 * $nf + 0.57}]
    set moved 1
    while {$moved} {
        set moved 0
        foreach r $reserved {
            if {$r > $xl - 0.7 && $r < $xl + 2 * $rw + 1.5} {
                set xl [expr {$r + 0.7}]
                set moved 1
            }
        }
    }
    set pmos [string match pfet* $device]
    set tie [expr {$pmos || $body eq $even || $body eq $odd}]
    set d [mos $name $device $wf $nf $xl $yb {*}[expr {$tie ? "viagr 100" : ""}]]
    if {abs([dict get $d rw] - $rw) > 0.001} { error "$name: guard ring is [dict get $d rw] um, not $rw" }
    set xr [dict get $d xr]
    set sw_top [expr {max($sw_top, [dict get $d y] + [dict get $d rh] + 0.3)}]

    lassign [gate $d $xl] gy
    vwire metal3 $xl $gy $track($gnet)
    via2 $xl $track($gnet)

    set ye [strap $d even $xr]
    via2 $xr $ye
    vwire metal3 $xr $ye $track($even)
    via2 $xr $track($even)

    set yo [strap $d odd [expr {$xr + 0.8}]]
    via2 [expr {$xr + 0.8}] $yo
    vwire metal3 [expr {$xr + 0.8}] $yo $track($odd)
    via2 [expr {$xr + 0.8}] $track($odd)

    # Tie the guard ring to the body net where its strap crosses the ring.
    # An NMOS ring with neither strap on VSS is left to the substrate; a PMOS
    # ring gets its own line to the body's track.
    set next [expr {$xr + 0.8 + 1.35}]
    if {$body eq $even} {
        via1 $xr $ye
    } elseif {$body eq $odd} {
        via1 $xr $yo
    } elseif {$pmos} {
        set ytie [expr {[dict get $d y] + [dict get $d wf] / 2.0 + 0.3}]
        set xtie [expr {$xr + 1.6}]
        via1 $xr $ytie
        rect metal2 [expr {$xr - 0.16}] [expr {$ytie - 0.16}] [expr {$xtie + 0.23}] [expr {$ytie + 0.16}]
        via2 $xtie $ytie
        vwire metal3 $xtie $ytie $track($body)
        via2 $xtie $track($body)
        set next [expr {$xtie + 1.35}]
    }
    set xl $next
}
set sw_right [expr {max($xl - 1.0, 33.0)}]

# channel
foreach net $nets {
    rect metal2 0 [expr {$track($net) - 0.2}] $sw_right [expr {$track($net) + 0.2}]
}

# Core
load hh_core

# buses along the bottom edge
# No ON or ONB line lies beside a line that rises while it is high, because 221 um of
# neighbour lifts it above VDD: PH1 beside PH1B put 34 fF between them and PH1B reached
# 2.09 V at ff, -40 C, 1.98 V on the extracted core.
set buses {PH1E PH1 VSS PH2B VDD PH2 VCMX PH1B PH1EB}
set i 0
foreach net $buses {
    set bus($net) [expr {1.0 + 1.2 * $i}]
    incr i
}

# plan, from the left: corridor, switches, AP spine, array, AN spine, switches, corridor
set unit 12.0
set plate_w [expr {$unit + 1.86}]
set plate_h [expr {$unit + 0.4}]
set side_gap 3.4
set inner_gap 1.2
set xsw 6.6
set spine_p [expr {$xsw + $sw_right + 0.8}]
set x0 [expr {$spine_p + 1.9}]
set col(0) $x0
set col(1) [expr {$col(0) + $plate_w + $side_gap}]
set col(2) [expr {$col(1) + $plate_w + $inner_gap}]
set col(3) [expr {$col(2) + $plate_w + $inner_gap}]
set col(4) [expr {$col(3) + $plate_w + $inner_gap}]
set col(5) [expr {$col(4) + $plate_w + $side_gap}]
set axis [expr {($col(0) + $col(5) + $plate_w) / 2.0}]
set spine_n [expr {$col(5) + $plate_w + 1.9}]
set xsw_n [expr {$spine_n + 0.8 + $sw_right}]
set width [expr {$xsw_n + $xsw}]
proc mirror {x} { global width; return [expr {$width - $x}] }

set y0 22.5
set row(3) $y0
set row(2) [expr {$row(3) + $plate_h + 3.0}]
set row(1) [expr {$row(2) + $plate_h + 4.4}]
set row(0) [expr {$row(1) + $plate_h + 3.0}]

foreach net $buses {
    rect metal2 0 [expr {$bus($net) - 0.3}] $width [expr {$bus($net) + 0.3}]
}

# switches: flip below, input above; the N side is the mirror image
set yflip 13.0
set yinput [expr {$yflip + $sw_top + 1.5}]
foreach {x y flip} [list $xsw $yflip "" $xsw $yinput "" $xsw_n $yflip h $xsw_n $yinput h] {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell hh_core_switch {*}$flip child 0 0
}

# corridor lines from the switches' tracks down to the buses
set corridor {PH1B 0.8 VSS 1.6 PH2B 2.4 VDD 3.2 PH1 4.0 PH2 4.8}
set hookups [list $yflip {ON PH2 ONB PH2B VDD VDD VSS VSS} $yinput {ON PH1 ONB PH1B VDD VDD VSS VSS}]
foreach {net x} $corridor {
    set top($net) $bus($net)
}
foreach {y map} $hookups {
    foreach {local net} $map {
        set ty [expr {$y + $track($local)}]
        set x [dict get $corridor $net]
        foreach {x1 x2} [list [expr {$x - 0.23}] $xsw [mirror $xsw] [mirror [expr {$x - 0.23}]]] {
            rect metal2 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
        }
        via2 $x $ty
        via2 [mirror $x] $ty
        set top($net) [expr {max($top($net), $ty)}]
    }
}
foreach {net x} $corridor {
    foreach xx [list $x [mirror $x]] {
        vwire metal3 $xx $bus($net) $top($net)
        via2 $xx $bus($net)
    }
}

# inputs and outputs at the outer edges
foreach {y left right} [list $yinput INP INN $yflip OUTP OUTN] {
    set ty [expr {$y + $track(IN)}]
    rect metal2 0 [expr {$ty - 0.2}] $xsw [expr {$ty + 0.2}]
    rect metal2 [mirror $xsw] [expr {$ty - 0.2}] $width [expr {$ty + 0.2}]
    pin $left metal2 0 [expr {$ty - 0.2}] 0.4 [expr {$ty + 0.2}]
    pin $right metal2 [expr {$width - 0.4}] [expr {$ty - 0.2}] $width [expr {$ty + 0.2}]
}

# switch outputs to the bottom-plate spines
foreach y [list $yflip $yinput] {
    set oy [expr {$y + $sw_out_y}]
    rect metal3 [expr {$xsw + 32.45}] [expr {$oy - 0.3}] [expr {$spine_p + 0.3}] [expr {$oy + 0.3}]
    rect metal3 [mirror [expr {$xsw + 32.45}]] [expr {$oy - 0.3}] [expr {$spine_n - 0.3}] [expr {$oy + 0.3}]
}
vwire metal3 $spine_p [expr {$yflip + $sw_out_y}] [expr {$yinput + $sw_out_y}] 0.6
vwire metal3 $spine_n [expr {$yflip + $sw_out_y}] [expr {$yinput + $sw_out_y}] 0.6

# Sampling array: rows 1 and 2 and columns 1 to 4 hold the two interleaved
# capacitors, the ring around them is dummies with both plates on VSS
set pattern {1 1 P 1 2 N 1 3 P 1 4 N 2 1 N 2 2 P 2 3 N 2 4 P}
foreach c {0 1 2 3 4 5} { set xs($c) [expr {$col($c) + 6.2}] }
set lg3 [expr {$col(0) + $plate_w + 1.6}]
set lg4 [expr {$col(1) - 0.9}]
set rg3 [expr {$col(5) - 1.6}]
set rg4 [expr {$col(4) + $plate_w + 0.9}]

# channel tracks: name, layer, y1, y2, x1, x2
set ph $plate_h
set tracks [list \
    t_xp metal4 [expr {$row(1) + $ph + 0.4}] [expr {$row(1) + $ph + 1.0}] [expr {$lg4 - 0.3}] [expr {$xs(3) + 0.5}] \
    t_an metal3 [expr {$row(1) + $ph + 1.2}] [expr {$row(1) + $ph + 1.8}] [expr {$xs(2) - 0.5}] [expr {$rg3 + 0.3}] \
    m_xn metal4 [expr {$row(1) - 1.0}] [expr {$row(1) - 0.4}] [expr {$xs(2) - 0.5}] [expr {$rg4 + 0.3}] \
    m_ap metal3 [expr {$row(1) - 1.8}] [expr {$row(1) - 1.2}] [expr {$spine_p - 0.3}] [expr {$xs(3) + 0.5}] \
    m_an metal3 [expr {$row(2) + $ph + 1.2}] [expr {$row(2) + $ph + 1.8}] [expr {$xs(1) - 0.5}] [expr {$spine_n + 0.3}] \
    m_xp metal4 [expr {$row(2) + $ph + 0.4}] [expr {$row(2) + $ph + 1.0}] [expr {$lg4 - 0.3}] [expr {$xs(4) + 0.5}] \
    b_xn metal4 [expr {$row(2) - 1.0}] [expr {$row(2) - 0.4}] [expr {$xs(1) - 0.5}] [expr {$rg4 + 0.3}] \
    b_ap metal3 [expr {$row(2) - 1.8}] [expr {$row(2) - 1.2}] [expr {$lg3 - 0.3}] [expr {$xs(4) + 0.5}]]
foreach {name layer y1 y2 x1 x2} $tracks {
    rect $layer $x1 $y1 $x2 $y2
    set chan($name) [list $y1 $y2]
}

# each unit's plates to their tracks: row, side, top plate track, bottom plate track
set hookup {1 P t_xp m_ap 1 N m_xn t_an 2 N b_xn m_an 2 P m_xp b_ap}
proc stub {layer x yfrom track} {
    global chan
    lassign $chan($track) y1 y2
    if {$y1 > $yfrom} { rect $layer [expr {$x - 0.5}] $yfrom [expr {$x + 0.5}] $y2 } \
    else { rect $layer [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $yfrom }
}
set count(P) 0
set count(N) 0
foreach {r c s} $pattern {
    set name Cs_[string tolower $s][incr count($s)]
    set u [mim $name $unit $col($c) $row($r)]
    set y [dict get $u y]
    foreach {hr hs topt bott} $hookup {
        if {$hr != $r || $hs ne $s} continue
        set up [expr {[lindex $chan($topt) 0] > $y}]
        stub metal4 $xs($c) [expr {$up ? $y + 5.5 : $y - 5.5}] $topt
        set up [expr {[lindex $chan($bott) 0] > $y}]
        stub metal3 $xs($c) [expr {$up ? $row($r) + $ph - 0.2 : $row($r) + 0.2}] $bott
    }
}

# bottom plates across the left gap, top plates across the right gap
vwire metal3 $lg3 [lindex $chan(b_ap) 0] [lindex $chan(m_ap) 1] 0.6
vwire metal3 $rg3 [lindex $chan(m_an) 0] [lindex $chan(t_an) 1] 0.6

# dummy ring, each unit shorted, joined to its neighbours and to VSS
foreach r {0 1 2 3} {
    foreach c {0 1 2 3 4 5} {
        if {($r == 1 || $r == 2) && $c > 0 && $c < 5} continue
        set u [mim D${r}_$c $unit $col($c) $row($r)]
        set dy($r,$c) [dict get $u y]
        set x [dict get $u x]
        rect metal4 [expr {$x + 4.9}] [expr {$dy($r,$c) - 2.0}] [expr {$x + 6.6}] [expr {$dy($r,$c) + 2.0}]
    }
}
foreach r {0 3} {
    foreach c {0 1 2 3 4} {
        rect metal3 [expr {$col($c) + $plate_w - 0.1}] [expr {$row($r) + 3.0}] [expr {$col([expr {$c + 1}]) + 0.1}] [expr {$row($r) + $ph - 3.0}]
    }
}
foreach c {0 5} {
    rect metal3 [expr {$xs($c) - 0.5}] [expr {$row(1) + $ph - 0.1}] [expr {$xs($c) + 0.5}] [expr {$row(0) + 0.1}]
    rect metal4 [expr {$xs($c) - 0.5}] [expr {$dy(2,$c) + 5.5}] [expr {$xs($c) + 0.5}] [expr {$dy(1,$c) - 5.5}]
    rect metal3 [expr {$xs($c) - 0.5}] [expr {$row(3) + $ph - 0.1}] [expr {$xs($c) + 0.5}] [expr {$row(2) + 0.1}]
}
vwire metal3 [expr {$col(0) + 3.0}] $bus(VSS) [expr {$row(3) + 0.5}] 0.6
via2 [expr {$col(0) + 3.0}] $bus(VSS)

# Bottom-plate switch on the array's axis, common-mode switches and
# cancelling capacitors beside it
set mb [mos Mbottom nfet_01v8 6.2 12 [expr {$axis - 3.45}] 12.6]
set xl [dict get $mb xl]
set xr [dict get $mb xr]
set xp_y [strap $mb even [expr {$xl - 0.8}]]
via2 [expr {$xl - 0.8}] $xp_y
via3 [expr {$xl - 0.8}] $xp_y
set xn_y [strap $mb odd [expr {$xr + 0.8}]]
via2 [expr {$xr + 0.8}] $xn_y
via3 [expr {$xr + 0.8}] $xn_y
lassign [gate $mb $xl] gy
vwire metal3 $xl $gy $bus(PH1E)
via2 $xl $bus(PH1E)

# summing-node routes from the array's side gaps
rect metal4 [expr {$lg4 - 0.3}] [expr {$xp_y - 0.5}] [expr {$xl - 0.5}] [expr {$xp_y + 0.5}]
vwire metal4 $lg4 [expr {$xp_y - 0.5}] [lindex $chan(t_xp) 1] 0.6
vwire metal4 [expr {$xr + 0.8}] $xn_y $xp_y 0.6
rect metal4 [expr {$xr + 0.5}] [expr {$xp_y - 0.5}] [expr {$rg4 + 0.3}] [expr {$xp_y + 0.5}]
vwire metal4 $rg4 [expr {$xp_y - 0.5}] [lindex $chan(m_xn) 1] 0.6
pin XP metal4 [expr {$lg4 + 1.0}] [expr {$xp_y - 0.5}] [expr {$lg4 + 2.0}] [expr {$xp_y + 0.5}]
pin XN metal4 [expr {$rg4 - 2.0}] [expr {$xp_y - 0.5}] [expr {$rg4 - 1.0}] [expr {$xp_y + 0.5}]

foreach {name side route_y xl} [list \
        Mcm_p p $xp_y [expr {$xl - 2.5 - 1.58}] \
        Mcm_n n $xp_y [expr {$xr + 2.5}]] {
    set d [mos $name nfet_01v8 2 1 $xl 12.6]
    set dxr [dict get $d xr]
    set ye [strap $d even $dxr]
    via2 $dxr $ye
    via3 $dxr $ye
    vwire metal4 $dxr $ye $route_y 0.6
    set yo [strap $d odd [expr {$dxr + 0.8}]]
    via2 [expr {$dxr + 0.8}] $yo
    vwire metal3 [expr {$dxr + 0.8}] $yo $bus(VCMX)
    via2 [expr {$dxr + 0.8}] $bus(VCMX)
    lassign [gate $d $xl] gy
    vwire metal3 $xl $gy $bus(PH1E)
    via2 $xl $bus(PH1E)
    set cm($side) $d
}

foreach {name side route_y} [list Ccancel_p p $xp_y Ccancel_n n $xp_y] {
    if {$side eq "p"} {
        set cxl [expr {[dict get $cm(p) xl] - 1.4 - 5.46}]
    } else {
        set cxl [expr {[dict get $cm(n) xr] + 2.3}]
    }
    set c [mim $name 3.6 $cxl 12.0]
    set cx [dict get $c x]
    lassign [dict get $c top] tx1 ty1 tx2 ty2
    rect metal4 [expr {$cx - 1.2}] [expr {$ty2 - 0.3}] [expr {$cx - 0.2}] $route_y
    vwire metal3 [expr {$cx - 0.7}] $bus(PH1EB) 12.2 0.6
    via2 [expr {$cx - 0.7}] $bus(PH1EB)
}

# bus ports
foreach net $buses {
    pin $net metal2 [expr {$axis - 0.3}] [expr {$bus($net) - 0.3}] [expr {$axis + 0.3}] [expr {$bus($net) + 0.3}]
}

gds write $out
quit -noprompt

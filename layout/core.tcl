# SHARED SHAPES
# Coordinates are in um in the cell being drawn, rounded to the grid's nanometre.
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A shape and its mirror image about the column axis
proc mirror_rect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {20.0 - $x2}] $y1 [expr {20.0 - $x1}] $y2
}

proc cds_place {name device params x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$params guard 1 doports 0
    select cell $name
    set bbox [box values]
    move to [expr {$x - ([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}] \
            [expr {$y - ([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]
    select clear
}

# Gate stub of a single-finger device, outward by side = 1 (top) or -1 (bottom), which is the port
proc cds_gate {x y side stub} {
    set inner [expr {$y + $side * $stub}]
    set outer [expr {$y + $side * ($stub + 0.75)}]
    set box [list [expr {$x - 0.115}] [expr {min($inner, $outer)}] [expr {$x + 0.115}] [expr {max($inner, $outer)}]]
    rect m2 {*}$box
    return $box
}

# Metal3 up to a Metal5 strip through a Metal4 pad
proc cds_up5 {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via3 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    via via4 $x $y
}

# Top plate out past the bottom plate to a Metal4 corridor: TopMetal1 tab, TopVia1 onto a Metal5
# island, via4 down. side = -1 leaves below the capacitor, 1 above it.
proc cds_top_exit {x plate_edge side} {
    set near [expr {$plate_edge + $side * 0.6}]
    set far [expr {$plate_edge + $side * 2.7}]
    rect m5 [expr {$x - 0.5}] [expr {min($near, $far)}] [expr {$x + 0.5}] [expr {max($near, $far)}]
    set cut [expr {$plate_edge + $side * 2.1}]
    rect via5 [expr {$x - 0.31}] [expr {$cut - 0.31}] [expr {$x + 0.31}] [expr {$cut + 0.31}]
    set drop [expr {$plate_edge + $side * 1.1}]
    via via4 $x $drop
    set tab [expr {$plate_edge + $side * 3.0}]
    set plate [expr {$plate_edge - $side * 1.2}]
    rect m6 [expr {$x - 0.82}] [expr {min($tab, $plate)}] [expr {$x + 0.82}] [expr {max($tab, $plate)}]
}

# Top of each NMOS stub inside its switch, above the row, for srst, xfer and ssig
set nmos_reach {5.0 1.655  10.0 1.25  15.0 2.105}

# SAMPLING CAPACITOR SHAPE
# Narrower than square so that each plate keeps 1.9 um and a shield from the cell edges. The cell
# was drawn around 18.2 um squares. Crst grows downward and Csig upward by the extra length, so
# the switch row between them stays put and the cell reaches below its origin by cs_lift.
set cs_w 15.0
set cs_l 22.07
set cs_lift [expr {$cs_l - 18.2}]

proc draw_cds_pair {} {
    load cds_pair -silent
    box values 0 0 0 0
    set lift $::cs_lift
    set floor [expr {-$lift}]
    set top [expr {56.9 + $lift}]
    set plate_x1 [expr {10.0 - ($::cs_w + 1.2) / 2.0}]
    set plate_x2 [expr {20.0 - $plate_x1}]
    set crst_bottom [expr {23.0 - ($::cs_l + 1.2)}]
    set csig_top [expr {34.0 + $::cs_l + 1.2}]

    # SAMPLING CAPACITORS
    # Crst below the switches, Csig above, so both column-side routes are equally short
    foreach {name y} [list cds_crst $crst_bottom  cds_csig 34.0] {
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $::cs_w l $::cs_l doports 0
        select cell $name
        move to $plate_x1 $y
        select clear
    }

    # EDGE SHIELDS
    # Metal5 strips on the rail below, beside both plates at each cell edge, keep the summing-node
    # top plates off the next column's moving bottom plates. They keep 0.6 um from the wide plates
    # (M5.f), and 0.12 um from the cell edge, so that the strips of two abutted columns, both wider
    # than 0.39 um and side by side for more than 1 um, stand the 0.24 um apart that M5.e asks.
    foreach {y1 y2} [list $crst_bottom 23.0  34.0 $csig_top] {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect m5 0.12 $y1 [expr {$plate_x1 - 0.6}] $y2
        rect m5 [expr {$plate_x2 + 0.6}] $y1 19.88 $y2
        via via4 0.55 $middle
        via via4 19.45 $middle
    }

    # SWITCHES
    # srst, xfer and ssig from left to right, NMOS row below the PMOS row
    set nrow 25.5
    set prow 30.5
    foreach x {5.0 10.0 15.0} {
        cds_place cds_n$x sg13_hv_nmos {w 1 l 0.45 nf 1 m 1} $x $nrow
        cds_place cds_p$x sg13_hv_pmos {w 1.5 l 0.4 nf 1 m 1} $x $prow
    }

    # TGATE TERMINALS
    # Each terminal column on Metal3 joins the NMOS and PMOS stubs
    foreach x {5.0 10.0 15.0} {
        foreach side {-1 1} {
            set column [expr {$x + $side * 0.405}]
            rect m3 [expr {$column - 0.115}] [expr {$nrow - 0.25}] [expr {$column + 0.115}] [expr {$prow + 0.25}]
            via via2 [expr {$x + $side * 0.415}] $nrow
            via via2 [expr {$x + $side * 0.39}] $prow
        }
    }

    # COLUMN-SIDE PLATES
    set link 27.55
    rect m3 5.3 [expr {$link - 0.1}] 9.7 [expr {$link + 0.1}]
    rect m3 10.3 [expr {$link - 0.1}] 14.7 [expr {$link + 0.1}]
    cds_up5 7.5 $link
    cds_up5 12.5 $link

    # COLUMN
    rect m2 2.2 28.15 15.6 28.45
    foreach x {4.595 15.405} {via via2 $x 28.3}
    via via2 2.5 28.3
    rect m3 2.35 28.05 2.65 28.55
    via via3 2.5 28.3
    rect m4 2.2 28.0 2.8 28.6

    # GATES
    # The gates end in their Metal2 stubs, which are the ports, so that no pad reaches towards a plate.
    set pads {}
    foreach {x net} {5.0 SRST  10.0 XFER  15.0 SSIG} {
        lappend pads $net metal2 {*}[cds_gate $x $nrow -1 0.575]
    }
    foreach {x net} {5.0 SRSTB  10.0 XFERB  15.0 SSIGB} {
        lappend pads $net metal2 {*}[cds_gate $x $prow 1 0.825]
    }

    # INNER GATE STUBS
    # Each NMOS stub between the terminal columns is lengthened until its plate sees the same net
    # charge from the NMOS and PMOS gates of a control. The lengths are trimmed on the extracted
    # gate couplings of the two column-side plates.
    foreach {x reach} $::nmos_reach {
        rect m2 [expr {$x - 0.115}] [expr {$nrow + 0.575}] [expr {$x + 0.115}] [expr {$nrow + $reach}]
        rect m2 [expr {$x - 0.13}] [expr {$prow - 1.55}] [expr {$x + 0.13}] [expr {$prow - 0.825}]
    }

    # GATE SHIELDS
    # Metal4 sheets on VSS over both device rows, joined by Metal3 under the summing nodes, keep the
    # plates' straps off the gates. Each strap also runs on, unconnected, past the other row, so that
    # the two rows see both straps alike.
    foreach {y1 y2} {23.5 27.0  29.5 33.0} {
        rect m4 0.4 $y1 8.5 $y2
        rect m4 11.5 $y1 18.35 $y2
    }
    foreach {y1 y2} {24.06 24.98  30.96 32.94} {
        rect m3 8.0 $y1 12.0 $y2
        via via3 8.2 [expr {($y1 + $y2) / 2.0}]
        via via3 11.8 [expr {($y1 + $y2) / 2.0}]
    }
    rect m5 7.25 23.0 7.75 33.79
    rect m5 12.25 23.21 12.75 34.0

    # SUBSTRATE AND WELL TIES
    # along the outer edge of each guard ring, clear of the device contacts
    set nring [expr {$nrow - 1.09}]
    set pring [expr {$prow + 1.34}]
    rect m1 0.6 [expr {$nring - 0.08}] 16.0 [expr {$nring + 0.08}]
    rect m1 4.0 [expr {$pring - 0.08}] 19.4 [expr {$pring + 0.08}]
    foreach {x y} [list 0.9 $nring 19.1 $pring] {
        rect m1 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
        via via1 $x $y
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        via via2 $x $y
        via via3 $x $y
    }

    # SUMMING NODES
    cds_top_exit 11.0 $crst_bottom -1
    cds_top_exit 11.0 $csig_top 1

    # CORRIDORS
    foreach {net x1 x2} {VSS 0.4 1.4  VDDH 18.6 19.6} {
        rect m4 $x1 $floor $x2 $top
        lappend pads $net metal4 $x1 $floor $x2 $top
    }

    # SUMMING NODES UNDER THE PLATES
    # Each summing node runs only under its own capacitor and beside the crowbar terminal of its own
    # plate, so that neither picks up the other plate's step. Under the other capacitor it drops
    # to Metal2 below a Metal3 shield on VSS. The two nodes cross at the top of Crst. INN has no
    # use for its run under Csig, which only gives the two nodes the same load. That run is wider,
    # which gives INN the VSS load that INP has elsewhere in the core.
    set low [expr {1.0 - $lift}]
    set high [expr {56.1 + $lift}]
    foreach {x low high half} [list 9.0 $low 23.6 0.1  9.0 33.4 $high 0.3] {
        rect m2 [expr {$x - $half}] [expr {$low - 0.25}] [expr {$x + $half}] [expr {$high + 0.25}]
        rect m3 [expr {$x - 1.5}] [expr {$low + 0.5}] [expr {$x + 1.5}] [expr {$high - 0.5}]
    }
    foreach {x y} [list 9.0 [expr {1.0 - $lift}]  11.0 23.6  9.0 33.4] {
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        via via2 $x $y
        via via3 $x $y
    }
    rect m2 8.9 23.35 11.1 23.85
    rect m4 8.75 $floor 9.25 [expr {1.3 - $lift}]
    rect m4 10.75 23.3 11.25 $top
    rect m4 10.75 $floor 11.25 23.0
    rect m4 8.75 22.7 11.25 23.0
    rect m4 8.75 22.7 9.25 33.7
    lappend pads INP metal4 8.75 $floor 9.25 [expr {1.3 - $lift}] INN metal4 10.75 $floor 11.25 23.0

    # shields to the VSS corridor, each crossing under the other node alike
    foreach y {12.0 44.0} {
        rect m3 0.7 [expr {$y - 0.2}] 11.3 [expr {$y + 0.2}]
        via via3 0.9 $y
    }

    # PORTS
    lappend pads COL metal4 2.2 28.0 2.8 28.6
    foreach {net layer x1 y1 x2 y2} $pads {
        box values $x1 $y1 $x2 $y2
        label $net c $layer
        select area label
        port make
        select clear
    }
    box values 0 0 0 0
}

proc feedback_via {layer x y {mirror 1}} {
    set half [expr {$layer eq "via5" ? 0.31 : 0.1}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$mirror} {
        rect $layer [expr {20.0 - $x - $half}] [expr {$y - $half}] [expr {20.0 - $x + $half}] [expr {$y + $half}]
    }
}

# Generate a device and put its origin at (x, y), rotated so that drain and source run along x
proc feedback_device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    if {$generator ne "cap_cmim"} {
        clockwise 90
        select cell $name
    }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

proc feedback_port {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# FEEDBACK CAPACITOR SHAPE
# Narrower than square so that each plate keeps 1.85 um and a shield from the cell edge. The
# cell was drawn around 8.25 um squares. Every unit is cf_grow taller, and the stack and the
# cell grow with it.
set cf_w 6.5
set cf_l 10.45
set cf_grow [expr {$cf_l - 8.25}]
set feedback_top [expr {71.6 + 4 * $cf_grow}]

# SUPPLY SWAPS
# The rails change sides twice along the feedback capacitors, so that the plates and straps of
# each half lie beside VSS and VDDH for equal lengths. The heights are trimmed on the extracted
# X1PLATEP and PLATEP couplings to the rails.
set rail_swaps {28.3 61.0}

# Rails change sides above y: the left rail's net crosses on Metal2 at y and climbs a Metal3
# riser under the right rail, the right rail's net crosses on Metal1 at y + 0.9.
proc rail_cross {y} {
    set middle [expr {$y + 0.9}]
    set upper [expr {$y + 1.8}]
    rect metal2 0.7 [expr {$y - 0.2}] 19.0 [expr {$y + 0.2}]
    rect metal1 0.7 [expr {$middle - 0.2}] 19.55 [expr {$middle + 0.2}]
    rect metal3 18.7 [expr {$y - 0.25}] 18.9 [expr {$upper + 0.25}]
    foreach {x height layers} [list 0.9 $y {via2 via3}  18.8 $y via2  18.8 $upper via3 \
                                   0.9 $middle {via1 via2 via3}  19.35 $middle {via1 via2 via3}] {
        foreach layer $layers {
            feedback_via $layer $x $height 0
            set metal [dict get {via1 metal2 via2 metal3 via3 metal3} $layer]
            if {!($x == 18.8 && $metal eq "metal3")} {
                rect $metal [expr {$x - 0.15}] [expr {$height - 0.25}] [expr {$x + 0.15}] [expr {$height + 0.25}]
            }
        }
    }
}

proc draw_feedback {} {
    load feedback -silent
    box values 0 0 0 0

    set nmos {w 1.0 l 0.45 nf 1 m 1 guard 1 doports 0}
    set pmos {w 1.5 l 0.4 nf 1 m 1 guard 1 doports 0}
    set top $::feedback_top
    set g $::cf_grow

    # SWITCH ROWS
    # Strap x on the INP side: X1PLATEP 2.1, OUTN 3.05, PLATEP 3.9, VCM 5.9, X1INP 6.9, INP 9.0
    set rows {
        az       26.2  xazp      xazn      9.0  3.05
        return   22.2  xreturnp  xreturnn  3.9  3.05
        g1in     14.2  xg1inp    xg1inn    6.9  9.0
        g1plate  10.2  xg1platep xg1platen 2.1  3.9
        g4in      6.2  xg4inp    xg4inn    6.9  5.9
        g4plate   2.2  xg4platep xg4platen 2.1  5.9
    }
    # The NMOS sit 1.95 in so that their thick-oxide markers keep 0.43 um, half of TGO.e, from the cell edge.
    set xn 1.95
    set xp 6.05
    foreach {row y left right upper lower} $rows {
        foreach {side x} [list $left $xn $right [expr {20.0 - $xn}]] {
            feedback_device feedback_${side}_n sg13_hv_nmos $x $y {*}$nmos
        }
        foreach {side x} [list $left $xp $right [expr {20.0 - $xp}]] {
            feedback_device feedback_${side}_p sg13_hv_pmos $x $y {*}$pmos
        }

        # Terminals run on metal3 to the straps. The lines stop at the inner via of each device,
        # which keeps the two terminals of a switch as short side by side as the stubs allow.
        foreach {dy strap} [list 0.4 $upper -0.4 $lower] {
            set x1 [expr {min($xn - 0.15, $strap - 0.15)}]
            set x2 [expr {max($xp - 0.315, $strap + 0.15)}]
            mirror_rect metal3 $x1 [expr {$y + $dy - 0.15}] $x2 [expr {$y + $dy + 0.15}]
            feedback_via via2 $xn [expr {$y + ($dy > 0 ? 0.415 : -0.415)}]
            feedback_via via2 [expr {$xp - 0.465}] [expr {$y + ($dy > 0 ? 0.39 : -0.39)}]
            feedback_via via3 $strap [expr {$y + $dy}]
        }

        # gate stubs, the outer ones only lengthened for area
        mirror_rect metal2 [expr {$xn + 0.575}] [expr {$y - 0.115}] 3.0 [expr {$y + 0.115}]
        mirror_rect metal2 0.495 [expr {$y - 0.115}] [expr {$xn - 0.575}] [expr {$y + 0.115}]
        mirror_rect metal2 4.3 [expr {$y - 0.13}] [expr {$xp - 0.825}] [expr {$y + 0.13}]
        mirror_rect metal2 [expr {$xp + 0.825}] [expr {$y - 0.13}] [expr {$xp + 1.455}] [expr {$y + 0.13}]

        # rings to the supply rails
        mirror_rect metal1 [expr {$xn - 0.3}] [expr {$y - 1.3}] [expr {$xn + 0.3}] [expr {$y - 0.9}]
        mirror_rect metal1 [expr {$xp - 0.3}] [expr {$y + 0.9}] [expr {$xp + 0.3}] [expr {$y + 1.3}]
    }

    # HOLD AND DELAY ROW
    set y 18.2
    foreach {side x} {xholdp 2.5 xholdn 17.5} {
        feedback_device feedback_${side} sg13_hv_pmos $x $y {*}$pmos
    }
    mirror_rect metal3 2.55 [expr {$y + 0.25}] 4.05 [expr {$y + 0.55}]
    mirror_rect metal3 2.55 [expr {$y - 0.55}] 6.05 [expr {$y - 0.25}]
    feedback_via via2 2.7 [expr {$y + 0.39}]
    feedback_via via2 2.7 [expr {$y - 0.39}]
    feedback_via via3 3.9 [expr {$y + 0.4}]
    feedback_via via3 5.9 [expr {$y - 0.4}]
    mirror_rect metal2 3.325 [expr {$y - 0.13}] 4.0 [expr {$y + 0.13}]
    mirror_rect metal2 1.045 [expr {$y - 0.13}] 1.675 [expr {$y + 0.13}]
    mirror_rect metal1 2.2 [expr {$y + 0.9}] 2.8 [expr {$y + 1.3}]

    # The inverter straddles the axis, so its gate and output cross INP and INN alike.
    feedback_device feedback_xdelayn sg13_hv_nmos 7.9 $y {*}$nmos
    feedback_device feedback_xdelayp sg13_hv_pmos 12.3 $y w 2.0 l 0.4 nf 1 m 1 guard 1 doports 0
    rect metal3 7.33 [expr {$y + 0.25}] 13.265 [expr {$y + 0.55}]
    feedback_via via2 7.9 [expr {$y + 0.415}] 0
    feedback_via via2 12.3 [expr {$y + 0.39}] 0
    rect metal2 8.475 [expr {$y - 0.115}] 11.225 [expr {$y + 0.115}]
    rect metal2 6.695 [expr {$y - 0.115}] 7.325 [expr {$y + 0.115}]
    rect metal2 13.375 [expr {$y - 0.13}] 13.975 [expr {$y + 0.13}]
    rect metal1 7.6 [expr {$y - 0.9}] 8.2 [expr {$y - 0.5}]
    rect metal1 12.0 [expr {$y - 0.9}] 12.6 [expr {$y - 0.45}]
    rect metal1 7.6 [expr {$y - 1.3}] 8.2 [expr {$y - 0.9}]
    rect metal1 12.0 [expr {$y + 0.9}] 12.6 [expr {$y + 1.3}]
    rect metal2 9.85 [expr {$y - 0.115}] 10.15 24.35
    feedback_via via2 10.0 24.2 0
    rect metal3 9.85 [expr {$y + 0.25}] 10.15 23.5

    # SUPPLY RAILS
    foreach y {26.2 22.2 18.2 14.2 10.2 6.2 2.2} {
        rect metal1 0.6 [expr {$y - 1.55}] 19.4 [expr {$y - 1.25}]
        rect metal1 0.6 [expr {$y + 1.25}] 19.4 [expr {$y + 1.55}]
        foreach {x dy} {0.9 -1.4 19.1 1.4} {
            rect metal2 [expr {$x - 0.2}] [expr {$y + $dy - 0.2}] [expr {$x + 0.2}] [expr {$y + $dy + 0.2}]
            rect metal3 [expr {$x - 0.2}] [expr {$y + $dy - 0.2}] [expr {$x + 0.2}] [expr {$y + $dy + 0.2}]
            foreach layer {via1 via2 via3} {
                feedback_via $layer $x [expr {$y + $dy}] 0
            }
        }
    }

    # CONTROL LINES
    # net, y, x of the gate verticals on the INP side that land on it
    set lines {
        AZB 25.05 {3.85 4.45}
        AZ  24.2  {2.85 4.45}
        AZD 23.35 {2.85}
        G1  12.625 {2.85}
        G1B 11.775 {4.45}
        G1B 4.625 {2.85}
        G1  3.775 {4.45}
    }
    foreach {net y taps} $lines {
        rect metal3 2.6 [expr {$y - 0.15}] 17.4 [expr {$y + 0.15}]
        foreach x $taps {
            feedback_via via2 $x $y
        }
    }
    set verticals {
        2.85 24.05 26.315   4.45 24.9 26.33
        2.85 22.085 23.5    4.45 22.07 24.35
        3.85 18.07 25.2
        2.85 10.085 14.315  4.45 10.07 14.33
        2.85 2.085 6.315    4.45 2.07 6.33
    }
    foreach {x y1 y2} $verticals {
        mirror_rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }
    rect metal2 9.85 3.625 10.15 12.775
    feedback_via via2 10.0 3.775 0
    feedback_via via2 10.0 12.625 0
    rect metal3 9.85 4.625 10.15 11.775

    # FEEDBACK CAPACITORS
    # Cf1, Cf4, Cf1, Cf1 from the top, each side in its own column. The plates' inner edges are
    # 0.89 um apart across the axis, and the Metal5 gaps between units are 1.25, 2.15 and 0.65 um
    # from the bottom.
    set plate [expr {$::cf_l + 1.2}]
    set left_x [expr {9.555 - ($::cf_w + 1.2) / 2.0}]
    set y0 [expr {28.425 + $plate / 2.0}]
    set y1 [expr {$y0 + $plate + 1.25}]
    set y2 [expr {$y1 + $plate + 2.15}]
    set y3 [expr {$y2 + $plate + 0.65}]
    set caps [list xcf1p1 xcf1n1 $y3  xcf4p xcf4n $y2  xcf1p2 xcf1n2 $y1  xcf1p3 xcf1n3 $y0]
    foreach {left right y} $caps {
        feedback_device feedback_$left cap_cmim $left_x $y w $::cf_w l $::cf_l doports 0
        feedback_device feedback_$right cap_cmim [expr {20.0 - $left_x}] $y w $::cf_w l $::cf_l doports 0
    }

    # EDGE SHIELDS
    # A Metal5 strip on VSS beside the plates at each cell edge keeps the summing-node top plates
    # off the next column's output-side plates. Both strips are VSS, each tied where its own
    # corridor carries VSS, so that the two halves see the same shield. They keep 0.6 um from the
    # plates (M5.f), and 0.12 um from the cell edge, so that the wide strips of two abutted columns
    # stand the 0.24 um apart that M5.e asks.
    set shield_top [expr {$y3 + $plate / 2.0}]
    set shield_x [expr {$left_x - ($::cf_w + 1.2) / 2.0 - 0.6}]
    rect metal5 0.12 28.425 $shield_x $shield_top
    rect metal5 [expr {20.0 - $shield_x}] 28.425 19.88 $shield_top
    via via4 0.6 [expr {$shield_top - 1.0}]
    via via4 19.4 [expr {$y0 + 2.0}]

    # bottom plates
    feedback_via via4 3.9 [expr {51.0 + 2 * $g}]
    foreach y [list 28.7 [expr {39.4 + $g}] [expr {61.1 + 3 * $g}]] {
        feedback_via via4 2.1 $y
    }

    # Cf4 top plate down to the summing-node corridor
    # The tabs are placed from the inner edge of the TopMetal1 plates.
    set inner [expr {$left_x + $::cf_w / 2.0 - 0.2}]
    set tab [expr {2 * $g}]
    mirror_rect metal6 [expr {$inner - 1.755}] [expr {49.5 + $tab}] [expr {$inner - 0.115}] [expr {51.7 + $tab}]
    mirror_rect metal5 [expr {$inner - 1.065}] [expr {49.83 + $tab}] 9.25 [expr {50.45 + $tab}]
    feedback_via via5 [expr {$inner - 0.755}] [expr {50.14 + $tab}]
    feedback_via via4 9.0 [expr {50.14 + $tab}]

    # Cf1 top plates, joined across the lower gap and taken out above the top unit.
    # X1INP runs down the gap between the two columns on metal3. A metal4 strap under the
    # Cf1 bottom plates extracted at about three times the X1INP to X1PLATEP coupling, which
    # adds to Cf1 in x1 and not to Cf4, so it moved the x1/x4 ratio.
    foreach {y1 y2} [list [expr {37.0 + $g}] [expr {40.0 + $g}]  [expr {69.4 + 4 * $g}] [expr {71.5 + 4 * $g}]] {
        mirror_rect metal6 [expr {$inner - 1.73}] $y1 [expr {$inner - 0.09}] $y2
    }
    foreach y [list [expr {38.5 + $g}] [expr {70.86 + 4 * $g}]] {
        mirror_rect metal5 [expr {$inner - 1.03}] [expr {$y - 0.31}] 9.85 [expr {$y + 0.31}]
        feedback_via via5 [expr {$inner - 0.72}] $y
        mirror_rect metal4 9.55 [expr {$y - 0.25}] 9.85 [expr {$y + 0.25}]
        feedback_via via4 9.7 $y
        feedback_via via3 9.7 $y
    }
    mirror_rect metal3 9.55 27.6 9.85 [expr {71.01 + 4 * $g}]
    mirror_rect metal3 6.75 27.6 9.85 27.9
    feedback_via via3 6.9 27.75

    # LOCAL STRAPS
    mirror_rect metal4 1.7 2.4 2.5 [expr {61.3 + 3 * $g}]
    mirror_rect metal4 3.6 9.6 4.2 [expr {51.3 + 2 * $g}]
    mirror_rect metal4 5.6 0.6 6.2 27.3
    mirror_rect metal4 6.6 6.4 7.2 27.9
    rect metal3 1.95 0.6 18.05 0.9
    foreach x {2.1 5.05 5.9 14.1 14.95 17.9} {
        feedback_via via3 $x 0.75 0
    }

    # VCM SHIELDS
    # Where the X1PLATE straps do not run, VCM takes their place between each output and its rail.
    mirror_rect metal4 1.8 0 2.4 2.1
    mirror_rect metal4 1.8 [expr {61.6 + 3 * $g}] 2.4 $top
    mirror_rect metal3 1.95 [expr {66.0 + 3 * $g}] 5.2 [expr {66.3 + 3 * $g}]
    feedback_via via3 2.1 [expr {66.15 + 3 * $g}]
    feedback_via via3 5.05 [expr {66.15 + 3 * $g}]

    # VCM copy of the INN-side corridor
    # VCM is drawn in the CMC range as well, between the pads, so that the summing nodes and
    # plates of the two sides see the same metal4 neighbours and extract alike.
    foreach {y1 y2} [list 0.6 11.175  13.225 23.6  25.65 $top] {
        rect metal4 4.8 $y1 5.3 $y2
    }
    feedback_via via3 5.05 17.8 0
    rect metal3 4.95 27.0 6.05 27.3
    feedback_via via3 5.05 27.15 0
    feedback_via via3 5.9 27.15 0

    # PORTS
    set corridors {
        INP 1 8.75 9.25   INN 2 10.75 11.25   OUTP 3 16.7 17.2   OUTN 4 2.8 3.3
        VCM 9 14.7 15.2
    }
    foreach {net index x1 x2} $corridors {
        feedback_port $net $index metal4 $x1 0 $x2 $top
    }
    lassign $::rail_swaps low high
    feedback_port VSS 11 metal4 0.4 0 1.4 [expr {$low + 0.3}]
    feedback_port VDDH 10 metal4 18.6 0 19.6 [expr {$low + 1.2}]
    rail_cross $low
    rect metal4 0.4 [expr {$low + 0.6}] 1.4 [expr {$high + 0.3}]
    rect metal4 18.6 [expr {$low + 1.5}] 19.6 [expr {$high + 1.2}]
    rail_cross $high
    rect metal4 0.4 [expr {$high + 0.6}] 1.4 $top
    rect metal4 18.6 [expr {$high + 1.5}] 19.6 $top
    set pads {AZ 5 24.2  AZB 6 25.05  G1 7 12.625  G1B 8 11.775}
    foreach {net index y} $pads {
        feedback_port $net $index metal4 4.5 [expr {$y - 0.3}] 5.3 [expr {$y + 0.3}]
        feedback_via via3 4.9 $y 0
    }
}

# Via1 to via3 on one spot, with pads large enough for the minimum-area rules
proc ota_stack {x y} {
    via via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via2 $x $y
    via via3 $x $y
}

# Via3 with a Metal3 pad, onto Metal4 that is already drawn
proc ota_up {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via3 $x $y
}

# Gate tap on a Metal1 gate strip, up to Metal3. The strip is only 0.16 wide, so the
# Metal1 pad is widened across it and the Metal2 pad is lengthened for the area rule.
proc ota_gate_tap {x y strip} {
    if {$strip eq "horizontal"} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    } else {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
        rect m2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    }
    via via1 $x $y
    via via2 $x $y
}

proc ota_place {name device params x y orient} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$params m 1 guard 1 doports 0
    select cell $name
    if {[string match R* $orient]} {clockwise 90}
    if {[string match *F $orient]} {sideways}
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}]
    select clear
}

proc ota_mirror_via {layer x y} {
    via $layer $x $y
    via $layer [expr {20 - $x}] $y
}

# Heights in the amplifier where CMC leaves the left corridor, VCM crosses, and CMC joins the right one
set cmc_swap {16.0 17.2 18.4}

proc draw_ota {} {
    load ota -silent
    box values 0 0 0 0
    set top 46.8

    # DEVICES
    # Centre x and y of each device. Orientation F is mirrored about its own vertical
    # axis, R is turned clockwise, which stands the long sources on end.
    set nmos_wide {w 2 l 1 conn_gates 1 viagate 0}
    set source {w 1 l 4 nf 3 conn_gates 1 viagate 0}
    foreach {name device params x y orient} [list \
        ota_sinkn   sg13_hv_nmos [concat $nmos_wide nf 4]         5.87  2.55 N \
        ota_sinkp   sg13_hv_nmos [concat $nmos_wide nf 4]        14.13  2.55 F \
        ota_ncasn   sg13_hv_nmos {w 3 l 1 nf 1}                   4.78  7.75 N \
        ota_ncasp   sg13_hv_nmos {w 3 l 1 nf 1}                  15.22  7.75 F \
        ota_tail    sg13_hv_nmos {w 2 l 4 nf 1}                  10.0   7.75 N \
        ota_tailcm  sg13_hv_nmos [concat $nmos_wide nf 6]        10.0  12.95 N \
        ota_inpair  sg13_hv_nmos {w 4 l 1 nf 6 doverlap 0 conn_gates 0} 10.0 18.65 N \
        ota_pcasn   sg13_hv_pmos {w 3 l 1 nf 1}                   5.0  25.76 N \
        ota_pcasp   sg13_hv_pmos {w 3 l 1 nf 1}                  15.0  25.76 F \
        ota_sourcen_a sg13_hv_pmos $source                        4.42 37.95 R \
        ota_sourcen_b sg13_hv_pmos $source                        8.14 37.95 R \
        ota_sourcep_b sg13_hv_pmos $source                       11.86 37.95 RF \
        ota_sourcep_a sg13_hv_pmos $source                       15.58 37.95 RF \
    ] {
        ota_place $name $device $params $x $y $orient
    }

    # CORRIDOR STRAPS
    foreach {net x1 x2} {VSS 0.4 1.4  OUTN 2.8 3.3  INP 8.75 9.25 \
                         INN 10.75 11.25  OUTP 16.7 17.2  VDDH 18.6 19.6} {
        rect m4 $x1 0 $x2 $top
    }

    # CMC AND VCM EXCHANGE
    # CMC leaves the left inner corridor above the tail tap and takes the right one, and VCM the
    # reverse, so that the two output cascodes each have CMC beside them once. Both cross on
    # Metal5, CMC through a riser right of the VCM corridor.
    lassign $::cmc_swap cmc_low vcm_swap cmc_high
    rect m4 4.8 0 5.3 [expr {$cmc_low + 0.3}]
    rect m5 4.85 [expr {$cmc_low - 0.2}] 15.85 [expr {$cmc_low + 0.2}]
    rect m5 15.45 [expr {$cmc_low - 0.2}] 15.85 [expr {$cmc_high + 0.2}]
    rect m5 14.75 [expr {$cmc_high - 0.2}] 15.85 [expr {$cmc_high + 0.2}]
    rect m5 4.85 [expr {$vcm_swap - 0.2}] 15.15 [expr {$vcm_swap + 0.2}]
    foreach {x y} [list 5.05 $cmc_low 14.95 $cmc_high 5.05 $vcm_swap 14.95 $vcm_swap] {
        via via4 $x $y
    }

    # BIAS PADS
    rect m4 11.7 6.18 12.4 6.88
    rect m4 7.0 9.12 7.7 9.82
    rect m4 12.3 28.65 13.0 29.35
    rect m4 7.2 27.13 7.9 27.83

    # SUBSTRATE TIES
    # The Metal1 spine stops 0.1 um short of the cell edge, beyond half of M1.b.
    rect m1 0.1 0.5 1.3 21.7
    foreach y {2.55 7.75 12.95 18.65} {ota_stack 0.9 $y}
    rect m1 1.2 2.4 2.6 2.7
    rect m1 9.1 2.4 10.9 2.7
    rect m1 1.2 7.6 3.6 7.9
    rect m1 5.95 7.6 7.3 7.9
    rect m1 12.25 7.55 14.05 7.95
    rect m1 1.2 12.8 5.35 13.1
    rect m1 1.2 18.5 4.1 18.8

    # WELL TIES
    rect m1 18.7 22.9 19.5 45.8
    foreach y {25.76 37.95 44.0} {ota_stack 19.1 $y}
    rect m1 6.15 25.61 13.85 25.91
    rect m1 16.15 25.61 18.75 25.91
    foreach {x1 x2} {5.45 7.1  9.15 10.85  12.9 14.55  16.6 18.75} {
        rect m1 $x1 37.8 $x2 38.1
    }

    # SINKS
    rect m3 0.5 1.85 15.66 2.05
    foreach x {4.49 7.25 12.75 15.51} {via via2 $x 1.95}
    via via3 0.9 1.95
    mirror_rect m3 2.96 3.05 8.78 3.25
    foreach x {3.11 5.87 8.63} {ota_mirror_via via2 $x 3.15}
    ota_mirror_via via3 6.3 3.15
    mirror_rect m4 6.1 2.9 6.5 7.2
    ota_gate_tap 6.56 3.77 horizontal
    ota_gate_tap 13.44 3.77 horizontal
    rect m3 1.95 3.67 18.05 3.87
    via via3 5.05 3.77
    foreach x {2.375 17.625} {via via3 $x 3.77}

    # NMOS CASCODES AND TAIL
    mirror_rect m3 2.8 8.45 4.24 8.65
    ota_mirror_via via2 4.09 8.55
    ota_mirror_via via3 3.05 8.55
    mirror_rect m3 5.32 6.85 6.55 7.05
    ota_mirror_via via2 5.47 6.95
    ota_mirror_via via3 6.3 6.95
    rect m3 4.63 9.37 15.37 9.57
    ota_mirror_via via2 4.78 9.47
    via via3 7.35 9.47
    rect m3 7.66 8.15 10.2 8.35
    via via2 7.81 8.25
    via via3 10.0 8.25
    rect m4 9.8 8.05 10.2 18.1
    rect m3 10.85 6.43 12.55 6.63
    via via2 11.0 6.53
    via via3 12.05 6.53

    # TAIL CURRENT SOURCE
    rect m3 0.5 12.25 12.91 12.45
    foreach x {7.24 10.0 12.76} {via via2 $x 12.35}
    via via3 0.9 12.35
    rect m3 5.71 13.45 14.29 13.65
    foreach x {5.86 8.62 11.38 14.14} {via via2 $x 13.55}
    via via3 10.0 13.55
    ota_gate_tap 6.55 14.17 horizontal
    rect m3 4.8 14.07 6.7 14.27
    via via3 5.05 14.17

    # INPUT PAIR
    # Fingers from left: dummy, INP, INN, INN, INP, dummy
    rect m3 6.25 19.95 12.3 20.15
    foreach x {7.855 12.145} {via via2 $x 20.05}
    via via3 6.4 20.05
    rect m3 7.7 19.25 13.75 19.45
    foreach x {8.365 11.635} {via via2 $x 19.35}
    via via3 13.6 19.35
    rect m3 6.325 17.85 13.675 18.05
    foreach x {6.475 9.745 10.255 13.525} {via via2 $x 17.95}
    via via3 10.0 17.95
    rect m3 7.0 20.77 13.0 20.97
    foreach x {7.165 12.835} {via via2 $x 20.87}
    via via3 9.0 20.87
    rect m3 8.9 16.33 11.35 16.53
    foreach x {9.055 10.7} {via via2 $x 16.43}
    via via3 11.1 16.43
    mirror_rect m2 4.485 20.15 6.065 21.015
    mirror_rect m1 4.1 18.35 4.5 18.95
    rect m4 6.2 19.85 6.6 29.75
    rect m4 13.4 19.15 13.8 29.75

    # PMOS CASCODES
    mirror_rect m3 2.8 26.46 4.46 26.66
    ota_mirror_via via2 4.31 26.56
    ota_mirror_via via3 3.05 26.56
    mirror_rect m3 5.54 24.86 6.6 25.06
    ota_mirror_via via2 5.69 24.96
    ota_mirror_via via3 6.4 24.96
    rect m3 4.7 27.38 15.3 27.58
    ota_mirror_via via2 5.0 27.48
    via via3 7.55 27.48

    # PMOS SOURCES
    # Drain, source and gate columns sit 0.27, 0.27 and 0.72 from each device's axis.
    foreach {x side} {4.42 1  8.14 1  11.86 -1  15.58 -1} {
        set drain [expr {$x - 0.27 * $side}]
        set supply [expr {$x + 0.27 * $side}]
        set gate [expr {$x + 0.72 * $side}]
        rect m3 [expr {$drain - 0.1}] 29.35 [expr {$drain + 0.1}] 44.67
        foreach y {44.52 35.76 29.5} {via via2 $drain $y}
        rect m3 [expr {$supply - 0.1}] 31.23 [expr {$supply + 0.1}] 46.2
        foreach y {40.14 31.38} {via via2 $supply $y}
        ota_gate_tap $gate 37.95 vertical
        rect m3 [expr {$gate - 0.1}] 28.85 [expr {$gate + 0.1}] 38.1
        via via2 $gate 29.0
    }
    mirror_rect m2 4.0 29.4 8.02 29.6
    foreach x {6.4 13.6} {
        via via2 $x 29.5
        ota_up $x 29.5
    }
    rect m2 4.99 28.9 15.01 29.1
    via via2 12.65 29.0
    ota_up 12.65 29.0
    rect m3 4.59 46.0 19.6 46.2
    via via3 19.1 46.1

    # PORTS
    foreach {net x1 y1 x2 y2} [list \
        INP 8.75 0 9.25 $top  INN 10.75 0 11.25 $top  OUTP 16.7 0 17.2 $top \
        OUTN 2.8 0 3.3 $top  CMC 4.8 0 5.3 [expr {[lindex $::cmc_swap 0] + 0.3}]  VBN 11.7 6.18 12.4 6.88 \
        VBNC 7.0 9.12 7.7 9.82  VBP 12.3 28.65 13.0 29.35  VBPC 7.2 27.13 7.9 27.83 \
        VDDH 18.6 0 19.6 $top  VSS 0.4 0 1.4 $top \
    ] {
        box values $x1 $y1 $x2 $y2
        label $net c metal4
        select area label
        port make
        select clear
    }
    box values 0 0 0 0
}

proc cmfb_square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A cut with optional pads on the metal below and above (0 leaves that metal to the stub)
proc cmfb_via {cut x y {below 0.2} {above 0.2}} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $cut]
    foreach metal $metals half [list $below $above] {
        if {$half > 0} {cmfb_square $metal $x $y $half}
    }
    cmfb_square $cut $x $y 0.1
}

proc cmfb_vline {layer x y1 y2 {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc cmfb_hline {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc cmfb_place {name cx cy flip} {
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [format %.3f [expr {$cx - $width / 2.0}]] [format %.3f [expr {$cy - $height / 2.0}]]
    if {$flip} {sideways}
    select clear
}

# The CMC and VCM corridors start above the hold capacitors.
set inner_start 12.0

proc draw_cmfb {} {
    load cmfb -silent
    box values 0 0 0 0

    set top 31.8
    set row1 21.5
    set row2 27.7

    # DEVICES
    # name type w x y mirrored
    set devices {
        xs2tn_n nmos 1.0  3.275 row1 0
        xs1tn   nmos 0.6  5.965 row1 0
        xd1tn   nmos 0.3  8.655 row1 0
        xd1tp   nmos 0.3 11.345 row1 1
        xs1tp   nmos 0.6 14.035 row1 1
        xs2tp_n nmos 1.0 16.725 row1 1
        xs2tn_p pmos 1.5  2.100 row2 0
        xd2b    nmos 0.3  5.965 row2 0
        xs2b    nmos 0.6  8.655 row2 0
        xd1b    nmos 0.3 11.345 row2 0
        xs1b    nmos 0.6 14.035 row2 0
        xs2tp_p pmos 1.5 17.900 row2 1
    }
    foreach {name type w x row flip} $devices {
        set l [expr {$type eq "pmos" ? 0.4 : 0.45}]
        # At w 0.3 the default poly contact sits 0.17 um from the drain contact metal (M1.b), so it moves out
        set reach [expr {$w < 0.5 ? 0.28 : 0.22}]
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_hv_$type cmfb_$name w $w l $l nf 1 m 1 guard 1 doports 0 gate_to_polycont $reach
        cmfb_place cmfb_$name $x [set $row] $flip
        set cx($name) $x
        set cy($name) [set $row]
        set gate($name) [expr {$w / 2 + $reach}]
        set ring($name) [expr {$gate($name) + 0.45}]
        set stub($name) [expr {$type eq "pmos" ? 0.39 : 0.415}]
    }

    # STUB AREAS
    # Gate and small drain/source stubs are below the Metal2 minimum area (M2.d), so they are widened here
    foreach {name type w x row flip} $devices {
        set y $cy($name)
        set g $gate($name)
        if {$type eq "pmos"} {
            rect metal2 [expr {$x - 0.13}] [expr {$y + $g - 0.145}] [expr {$x + 0.13}] [expr {$y + $g + 0.43}]
            continue
        }
        foreach sign {1 -1} {
            rect metal2 [expr {$x - 0.115}] [expr {$y + $sign * ($g - 0.145)}] [expr {$x + 0.115}] [expr {$y + $sign * ($g + 0.505)}]
            if {$w < 1} {
                set reach [expr {$g - 0.215}]
                rect metal2 [expr {$x + $sign * 0.315}] [expr {$y - $reach}] [expr {$x + $sign * 0.665}] [expr {$y + $reach}]
            }
            if {$w < 0.5} {
                rect metal1 [expr {$x + $sign * 0.265}] [expr {$y - 0.12}] [expr {$x + $sign * 0.665}] [expr {$y + 0.12}]
            }
        }
    }

    # CAPACITORS
    # name size x y
    set capacitors {
        xholdn 8.2  5.0  6.5
        xholdp 8.2 15.0  6.5
        xswn   5.8  6.2 15.3
        xswp   5.8 13.8 15.3
    }
    foreach {name size x y} $capacitors {
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim cmfb_$name w $size l $size doports 0
        cmfb_place cmfb_$name $x $y 0
    }

    # BUSES
    array set bus {vcm 19.2 sw 19.75 CM1 23.4 CM1B 24.3 CM2 25.2 CM2B 26.1 top 30.2 vddh 30.7}
    # bus from to
    set runs {
        vcm   6.38 14.95
        sw    1.71  9.07
        sw   10.93 18.29
        CM1   5.965 14.035
        CM1B  8.655 12.7
        CM2   3.275 16.725
        CM2B  2.1  17.9
        top   4.95  8.24
        top   9.07 13.62
    }
    foreach {name from to} $runs {
        cmfb_hline metal2 $bus($name) $from $to
    }

    # TERMINALS TO BUSES
    # device side bus (L and R are the drain/source stubs, G the gate)
    set drops {
        xs2tn_n R sw    xs1tn L sw    xs1tn R vcm   xd1tn L sw    xd1tn R sw
        xs2tp_n L sw    xs1tp R sw    xs1tp L vcm   xd1tp L sw    xd1tp R sw
        xs2tn_p L sw    xs2tp_p R sw
        xd2b L top      xd2b R top    xs2b L top    xs2b R top
        xd1b L top      xd1b R top    xs1b L top
        xs2tn_n G CM2   xs1tn G CM1   xd1tn G CM1B
        xd1tp G CM1B    xs1tp G CM1   xs2tp_n G CM2
        xs2b G CM2      xd1b G CM1B   xs1b G CM1
    }
    foreach {name side target} $drops {
        set x $cx($name)
        set y $cy($name)
        set target_y $bus($target)
        if {$side eq "G"} {
            set y [expr {$target_y < $y ? $y - $gate($name) : $y + $gate($name)}]
        } elseif {$side eq "L"} {
            set x [expr {$x - $stub($name)}]
        } else {
            set x [expr {$x + $stub($name)}]
        }
        cmfb_via via2 $x $y 0 0
        cmfb_vline metal3 $x $y $target_y
        cmfb_via via2 $x $target_y 0 0
    }

    # CM2B is the top bus of the gate channel, so these gates reach it on Metal2 without crossing another bus
    foreach name {xs2tn_p xd2b xs2tp_p} {
        set half [expr {[string match *_p $name] ? 0.13 : 0.115}]
        set stub_y [expr {$cy($name) - $gate($name) + 0.145}]
        rect metal2 [expr {$cx($name) - $half}] [expr {$bus(CM2B) - 0.15}] [expr {$cx($name) + $half}] $stub_y
    }

    # OUTPUT SWITCHES TO CORRIDORS
    foreach {name side corridor} {xs2tn_n L 3.05 xs2tn_p R 3.05 xs2tp_n R 16.95 xs2tp_p L 16.95} {
        set sign [expr {$side eq "L" ? -1 : 1}]
        set x [expr {$cx($name) + $sign * $stub($name)}]
        set y $cy($name)
        cmfb_via via2 $x $y 0 0
        rect metal3 [expr {min($x, $corridor) - 0.1}] [expr {$y - 0.2}] [expr {max($x, $corridor) + 0.1}] [expr {$y + 0.2}]
        cmfb_via via3 $corridor $y 0 0
    }

    # CORRIDOR TAPS
    cmfb_via via2 14.95 $bus(vcm) 0 0.2
    cmfb_via via3 14.95 $bus(vcm) 0 0
    cmfb_via via2 4.95 $bus(top) 0 0.2
    cmfb_via via3 4.95 $bus(top) 0 0

    # SUBSTRATE TAPS
    set previous ""
    foreach name {xs2tn_n xs1tn xd1tn xd1tp xs1tp xs2tp_n} {
        if {$previous ne ""} {
            rect metal1 [expr {$cx($previous) + 0.9}] [expr {$row1 - 0.2}] [expr {$cx($name) - 0.9}] [expr {$row1 + 0.2}]
        }
        set previous $name
    }
    rect metal1 0.7 [expr {$row1 - 0.2}] [expr {$cx(xs2tn_n) - 0.9}] [expr {$row1 + 0.2}]
    cmfb_via via1 0.9 $row1 0.2 0.2
    cmfb_via via2 0.9 $row1 0 0.2
    cmfb_via via3 0.9 $row1 0 0
    foreach {lower upper} {xs1tn xd2b xd1tn xs2b xd1tp xd1b xs1tp xs1b} {
        set x [expr {$cx($lower) + 0.5}]
        set y1 [expr {$row1 + $ring($lower) - 0.1}]
        set y2 [expr {$row2 - $ring($upper) + 0.1}]
        rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }

    # WELL TAPS
    foreach name {xs2tn_p xs2tp_p} {
        rect metal1 [expr {$cx($name) - 0.15}] [expr {$row2 + 1.3}] [expr {$cx($name) + 0.15}] $bus(vddh)
    }
    cmfb_hline metal1 $bus(vddh) 2.1 19.1
    cmfb_via via1 19.1 $bus(vddh) 0 0.2
    cmfb_via via2 19.1 $bus(vddh) 0 0.2
    cmfb_via via3 19.1 $bus(vddh) 0 0

    # HOLD CAPACITORS
    # The top plates leave below both capacitors to the CMC shields that run between each output
    # and its rail, so that the CMC and VCM corridors need not pass under either bottom plate.
    rect metal6 8.5 5.6 11.5 7.4
    foreach {x shield} {5.05 2.375  14.95 17.625} {
        rect metal6 [expr {$x - 0.82}] 0.54 [expr {$x + 0.82}] 3.0
        cmfb_square via5 $x 1.17 0.31
        cmfb_square via4 $x 1.17 0.1
        cmfb_square metal4 $x 1.17 0.3
        cmfb_square via3 $x 1.17 0.1
        cmfb_hline metal3 1.17 $x $shield
        cmfb_square via3 $shield 1.17 0.1
    }
    foreach x {3.05 16.95} {
        rect metal5 [expr {$x - 0.25}] 1.1 [expr {$x + 0.25}] 1.9
        cmfb_square via4 $x 1.3 0.1
    }

    # SWITCHED CAPACITORS
    rect metal6 8.3 16.0 11.7 20.1
    cmfb_square via5 10.0 19.36 0.31
    cmfb_square via4 10.0 19.36 0.1
    rect metal4 9.7 19.05 10.3 [expr {$bus(top) + 0.25}]
    cmfb_via via3 10.0 $bus(top) 0 0
    cmfb_via via2 10.0 $bus(top) 0 0.2
    foreach x {7.0 13.0} {
        rect metal5 [expr {$x - 0.25}] 18.7 [expr {$x + 0.25}] 19.35
        cmfb_square via4 $x 19.15 0.1
        rect metal4 [expr {$x - 0.15}] 18.95 [expr {$x + 0.15}] 19.9
        cmfb_via via3 $x $bus(sw) 0.2 0
        cmfb_via via2 $x $bus(sw) 0 0
    }

    # BIAS INPUT
    cmfb_vline metal3 [expr {$cx(xs1b) + $stub(xs1b)}] $row2 30.9
    cmfb_via via2 [expr {$cx(xs1b) + $stub(xs1b)}] $row2 0 0
    rect metal3 12.5 30.75 14.55 31.05

    # PORTS
    set port_index 0
    foreach {name x1 x2 y} [list OUTP 16.7 17.2 0 OUTN 2.8 3.3 0 CMC 4.8 5.3 $::inner_start VCM 14.7 15.2 $::inner_start] {
        rect metal4 $x1 $y $x2 $top
        label $name c metal4
        port make [incr port_index]
    }
    foreach {name x y} [list VBCM 12.7 30.9 CM1 7.3 23.4 CM1B 12.7 24.3 CM2 7.3 25.2 CM2B 12.7 26.1] {
        if {$name ne "VBCM"} {
            cmfb_via via2 $x $y 0 0.2
        }
        cmfb_via via3 $x $y 0 0
        cmfb_square metal4 $x $y 0.3
        label $name c metal4
        port make [incr port_index]
    }
    # The rails change sides twice under the hold capacitors, so that each output plate lies over
    # VSS and VDDH for equal lengths.
    lassign {2.0 6.7} low high
    rect metal4 0.4 0 1.4 [expr {$low + 0.3}]
    rect metal4 18.6 0 19.6 [expr {$low + 1.2}]
    rail_cross $low
    rect metal4 0.4 [expr {$low + 0.6}] 1.4 [expr {$high + 0.3}]
    rect metal4 18.6 [expr {$low + 1.5}] 19.6 [expr {$high + 1.2}]
    rail_cross $high
    foreach {name x1 x2 y} [list VDDH 18.6 19.6 [expr {$high + 1.5}] VSS 0.4 1.4 [expr {$high + 0.6}]] {
        rect metal4 $x1 $y $x2 $top
        label $name c metal4
        port make [incr port_index]
    }

    # The capacitor plates stop 0.3 um short of both edges to keep 0.6 um to the next column, so a boundary sets the 20 um width
    property FIXED_BBOX [list 0 0 20 $top]
    select top cell
    box values 0 0 0 0
}

proc core_port {net x1 y1 x2 y2 {layer metal4}} {
    lappend ::core_ports $net $layer $x1 $y1 $x2 $y2
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    select area label
    port make
    select clear
}

proc draw_core {} {
    foreach cell {cds_pair feedback ota cmfb} {draw_$cell}
    load core -silent
    box values 0 0 0 0

    # STACK
    # Along the column from the outputs up to the column line, 1 um apart
    # Cells are placed by their own origin, each height is its drawn top, and only the CDS pair
    # reaches below its origin.
    set gap 1.0
    set y 0.0
    array set height [list cmfb 31.8 ota 46.8 feedback $::feedback_top cds_pair [expr {56.9 + $::cs_lift}]]
    array set below [list cmfb 0 ota 0 feedback 0 cds_pair $::cs_lift]
    foreach {cell id} {cmfb xcmfb ota xota feedback xfb cds_pair xcds} {
        set start($cell) $y
        set y [expr {$y + $below($cell)}]
        box values 0 $y 0 $y
        getcell $cell child 0 0
        identify $id
        select clear
        set base($cell) $y
        set y [expr {$y + $height($cell)}]
        set end($cell) $y
        set y [expr {$y + $gap}]
    }
    set top $end(cds_pair)
    set ::end_cmfb $end(cmfb)

    # CORRIDORS
    # Each runs from the first to the last cell that uses it. The rails change sides inside the
    # cells and are joined across the gaps only. CMC also runs as a shield beside each output up
    # through the amplifier, and a VSS strip runs between it and the rail. CMC beside the VDDH
    # rail took 11 fF to VDDH, and a VDDH step then moved the auto-zero level by 57 mV/V.
    lassign $::cmc_swap cmc_low vcm_swap cmc_high
    foreach {lower upper} {cmfb ota  ota feedback  feedback cds_pair} {
        rect metal4 0.4 [expr {$end($lower) - 0.5}] 1.4 [expr {$start($upper) + 0.5}]
        rect metal4 18.6 [expr {$end($lower) - 0.5}] 19.6 [expr {$start($upper) + 0.5}]
    }
    foreach {net x1 x2 from to} [list \
        OUTN 2.8 3.3 0 $end(feedback)  OUTP 16.7 17.2 0 $end(feedback) \
        CMC 4.8 5.3 $::inner_start [expr {$base(ota) + $cmc_low + 0.3}] \
        CMC 14.7 15.2 [expr {$base(ota) + $cmc_high - 0.3}] $end(ota) \
        VCM 14.7 15.2 $::inner_start [expr {$base(ota) + $vcm_swap + 0.3}] \
        VCM 4.8 5.3 [expr {$base(ota) + $vcm_swap - 0.3}] [expr {$base(feedback) + 0.6}] \
        CMC 2.2 2.55 0 $end(ota)  CMC 17.45 17.8 0 $end(ota) \
        VSS 1.65 1.95 0 $end(ota)  VSS 18.05 18.35 0 $end(ota) \
        INP 8.75 9.25 $base(ota) [expr {$start(cds_pair) + 0.5}] \
        INN 10.75 11.25 $base(ota) [expr {$start(cds_pair) + 0.5}] \
    ] {
        rect metal4 $x1 $from $x2 $to
    }
    # The strips join the rail where it is VSS: the left one in the amplifier, the right one
    # between the two rail swaps of the CMFB cell.
    rect metal4 1.4 [expr {$base(ota) + 1.0}] 1.65 [expr {$base(ota) + 1.6}]
    rect metal4 18.35 4.8 18.6 5.4

    # PORTS
    # Corridor ports are labelled in the first gap, pads where each cell has them.
    set label_y [expr {$end(cmfb) + 0.2}]
    foreach {net x1 x2} {VSS 0.4 1.4  VDDH 18.6 19.6  OUTN 2.8 3.3  OUTP 16.7 17.2  VCM 14.7 15.2} {
        core_port $net $x1 $label_y $x2 [expr {$label_y + 0.6}]
    }
    foreach {cell net x1 y1 x2 y2} {
        cds_pair COL    2.2 28.0   2.8 28.6
        feedback G1B    4.5 11.475  5.3 12.075
        feedback G1     4.5 12.325  5.3 12.925
        feedback AZ     4.5 23.9    5.3 24.5
        feedback AZB    4.5 24.75   5.3 25.35
        ota      VBN   11.7 6.18   12.4 6.88
        ota      VBNC   7.0 9.12    7.7 9.82
        ota      VBP   12.3 28.65  13.0 29.35
        ota      VBPC   7.2 27.13   7.9 27.83
        cmfb     CM1    7.0 23.1    7.6 23.7
        cmfb     CM2    7.0 24.9    7.6 25.5
        cmfb     CM1B  12.4 24.0   13.0 24.6
        cmfb     CM2B  12.4 25.8   13.0 26.4
        cmfb     VBCM  12.4 30.6   13.0 31.2
    } {
        core_port $net $x1 [expr {$base($cell) + $y1}] $x2 [expr {$base($cell) + $y2}]
    }
    foreach {net x y1 y2} {SRST 5.0 24.175 24.925  XFER 10.0 24.175 24.925  SSIG 15.0 24.175 24.925
                           SRSTB 5.0 31.325 32.075  XFERB 10.0 31.325 32.075  SSIGB 15.0 31.325 32.075} {
        core_port $net [expr {$x - 0.115}] [expr {$base(cds_pair) + $y1}] [expr {$x + 0.115}] [expr {$base(cds_pair) + $y2}] metal2
    }
    box values 0 0 0 0
}

# Strap below the array at y from x1 to x2, joined to the corridor of each column between its own left and right
proc array_strap {net y x1 x2 corridor_left corridor_right} {
    rect metal3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    foreach column {0 1 2} {
        set left [expr {20.0 * $column + $corridor_left}]
        set right [expr {20.0 * $column + $corridor_right}]
        rect metal4 $left [expr {$y - 0.3}] $right 0
        via via3 [expr {($left + $right) / 2.0}] $y
    }
    box values $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    label $net c metal3
    select area label
    port make
    select clear
}

proc draw_core_array {} {
    load core_array -silent
    box values 0 0 0 0

    # COLUMNS
    foreach column {0 1 2} {
        box values [expr {20.0 * $column}] 0 [expr {20.0 * $column}] 0
        getcell core child 0 0
        identify xcol$column
        select clear
    }

    # SHARED NETS
    # The rails are joined below the columns on Metal3, clear of every corridor that ends at y = 0.
    array_strap VSS -0.9 0.4 41.4 0.4 1.4
    array_strap VDDH -2.1 18.6 59.6 18.6 19.6

    # VCM starts above the hold capacitors, so its strap crosses the first gap on Metal5.
    set gap [expr {$::end_cmfb + 0.5}]
    rect metal5 14.7 [expr {$gap - 0.3}] 55.2 [expr {$gap + 0.3}]
    foreach column {0 1 2} {
        via via4 [expr {20.0 * $column + 14.95}] $gap
    }
    box values 14.7 [expr {$gap - 0.3}] 55.2 [expr {$gap + 0.3}]
    label VCM c metal5
    select area label
    port make
    select clear

    # COLUMN PORTS
    foreach column {0 1 2} {
        foreach {net layer x1 y1 x2 y2} $::core_ports {
            if {$net in {VSS VDDH VCM}} continue
            set x1 [expr {20.0 * $column + $x1}]
            set x2 [expr {20.0 * $column + $x2}]
            rect $layer $x1 $y1 $x2 $y2
            box values $x1 $y1 $x2 $y2
            label $net$column c $layer
            select area label
            port make
            select clear
        }
    }
    box values 0 0 0 0
}

# BUILD
# Run from the project's root. The GDS and the cells' .mag files go to build/layout.
if {[catch {
    draw_core
    draw_core_array
    file mkdir build/layout
    cd build/layout
    load core
    writeall force
    gds write core
    load core_array
    gds write core_array
} message]} {
    puts stderr "core.tcl: $message"
    exit 1
}
quit -noprompt

# Achtic delay line: 22 identical pair cells in one row, drawn in Magic
# Run from the project's root: magic -dnull -noconsole -rcfile <kit magicrc> layout/delay_line.tcl
# Writes build/layout/delay_line.mag, .gds

file mkdir build/layout
cd build/layout
drc off
snap internal

# paint one rectangle, corners in um
# box values take microns here (the kit's magicrc sets the units); round to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

# rules of the kit's Magic generator (fet and via pitch)
set gate 0.13
set pitch 0.51        ;# contact stripe to contact stripe across one gate
set end 0.15          ;# diffusion end to first stripe centre
set stripe 0.13       ;# half width of a Metal1 stripe
set stage_width 6.0   ;# one inverter a column, two a pair cell

# rows, bottom to top (um)
set vss_rail {0.0 0.6}
set ptap_row {0.1 0.5}
set vbn_bar {0.95 1.15}
set vbn_strap {0.85 1.25}
set mns_diff {1.45 3.45}
set vn_bar {3.75 4.05}
set mni_diff {4.35 6.85}
set in_bar {7.05 7.25}
set well_bottom 7.2
set out_bar {7.4 7.7}
set mpi_diff {8.0 10.5}
set vp_bar {10.8 11.1}
set mps_diff {11.4 13.4}
set vbp_bar {13.65 13.85}
set vbp_strap {13.55 13.95}
set vdd_rail {14.2 14.8}
set ntap_row {14.3 14.7}
set well_top 15.0

# device columns start here; the gate contacts sit to their left
set device_x 1.2
set contact_x {0.27 0.43}

# Multi-finger transistor as a horizontal strip with vertical gates. Returns the x of each contact stripe,
# source first. Metal1 stripes cover the contacts; the caller runs them up or down to the bars.
proc fet {diff gate_type contact x y0 y1 fingers} {
    global gate pitch end stripe
    set length [expr {2 * $end + $fingers * $pitch}]
    rect $diff $x $y0 [expr {$x + $length}] $y1
    set stripes {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set centre [expr {$x + $end + $k * $pitch}]
        lappend stripes $centre
        rect m1 [expr {$centre - $stripe}] $y0 [expr {$centre + $stripe}] $y1
        rect $contact [expr {$centre - 0.08}] [expr {$y0 + 0.07}] [expr {$centre + 0.08}] [expr {$y1 - 0.07}]
        if {$k < $fingers} {
            set left [expr {$centre + $pitch / 2.0 - $gate / 2.0}]
            rect $gate_type $left $y0 [expr {$left + $gate}] $y1
            rect poly $left [expr {$y0 - 0.18}] [expr {$left + $gate}] $y0
            rect poly $left $y1 [expr {$left + $gate}] [expr {$y1 + 0.18}]
        }
    }
    return $stripes
}

# Gate poly of a strip: every finger run from the diffusion edge to a poly bar, the bar run left to the
# column's contacts
proc gates {x0 stripes y_edge bar_y0 bar_y1} {
    global gate pitch contact_x
    foreach centre [lrange $stripes 0 end-1] {
        set left [expr {$centre + $pitch / 2.0 - $gate / 2.0}]
        if {$y_edge > $bar_y1} {
            rect poly $left $bar_y0 [expr {$left + $gate}] $y_edge
        } else {
            rect poly $left $y_edge [expr {$left + $gate}] $bar_y1
        }
    }
    set last [expr {[lindex $stripes end-1] + $pitch / 2.0 + $gate / 2.0}]
    rect poly [expr {$x0 + [lindex $contact_x 0] - 0.07}] $bar_y0 $last $bar_y1
}

# Poly contact at the left end of a bar; returns the bar's centre
proc gate_contact {x0 bar} {
    global contact_x
    set centre [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
    set xc0 [expr {$x0 + [lindex $contact_x 0]}]
    set xc1 [expr {$x0 + [lindex $contact_x 1]}]
    rect poly [expr {$xc0 - 0.07}] [expr {$centre - 0.15}] [expr {$xc1 + 0.07}] [expr {$centre + 0.15}]
    rect pc $xc0 [expr {$centre - 0.08}] $xc1 [expr {$centre + 0.08}]
    return $centre
}

# Run a list of Metal1 stripes from y0 to y1
proc risers {stripes y0 y1} {
    global stripe
    foreach centre $stripes {
        rect m1 [expr {$centre - $stripe}] $y0 [expr {$centre + $stripe}] $y1
    }
}

proc evens {items} {
    set out {}
    foreach {a b} $items { lappend out $a }
    return $out
}

proc odds {items} {
    set out {}
    foreach {a b} $items { if {$b ne ""} { lappend out $b } }
    return $out
}

# One starved inverter in a column from x0
proc stage {x0} {
    global device_x vn_bar vp_bar out_bar in_bar vbn_bar vbp_bar
    global mns_diff mni_diff mpi_diff mps_diff vss_rail vdd_rail stage_width stripe contact_x
    set x [expr {$x0 + $device_x}]

    # starve NMOS, 4 x 2 um: sources down to vss, drains up to vn
    set mns [fet ndiff nfet ndc $x {*}$mns_diff 4]
    risers [evens $mns] [lindex $vss_rail 1] [lindex $mns_diff 0]
    risers [odds $mns] [lindex $mns_diff 1] [lindex $vn_bar 1]
    gates $x0 $mns [lindex $mns_diff 0] {*}$vbn_bar

    # switch NMOS, 1 x 2.5 um: source down to vn, drain up to out
    set mni [fet ndiff nfet ndc $x {*}$mni_diff 1]
    risers [lrange $mni 0 0] [lindex $vn_bar 0] [lindex $mni_diff 0]
    risers [lrange $mni 1 1] [lindex $mni_diff 1] [lindex $out_bar 1]
    rect m1 [expr {[lindex $mni 0] - $stripe}] [lindex $vn_bar 0] \
        [expr {[lindex [odds $mns] end] + $stripe}] [lindex $vn_bar 1]

    # switch PMOS, 2 x 2.5 um: sources up to vp, drain down to out
    set mpi [fet pdiff pfet pdc $x {*}$mpi_diff 2]
    risers [evens $mpi] [lindex $mpi_diff 1] [lindex $vp_bar 1]
    risers [odds $mpi] [lindex $out_bar 0] [lindex $mpi_diff 0]

    # starve PMOS, 8 x 2 um: sources up to vdd, drains down to vp
    set mps [fet pdiff pfet pdc $x {*}$mps_diff 8]
    risers [evens $mps] [lindex $mps_diff 1] [lindex $vdd_rail 0]
    risers [odds $mps] [lindex $vp_bar 0] [lindex $mps_diff 0]
    rect m1 [expr {[lindex $mpi 0] - $stripe}] [lindex $vp_bar 0] \
        [expr {[lindex [odds $mps] end] + $stripe}] [lindex $vp_bar 1]
    gates $x0 $mps [lindex $mps_diff 1] {*}$vbp_bar

    # both switch gates on one poly bar between them
    gates $x0 $mpi [lindex $mpi_diff 0] {*}$in_bar
    gates $x0 $mni [lindex $mni_diff 1] {*}$in_bar

    # bias gates: contact, pad and a via up to the strap
    foreach bar [list $vbn_bar $vbp_bar] {
        set c [gate_contact $x0 $bar]
        rect m1 [expr {$x0 + [lindex $contact_x 0] - 0.05}] [expr {$c - 0.15}] [expr {$x0 + 0.9}] [expr {$c + 0.15}]
        rect via1 [expr {$x0 + 0.6}] [expr {$c - 0.1}] [expr {$x0 + 0.8}] [expr {$c + 0.1}]
    }

    # input contact, its pad joined to the previous column's out bar at the column edge
    set c [gate_contact $x0 $in_bar]
    rect m1 $x0 [expr {$c - 0.13}] [expr {$x0 + [lindex $contact_x 1] + 0.09}] [lindex $out_bar 1]

    # out bar from the switch drains to the next column's edge
    rect m1 [expr {[lindex $mni 1] - $stripe}] [lindex $out_bar 0] [expr {$x0 + $stage_width}] [lindex $out_bar 1]
    return [expr {([lindex $mni 1])}]
}

# Pair cell: two columns, rails, straps, ties and the well along its whole width
proc pair_cell {} {
    global stage_width vss_rail ptap_row vdd_rail ntap_row vbn_strap vbp_strap well_bottom well_top
    set width [expr {2 * $stage_width}]
    cellname create delay_pair
    edit
    load delay_pair
    stage 0
    stage $stage_width

    rect m1 0 {*}[lrange $vss_rail 0 0] $width [lindex $vss_rail 1]
    rect m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
    rect m2 0 [lindex $vbn_strap 0] $width [lindex $vbn_strap 1]
    rect m2 0 [lindex $vbp_strap 0] $width [lindex $vbp_strap 1]
    rect nwell 0 $well_bottom $width $well_top

    # substrate and well ties along the rails
    rect psd 0 [lindex $ptap_row 0] $width [lindex $ptap_row 1]
    rect psc 0.2 [expr {[lindex $ptap_row 0] + 0.12}] [expr {$width - 0.2}] [expr {[lindex $ptap_row 1] - 0.12}]
    rect nsd 0 [lindex $ntap_row 0] $width [lindex $ntap_row 1]
    rect nsc 0.2 [expr {[lindex $ntap_row 0] + 0.12}] [expr {$width - 0.2}] [expr {[lindex $ntap_row 1] - 0.12}]
    save delay_pair
}

# The line: dummy pair, 20 pair cells, dummy pair, all one cell in one orientation
proc line {} {
    global stage_width well_bottom well_top vss_rail vdd_rail vbn_strap vbp_strap out_bar in_bar
    set pitch_x [expr {2 * $stage_width}]
    set cells 22
    cellname create delay_line
    edit
    load delay_line
    for {set k 0} {$k < $cells} {incr k} {
        box values [grid [expr {$k * $pitch_x}]] 0 [grid [expr {$k * $pitch_x}]] 0
        getcell delay_pair
        identify pair_$k
    }
    set length [expr {$cells * $pitch_x}]

    # the well runs on past both ends for its tie enclosure
    rect nwell -1.0 $well_bottom [expr {$length + 1.0}] $well_top

    # ports, in the schematic's order
    set index 1
    set y0 [expr {[lindex $out_bar 0] + 0.05}]
    set y1 [expr {[lindex $out_bar 1] - 0.05}]
    rect m1 0.05 $y0 0.45 $y1
    port_label in m1 0.05 $y0 0.45 $y1 $index
    for {set tap 0} {$tap < 40} {incr tap} {
        set x [expr {($tap + 2) * $stage_width + 3.0}]
        rect m1 $x $y0 [expr {$x + 0.4}] $y1
        port_label tap$tap m1 $x $y0 [expr {$x + 0.4}] $y1 [incr index]
    }
    set x [expr {$stage_width + 3.0}]
    rect m1 $x $y0 [expr {$x + 0.4}] $y1
    port_label s0in m1 $x $y0 [expr {$x + 0.4}] $y1 [incr index]
    foreach {name layer band} [list vbp m2 $vbp_strap vbn m2 $vbn_strap vdd m1 $vdd_rail vss m1 $vss_rail] {
        set b0 [expr {[lindex $band 0] + 0.05}]
        set b1 [expr {[lindex $band 1] - 0.05}]
        rect $layer 0.05 $b0 0.45 $b1
        port_label $name $layer 0.05 $b0 0.45 $b1 [incr index]
    }
    save delay_line
}

pair_cell
line
gds write delay_line.gds
quit -noprompt

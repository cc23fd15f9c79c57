# tcam_cell layout, two SRAM halves drawn as mirror images

source [file join [file dirname [info script]] devices.tcl]

namespace eval tcam {
    # device widths (um), the same as in xschem/tcam_cell.sch
    variable pullup_width 0.75
    variable pulldown_width 1.2
    variable access_width 0.42
    variable compare_width 0.5

    variable width 7.2
    variable height 5.4

    # rails as {bottom top}
    # The devices sit 0.3 um up from the lower edge to leave room for a mirrored row.
    variable base 0.3
    variable ml_rail {0.85 1.15}
    variable vss_rail {1.40 1.80}
    variable wl_rail {3.00 3.35}
    variable vdd_rail {4.65 5.05}

    # gap between the n and p devices under the word line, in the half's own
    # coordinates (the rails less base)
    # The n devices hang down from n_top and the pull-ups stand on p_bottom.
    variable n_top 2.60
    variable p_bottom 3.21
}

# X half, left of the centre line
# The Y half is this one mirrored.
proc tcam::half {bl blb search} {
    variable pullup_width
    variable pulldown_width
    variable access_width
    variable compare_width
    variable n_top
    variable p_bottom
    variable base
    variable ml_rail
    variable vss_rail
    set c 1.8

    # columns
    # Gate XB and gate X stand either side of the shared sources, each storage node
    # is contacted beside the gate of its own inverter, and the two gate contacts
    # sit between the gates.
    set gate_xb [expr {$c - 0.365}]
    set gate_x [expr {$c + 0.365}]
    set node_x [expr {$gate_xb - 0.215}]
    set node_xb [expr {$gate_x + 0.215}]
    set contact_xb [expr {$c - 0.24}]
    set contact_x [expr {$c + 0.24}]

    # rows
    set pulldown_bottom [expr {$n_top - $pulldown_width}]
    set access_bottom [expr {$n_top - $access_width}]
    set pullup_top [expr {$p_bottom + $pullup_width}]
    set ml_centre [expr {([lindex $ml_rail 0] + [lindex $ml_rail 1]) / 2 - $base}]
    set vss_top [expr {[lindex $vss_rail 1] - $base}]

    # gate contact row and the two crossing rows 0.17 um clear of it
    # A poly contact keeps 0.19 um from n diffusion but 0.235 um from p diffusion,
    # so the row sits low in the gap.
    set gap_row [expr {$n_top + 0.275}]
    set xb_row [expr {$gap_row - 0.425}]
    set x_row [expr {$gap_row + 0.425}]

    # compare stack: matchline contact, gate X, gate SLB, VSS contact
    set compare_top [expr {$pulldown_bottom - 0.27}]
    set compare_bottom [expr {$compare_top - $compare_width}]
    set gate_search [expr {$gate_x + 0.36}]
    set ml_contact [expr {$gate_x - 0.215}]
    set vss_contact [expr {$gate_search + 0.215}]
    dev::rect ndiff [expr {$ml_contact - 0.145}] $compare_bottom [expr {$vss_contact + 0.145}] $compare_top
    dev::poly_line $gate_search 0.15 [expr {$compare_top + 0.13}]
    foreach x [list $ml_contact $vss_contact] {
        dev::sd_contact nfet $x [expr {$compare_bottom + 0.06}] [expr {$compare_top - 0.06}]
    }
    dev::rect li [expr {$ml_contact - 0.085}] [expr {$ml_centre - 0.085}] [expr {$ml_contact + 0.085}] $compare_bottom
    dev::mcon $ml_contact $ml_centre
    dev::rect li [expr {$vss_contact - 0.085}] $compare_top [expr {$vss_contact + 0.085}] 1.42
    dev::mcon $vss_contact 1.335

    # search line gate to its metal2 line
    dev::poly_contact [expr {$c + 0.69}] 0.15 x
    dev::via_stack [expr {$c + 0.69}] 0.15 x y

    # pull-downs and access devices in one diffusion, the access band on top
    dev::rect ndiff [expr {$c - 1.265}] $access_bottom [expr {$c + 1.265}] $n_top
    dev::rect ndiff [expr {$node_x - 0.145}] $pulldown_bottom [expr {$node_xb + 0.145}] $n_top

    # pull-ups
    dev::rect pdiff [expr {$node_x - 0.145}] $p_bottom [expr {$node_xb + 0.145}] $pullup_top

    # gates XB and X, X also down through the compare stack
    dev::poly_line $gate_xb [expr {$pulldown_bottom - 0.13}] [expr {$pullup_top + 0.13}]
    dev::poly_line $gate_x [expr {$compare_bottom - 0.13}] [expr {$pullup_top + 0.13}]

    # word-line gates, contacted in the gap outside the storage straps
    foreach side {-1 1} {
        dev::poly_line [expr {$c + $side * 0.905}] [expr {$access_bottom - 0.13}] [expr {$gap_row + 0.165}]
        dev::poly_contact [expr {$c + $side * 1.03}] $gap_row y
        dev::mcon [expr {$c + $side * 1.03}] $gap_row
    }

    # bitline contacts and their stacks to metal2
    foreach side {-1 1} {
        set x [expr {$c + $side * 1.12}]
        dev::sd_contact nfet $x [expr {$access_bottom + 0.06}] [expr {$n_top - 0.145}]
        dev::via_stack $x [expr {($access_bottom + $n_top) / 2}] x x
    }

    # storage straps, one contact at each edge of the gap
    # The pull-up drain is contacted right beside its gate, so it is no longer than
    # the schematic's 0.29 um. The n contact and the strap stand 0.09 um further
    # out, away from the other node's gate contact.
    foreach x [list $node_x $node_xb] side {-1 1} {
        set strap [expr {$x + $side * 0.09}]
        dev::rect ndc [expr {$strap - 0.085}] [expr {$n_top - 0.23}] [expr {$strap + 0.085}] [expr {$n_top - 0.06}]
        dev::rect pdc [expr {$x - 0.085}] [expr {$p_bottom + 0.06}] [expr {$x + 0.085}] [expr {$p_bottom + 0.23}]
        dev::rect li [expr {$strap - 0.085}] [expr {$n_top - 0.31}] [expr {$strap + 0.085}] [expr {$p_bottom + 0.31}]
        dev::rect li [expr {$x - 0.085}] [expr {$p_bottom - 0.02}] [expr {$x + 0.085}] [expr {$p_bottom + 0.31}]
    }

    # sources, one contact each at the far edge from the gap
    set vss_mcon [expr {min($pulldown_bottom + 0.065, $vss_top - 0.035)}]
    dev::sd_contact nfet $c [expr {$pulldown_bottom + 0.06}] [expr {$pulldown_bottom + 0.23}]
    dev::rect li [expr {$c - 0.085}] [expr {$vss_mcon - 0.085}] [expr {$c + 0.085}] $pulldown_bottom
    dev::mcon $c $vss_mcon
    set vdd_cut [expr {$pullup_top - 0.23}]
    dev::rect pdc [expr {$c - 0.085}] $vdd_cut [expr {$c + 0.085}] [expr {$vdd_cut + 0.17}]
    dev::rect li [expr {$c - 0.085}] [expr {max($vdd_cut - 0.08, $x_row + 0.255)}] [expr {$c + 0.085}] 4.50

    # A short pull-up leaves no room below its source contact for the li overhang,
    # which then goes sideways.
    if {$vdd_cut - 0.08 < $x_row + 0.255} {
        dev::rect li [expr {$c - 0.17}] $vdd_cut [expr {$c + 0.17}] [expr {$vdd_cut + 0.17}]
    }

    # cross-coupling
    # Both gate contacts share the one row that fits in the gap, so XB reaches its
    # gate over the pull-downs and X reaches its gate over the pull-ups.
    dev::poly_contact $contact_xb $gap_row y
    dev::poly_contact $contact_x $gap_row y
    dev::rect li [expr {$contact_xb - 0.085}] [expr {$xb_row - 0.085}] [expr {$node_xb + 0.085}] [expr {$xb_row + 0.085}]
    dev::rect li [expr {$contact_xb - 0.085}] $xb_row [expr {$contact_xb + 0.085}] $gap_row
    dev::rect li [expr {$node_x - 0.085}] [expr {$x_row - 0.085}] [expr {$contact_x + 0.085}] [expr {$x_row + 0.085}]
    dev::rect li [expr {$contact_x - 0.085}] $gap_row [expr {$contact_x + 0.085}] $x_row

    # metal2 lines, full height of the cell
    variable height
    set y1 [expr {-$base}]
    set y2 [expr {$height - $base}]
    foreach x [list [expr {$c - 1.12}] [expr {$c + 0.69}] [expr {$c + 1.12}]] {
        dev::rect m2 [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] $y2
    }
    dev::pin $bl [dict get {BLX 2 BLY 4} $bl] m2 [expr {$c - 1.22}] $y1 [expr {$c - 1.02}] $y2
    dev::pin $blb [dict get {BLXB 3 BLYB 5} $blb] m2 [expr {$c + 1.02}] $y1 [expr {$c + 1.22}] $y2
    dev::pin $search [dict get {SLB 7 SL 6} $search] m2 [expr {$c + 0.59}] $y1 [expr {$c + 0.79}] $y2
}

proc tcam::draw {} {
    variable width
    variable height
    variable ml_rail
    variable vss_rail
    variable wl_rail
    variable vdd_rail
    variable p_bottom
    variable base

    dev::shifted 0 $base {
        half BLX BLXB SLB
        dev::mirrored [expr {$width / 2}] {
            half BLY BLYB SL
        }

        # well and taps
        # The well runs up to the top edge so that a row mirrored above shares it.
        dev::rect nwell 0 [expr {$p_bottom - 0.18}] $width [expr {$height - $base}]
        dev::tap ntap 0.18 [expr {$width - 0.18}] 4.525 1
        dev::tap ptap [expr {$width / 2 - 0.205}] [expr {$width / 2 + 0.205}] 1.30 1
    }

    # rails, full width so that neighbours join by abutment
    foreach rail [list $wl_rail $ml_rail $vdd_rail $vss_rail] name {WL ML VDD VSS} index {1 8 9 10} use {signal signal power ground} {
        lassign $rail y1 y2
        dev::rect m1 0 $y1 $width $y2
        dev::pin $name $index m1 0 $y1 $width $y2 $use
    }
}

proc draw_tcam_cell {} {
    load tcam_cell -silent

    # start from an empty cell even where a saved tcam_cell.mag was found
    box values -10um -10um 20um 20um
    erase
    erase labels

    tcam::draw
}

# a script that sets layout_library before sourcing this file gets the procs only
if {![info exists layout_library]} {
    drc style drc(full)
    draw_tcam_cell
    file mkdir build/layout
    save build/layout/tcam_cell.mag
    quit -noprompt
}

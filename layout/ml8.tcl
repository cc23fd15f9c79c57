# ml8: eight tcam_cell on one matchline with ml_sense at the sense end

set layout_library 1
source [file join [file dirname [info script]] tcam_cell.tcl]
source [file join [file dirname [info script]] ml_sense.tcl]

namespace eval ml8 {
    variable cells 8
    variable pitch 7.2
    # room between the last cell and ml_sense for the VSS strap, whose rails sit at other heights
    variable gap 1.0
}

proc ml8::place {cell x} {
    box ${x}um 0um ${x}um 0um
    getcell $cell
}

proc ml8::draw {} {
    variable cells
    variable pitch
    variable gap

    draw_tcam_cell
    draw_ml_sense

    load ml8 -silent
    box values -100um -100um 1000um 1000um
    select area
    delete
    erase labels

    # cells by abutment, so the rails and n-wells join without wires
    for {set i 0} {$i < $cells} {incr i} {
        place tcam_cell [expr {$i * $pitch}]
    }
    set edge [expr {$cells * $pitch}]
    set sense [expr {$edge + $gap}]
    place ml_sense $sense

    # matchline and VDD straight across the gap
    dev::rect m1 $edge 0.85 $sense 1.15
    dev::rect m1 $edge 4.65 $sense 5.40
    dev::rect nwell $edge 3.33 $sense 5.40

    # VSS steps down from the cells' rail to ml_sense's under the matchline, on metal2
    set strap [expr {$edge + 0.35}]
    dev::rect m1 $edge 1.40 [expr {$edge + 0.55}] 1.80
    dev::rect m1 $edge 0.00 $sense 0.48
    dev::via1 $strap 1.60
    dev::via1 $strap 0.24
    dev::rect m2 [expr {$strap - 0.13}] 0.11 [expr {$strap + 0.13}] 1.73

    # ports: word line, matchline and rails at the driver end, bitlines at their own cells
    dev::pin WL 1 m1 0 3.00 0.4 3.35
    set index 2
    foreach line {BLX BLXB BLY BLYB SL SLB} x {0.68 2.92 6.52 4.28 4.71 2.49} {
        for {set i [expr {$cells - 1}]} {$i >= 0} {incr i -1} {
            set center [expr {$i * $pitch + $x}]
            dev::pin "$line\[$i\]" $index m2 [expr {$center - 0.1}] 2.4 [expr {$center + 0.1}] 2.8
            incr index
        }
    }
    dev::pin ML $index m1 0 0.85 0.4 1.15
    foreach name {PRE_B SAE_ML VREF MATCH} {
        incr index
        ml8::pin_from ml_sense $name $sense $index
    }
    dev::pin VDD [incr index] m1 0 4.65 0.4 5.05 power
    dev::pin VSS [incr index] m1 0 1.40 0.4 1.80 ground
}

# a port of ml8 over the port of the same name in a placed cell
proc ml8::pin_from {cell name x index} {
    lassign [dict get $dev::pins $cell $name] layer x1 y1 x2 y2
    dev::pin $name $index $layer [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2
}

# a failed step must end Magic with an error, not leave it waiting at its prompt
if {![info exists ml8_library]} {
    if {[catch {
        drc style drc(full)
        file mkdir build/layout
        ml8::draw
        save build/layout/ml8.mag
        # for the plot in doc/ only; signoff writes its own GDS from the .mag
        gds write build/layout/ml8.gds
        foreach cell {tcam_cell ml_sense sense_amp} {
            load $cell
            save build/layout/$cell.mag
        }
    } message]} {
        puts stderr "layout/ml8.tcl: $message"
        exit 1
    }
    quit -noprompt
}

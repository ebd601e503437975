# ldo_core layout: kit device generators, placed in rows and wired by this script

# Every device is a generator cell with its own guard ring. Gates are brought up and
# sources and drains down to bar zones above and below the cell, each net leaves on an
# m1 escape at the cell's right side, and the escapes meet m2 tracks in a channel above
# the row. Nets that span rows, and the ports, run on m1 trunks in a spine at the left.
# Metal 3 and 4 are left to the MIM capacitors, which sit over the rows.

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} { set out_dir $env(LAYOUT_DIR) }

# pitches and spacings, um
set bar_pitch 0.55
set escape_pitch 0.6
set track_pitch 0.6
set cell_gap 1.6
set row_gap 1.5
set spine_pitch 0.8
set ports {VIN GND VOUT FB SS GATE LIMIT IB_OTA IB_DRV IB_LIM VTH VTB OFF OFFB BLANK}
set wide {VIN 1.2 GND 1.2 GATE 0.6 LIMIT 0.6 driver.SRC 0.6}
set spine_nets [concat $ports ota.LAG]
# OFFB is a slow node held through megohms, so its trunk runs beside VIN rather than
# beside the limiter's TAP, whose release at the end of the blanking lifted it 2 mV
# above VIN (29 fF)
set spine_beside {OFFB VIN}

# geometry helpers

proc q {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
        [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [q [expr {$x - $half}]]um [q [expr {$y - $half}]]um \
        [q [expr {$x + $half}]]um [q [expr {$y + $half}]]um
    sky130::via${level}_draw
}

proc width_of {net default} {
    if {[dict exists $::wide $net]} { return [dict get $::wide $net] }
    return $default
}

# generator cell: extent and ring centre lines in um
proc generate {cell device params} {
    load $cell
    sky130::sky130_fd_pr__${device}_draw \
        [dict merge [sky130::sky130_fd_pr__${device}_defaults] $params]
    set ring [property FIXED_BBOX]
    select top cell
    set extent [box values]
    if {$ring eq ""} { set ring $extent }
    select clear
    load ldo_core
    set um {}
    foreach v [concat $extent $ring] { lappend um [magic::i2u $v] }
    return $um
}

proc layer_box {cell layer} {
    load $cell
    select top cell
    select clear
    select area $layer
    set extent {}
    foreach v [select bbox] { lappend extent [magic::i2u $v] }
    select clear
    load ldo_core
    return $extent
}

# device descriptions

# A cell is listed with its extent, body net and points. A point is {net x y side}, a
# contact on the cell's own m1 that is carried to the bar zone above (top) or below
# (bottom) the cell, or {jump x1 x2 y}, an m1 link between two resistor pads.
proc row_start {} {
    set ::row_cells {}
}

proc row_add {cell extent body points} {
    lappend ::row_cells [list $cell $extent $body $points]
}

# cols: the net of each source or drain column, gates: the net of each finger
proc mos {cell device w l cols gates body} {
    set nf [llength $gates]
    set extent [generate $cell $device [list w $w l $l nf $nf botc 0 viagr 100]]
    set pmos [string match pfet* $device]
    lassign [layer_box $cell [expr {$pmos ? "mvpdiff" : "mvndiff"}]] dx1 dy1 dx2 dy2

    # column pitch and gate pad height of the kit's 5 V generators
    set pitch [expr {$l + 0.29}]
    set pad [expr {$dy2 + ($pmos ? 0.32 : 0.275)}]
    set points {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend points [list [lindex $cols $k] [expr {$dx1 + 0.145 + $k * $pitch}] [expr {($dy1 + $dy2) / 2.0}] bottom]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend points [list [lindex $gates $k] [expr {$dx1 + 0.145 + ($k + 0.5) * $pitch}] $pad top]
    }
    row_add $cell $extent $body $points
}

# shorted dummy, every terminal on the rail
proc dummy {cell device w l nf rail} {
    mos $cell $device $w $l [lrepeat [expr {$nf + 1}] $rail] [lrepeat $nf $rail] $rail
}

proc alternate {first second nf} {
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$k % 2 ? $second : $first}] }
    return $cols
}

proc span {first last} {
    set list {}
    for {set k $first} {$k <= $last} {incr k} { lappend list $k }
    return $list
}

# Resistor segments side by side, all of one length. A chain is {net segments net
# segments ... net}: segments in series, joined by m1 between neighbours and by an m2
# jumper otherwise, with a net at each end and between groups. Unused segments are
# dummies on GND.
proc resistors {cell device l nx chains} {
    set extent [generate $cell $device [list l $l nx $nx viagr 100]]

    # segment pitch and end pad height of the kit's generator
    set pitch [expr {[dict get {res_high_po_0p35 0.35 res_high_po_0p69 0.69 res_high_po_1p41 1.41} $device] + 0.48}]
    set pad [expr {$l / 2.0 + 1.0}]
    set points {}
    set used {}
    set jumper 0
    foreach chain $chains {
        set side bottom
        set previous {}
        foreach {net order} $chain {
            if {$previous ne {}} {
                lappend points [list $net $previous [expr {$side eq "top" ? $pad : -$pad}] $side]
            }
            foreach index $order {
                set x [expr {($index - ($nx - 1) / 2.0) * $pitch}]
                set y [expr {$side eq "top" ? $pad : -$pad}]
                if {$previous eq {}} {
                    lappend points [list $net $x $y $side]
                } elseif {abs($x - $previous) < 1.5 * $pitch} {
                    lappend points [list jump $previous $x $y]
                } else {
                    set name $cell.jumper[incr jumper]
                    lappend points [list $name $previous $y $side] [list $name $x $y $side]
                }
                set side [expr {$side eq "top" ? "bottom" : "top"}]
                set previous $x
                lappend used $index
            }
        }
    }
    for {set index 0} {$index < $nx} {incr index} {
        if {$index in $used} continue
        set x [expr {($index - ($nx - 1) / 2.0) * $pitch}]
        lappend points [list GND $x $pad top] [list GND $x -$pad bottom]
    }
    row_add $cell $extent GND $points
}

# row placement: cells, bars, escapes and the channel

proc row_end {} {
    global rows_y tracks bar_pitch escape_pitch track_pitch cell_gap row_gap
    set placed {}
    set row_top $rows_y
    set x $::rows_x0
    foreach item $::row_cells {
        lassign $item cell extent body points
        lassign $extent ex1 ey1 ex2 ey2 rx1 ry1 rx2 ry2

        # bar levels, one per net and side
        set levels [dict create top {} bottom {}]
        foreach point $points {
            lassign $point net px py side
            if {$net eq "jump"} continue
            if {$net ni [dict get $levels $side]} { dict lappend levels $side $net }
        }
        set below [expr {0.5 + [llength [dict get $levels bottom]] * $bar_pitch}]
        set ox [expr {$x - $ex1}]
        set oy [expr {$rows_y + $below - $ey1}]
        box values [q $ox]um [q $oy]um [q $ox]um [q $oy]um
        getcell $cell child 0 0

        # escapes: the ring's own m1 for the body, then a column for each other net
        set escapes [dict create $body [expr {$ox + $rx2}]]
        set low [dict create $body [expr {$oy + $ry1}]]
        set ex [expr {$ox + $ex2 + 0.5}]
        foreach side {top bottom} {
            foreach net [dict get $levels $side] {
                if {[dict exists $escapes $net] || [string match *.jumper* $net]} continue
                set half [expr {[width_of $net 0.26] / 2.0}]
                dict set escapes $net [expr {$ex + $half}]
                set ex [expr {$ex + 2 * $half + $escape_pitch - 0.26}]
            }
        }

        # stubs and bars
        set cell_top [expr {$oy + $ey2}]
        foreach side {top bottom} {
            set k 0
            foreach net [dict get $levels $side] {
                set y [expr {$side eq "top" ? $oy + $ey2 + 0.5 + $k * $bar_pitch
                             : $oy + $ey1 - 0.5 - $k * $bar_pitch}]
                set xs {}
                foreach point $points {
                    lassign $point pnet px py pside
                    if {$pnet ne $net || $pside ne $side} continue
                    set px [expr {$ox + $px}]
                    set py [expr {$oy + $py}]
                    rect m1 [expr {$px - 0.115}] [expr {min($py, $y)}] [expr {$px + 0.115}] [expr {max($py, $y)}]
                    via 1 $px $y
                    lappend xs $px
                }
                if {[dict exists $escapes $net]} {
                    set xe [dict get $escapes $net]
                    lappend xs $xe
                    via 1 $xe $y
                    if {![dict exists $low $net] || [dict get $low $net] > $y} { dict set low $net $y }
                }
                rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.15}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.15}]
                if {$side eq "top"} { set cell_top [expr {max($cell_top, $y + 0.2)}] }
                incr k
            }
        }
        foreach point $points {
            lassign $point net x1 x2 y
            if {$net ne "jump"} continue
            rect m1 [expr {$ox + min($x1, $x2) - 0.125}] [expr {$oy + $y - 0.15}] \
                [expr {$ox + max($x1, $x2) + 0.125}] [expr {$oy + $y + 0.15}]
        }

        dict for {net xe} $escapes {
            lappend placed [list $net $xe [dict get $low $net] [expr {$net eq $body}]]
        }
        set row_top [expr {max($row_top, $cell_top)}]
        set x [expr {$ex + $cell_gap}]
    }

    # channel, one m2 track for each net
    set nets {}
    foreach escape $placed {
        if {[lindex $escape 0] ni $nets} { lappend nets [lindex $escape 0] }
    }
    set y [expr {$row_top + 0.8}]
    foreach net $nets {
        set half [expr {[width_of $net 0.3] / 2.0}]
        set y [expr {$y + $half}]
        set xs {}
        foreach escape $placed {
            lassign $escape enet ex ey ring
            if {$enet ne $net} continue
            set ew [expr {$ring ? 0.13 : [width_of $net 0.26] / 2.0}]
            rect m1 [expr {$ex - $ew}] $ey [expr {$ex + $ew}] $y
            via 1 $ex $y
            lappend xs $ex
        }
        lappend tracks [list $net $y $half [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set y [expr {$y + $half + $track_pitch - 0.3}]
    }
    set rows_y [expr {$y + $row_gap}]
}

# spine: an m1 trunk for each net that spans rows or is a port, tracks run out to it
proc spine {} {
    global tracks spine_nets spine_pitch trunks
    set counts [dict create]
    foreach track $tracks { dict incr counts [lindex $track 0] }
    set x [expr {$::rows_x0 - $::gap_width}]
    set trunks [dict create]
    set order [dict keys $counts]
    foreach {net neighbour} $::spine_beside {
        set order [lsearch -all -inline -not -exact $order $net]
        set order [linsert $order [expr {[lsearch -exact $order $neighbour] + 1}] $net]
    }
    foreach net $order {
        set count [dict get $counts $net]
        if {$count < 2 && $net ni $spine_nets} continue
        set half [expr {[width_of $net 0.3] / 2.0}]
        set x [expr {$x - $half}]
        dict set trunks $net $x
        set x [expr {$x - $half - $spine_pitch + 0.3}]
    }
    foreach track $tracks {
        lassign $track net y half x1 x2
        if {[dict exists $trunks $net]} {
            set x1 [dict get $trunks $net]
            via 1 $x1 $y
        }
        rect m2 [expr {$x1 - 0.18}] [expr {$y - $half}] [expr {$x2 + 0.18}] [expr {$y + $half}]
    }
    dict for {net xt} $trunks {
        set half [expr {[width_of $net 0.3] / 2.0}]
        set ys {}
        foreach track $tracks {
            if {[lindex $track 0] eq $net} { lappend ys [lindex $track 1] }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys], $::rows_y) + 0.2}]
        rect m1 [expr {$xt - $half}] $y1 [expr {$xt + $half}] $y2
        if {$net in $::ports} {
            box values [q [expr {$xt - $half}]]um [q [expr {$y2 - 0.5}]]um [q [expr {$xt + $half}]]um [q $y2]um
            label $net
            port make
        }
    }
}

# nearest track of a net to a height
proc track_near {net y} {
    set best {}
    foreach track $::tracks {
        if {[lindex $track 0] ne $net} continue
        if {$best eq {} || abs([lindex $track 1] - $y) < abs([lindex $best 1] - $y)} { set best $track }
    }
    return $best
}

# MIM capacitor arrays. The top plates are joined by m4 above the array and taken down
# to a track of their net at stack_x. The bottom plates are one m3 sheet, fed by via2
# from every track of their net that runs beneath. Units sit on a pitch of w + 3.06.
proc capacitor {cell w nx ny x y top bottom stack_x} {
    set extent [generate $cell cap_mim_m3_1 [list w $w l $w nx $nx ny $ny]]
    lassign $extent ex1 ey1 ex2 ey2
    set ox [expr {$x - $ex1}]
    set oy [expr {$y - $ey1}]
    box values [q $ox]um [q $oy]um [q $ox]um [q $oy]um
    getcell $cell child 0 0
    set x1 [expr {$ox + $ex1}]
    set x2 [expr {$ox + $ex2}]
    set y1 [expr {$oy + $ey1}]
    set y2 [expr {$oy + $ey2}]

    # top plates
    set bar [expr {$y2 + 1.0}]
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {$x1 + $w / 2.0 + 0.2 + $i * ($w + 3.06)}]
        rect m4 [expr {$cx - 0.5}] [expr {$y2 - 3.0}] [expr {$cx + 0.5}] [expr {$bar + 0.5}]
    }
    set ty [lindex [track_near $top $y1] 1]
    rect m4 [expr {$stack_x - 0.5}] [expr {$bar - 0.5}] [expr {$cx + 0.5}] [expr {$bar + 0.5}]
    rect m4 [expr {$stack_x - 0.5}] [expr {min($ty, $bar) - 0.5}] [expr {$stack_x + 0.5}] [expr {max($ty, $bar) + 0.5}]
    via 2 $stack_x $ty
    via 3 $stack_x $ty
    rect m3 [expr {$stack_x - 0.4}] [expr {$ty - 0.4}] [expr {$stack_x + 0.4}] [expr {$ty + 0.4}]

    # bottom plates
    rect m3 $x1 $y1 $x2 $y2
    set count 0
    foreach track $::tracks {
        lassign $track net ty half tx1 tx2
        if {$net ne $bottom || $ty < $y1 + 1 || $ty > $y2 - 1} continue
        if {[dict exists $::trunks $net]} { set tx1 [dict get $::trunks $net] }
        # via2 must clear the MIM layer, so it goes in the gap right of each column
        for {set i 0} {$i < $nx} {incr i} {
            set vx [expr {$x1 + 0.2 + $w + 0.55 + $i * ($w + 3.06)}]
            if {$vx < $tx1 || $vx > $tx2} continue
            via 2 $vx $ty
            incr count
        }
    }
    if {$count == 0} { error "$cell: no $bottom track under the bottom plate" }
}

# Each block adds its cells to the open row, and the assembly at the end groups them into rows.

# sense mirrors: pass units (W 4, L 0.5) in one orientation, mirror 1 and 2 as 1-2-2-1,
# then the equaliser: its NMOS common-gate pair about the diode and its PMOS loads about
# the reference's bias unit, each set in one orientation between dummies, and the cascodes
proc sense_cells {} {
    dummy sense_dummy_left pfet_g5v0d10v5 4 0.5 2 VIN
    mos sense_units pfet_g5v0d10v5 4 0.5 {sense.D1 VIN sense.D2 VIN sense.D1} [lrepeat 4 GATE] VIN
    dummy sense_dummy_right pfet_g5v0d10v5 4 0.5 2 VIN
    dummy sense_eq_dummy_left nfet_g5v0d10v5 2 1 1 GND
    mos sense_eq1 nfet_g5v0d10v5 2 1 {sense.X1 sense.D1} {sense.EQG} GND
    mos sense_eqref nfet_g5v0d10v5 2 1 {sense.EQG VOUT} {sense.EQG} GND
    mos sense_eq2 nfet_g5v0d10v5 2 1 {sense.X2 sense.D2} {sense.EQG} GND
    dummy sense_eq_dummy_right nfet_g5v0d10v5 2 1 1 GND
    dummy sense_load_dummy_left pfet_g5v0d10v5 2 4 1 VIN
    mos sense_eqload1 pfet_g5v0d10v5 2 4 {sense.X1 VIN} {limiter.PBIAS} VIN
    mos sense_eqbias pfet_g5v0d10v5 2 4 {sense.EQG VIN} {limiter.PBIAS} VIN
    mos sense_eqload2 pfet_g5v0d10v5 2 4 {sense.X2 VIN} {limiter.PBIAS} VIN
    dummy sense_load_dummy_right pfet_g5v0d10v5 2 4 1 VIN
    # Each boost sits beside its own cascode. In one cell their X1 and X2 escapes ran
    # side by side, and X1's rise at a start lifted X2 above VIN.
    mos sense_cascode1 nfet_g5v0d10v5 8 1 {sense.D1 S1} {sense.X1} GND
    mos sense_boost1 pfet_g5v0d10v5 1 8 {sense.X1 VIN} {GATE} VIN
    mos sense_ceiling1 nfet_g5v0d10v5 1 4 {sense.X1 sense.C1A sense.C1B sense.C1C S1} \
        {sense.X1 sense.C1A sense.C1B sense.C1C} GND
    mos sense_cascode2 nfet_g5v0d10v5 8 1 {sense.D2 S2} {sense.X2} GND
    mos sense_boost2 pfet_g5v0d10v5 1 8 {sense.X2 VIN} {GATE} VIN
    mos sense_ceiling2 nfet_g5v0d10v5 1 4 {sense.X2 sense.C2A sense.C2B sense.C2C S2} \
        {sense.X2 sense.C2A sense.C2B sense.C2C} GND
}

# gate driver: the ceiling's 30 wide units in four parts, each with its neighbours, and the stage
proc driver_cells {part} {
    # The off pull-up opens the row, next to the spine, so that the slow OFFB has a short track.
    if {$part eq "off"} {
        mos driver_off_p pfet_g5v0d10v5 4 0.5 {GATE VIN} {OFFB} VIN
        return
    }
    if {$part eq "stage"} {
        mos driver_stage nfet_g5v0d10v5 4 1 [alternate GATE driver.SRC 6] [lrepeat 6 DRIVE] GND
        return
    }
    set fingers [expr {$part < 3 ? 8 : 7}]
    mos driver_ceiling$part nfet_g5v0d10v5 20 2 [alternate driver.SRC GND $fingers] [lrepeat $fingers IB_DRV] GND
    switch $part {
        1 {
            mos driver_off_n nfet_g5v0d10v5 2 0.5 {IB_DRV GND} {OFF} GND
            mos driver_off_source nfet_05v0_nvt 4 4 {driver.SRC GND} {OFF} GND
        }
        2 {
            dummy driver_bias_dummy_left nfet_g5v0d10v5 2 2 1 GND
            mos driver_bias nfet_g5v0d10v5 2 2 {IB_DRV GND} {IB_DRV} GND
            dummy driver_bias_dummy_right nfet_g5v0d10v5 2 2 1 GND
        }
        4 {
            dummy driver_diode_dummy_left pfet_g5v0d10v5 4 0.5 2 VIN
            mos driver_diode pfet_g5v0d10v5 4 0.5 [alternate GATE VIN 5] [lrepeat 5 GATE] VIN
            dummy driver_diode_dummy_right pfet_g5v0d10v5 4 0.5 2 VIN
        }
    }
}

# error amplifier
proc ota_cells {part} {
    switch $part {
        input {
            # tail, bias and the native input pair as P-N-N-P
            dummy ota_tail_dummy_left nfet_g5v0d10v5 2 2 1 GND
            mos ota_tail nfet_g5v0d10v5 2 2 [alternate ota.TAIL GND 10] [lrepeat 10 IB_OTA] GND
            mos ota_bias nfet_g5v0d10v5 2 2 {IB_OTA GND} {IB_OTA} GND
            dummy ota_tail_dummy_right nfet_g5v0d10v5 2 2 1 GND
            dummy ota_pair_dummy_left nfet_05v0_nvt 5 2 1 GND
            mos ota_inp_a nfet_05v0_nvt 5 2 {ota.DP ota.DEGP} {SS} GND
            mos ota_inn_a nfet_05v0_nvt 5 2 {ota.DN ota.DEGN} {FB} GND
            mos ota_inn_b nfet_05v0_nvt 5 2 {ota.DEGN ota.DN} {FB} GND
            mos ota_inp_b nfet_05v0_nvt 5 2 {ota.DEGP ota.DP} {SS} GND
            dummy ota_pair_dummy_right nfet_05v0_nvt 5 2 1 GND
        }
        nmos {
            # NMOS mirror, mirror and output interleaved in one diffusion
            set cols GND
            foreach drain {SD SO2 SO2 SD SD SO2 SO2 SD} { lappend cols ota.$drain GND }
            dummy ota_nmirror_dummy_left nfet_g5v0d10v5 10 2 1 GND
            mos ota_nmirror nfet_g5v0d10v5 10 2 $cols [lrepeat 16 ota.NGATE] GND
            dummy ota_nmirror_dummy_right nfet_g5v0d10v5 10 2 1 GND
            mos ota_nmirror_cascode nfet_g5v0d10v5 10 2 [alternate ota.NGATE ota.SD 8] [lrepeat 8 ota.NTOP] GND
            mos ota_out_ncascode nfet_g5v0d10v5 10 2 [alternate DRIVE ota.SO2 8] [lrepeat 8 ota.NTOP] GND
        }
        pmos {
            # PMOS loads and B = 2 mirrors, common centroid about the middle
            set cols VIN
            set gates {}
            foreach drain {SO SM SP SN SO SM SM SO SN SP SM SO} {
                lappend cols ota.$drain VIN
                set gate [expr {$drain in {SO SP} ? "ota.GP" : "ota.GN"}]
                lappend gates $gate $gate
            }
            mos ota_out_pcascode pfet_g5v0d10v5 8 1 [alternate DRIVE ota.SO 8] [lrepeat 8 ota.DP] VIN
            mos ota_cascode_p pfet_g5v0d10v5 8 1 [alternate ota.GP ota.SP 4] [lrepeat 4 ota.DP] VIN
            mos ota_cascode_n pfet_g5v0d10v5 8 1 [alternate ota.GN ota.SN 4] [lrepeat 4 ota.DN] VIN
            mos ota_mirror_pcascode pfet_g5v0d10v5 8 1 [alternate ota.NTOP ota.SM 8] [lrepeat 8 ota.DN] VIN
            ota_cells bias
            dummy ota_pload_dummy_left pfet_g5v0d10v5 4 2 1 VIN
            mos ota_pload pfet_g5v0d10v5 4 2 $cols $gates VIN
            dummy ota_pload_dummy_right pfet_g5v0d10v5 4 2 1 VIN
        }
        lag {
            # an odd count ends the string at the top pad, next to the channel
            resistors ota_res_lag res_high_po_0p35 24 27 [list [list ota.LAG [span 1 25] DRIVE]]
        }
        short {
            resistors ota_res_degeneration res_high_po_0p35 16.5 4 {
                {ota.DEGP 1 ota.TAIL} {ota.DEGN 2 ota.TAIL}
            }
            resistors ota_res_mirror res_high_po_0p35 14 3 {{ota.NTOP 1 ota.NGATE}}
        }
        bias {
            resistors ota_res_bias res_high_po_0p35 24 6 {
                {ota.GP {1 4} ota.DP} {ota.GN {2 3} ota.DN}
            }
        }
    }
}

# Resistors of one kind as segments of one length near seg: each takes the nearest
# whole count, and the length keeps the total. Gives the length and the counts.
proc segments {lengths seg} {
    set counts {}
    foreach length $lengths { lappend counts [expr {max(1, round($length / $seg))}] }
    set l [expr {[tcl::mathop::+ {*}$lengths] / double([tcl::mathop::+ {*}$counts])}]
    foreach length $lengths count $counts {
        if {abs($count * $l / $length - 1) > 0.005} { error "segments: $length is not $count x $l" }
    }
    return [list [q $l] $counts]
}

# limiter resistors
proc limiter_resistors {} {
    # fold level string, xrtop : xrbottom : xrtap in segments of one length, tapped at
    # LEVEL and TAP
    lassign [segments {760 258.4 501.6} 15.2] l counts
    lassign $counts top bottom tap
    set level [expr {$top + $bottom}]
    set end [expr {$level + $tap}]
    resistors limiter_res_level res_high_po_0p35 $l [expr {$end + 2}] [list [list \
        VOUT [span 1 $top] limiter.LEVEL [span [expr {$top + 1}] $level] limiter.TAP [span [expr {$level + 1}] $end] GND]]

    # The sense (S) and fold (F) units in one array, interleaved in a pattern mirrored
    # about its middle, R_S twenty and R_F ten in parallel to GND. The T places are
    # dummies on GND, so that every S and F unit has the same neighbours.
    set half [string repeat STSF 5]
    set pattern [split $half[string reverse $half] ""]
    set chains {}
    foreach unit $pattern index [span 1 [llength $pattern]] {
        switch $unit {
            T {}
            S { lappend chains [list S1 $index GND] }
            F { lappend chains [list S2 $index GND] }
        }
    }
    resistors limiter_res_units res_high_po_0p69 73 [expr {[llength $pattern] + 2}] $chains
}

# limiter
proc limiter_cells {part} {
    switch $part {
        nmos {
            dummy limiter_bias_dummy_left nfet_g5v0d10v5 2 4 1 GND
            mos limiter_bias nfet_g5v0d10v5 2 4 {IB_LIM GND limiter.PBIAS} {IB_LIM IB_LIM} GND
            dummy limiter_bias_dummy_right nfet_g5v0d10v5 2 4 1 GND
            mos limiter_blank nfet_g5v0d10v5 1 0.5 {limiter.TAIL2 GND limiter.TAP} {BLANK BLANK} GND
            # fold diode holds, then BLANKB and the gate hold next to them, so that the
            # BLANK and BLANKB tracks stay short
            mos limiter_fold_hold nfet_g5v0d10v5 1 0.5 {limiter.IDLE2 GND limiter.LIMIT2} {BLANK BLANK} GND
            mos limiter_blank_inv_n nfet_g5v0d10v5 1 1 {limiter.BLANKB GND} {BLANK} GND
            mos limiter_blank_inv_p pfet_g5v0d10v5 1 1 {limiter.BLANKB VIN} {BLANK} VIN
            mos limiter_gate_switch pfet_g5v0d10v5 1 1 {LIMIT limiter.HOLDS} {limiter.BLANKB} VIN
            mos limiter_gate_hold pfet_g5v0d10v5 2 16 {limiter.HOLDS VIN} {limiter.PBIAS} VIN
            mos limiter_cap_hold nfet_g5v0d10v5 1 0.5 {limiter.IDLE1 GND limiter.LIMIT1} {OFF OFF} GND
            # threshold shorts, VOUT-low detector with its clamp diodes, and the replica's sink
            mos limiter_vtb nfet_g5v0d10v5 4 0.5 {GND VTB GND} {BLANK limiter.VLOW} GND
            mos limiter_low nfet_g5v0d10v5 1 1 {limiter.VLOW GND limiter.LOWMID limiter.VLOW} \
                {VOUT limiter.LOWMID limiter.VLOW} GND
            mos limiter_repsink nfet_g5v0d10v5 0.5 20 {limiter.REPB GND} {IB_LIM} GND
            # fast paths, W 16 as two fingers of 8
            mos limiter_faston nfet_g5v0d10v5 4 0.5 {limiter.CAPG limiter.FASTC} {limiter.VLOW} GND
            mos limiter_fast nfet_g5v0d10v5 8 1 {GND limiter.FASTC GND} {S1 S1} GND
            mos limiter_fast2on nfet_g5v0d10v5 4 0.5 {limiter.FOLDG limiter.FASTS} {limiter.VLOW} GND
            mos limiter_fast2 nfet_g5v0d10v5 8 1 {GND limiter.FASTS GND} {S2 S2} GND
            foreach n {1 2} g {CAPG FOLDG} {
                dummy limiter_mirror${n}_dummy_left nfet_g5v0d10v5 4 2 1 GND
                mos limiter_mirror$n nfet_g5v0d10v5 4 2 \
                    [list GND limiter.IDLE$n GND limiter.LIMIT$n GND limiter.$g GND] \
                    [concat [lrepeat 2 limiter.IDLE$n] [lrepeat 4 limiter.LIMIT$n]] GND
                dummy limiter_mirror${n}_dummy_right nfet_g5v0d10v5 4 2 1 GND
            }
        }
        pmos {
            set cols {}
            foreach drain {TAP VIN TAIL1 VIN TAIL2 VIN PBIAS VIN CAPG VIN FOLDG VIN PBIAS VIN TAIL2 VIN TAIL1 VIN VLOW VIN VLOW VIN} {
                lappend cols [expr {$drain eq "VIN" ? "VIN" : "limiter.$drain"}]
            }
            dummy limiter_pbias_dummy_left pfet_g5v0d10v5 2 4 1 VIN
            mos limiter_pbias pfet_g5v0d10v5 2 4 $cols [lrepeat 21 limiter.PBIAS] VIN
            dummy limiter_pbias_dummy_right pfet_g5v0d10v5 2 4 1 VIN
            # comparator pairs as A-B-B-A, each in a well tied to its tail
            foreach n {1 2} sense {S1 S2} ref {VTH limiter.LEVEL} {
                set tail limiter.TAIL$n
                dummy limiter_pair${n}_dummy_left pfet_g5v0d10v5 4 2 1 $tail
                mos limiter_pair$n pfet_g5v0d10v5 4 2 \
                    [list limiter.IDLE$n $tail limiter.LIMIT$n $tail limiter.IDLE$n] \
                    [list $sense $ref $ref $sense] $tail
                dummy limiter_pair${n}_dummy_right pfet_g5v0d10v5 4 2 1 $tail
            }
            # CAPG ceiling: the replica diode, then the clamp's two halves about the
            # replica clamp, in one orientation, each in a well tied to its source
            mos limiter_repvin pfet_g5v0d10v5 4 0.5 {VIN limiter.REPA VIN limiter.REPA VIN} [lrepeat 4 limiter.REPA] VIN
            dummy limiter_clamp_dummy_left pfet_g5v0d10v5 2 4 1 VIN
            mos limiter_clamp_a pfet_g5v0d10v5 2 4 {GND limiter.CAPG} {limiter.REPB} limiter.CAPG
            mos limiter_repclamp pfet_g5v0d10v5 2 4 {limiter.REPB limiter.REPA} {limiter.REPB} limiter.REPA
            mos limiter_clamp_b pfet_g5v0d10v5 2 4 {GND limiter.CAPG} {limiter.REPB} limiter.CAPG
            dummy limiter_clamp_dummy_right pfet_g5v0d10v5 2 4 1 VIN
        }
        output {
            # output devices, cap and fold outputs interleaved
            set cols VIN
            set gates {}
            foreach g {CAPG FOLDG FOLDG CAPG CAPG FOLDG FOLDG CAPG CAPG FOLDG} {
                lappend cols LIMIT VIN
                lappend gates limiter.$g limiter.$g
            }
            dummy limiter_out_dummy_left pfet_g5v0d10v5 4 0.5 2 VIN
            mos limiter_out pfet_g5v0d10v5 4 0.5 $cols $gates VIN
            dummy limiter_out_dummy_right pfet_g5v0d10v5 4 0.5 2 VIN
        }
    }
}

# tracks that run on to the capacitors at the right, or only the one nearest to near
proc extend_tracks {nets x {near {}}} {
    set extended {}
    foreach track $::tracks {
        lassign $track net y half x1 x2
        if {$net in $nets && ($near eq {} || $track eq [track_near $net $near])} { set x2 [expr {max($x2, $x)}] }
        lappend extended [list $net $y $half $x1 $x2]
    }
    set ::tracks $extended
}

# assembly

load ldo_core
set rows_x0 0.0
set rows_y 0.0
set gap_width 12.0
set tracks {}

# Rows, bottom up. The OTA and the driver stage share the first row, with DRIVE kept
# short between them and no capacitor plate above, because wiring on DRIVE and on the
# OTA's inner nodes adds to poles near the crossover. With DRIVE routed through the
# spine and under the plate, the loop testbench lost about 20 degrees of phase margin
# at 50 mA, 20 mOhm and ff_cold on the extracted core.
row_start; ota_cells input; ota_cells short; ota_cells nmos; driver_cells stage; ota_cells lag; ota_cells pmos; row_end
set lag_y $rows_y
# The sense devices, the driver's ceiling and the limiter's resistors share the middle
# row, as high as the limiter's resistor units, and the limiter has the top row.
row_start; driver_cells off; sense_cells; driver_cells 1; driver_cells 2; driver_cells 3; driver_cells 4; limiter_resistors; row_end
row_start; limiter_cells nmos; limiter_cells pmos; limiter_cells output; row_end

# The lag capacitor is 17 by 5 units over the rows and a column of 3 at their right,
# which has its own LAG stack. The compensation capacitors sit beyond, over tracks of
# their bottom plates, and share one VIN stack. The equaliser's capacitor sits below
# them over the middle row's VOUT track, and VLOW's right of the VIN stack over the
# limiter row's GND track.
set lag_x [expr {$rows_x0 + 1.0}]
set column_x [expr {$lag_x + 17 * 33.06 + 1.0}]
set column_stack_x [expr {$column_x + 33.06 + 1.0}]
set comp_x [expr {$column_stack_x + 3.0}]
set comp_w {CAPG 35 FOLDG 50}
set stack_x [expr {$comp_x + [tcl::mathop::+ {*}[dict values $comp_w]] + 2 * 3.0 + 1.5}]
set eq_w 16
set eq_y [lindex [track_near sense.EQG $lag_y] 1]
set eq_stack_x [expr {$comp_x + $eq_w + 4.0}]
set low_w 7
set low_x [expr {$stack_x + 2.0}]
set low_y [lindex [track_near limiter.VLOW $rows_y] 1]
set low_stack_x [expr {$low_x + $low_w + 4.0}]
extend_tracks GND [expr {$column_x + 33.0}]
extend_tracks GND [expr {$low_x + $low_w + 1.5}] $low_y
extend_tracks ota.LAG [expr {$column_stack_x + 1.0}]
extend_tracks {VIN limiter.CAPG limiter.FOLDG} [expr {$stack_x + 1.0}]
extend_tracks {VOUT sense.EQG} [expr {$eq_stack_x + 1.0}] $eq_y
extend_tracks limiter.VLOW [expr {$low_stack_x + 1.0}]
spine

capacitor ota_lag_cap 30 17 5 $lag_x $lag_y ota.LAG GND -3.0
capacitor ota_lag_column 30 1 3 $column_x $lag_y ota.LAG GND $column_stack_x
set comp_y [expr {([lindex [track_near limiter.CAPG $rows_y] 1] + [lindex [track_near limiter.FOLDG $rows_y] 1]) / 2.0}]
# Their tops are level, so that each top plate's bar clears the other array's bottom
# plate contact, and the smaller one is centred on the tracks.
set comp_top [expr {$comp_y + [tcl::mathfunc::min {*}[dict values $comp_w]] / 2.0}]
set x $comp_x
dict for {net w} $comp_w {
    capacitor limiter_${net}_cap $w 1 1 $x [expr {$comp_top - $w}] VIN limiter.$net $stack_x
    set x [expr {$x + $w + 3.0}]
}
capacitor sense_eq_cap $eq_w 1 1 $comp_x [expr {[lindex [track_near VOUT $eq_y] 1] - $eq_w / 2.0 - 1.0}] \
    sense.EQG VOUT $eq_stack_x
capacitor limiter_low_cap $low_w 1 1 $low_x [expr {[lindex [track_near GND $low_y] 1] - $low_w / 2.0 - 1.0}] \
    limiter.VLOW GND $low_stack_x

select top cell
puts "ldo_core extent [box values]"
file mkdir $out_dir
gds write $out_dir/ldo_core.gds
quit -noprompt

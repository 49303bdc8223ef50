# sizes and counts
set pair_units   8
set pair_w       10
set pair_l       1
set mirror_units 6
set mirror_w     3.5
set mirror_l     0.5
set m6_units     20
set m6_w         7
set m6_l         0.5
set sink_w       5
set sink_l       1
set tail_units   6
set m7_units     20
set replica_units 4
set mz_w         7.8
set mzr_w        2
set mz_l         0.35
set rf_units     10
set rf_l         3.19
set cc_size      17
set cf_size      15
set clamp_units  8
set clamp_w      5
set clamp_l      0.15

# floorplan, in um
set mim_x       [expr {max($cc_size, $cf_size) / 2.0 + 1.5}]
set cc_y        [expr {-$cc_size / 2.0 - 4}]
set cf_y        [expr {$cc_y - ($cc_size + $cf_size) / 2.0 - 4}]
set trunk_nets  {out cc pd fb n1 d1 tail rg rs zero ib vdd vss}
set trunk_x0    [expr {2 * $mim_x + 3.5}]
set trunk_pitch 1.2
set rows_x      [expr {$trunk_x0 + [llength $trunk_nets] * $trunk_pitch + 1}]
set top_y       0
set row_gap     2.5
set ring_margin 1.0
set nmos_pitch  2.0
set pmos_pitch  1.4
set track_width 0.4
set gate_pitch  0.8

# helpers
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::${kind}_draw
}

proc place {cell x y {orient 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    set instance [getcell $cell $orient child 0 0]
    select cell $instance
    set bounds [lmap value [box values] {magic::i2u $value}]
    select clear
    return $bounds
}

proc trunk_x {net} {
    global trunk_nets trunk_x0 trunk_pitch
    return [expr {$trunk_x0 + [lsearch $trunk_nets $net] * $trunk_pitch}]
}

# an m2 track from the net's trunk to xend, dropped onto the trunk with a via2
proc track {net y xend} {
    global track_width trunk_reach
    set x [trunk_x $net]
    set half [expr {$track_width / 2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - $half}] $xend [expr {$y + $half}]
    via via2 $x $y
    lappend trunk_reach($net) $y
}

# an m4 strip from x to the net's trunk, dropped onto the trunk with a via3
proc strip {net y x} {
    global trunk_reach
    set t [trunk_x $net]
    rect m4 [expr {$t + ($t > $x ? 0.3 : -0.3)}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    via via3 $t $y
    lappend trunk_reach($net) $y
}

proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set params [dict merge $sky130::ruleset $types \
        {viagl 100 viagr 100}]
    set x [grid [expr {($x1 + $x2) / 2}]]
    set y [grid [expr {($y1 + $y2) / 2}]]
    box values ${x}um ${y}um ${x}um ${y}um
    sky130::guard_ring [expr {2 * ($x2 - $x) }] [expr {2 * ($y2 - $y)}] $params
    # guard_ring marks the edit cell with its own boundary, which is not the cell's
    property FIXED_BBOX {}
}

# one row of unit devices {drain gate source} in its own guard ring, with m2 tracks
# for sources and drains over the channel and for gates above the row
proc row {kind cell w l pitch xleft ytop body units {center {}}} {
    global ring_margin gate_pitch
    set sd [expr {$l / 2.0 + 0.145}]
    set diff_edge [expr {$sd + 0.145}]
    set gate_y [expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)}]

    set sd_nets [list $body]
    set gate_nets {}
    foreach unit $units {
        lassign $unit drain gate source
        foreach net [list $drain $source] {
            if {$net ni $sd_nets} {lappend sd_nets $net}
        }
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
    }

    set gate_top [expr {$gate_y + 0.7 + ([llength $gate_nets] - 1) * $gate_pitch}]
    if {$center eq {}} {
        set center [grid [expr {$ytop - $ring_margin - 0.2 - $gate_top}]]
    }
    set step [expr {$w / ([llength $sd_nets] + 1.0)}]
    set k 0
    foreach net $sd_nets {
        incr k
        set sd_y($net) [grid [expr {$center - $w / 2.0 + $k * $step}]]
    }
    set k 0
    foreach net $gate_nets {
        set gate_track($net) [grid [expr {$center + $gate_y + 0.7 + $k * $gate_pitch}]]
        incr k
    }

    set x0 [grid [expr {$xleft + $ring_margin + 0.5 + $diff_edge}]]
    set x $x0
    foreach unit $units {
        lassign $unit drain gate source
        place $cell $x $center
        via via1 [expr {$x - $sd}] $sd_y($drain)
        via via1 [expr {$x + $sd}] $sd_y($source)
        # at short channels the pads of a shorted unit sit closer than the m1 spacing
        if {$drain eq $source && $sd < 0.3} {
            rect m1 [expr {$x - $sd}] [expr {$sd_y($drain) - 0.16}] [expr {$x + $sd}] [expr {$sd_y($drain) + 0.16}]
        }
        rect m1 [expr {$x - 0.15}] [expr {$center + $gate_y}] [expr {$x + 0.15}] $gate_track($gate)
        # the unused bottom gate contact is below the m1 minimum area at l=0.35
        rect m1 [expr {$x - 0.155}] [expr {$center - $gate_y - 0.2}] [expr {$x + 0.155}] [expr {$center - $gate_y}]
        via via1 $x $gate_track($gate)
        set x [expr {$x + $pitch}]
    }
    set xlast [expr {$x - $pitch}]

    foreach net $sd_nets {
        track $net $sd_y($net) [expr {$xlast + $sd + 0.2}]
    }
    foreach net $gate_nets {
        track $net $gate_track($net) [expr {$xlast + 0.2}]
    }

    set x1 [expr {$xleft + 0.3}]
    set x2 [expr {$xlast + $diff_edge + 0.5 + $ring_margin}]
    set y1 [expr {$center - $gate_y - 0.2 - $ring_margin}]
    set y2 [expr {$center + $gate_top + 0.2 + $ring_margin}]
    ring $kind $x1 $y1 $x2 $y2
    via via1 $x1 $sd_y($body)
    return [list $center [expr {$y1 - 0.3}] [expr {$x2 + 0.3}]]
}

# common-centroid order of two devices, ABBA repeated
proc centroid {a b dummy count} {
    set units [list $dummy]
    for {set i 0} {$i < 2 * $count} {incr i} {
        lappend units [expr {($i % 4 == 0 || $i % 4 == 3) ? $a : $b}]
    }
    lappend units $dummy
    return $units
}

proc repeat {unit count} {
    return [lrepeat $count $unit]
}

load tia -silent
units internal

# unit devices
set nfet sky130::sky130_fd_pr__nfet_01v8
set pfet sky130::sky130_fd_pr__pfet_01v8_lvt
set nfet_lvt sky130::sky130_fd_pr__nfet_01v8_lvt
set pair_cell   [magic::gencell_makecell $nfet w $pair_w l $pair_l guard 0]
set sink_cell   [magic::gencell_makecell $nfet w $sink_w l $sink_l guard 0]
set mirror_cell [magic::gencell_makecell $pfet w $mirror_w l $mirror_l guard 0]
set m6_cell     [magic::gencell_makecell $pfet w $m6_w l $m6_l guard 0]
set mz_cell     [magic::gencell_makecell $pfet w $mz_w l $mz_l guard 0]
set mzr_cell    [magic::gencell_makecell $pfet w $mzr_w l $mz_l guard 0]
set clamp_cell  [magic::gencell_makecell $nfet_lvt w $clamp_w l $clamp_l guard 0]
set rf_cell     [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    l $rf_l nx [expr {$rf_units + 2}] guard 1 viagl 100 viagr 100]
set cc_cell     [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cc_size l $cc_size]
set cf_cell     [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cf_size l $cf_size]
load tia

# second stage with its replica in the middle
set units [concat {{vdd vdd vdd}} [repeat {out n1 vdd} [expr {$m6_units / 2}]] [repeat {rs rs vdd} $replica_units] \
    [repeat {out n1 vdd} [expr {$m6_units - $m6_units / 2}]] {{vdd vdd vdd}}]
lassign [row p $m6_cell $m6_w $m6_l $pmos_pitch $rows_x $top_y vdd $units] center bottom

# mirror load
set units [centroid {d1 d1 vdd} {n1 d1 vdd} {vdd vdd vdd} $mirror_units]
lassign [row p $mirror_cell $mirror_w $mirror_l $pmos_pitch $rows_x [expr {$bottom - $row_gap}] vdd $units] center bottom

# nulling device beside its replica diode, each in its own well
lassign [row p $mz_cell $mz_w $mz_l $pmos_pitch $rows_x [expr {$bottom - $row_gap}] n1 {{n1 rg cc}}] center mz_bottom right
row p $mzr_cell $mzr_w $mz_l $pmos_pitch [expr {$right + $row_gap}] 0 rs [repeat {rg rg rs} $replica_units] $center
set bottom $mz_bottom

# input pair
set units [centroid {d1 pd tail} {n1 zero tail} {vss vss vss} $pair_units]
lassign [row n $pair_cell $pair_w $pair_l $nmos_pitch $rows_x [expr {$bottom - $row_gap}] vss $units] center bottom

# tail, bias diode and replica sink
set half [expr {$tail_units / 2}]
set units [concat {{vss vss vss}} [repeat {tail ib vss} $half] {{ib ib vss}} [repeat {rg ib vss} $replica_units] \
    [repeat {tail ib vss} [expr {$tail_units - $half}]] {{vss vss vss}}]
lassign [row n $sink_cell $sink_w $sink_l $nmos_pitch $rows_x [expr {$bottom - $row_gap}] vss $units] center bottom

# second-stage sink
set units [concat {{vss vss vss}} [repeat {out ib vss} $m7_units] {{vss vss vss}}]
lassign [row n $sink_cell $sink_w $sink_l $nmos_pitch $rows_x [expr {$bottom - $row_gap}] vss $units] center bottom

# overload clamp, both directions interleaved, and the anti-saturation diode
set clamp [lrange [centroid {fb fb pd} {pd pd fb} {} $clamp_units] 1 end-1]
set units [concat {{vss vss vss}} $clamp {{out out n1}} {{vss vss vss}}]
lassign [row n $clamp_cell $clamp_w $clamp_l $nmos_pitch $rows_x [expr {$bottom - $row_gap}] vss $units] center bottom

# feedback resistor, units in series with a dummy at each end
# pitch, pad and ring offsets are those of the kit's res_high_po_1p41 generator
set rf_pitch 1.89
set rf_pad_low  [expr {($rf_l - 0.16) / 2 + 0.025}]
set rf_pad_high [expr {($rf_l - 0.16) / 2 + 2.13}]
set rf_pad [expr {($rf_pad_low + $rf_pad_high) / 2}]
set rf_ring [expr {$rf_pad_high + 0.595}]
set rf_count [expr {$rf_units + 2}]
set rf_half_width [expr {($rf_count - 1) * $rf_pitch / 2 + 1.535}]
set rf_x [grid [expr {$rows_x + $rf_half_width + 0.3}]]
set rf_y [grid [expr {$bottom - $row_gap - $rf_ring - 0.3}]]
place $rf_cell $rf_x $rf_y
proc rf_unit_x {i} {
    global rf_x rf_pitch rf_count
    return [expr {$rf_x + ($i - ($rf_count - 1) / 2.0) * $rf_pitch}]
}
for {set i 1} {$i < $rf_units} {incr i} {
    set side [expr {$i % 2 ? 1 : -1}]
    rect m1 [rf_unit_x $i] [expr {$rf_y + $side * ($rf_pad - 0.5)}] \
        [rf_unit_x [expr {$i + 1}]] [expr {$rf_y + $side * ($rf_pad + 0.5)}]
}
set rf_side [expr {$rf_half_width - 0.265}]
foreach side {-1 1} {
    foreach end {-1 1} {
        rect m1 [expr {$rf_x + $side * $rf_side}] [expr {$rf_y + $end * ($rf_pad - 0.3)}] \
            [rf_unit_x [expr {$side < 0 ? 0 : $rf_count - 1}]] [expr {$rf_y + $end * ($rf_pad + 0.3)}]
    }
}
set fb_side [expr {$rf_units % 2 ? 1 : -1}]
set y [expr {$rf_y - $rf_pad - 0.5}]
via via1 [rf_unit_x 1] $y
track pd $y [expr {[rf_unit_x 1] + 0.2}]
set y [expr {$rf_y + $fb_side * ($rf_pad - 0.5)}]
via via1 [rf_unit_x $rf_units] $y
track fb $y [expr {[rf_unit_x $rf_units] + 0.2}]
set x [expr {$rf_x - $rf_side}]
via via1 $x $rf_y
track vss $rf_y $x

# compensation and feedback capacitors, turned so that the top plate faces the trunks
foreach {cell net_top net_bottom y} [list $cc_cell cc out $cc_y $cf_cell pd fb $cf_y] {
    lassign [place $cell $mim_x $y 180] x1 y1 x2 y2
    set quarter [expr {($y2 - $y1) / 4}]
    strip $net_top [expr {$y + $quarter}] [expr {$x2 - 1.4}]
    rect m3 [expr {$x2 - 0.5}] [expr {$y - $quarter - 0.3}] [expr {$x2 + 1.5}] [expr {$y - $quarter + 0.3}]
    via via3 [expr {$x2 + 1.2}] [expr {$y - $quarter}]
    strip $net_bottom [expr {$y - $quarter}] [expr {$x2 + 1.2}]
}

# trunks, port labels and probe labels
foreach net $trunk_nets {
    set reach [lsort -real $trunk_reach($net)]
    set x [trunk_x $net]
    set y1 [expr {[lindex $reach 0] - 0.3}]
    set y2 [expr {[lindex $reach end] + 0.3}]
    rect m3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    if {$net in {pd zero out fb ib vdd vss}} {
        box values [grid [expr {$x - 0.25}]]um [grid [expr {$y2 - 0.5}]]um \
            [grid [expr {$x + 0.25}]]um [grid $y2]um
        label $net c metal3
        port make
    } elseif {$net in {n1 cc rg rs tail}} {
        # labels without ports, so that the model's benches can reach these nets in the extracted cell
        box values [grid [expr {$x - 0.25}]]um [grid [expr {$y2 - 0.5}]]um \
            [grid [expr {$x + 0.25}]]um [grid $y2]um
        label $net c metal3
    }
}

select top cell
file mkdir build/gds
gds write build/gds/tia.gds
quit -noprompt

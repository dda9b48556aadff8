file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag rx_front.gds] {file delete $old}
units microns

# GRID AND SPACINGS
set grid 0.005
set gap 0.6          ;# device to device, inside a row
set tap_every 12.0   ;# latch-up: no pmos more than 20 um from its nwell tie
set pitch 0.8        ;# track pitch: metal3 of 0.2 at 0.6 space, for little coupling
set zone_edge 0.7    ;# row edge to the first or last track
set zone_gap 0.9     ;# between the two zones of a channel
set spine_pitch 1.0
set pair_apart 2.4   ;# a pair's spines, which would couple over their whole length

proc snap {v} {
    global grid
    return [expr {round($v / $grid) * $grid}]
}

proc um {v} {
    return [format %.3fum [snap $v]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# DEVICES
# dev NAME KIND W L FINGERS FLIP NETS
#   KIND n or p (lv MOS, NETS = drain gate source), r (rppd, NETS = top bottom)
#   W is a finger's width; FLIP puts the gate contact on top, so that the gate leaves upwards.
# A schematic device of m units is drawn as m fingers; the LVS merges parallel fingers and series
# resistor segments.
set devices [dict create]
proc dev {name kind w l fingers flip nets} {
    global devices
    dict set devices $name [dict create kind $kind w $w l $l fingers $fingers flip $flip nets $nets]
}

# The odd slicer is the even slicer with its nets renamed, placed as its mirror.
proc odd_name {name} {
    foreach {from to} {Med Mod Me Mo Re Ro} {
        if {[string first $from $name] == 0} {return $to[string range $name [string length $from] end]}
    }
    return $name
}
proc odd_net {net} {
    switch -glob -- $net {
        e_* {return o_[string range $net 2 end]}
        trim_even* {return trim_odd[string range $net 9 end]}
        q_even {return q_odd}
        ck {return ckb}
        default {return $net}
    }
}
proc slicer_dev {name kind w l fingers flip nets} {
    dev $name $kind $w $l $fingers $flip $nets
    set odd {}
    foreach net $nets {lappend odd [odd_net $net]}
    # a mirrored device with an odd number of fingers has source and drain changed over
    if {$kind ne "r" && $fingers % 2} {set odd [lreverse $odd]}
    dev [odd_name $name] $kind $w $l $fingers $flip $odd
}

# summing network, equal 1.1 kohm arms; sum nodes on top, towards the slicers
dev R3a r 2 8.6 1 0 {lift_p1 vdd}
dev R3b r 2 8.6 1 0 {lift_p1 lift_p2}
dev R3c r 2 8.6 1 0 {sum_p lift_p2}
dev R1  r 2 8.6 1 0 {sum_p pad}
dev R2  r 2 8.6 1 0 {sum_p rep}
dev R6  r 2 8.6 1 0 {sum_n vss}
dev R4  r 2 8.6 1 0 {sum_n vdd}
dev R5c r 2 8.6 1 0 {sum_n lift_n2}
dev R5b r 2 8.6 1 0 {lift_n1 lift_n2}
dev R5a r 2 8.6 1 0 {lift_n1 vdd}

# tap dac: mirror, binary current sources and their switches
dev M1   n 1   0.5  6 0 {ibias ibias vss}
dev M100 n 1.3 0.5  1 0 {ns0 ibias vss}
dev M110 n 1.3 0.5  2 0 {ns1 ibias vss}
dev M120 n 1.3 0.5  4 0 {ns2 ibias vss}
dev M130 n 1.3 0.5  8 0 {ns3 ibias vss}
dev M140 n 1.3 0.5 16 0 {ns4 ibias vss}
dev M101 n 0.3 0.13  1 0 {dac_m tap0 ns0}
dev M111 n 0.3 0.13  2 0 {dac_m tap1 ns1}
dev M121 n 0.3 0.13  4 0 {dac_m tap2 ns2}
dev M131 n 0.3 0.13  8 0 {dac_m tap3 ns3}
dev M141 n 0.3 0.13 16 0 {dac_m tap4 ns4}
dev M30  n 2 0.13 1 1 {sum_p steer_p dac_n}
dev M31  n 2 0.13 1 1 {sum_n steer_n dac_n}
dev M32  n 2 0.13 2 0 {dac_n idle_b dac_m}
dev M40p p 0.6 0.13 1 1 {idle_b idle vdd}
dev M40n n 0.3 0.13 1 0 {idle_b idle vss}
dev M43p p 1.6 0.13 1 1 {steer_p tap_data_b vdd}
dev M43n n 0.3 0.13 1 0 {steer_p tap_data_b vss}
dev M44p p 1.6 0.13 1 1 {steer_n tap_data vdd}
dev M44n n 0.3 0.13 1 0 {steer_n tap_data vss}

# slicer core; input pair as two fingers of 3 um, with a dummy on each side
# The slicer is drawn symmetric about its own axis. Devices left of the axis, on the q side, list
# source and drain the other way round, so that each mirrors its partner contact for contact. The
# precharge devices take their clock from above, away from the latch's gate wires, which would
# otherwise pass one latch node alongside the clock and not the other.
slicer_dev Me1  n 3 0.13 2 0 {e_p sum_p e_tail}
slicer_dev Me2  n 3 0.13 2 0 {e_q sum_n e_tail}
slicer_dev Med1 n 3 0.13 1 0 {vss vss vss}
slicer_dev Med2 n 3 0.13 1 0 {vss vss vss}
slicer_dev Me3  n 3 0.13 4 0 {e_tail ck vss}
slicer_dev Me4  n 1.5 0.13 1 1 {e_x e_y e_p}
slicer_dev Me5  n 1.5 0.13 1 1 {e_q e_x e_y}
slicer_dev Me6  p 1.5 0.13 1 0 {e_x e_y vdd}
slicer_dev Me7  p 1.5 0.13 1 0 {vdd e_x e_y}
slicer_dev Me8  p 1 0.13 1 1 {e_x ck vdd}
slicer_dev Me9  p 1 0.13 1 1 {vdd ck e_y}
slicer_dev Me10 p 1 0.13 1 1 {e_p ck vdd}
slicer_dev Me11 p 1 0.13 1 1 {vdd ck e_q}
slicer_dev Me20 n 1 0.13 1 0 {e_p e_aim_p e_tail}
slicer_dev Me21 n 1 0.13 1 0 {e_tail e_aim_q e_q}

# aim dividers, 19.4 over 73.8 um of rppd; the long arm in four segments
slicer_dev Re1  r 0.5 19.4 1 0 {e_aim_p vdd}
slicer_dev Re2a r 0.5 18.45 1 0 {e_aim_p e_aim_p_1}
slicer_dev Re2b r 0.5 18.45 1 0 {e_aim_p_2 e_aim_p_1}
slicer_dev Re2c r 0.5 18.45 1 0 {e_aim_p_2 e_aim_p_3}
slicer_dev Re2d r 0.5 18.45 1 0 {vss e_aim_p_3}
slicer_dev Re3  r 0.5 19.4 1 0 {e_aim_q vdd}
slicer_dev Re4a r 0.5 18.45 1 0 {e_aim_q e_aim_q_1}
slicer_dev Re4b r 0.5 18.45 1 0 {e_aim_q_2 e_aim_q_1}
slicer_dev Re4c r 0.5 18.45 1 0 {e_aim_q_2 e_aim_q_3}
slicer_dev Re4d r 0.5 18.45 1 0 {vss e_aim_q_3}

# trim: inverters, unit sources of 0.15/2.5 and their switches
for {set bit 0} {$bit < 6} {incr bit} {
    set units [expr {1 << $bit}]
    slicer_dev Me3${bit}p p 0.6 0.13 1 0 [list e_trimb$bit trim_even$bit vdd]
    slicer_dev Me3${bit}n n 0.3 0.13 1 0 [list e_trimb$bit trim_even$bit vss]
    slicer_dev Me6$bit n 0.3 0.13 $units 0 [list e_aim_q trim_even$bit e_ts$bit]
    slicer_dev Me7$bit n 0.3 0.13 $units 0 [list e_aim_p e_trimb$bit e_ts$bit]
    if {$bit < 4} {
        slicer_dev Me4$bit n 0.15 2.5 $units 0 [list e_ts$bit ibias vss]
    }
}
# the sources of bits 4 and 5 in pieces of eight units, so that a row stays narrow
foreach piece {a b} {slicer_dev Me44$piece n 0.15 2.5 8 0 {e_ts4 ibias vss}}
foreach piece {a b c d} {slicer_dev Me45$piece n 0.15 2.5 8 0 {e_ts5 ibias vss}}

# Buffers and set-reset latch. The x buffer sits on the y side of the core, where x's bar ends, so
# the latch's xb half sits there too; that side lists source and drain the other way round.
slicer_dev Me90p p 1 0.13 1 0 {vdd e_x e_xb}
slicer_dev Me90n n 0.5 0.13 1 1 {vss e_x e_xb}
slicer_dev Me91p p 1 0.13 1 0 {e_yb e_y vdd}
slicer_dev Me91n n 0.5 0.13 1 1 {e_yb e_y vss}
slicer_dev Me94  n 1 0.13 1 0 {q_even e_yb vss}
slicer_dev Me95  n 1 0.13 1 0 {q_even e_xb vdd}
slicer_dev Me96  n 1 0.13 1 0 {vss e_xb e_qb}
slicer_dev Me97  n 1 0.13 1 0 {vdd e_yb e_qb}
slicer_dev Me98p p 1 0.13 1 0 {vdd q_even e_qb}
slicer_dev Me98n n 0.3 0.13 1 0 {vss q_even e_qb}
slicer_dev Me99p p 1 0.13 1 0 {q_even e_qb vdd}
slicer_dev Me99n n 0.3 0.13 1 0 {q_even e_qb vss}

# FLOORPLAN
# Rows from the bottom, each the even slicer's part (outer end first), the middle, and the odd
# slicer's part as its mirror. The trim, its static inverters and the tap dac sources sit below
# the summing network, the slicers above it: tail, input pair, then the latch core (marked core),
# whose nmos, pmos and reset rows are wired by hand further down, and the set-reset latch on top.
# The latch's xb gates sit at the outer end under the x buffer and its yb gates at the inner end,
# with the cross-coupled pair between them.
# The steering inverters flank the steering pair, because their slow falling edge, kept for make
# before break, must not see much wire.
set rows {
    {n {Me45a Me45b} {M140}}
    {n {Me45c Me45d} {M130 M120 M110 M100}}
    {n {Me44a Me44b} {M1}}
    {n {Me43 Me42 Me41 Me40} {M141}}
    {n {Me65 Me64 Me63 Me62 Me61 Me60} {M131 M121 M111 M101}}
    {n {Me75 Me74 Me73 Me72 Me71 Me70} {}}
    {n {Me30n Me31n Me32n Me33n Me34n Me35n} {}}
    {p {Me30p Me31p Me32p Me33p Me34p Me35p} {}}
    {r {Re1 Re2a Re2b Re2c Re2d Re3 Re4a Re4b Re4c Re4d} {R3a R3b R3c R1 R2 R6 R4 R5c R5b R5a}}
    {n {Me21 Me3 Me20} {} aligned}
    {n {Med2 Me2 Me1 Med1} {M43n M32 M40n M44n} aligned}
    {n {Me90n Me5 Me4 Me91n} {M30 M31} core}
    {p {Me90p Me7 Me6 Me91p} {M43p M40p M44p} core}
    {p {Me11 Me9 Me8 Me10} {} core}
    {n {Me95 Me96 Me98n Me99n Me94 Me97} {} aligned}
    {p {Me98p Me99p} {} aligned}
}

set ports {pad rep vtt tap_data tap_data_b tap0 tap1 tap2 tap3 tap4 idle
    trim_even0 trim_even1 trim_even2 trim_even3 trim_even4 trim_even5
    trim_odd0 trim_odd1 trim_odd2 trim_odd3 trim_odd4 trim_odd5 ck ckb ibias q_even q_odd vdd vss}

# DEVICE CELLS
# Each device is generated once in a scratch cell to learn its size and where its terminals lie
# (offsets from the cell's lower left corner).
cellname rename (UNNAMED) scratch
load scratch
set shapes [dict create]
set scratch_x 0
proc generate {name} {
    global devices shapes scratch_x
    set d [dict get $devices $name]
    set kind [dict get $d kind]
    incr scratch_x 200
    box [um $scratch_x] 0um [um $scratch_x] 0um
    switch $kind {
        n - p {
            set top [dict get $d flip]
            # on a long gate, a contact row over the whole length would reach the source and
            # drain pads: half of it is enough
            set cover [expr {[dict get $d l] > 1 ? 50 : 100}]
            magic::gencell sg13g2::sg13_lv_${kind}mos s_$name w [dict get $d w] l [dict get $d l] \
                nf [dict get $d fingers] m 1 topc $top botc [expr {!$top}] guard 0 viagate 0 polycov $cover
        }
        r {
            magic::gencell sg13g2::rppd s_$name w [dict get $d w] l [dict get $d l] m 1 nx 1 \
                guard 0 bar 0
        }
    }
    select cell s_$name
    set cell [instance list celldef]
    if {![dict exists $shapes $cell]} {
        load $cell
        select top cell
        lassign [box values] cx1 cy1 cx2 cy2
        set labels [dict create]
        set fingers [dict get $d fingers]
        if {$kind eq "r"} {
            set names {R1 R2}
        } elseif {$fingers == 1} {
            set names {D G S}
        } else {
            set names {}
            for {set i 0} {$i < $fingers} {incr i} {
                lappend names [expr {$i % 2 ? "S$i" : "D$i"}] G$i
            }
        }
        foreach label $names {
            findlabel $label
            lassign [box values] lx1 ly1 lx2 ly2
            # findlabel's box is one internal unit wide: the label is at its lower left corner
            dict set labels $label [list [expr {$lx1 - $cx1}] [expr {$ly1 - $cy1}]]
        }
        dict set shapes $cell [dict create width [expr {$cx2 - $cx1}] height [expr {$cy2 - $cy1}] labels $labels]
        load scratch
    }
    return $cell
}
set cells [dict create]
dict for {name d} $devices {dict set cells $name [generate $name]}

# Terminals of a device at lower left X Y: {net x y up contact} for each contact; up is 1 where the
# wire leaves upwards. All source and drain stripes of a multi-finger device are wired; its gate
# contacts are joined and wired once.
proc terminals {name x y} {
    global devices cells shapes
    set d [dict get $devices $name]
    set shape [dict get $shapes [dict get $cells $name]]
    set labels [dict get $shape labels]
    set nets [dict get $d nets]
    set flip [dict get $d flip]
    set result {}
    if {[dict get $d kind] eq "r"} {
        lassign [dict get $labels R1] lx ly
        lappend result [list [lindex $nets 0] [expr {$x + $lx}] [expr {$y + $ly}] 1 contact]
        lassign [dict get $labels R2] lx ly
        lappend result [list [lindex $nets 1] [expr {$x + $lx}] [expr {$y + $ly}] 0 contact]
        return $result
    }
    lassign $nets drain gate source
    set fingers [dict get $d fingers]
    if {$fingers == 1} {
        foreach {label net} [list D $drain S $source] {
            lassign [dict get $labels $label] lx ly
            lappend result [list $net [expr {$x + $lx}] [expr {$y + $ly}] [expr {!$flip}] contact]
        }
        lassign [dict get $labels G] lx ly
        lappend result [list $gate [expr {$x + $lx}] [expr {$y + $ly}] $flip [list gate [expr {$x + $lx}]]]
        return $result
    }
    lassign [dict get $labels D0] x0 ly
    lassign [dict get $labels S1] x1
    set step [expr {$x1 - $x0}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set net [expr {$i % 2 ? $source : $drain}]
        lappend result [list $net [expr {$x + $x0 + $i * $step}] [expr {$y + $ly}] [expr {!$flip}] contact]
    }
    set middle [expr {$fingers / 2}]
    lassign [dict get $labels G$middle] lx ly
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {lappend gates [expr {$x + [lindex [dict get $labels G$i] 0]}]}
    lappend result [list $gate [expr {$x + $lx}] [expr {$y + $ly}] $flip [concat gate $gates]]
    return $result
}

# PLACEMENT ALONG X
# Rows are centred on x = 0. A tie goes at each end of a row and wherever the devices since the
# last one exceed tap_every. In the slicers' rows (marked aligned) each slicer is a group centred
# on its own axis, the same in every such row, with a tie at each end of the group.
set tap_width 0.5
proc odd_group {even} {
    set odd {}
    foreach name [lreverse $even] {lappend odd [odd_name $name]}
    return $odd
}
proc width_of {name} {
    global shapes cells tap_width
    if {$name eq "tap"} {return $tap_width}
    return [dict get $shapes [dict get $cells $name] width]
}
proc span_of {items spacing} {
    set total [expr {-$spacing}]
    foreach item $items {set total [expr {$total + $spacing + [width_of $item]}]}
    return $total
}
proc place_from {x items spacing} {
    set placed {}
    foreach item $items {
        lappend placed [list $item [snap $x]]
        set x [expr {$x + $spacing + [width_of $item]}]
    }
    return $placed
}

# The latch core's columns about the slicer's axis, a cell centred on each: the cross-coupled pair
# inside, the buffers outside, and the nmos, pmos and reset rows stacked column on column.
set core_columns {-2.115 -0.705 0.705 2.115}
set core_tie 3.43
proc place_core {centre even} {
    global core_columns core_tie tap_width
    set placed [list [list tap [snap [expr {$centre - $core_tie - $tap_width}]]]]
    foreach name $even column $core_columns {
        lappend placed [list $name [snap [expr {$centre + $column - [width_of $name] / 2}]]]
    }
    lappend placed [list tap [snap [expr {$centre + $core_tie}]]]
    return $placed
}

# the slicers' axis: as close to the middle as the widest aligned row allows
set axis 0
foreach row $rows {
    lassign $row kind even middle aligned
    if {$aligned eq "core"} {
        set need [expr {$core_tie + $tap_width + $gap + [span_of $middle $gap] / 2}]
        set axis [expr {max($axis, $need)}]
        continue
    }
    if {$aligned ne "aligned"} continue
    set need [expr {([span_of [concat tap $even tap] $gap] + [span_of $middle $gap]) / 2 + $gap}]
    set axis [expr {max($axis, $need)}]
}
set axis [snap [expr {ceil($axis / 0.5) * 0.5}]]

set row_x {}
foreach row $rows {
    lassign $row kind even middle aligned
    # resistors further apart, for the 0.31 um space between their EXTBlock marks
    set spacing [expr {$kind eq "r" ? 1.0 : $gap}]
    if {$aligned eq "core"} {
        set placed [place_core [expr {-$axis}] $even]
        set placed [concat $placed [place_from [expr {-[span_of $middle $spacing] / 2}] $middle $spacing]]
        set placed [concat $placed [place_core $axis [odd_group $even]]]
        lappend row_x $placed
        continue
    }
    if {$aligned eq "aligned"} {
        set group [concat tap $even tap]
        set half [expr {[span_of $group $spacing] / 2}]
        set placed [place_from [expr {-$axis - $half}] $group $spacing]
        set placed [concat $placed [place_from [expr {-[span_of $middle $spacing] / 2}] $middle $spacing]]
        set placed [concat $placed [place_from [expr {$axis - $half}] [odd_group $group] $spacing]]
        lappend row_x $placed
        continue
    }
    set items {}
    set run 0
    if {$kind ne "r"} {lappend items tap}
    foreach name [concat $even $middle [odd_group $even]] {
        set w [width_of $name]
        if {$kind ne "r" && $run > 0 && $run + $w > $tap_every} {
            lappend items tap
            set run 0
        }
        lappend items $name
        set run [expr {$run + $w + $spacing}]
    }
    if {$kind ne "r"} {lappend items tap}
    lappend row_x [place_from [expr {-[span_of $items $spacing] / 2}] $items $spacing]
}

# x and y never leave the core, and the buffers' outputs leave it from the pmos alone, up towards
# the set-reset latch
proc core_internal {name net} {
    if {$net in {e_x e_y o_x o_y}} {return 1}
    return [expr {[string match M?9?n $name] && $net in {e_xb e_yb o_xb o_yb}}]
}

# ZONES AND TRACKS
# Channel c lies between rows c and c+1, with c = -1 below the first row. Wires leaving row c
# upwards end on tracks of its lower zone, wires leaving row c+1 downwards on its upper zone, so
# that no two vertical wires of metal2 share a column. A net met in more than one zone is joined
# by a vertical spine of metal4.
proc zone_of {row up} {
    return [expr {$up ? [list $row lo] : [list [expr {$row - 1}] hi]}]
}
set zones [dict create]   ;# zone -> net -> list of x
set row_terms {}
set nrows [llength $rows]
for {set r 0} {$r < $nrows} {incr r} {
    set terms {}
    foreach item [lindex $row_x $r] {
        lassign $item name x
        if {$name eq "tap"} {
            set net [expr {[lindex $rows $r 0] eq "p" ? "vdd" : "vss"}]
            lappend terms [list $net [expr {$x + $tap_width / 2}] 0 1 tap tap]
            continue
        }
        foreach t [terminals $name $x 0] {
            if {[lindex $rows $r 3] eq "core" && [core_internal $name [lindex $t 0]]} continue
            lappend terms [concat $t [list $name]]
        }
    }
    lappend row_terms $terms
    foreach t $terms {
        lassign $t net x y up
        set zone [zone_of $r $up]
        if {[dict exists $zones $zone $net]} {
            dict set zones $zone $net [concat [dict get $zones $zone $net] $x]
        } else {
            dict set zones $zone $net [list $x]
        }
    }
}

# zone order, for the spines' vertical extent
proc zone_rank {zone} {
    lassign $zone c half
    return [expr {2 * $c + ($half eq "hi")}]
}
set net_zones [dict create]
dict for {zone nets} $zones {
    dict for {net xs} [dict get $zones $zone] {dict lappend net_zones $net $zone}
}

# Mirror pairs of each slicer, and the nets on its axis. A pair's spines are placed as mirror
# images, and its nets share a track where they do not cross, so that both see the same neighbours.
set partner [dict create]
set axial [dict create]
foreach {a b} {e_p e_q e_x e_y e_xb e_yb q_even e_qb e_aim_p e_aim_q} {
    dict set partner $a $b
    dict set partner $b $a
    dict set partner [odd_net $a] [odd_net $b]
    dict set partner [odd_net $b] [odd_net $a]
}
foreach net {ck e_tail} {
    dict set axial $net [expr {-$axis}]
    dict set axial [odd_net $net] $axis
}
# The summing nodes' spines stand at the inner ends of the slicers, so that their tracks under the
# latch cores end there. Run out to the ends of the block, they passed the cores' buffer outputs and
# p and q on the next tracks. Any nearer the middle, they push the steering wires out.
dict set axial sum_p -3.3
dict set axial sum_n 3.3
proc axis_of {net} {
    global axis
    return [expr {[string match o_* $net] || [string match *odd* $net] || $net eq "ckb" ? $axis : -$axis}]
}

proc net_span {net} {
    global net_zones zones
    set xs {}
    set ranks {}
    foreach zone [dict get $net_zones $net] {
        set xs [concat $xs [dict get $zones $zone $net]]
        lappend ranks [zone_rank $zone]
    }
    return [list [lsort -real $xs] [tcl::mathfunc::min {*}$ranks] [tcl::mathfunc::max {*}$ranks]]
}
proc spine_free {x low high} {
    global taken spine_pitch
    foreach other $taken {
        lassign $other ox olow ohigh
        if {abs($x - $ox) < $spine_pitch - 1e-6 && $low <= $ohigh && $olow <= $high} {return 0}
    }
    return 1
}

set spines [dict create]
set taken {}
set multi {}
foreach net [lsort [dict keys $net_zones]] {
    if {[llength [dict get $net_zones $net]] > 1} {lappend multi $net}
}
# axial nets first, then pairs, then the rest
set order {}
foreach net $multi {if {[dict exists $axial $net]} {lappend order $net}}
foreach net $multi {if {[dict exists $partner $net] && ![dict exists $axial $net]} {lappend order $net}}
foreach net $multi {if {![dict exists $partner $net] && ![dict exists $axial $net]} {lappend order $net}}
foreach net $order {
    if {[dict exists $spines $net]} continue
    lassign [net_span $net] xs low high
    set mate ""
    if {[dict exists $partner $net] && [dict get $partner $net] in $multi} {
        set mate [dict get $partner $net]
        lassign [net_span $mate] mate_xs mate_low mate_high
        set low [expr {min($low, $mate_low)}]
        set high [expr {max($high, $mate_high)}]
    }
    if {[dict exists $axial $net]} {
        set start [dict get $axial $net]
    } else {
        set start [snap [lindex $xs [expr {[llength $xs] / 2}]]]
    }
    set centre [axis_of $net]
    for {set tries 0} {1} {incr tries} {
        set x [snap [expr {$start + ($tries % 2 ? 1 : -1) * (($tries + 1) / 2) * $spine_pitch}]]
        if {![spine_free $x $low $high]} continue
        if {$mate eq ""} break
        set mirrored [snap [expr {2 * $centre - $x}]]
        if {abs($mirrored - $x) >= $pair_apart - 1e-6 && [spine_free $mirrored $low $high]} break
    }
    lappend taken [list $x $low $high]
    dict set spines $net $x
    if {$mate ne ""} {
        lappend taken [list $mirrored $low $high]
        dict set spines $mate $mirrored
    }
}

# First-fit packing of each zone's nets onto tracks, in order of their left ends; a pair of
# mirror nets goes onto one track together.
proc fits {track intervals} {
    foreach {x1 x2} $intervals {
        foreach {o1 o2} $track {
            if {$x1 < $o2 + 0.35 && $o1 < $x2 + 0.35} {return 0}
        }
    }
    return 1
}
set tracks [dict create]  ;# zone -> list of {net x1 x2 index}
set track_count [dict create]
dict for {zone nets} $zones {
    set spans [dict create]
    dict for {net xs} $nets {
        if {[dict exists $spines $net]} {lappend xs [dict get $spines $net]}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {$x2 - $x1 < 1.0} {set x2 [expr {$x1 + 1.0}]}
        dict set spans $net [list $x1 $x2]
    }
    set items {}
    dict for {net span} $spans {
        set group [list $net]
        if {[dict exists $partner $net] && [dict exists $spans [dict get $partner $net]]} {
            set mate [dict get $partner $net]
            # nets of a pair that cross each other, as a latch's do, take two tracks
            if {[fits [dict get $spans $net] [dict get $spans $mate]]} {
                if {$net > $mate} continue
                set group [list $net $mate]
            }
        }
        set left 1e9
        foreach member $group {set left [expr {min($left, [lindex [dict get $spans $member] 0])}]}
        lappend items [list $left $group]
    }
    set occupied {}
    set placed {}
    set where [dict create]
    foreach item [lsort -real -index 0 $items] {
        set group [lindex $item 1]
        set net_of_item [lindex $group 0]
        set intervals {}
        foreach member $group {set intervals [concat $intervals [dict get $spans $member]]}
        # a net never runs on the track beside its crossing partner
        set banned {}
        if {[llength $group] == 1 && [dict exists $partner $net_of_item]} {
            set mate [dict get $partner $net_of_item]
            if {[dict exists $where $mate]} {
                set banned [list [expr {[dict get $where $mate] - 1}] [expr {[dict get $where $mate] + 1}]]
            }
        }
        set index -1
        for {set i 0} {$i < [llength $occupied]} {incr i} {
            if {$i in $banned} continue
            if {[fits [lindex $occupied $i] $intervals]} {set index $i; break}
        }
        while {$index < 0 && [llength $occupied] in $banned} {lappend occupied {}}
        if {$index < 0} {
            set index [llength $occupied]
            lappend occupied $intervals
        } else {
            lset occupied $index [concat [lindex $occupied $index] $intervals]
        }
        foreach member $group {
            lassign [dict get $spans $member] x1 x2
            lappend placed [list $member $x1 $x2 $index]
            dict set where $member $index
        }
    }
    dict set tracks $zone $placed
    dict set track_count $zone [llength $occupied]
}
proc count {zone} {
    global track_count
    if {[dict exists $track_count $zone]} {return [dict get $track_count $zone]}
    return 0
}

# PLACEMENT ALONG Y
proc row_height {r} {
    global rows row_x shapes cells tap_width
    set h 1.0
    foreach item [lindex $row_x $r] {
        lassign $item name
        if {$name eq "tap"} continue
        set h [expr {max($h, [dict get $shapes [dict get $cells $name] height])}]
    }
    return $h
}
set zone_y [dict create]   ;# zone -> y of track 0
set row_y {}
set y 0.0
dict set zone_y [list -1 hi] [expr {$y + $zone_edge}]
set y [expr {$y + 2 * $zone_edge + max(0, [count [list -1 hi]] - 1) * $pitch}]
for {set r 0} {$r < $nrows} {incr r} {
    set y [snap $y]
    lappend row_y $y
    set y [expr {$y + [row_height $r] + $zone_edge}]
    dict set zone_y [list $r lo] $y
    set y [expr {$y + max(0, [count [list $r lo]] - 1) * $pitch + $zone_gap}]
    dict set zone_y [list $r hi] $y
    set y [expr {$y + max(0, [count [list $r hi]] - 1) * $pitch + $zone_edge}]
}

# DRAWING
load rx_front

proc tie {kind x y height} {
    # ptap to vss in nmos rows, ntap to vdd in pmos rows
    set contact [expr {$kind eq "p" ? "nsc" : "psc"}]
    set diffusion [expr {$kind eq "p" ? "nsd" : "psd"}]
    set cx1 [expr {$x + 0.07}]
    set cx2 [expr {$x + 0.43}]
    set cy2 [expr {$y + $height - 0.07}]
    rect $diffusion $x $y [expr {$x + 0.5}] [expr {$y + $height}]
    rect $contact $cx1 [expr {$y + 0.07}] $cx2 $cy2
    rect m1 $cx1 [expr {$y + 0.02}] $cx2 [expr {$y + $height - 0.02}]
    set xm [expr {$x + 0.25}]
    set ym [expr {$y + $height / 2}]
    rect via1 [expr {$xm - 0.1}] [expr {$ym - 0.1}] [expr {$xm + 0.1}] [expr {$ym + 0.1}]
    rect m2 [expr {$xm - 0.1}] [expr {$ym - 0.145}] [expr {$xm + 0.1}] [expr {$ym + 0.145}]
    return $ym
}

set track_y [dict create]   ;# net, zone -> y
dict for {zone placed} $tracks {
    foreach span $placed {
        lassign $span net x1 x2 index
        dict set track_y [list $net $zone] [expr {[dict get $zone_y $zone] + $index * $pitch}]
    }
}

for {set r 0} {$r < $nrows} {incr r} {
    set kind [lindex $rows $r 0]
    set y [lindex $row_y $r]
    set height [row_height $r]
    set x_low 1e9
    set x_high -1e9
    foreach item [lindex $row_x $r] {
        lassign $item name x
        set x_low [expr {min($x_low, $x)}]
        if {$name eq "tap"} {
            set x_high [expr {max($x_high, $x + $tap_width)}]
            continue
        }
        set x_high [expr {max($x_high, $x + [width_of $name])}]
        box [um $x] [um $y] [um $x] [um $y]
        getcell [dict get $cells $name]
        identify $name
    }
    if {$kind eq "p"} {rect nwell [expr {$x_low - 0.4}] [expr {$y - 0.4}] [expr {$x_high + 0.4}] [expr {$y + $height + 0.4}]}

    # ties, gate bars and wires to the tracks
    foreach item [lindex $row_x $r] {
        lassign $item name x
        if {$name eq "tap"} {tie $kind $x $y $height}
    }
    foreach t [lindex $row_terms $r] {
        lassign $t net tx ty up contact name
        if {$name eq "tap"} {set ty [expr {$height / 2}]}
        set tx [snap $tx]
        set ty [snap [expr {$y + $ty}]]
        set zone [zone_of $r $up]
        set yt [dict get $track_y [list $net $zone]]
        set side [expr {$up ? 1 : -1}]

        # Each gate contact drops through a tab of metal1 to a via outside the device, and the
        # vias are joined on metal2: the generator's own gate via, and any metal1 bar along the
        # gate contacts, would sit too close to the source and drain contacts of narrow devices.
        if {[lindex $contact 0] eq "gate"} {
            set via_y [snap [expr {$ty + $side * 0.45}]]
            set tab [expr {$ty + $side * 0.6}]
            foreach gx [lrange $contact 1 end] {
                set gx [snap $gx]
                rect m1 [expr {$gx - 0.13}] [expr {min($ty, $tab)}] [expr {$gx + 0.13}] [expr {max($ty, $tab)}]
                rect via1 [expr {$gx - 0.1}] [expr {$via_y - 0.1}] [expr {$gx + 0.1}] [expr {$via_y + 0.1}]
                rect m2 [expr {$gx - 0.1}] [expr {$via_y - 0.145}] [expr {$gx + 0.1}] [expr {$via_y + 0.145}]
            }
            if {[llength $contact] > 2} {
                rect m2 [snap [lindex $contact 1]] [expr {$via_y - 0.1}] [snap [lindex $contact end]] [expr {$via_y + 0.1}]
            }
            set ty $via_y
        } elseif {$contact eq "contact" && $name ne "tap" && [dict get $devices $name kind] ne "r"
                  && [dict get $devices $name w] < 0.5} {
            # a narrow device's contact pad is too small for the metal1 area rule: lengthen it
            set pad_edge [expr {$ty - $side * 0.105}]
            set pad_end [expr {$ty + $side * 0.4}]
            rect m1 [expr {$tx - 0.15}] [expr {min($pad_edge, $pad_end)}] [expr {$tx + 0.15}] [expr {max($pad_edge, $pad_end)}]
        }

        # a stub of metal2 at least 0.8 um long, for its area rule
        set far [expr {$yt + $side * 0.145}]
        if {abs($far - $ty) < 0.8} {set far [expr {$ty + $side * 0.8}]}
        set yt_end $far
        rect m2 [expr {$tx - 0.1}] [expr {min($ty, $yt_end)}] [expr {$tx + 0.1}] [expr {max($ty, $yt_end)}]
        rect via2 [expr {$tx - 0.1}] [expr {$yt - 0.1}] [expr {$tx + 0.1}] [expr {$yt + 0.1}]
    }
}

# CORE WIRING
# In each slicer's core a column's gates join on metal1 between the nmos and pmos rows, and its
# drains on metal2 straight up the column to the reset row. The cross-coupling takes a metal2 jog
# from each drain towards the axis and a metal1 bar across it, x's bar below y's, so that both
# latch nodes stay inside the core.
set core_rows {}
for {set r 0} {$r < $nrows} {incr r} {
    if {[lindex $rows $r 3] eq "core"} {lappend core_rows $r}
}
lassign $core_rows row_n row_p row_reset
proc pin {r name net} {
    global row_x row_y
    foreach item [lindex $row_x $r] {
        lassign $item placed x
        if {$placed ne $name} continue
        foreach t [terminals $name $x [lindex $row_y $r]] {
            lassign $t tnet tx ty
            if {$tnet eq $net} {return [list [snap $tx] [snap $ty]]}
        }
    }
    error "core: no terminal $net on $name"
}
# a via with 0.05 um of metal on every side, the endcap rule's
proc via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
set bar_low [snap [expr {[lindex $row_y $row_n] + [row_height $row_n] + 0.75}]]
set bar_high [snap [expr {$bar_low + 0.55}]]
foreach odd {0 1} centre [list [expr {-$axis}] $axis] {
    # even or odd names: x, y, the x-side inverter (drain x), the y-side one, and the buffers
    set names {}
    foreach name {Me4 Me5 Me6 Me7 Me8 Me9 Me90n Me90p Me91n Me91p} {
        lappend names [expr {$odd ? [odd_name $name] : $name}]
    }
    lassign $names n_x n_y p_x p_y reset_x reset_y buffer_xn buffer_xp buffer_yn buffer_yp
    set x [expr {$odd ? "o_x" : "e_x"}]
    set y [expr {$odd ? "o_y" : "e_y"}]
    set xb [expr {$odd ? "o_xb" : "e_xb"}]
    set yb [expr {$odd ? "o_yb" : "e_yb"}]

    # Gates of each column. The pair's gate wire steps 0.3 um out, away from its own drain's metal2,
    # which would otherwise run beside it all the way between the rows and couple x to y.
    set gate_wire [dict create]
    foreach {lower upper net step} [list $n_y $p_y $x 0.3 $n_x $p_x $y 0.3 $buffer_xn $buffer_xp $x 0 $buffer_yn $buffer_yp $y 0] {
        lassign [pin $row_n $lower $net] gx gy1
        lassign [pin $row_p $upper $net] gx2 gy2
        if {abs($gx - $gx2) > 0.001} {error "core: gates of $lower and $upper not aligned"}
        set out [expr {$gx + ($gx > $centre ? 1 : -1) * $step}]
        foreach gy [list $gy1 $gy2] {
            rect m1 [expr {min($gx, $out) - 0.13}] [expr {$gy - 0.08}] [expr {max($gx, $out) + 0.13}] [expr {$gy + 0.08}]
        }
        rect m1 [expr {$out - 0.13}] $gy1 [expr {$out + 0.13}] $gy2
        dict set gate_wire $lower $out
    }

    # drains up each column
    foreach {lower upper top net} [list $n_x $p_x $reset_x $x $n_y $p_y $reset_y $y] {
        lassign [pin $row_n $lower $net] dx dy1
        lassign [pin $row_reset $top $net] dx2 dy2
        rect m2 [expr {$dx - 0.1}] $dy1 [expr {$dx + 0.1}] $dy2
    }
    foreach {lower upper net} [list $buffer_xn $buffer_xp $xb $buffer_yn $buffer_yp $yb] {
        lassign [pin $row_n $lower $net] dx dy1
        lassign [pin $row_p $upper $net] dx2 dy2
        rect m2 [expr {$dx - 0.1}] $dy1 [expr {$dx + 0.1}] $dy2
    }

    # cross-coupling: each drain jogs on metal2 to a via near the axis, and a metal1 bar carries it
    # across to the other inverter's gate and on to its own buffer's gate
    foreach {drain_dev net level far_dev} [list $n_x $x $bar_low $buffer_xn $n_y $y $bar_high $buffer_yn] {
        lassign [pin $row_n $drain_dev $net] dx
        lassign [pin $row_n $far_dev $net] fx
        set reach [expr {max(abs($fx - $centre), abs([dict get $gate_wire [expr {$net eq $x ? $n_y : $n_x}]] - $centre))}]
        set fx [expr {$centre + ($fx > $centre ? 1 : -1) * $reach}]
        set toward [expr {$fx > $dx ? 1 : -1}]
        set vx [snap [expr {$dx + $toward * 0.25}]]
        # the jog as tall as the via's pad, which would otherwise leave a notch against the drain
        rect m2 [expr {min($dx, $vx) - 0.1}] [expr {$level - 0.15}] [expr {max($dx, $vx) + 0.1}] [expr {$level + 0.15}]
        via $vx $level
        rect m1 [expr {min($vx, $fx) - 0.13}] [expr {$level - 0.1}] [expr {max($vx, $fx) + 0.13}] [expr {$level + 0.1}]
    }
}

# tracks and spines
# The summing nodes' and the tap data's spines rise to metal5 over a pad of metal4 at each track.
# On metal4 the summing nodes ran beside e_p's and o_p's spines, and tap_data_b's spine stood
# between ck and e_q, screening e_q from the clock but not e_p.
set upper_spines {sum_p sum_n tap_data tap_data_b}
set first_track [dict create]
set spine_ys [dict create]
dict for {zone placed} $tracks {
    foreach span $placed {
        lassign $span net x1 x2
        set yt [dict get $track_y [list $net $zone]]
        rect m3 $x1 [expr {$yt - 0.1}] $x2 [expr {$yt + 0.1}]
        if {![dict exists $first_track $net]} {dict set first_track $net [list $x1 $yt]}
        if {[dict exists $spines $net]} {
            set xs [dict get $spines $net]
            rect via3 [expr {$xs - 0.1}] [expr {$yt - 0.1}] [expr {$xs + 0.1}] [expr {$yt + 0.1}]
            if {$net in $upper_spines} {
                rect m4 [expr {$xs - 0.15}] [expr {$yt - 0.15}] [expr {$xs + 0.15}] [expr {$yt + 0.65}]
                rect via4 [expr {$xs - 0.1}] [expr {$yt + 0.4}] [expr {$xs + 0.1}] [expr {$yt + 0.6}]
            }
            dict lappend spine_ys $net $yt
        }
    }
}
dict for {net xs} $spines {
    set ys [dict get $spine_ys $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    if {$net in $upper_spines} {
        rect m5 [expr {$xs - 0.15}] [expr {$y1 + 0.4}] [expr {$xs + 0.15}] [expr {$y2 + 0.6}]
    } else {
        rect m4 [expr {$xs - 0.1}] $y1 [expr {$xs + 0.1}] $y2
    }
}

# LABELS
# Every net is named on its first track; the ports in the schematic's order.
set unused_x [expr {-[lindex [lindex $row_x 0] 0 1] + 2}]
set index 0
foreach net $ports {
    incr index
    if {[dict exists $first_track $net]} {
        lassign [dict get $first_track $net] x1 yt
    } else {
        # a port that the block does not use gets a stub of its own, so that it is still a pin
        set x1 [expr {$unused_x}]
        set yt [dict get $zone_y [list -1 hi]]
        rect m3 $x1 [expr {$yt - 0.1}] [expr {$x1 + 1.0}] [expr {$yt + 0.1}]
    }
    box [um [expr {$x1 + 0.1}]] [um [expr {$yt - 0.1}]] [um [expr {$x1 + 0.3}]] [um [expr {$yt + 0.1}]]
    label $net c m3
    port make $index
}
dict for {net place} $first_track {
    if {$net in $ports} continue
    lassign $place x1 yt
    box [um [expr {$x1 + 0.1}]] [um [expr {$yt - 0.1}]] [um [expr {$x1 + 0.3}]] [um [expr {$yt + 0.1}]]
    label $net c m3
}

# OUTPUT
select top cell
puts "rx_front: [box values]"
writeall force
gds write rx_front.gds
quit -noprompt

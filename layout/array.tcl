# UNIT GRID
set unit 7.5          ;# Metal5 bottom plate of a 6.3 um cap_cmim
set gap 1.2
set pitch [expr {$unit + $gap}]
set track_of {cx 0.9 out 1.85 dacp 2.8 dacm 3.75 dith1 4.7 dith2 5.65 dith3 6.6}

# MAP
# Positive half, outer column first, rows 0 to 6 from the top. Rows 7 to 12 repeat rows 5 to 0
# and the negative half mirrors this one.
set half_rows {
    {F F F F F F}
    {X M P X M P}
    {X M X P X M}
    {F X P X M X}
    {X P X M X P}
    {X X M X P X}
    {F 1 P 2 M 3}
}
set group_of {F out X cx P dacp M dacm 1 dith1 2 dith2 3 dith3}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc name_net {text layer x y {port 0}} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $text c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# via stack centred on x y
proc stack {x y from to} {
    set cut {1 via1 2 via2 3 via3 4 via4}
    for {set level $from} {$level < $to} {incr level} {
        rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect [dict get $cut $level] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect metal$to [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Unit frame: u from the outer edge inwards, v from the bottom edge up. side is -1 for the
# positive half, which lies left. Column -1 and rows -1 and 13 are the dummy ring.
proc outer_edge {side column} {
    global unit pitch gap
    return [expr {$side * ($gap / 2 + (5 - $column) * $pitch + $unit)}]
}
proc unit_x {side column u} { return [expr {[outer_edge $side $column] - $side * $u}] }
proc unit_y {row v} {
    global pitch
    return [expr {(12 - $row) * $pitch + $v}]
}
proc urect {layer side column row u1 v1 u2 v2} {
    rect $layer [unit_x $side $column $u1] [unit_y $row $v1] [unit_x $side $column $u2] [unit_y $row $v2]
}

# TOP CELL
drc off
load array
box 0 0 0 0
magic::gencell sg13g2::cap_cmim cap_probe w 6.3 l 6.3
set cap_cell [instance list celldef cap_probe]
select cell cap_probe
delete
select clear

proc place_cap {side column row} {
    global cap_cell unit
    set x [expr {min([unit_x $side $column 0], [unit_x $side $column $unit])}]
    box [um $x] [um [unit_y $row 0]] [um $x] [um [unit_y $row 0]]
    getcell $cap_cell
}

# CAPACITORS
set units {}
foreach side {-1 1} {
    for {set row 0} {$row <= 12} {incr row} {
        set source [expr {$row <= 6 ? $row : 12 - $row}]
        set symbols [lindex $half_rows $source]
        for {set column 0} {$column <= 5} {incr column} {
            set group [dict get $group_of [lindex $symbols $column]]
            lappend units [list $side $column $row $group]
            place_cap $side $column $row
        }
    }
}

# Plate b goes down through a tab into the gap below the unit, because Via4 must stay 0.81 um
# clear of the MIM.
foreach entry $units {
    lassign $entry side column row group
    set track [dict get $track_of $group]
    urect metal5 $side $column $row 0.7 -0.75 1.7 0
    urect via4 $side $column $row 0.95 -0.65 1.45 -0.35
    urect metal4 $side $column $row 0.9 -0.7 1.5 [expr {$track + 0.2}]
    urect via3 $side $column $row 0.95 [expr {$track - 0.15}] 1.45 [expr {$track + 0.15}]
}

# DUMMY RING
# both plates on vss
set ring {}
foreach side {-1 1} {
    for {set column -1} {$column <= 5} {incr column} {
        lappend ring [list $side $column -1] [list $side $column 13]
    }
    for {set row 0} {$row <= 12} {incr row} {
        lappend ring [list $side -1 $row]
    }
}
foreach entry $ring {
    lassign $entry side column row
    place_cap $side $column $row
}
foreach side {-1 1} {
    foreach row {-1 13} {
        for {set column -1} {$column < 5} {incr column} {
            urect metal5 $side $column $row [expr {$unit - 0.1}] 0 [expr {$unit + $gap + 0.1}] $unit
            urect metal6 $side $column $row 6.6 2.75 [expr {$pitch + 0.9}] 4.75
        }
        # across the middle
        urect metal5 $side 5 $row [expr {$unit - 0.1}] 0 [expr {$unit + $gap / 2}] $unit
        urect metal6 $side 5 $row 6.6 2.75 [expr {$unit + $gap / 2}] 4.75
    }
    for {set row -1} {$row < 13} {incr row} {
        urect metal5 $side -1 $row 0 0.1 $unit [expr {-$gap - 0.1}]
        urect metal6 $side -1 $row 2.75 0.9 4.75 [expr {-$gap - 0.9}]
    }
    # plates tied outside the corner
    urect metal5 $side -1 -1 -3.0 2.75 0.1 4.75
    urect metal6 $side -1 -1 -3.0 2.75 0.9 4.75
    urect via5 $side -1 -1 -2.5 3.44 -1.88 4.06
}

# SHIELDS
# Metal4 on vss under every vertical gap hides the plate-b tracks from M where they leave the
# cover of the bottom plates.
set shield_bottom -10.4
set shield_top [unit_y -1 $unit]
set shield_x {}
foreach side {-1 1} {
    for {set column 0} {$column <= 5} {incr column} {
        set x [expr {[unit_x $side $column 0] + $side * $gap / 2}]
        lappend shield_x $x
        rect metal4 [expr {$x - $gap / 2 - 0.3}] $shield_bottom [expr {$x + $gap / 2 + 0.3}] $shield_top
        # onto the dummy row's joined bottom plates
        rect via4 [expr {$x - 0.15}] [unit_y 13 0.5] [expr {$x + 0.15}] [unit_y 13 0.8]
    }
}
rect metal4 -0.9 $shield_bottom 0.9 $shield_top
rect metal4 -53.2 $shield_bottom 53.2 -9.6
name_net vss metal4 0 -10.0 1

# M
set bus_bottom [unit_y -1 2.75]
set bus_top [unit_y -1 4.75]
foreach side {-1 1} {
    for {set column 0} {$column <= 5} {incr column} {
        set x [unit_x $side $column [expr {$unit / 2}]]
        rect metal7 [expr {$x - 1.0}] [unit_y 13 2.75] [expr {$x + 1.0}] $bus_top
    }
    rect metal7 [unit_x $side 0 [expr {$unit / 2 - 1.0}]] $bus_bottom [unit_x $side 5 [expr {$unit / 2 + 1.0}]] $bus_top
}
foreach entry $units {
    lassign $entry side column row group
    urect via6 $side $column $row 2.8 2.8 4.7 4.7
}

# TRACKS AND COLLECTORS
set collectors {out cx dacp dacm dith1 dith2 dith3}
set leg_y {cx -11.5 dacp -12.5 dacm -13.5 dith1 -14.5 dith2 -15.5 dith3 -16.5}
proc collector_x {side group} {
    global collectors
    return [expr {$side * (61.5 + [lsearch $collectors $group])}]
}
foreach side {-1 1} {
    foreach group $collectors {
        set track [dict get $track_of $group]
        set xc [collector_x $side $group]
        set rows {}
        for {set row 0} {$row <= 12} {incr row} {
            set inner -1
            foreach entry $units {
                lassign $entry s column r g
                if {$s == $side && $r == $row && $g eq $group && $column > $inner} { set inner $column }
            }
            if {$inner < 0} continue
            lappend rows $row
            set y [unit_y $row $track]
            rect metal3 [expr {$xc + $side * 0.25}] [expr {$y - 0.2}] [unit_x $side $inner 1.5] [expr {$y + 0.2}]
            rect via3 [expr {$xc - 0.15}] [expr {$y - 0.15}] [expr {$xc + 0.15}] [expr {$y + 0.15}]
        }
        if {![llength $rows]} {
            puts "no unit of $group on the map"
            set rows 12
        }
        set top [expr {[unit_y [lindex $rows 0] $track] + 0.25}]
        if {$group eq "out"} {
            set bottom [expr {[unit_y [lindex $rows end] $track] - 0.25}]
            rect metal4 [expr {$xc - 0.25}] $bottom [expr {$xc + 0.25}] $top
            name_net [expr {$side < 0 ? "outp" : "outn"}] metal4 $xc [expr {$bottom + 0.3}] 1
            continue
        }
        set y [dict get $leg_y $group]
        rect metal4 [expr {$xc - 0.25}] [expr {$y - 0.25}] [expr {$xc + 0.25}] $top
        rect metal4 [expr {$xc - $side * 0.25}] [expr {$y - 0.25}] [expr {$side * 1.0}] [expr {$y + 0.25}]
    }
}

# SWITCHES
set ring_top -18.0
set bus_y {vrefp -41.0 vrefn -42.0 vcm -43.0}
set shared_gates {dacp_cm dacp_cmb dacm_cm dacm_cmb dith1_cm dith1_cmb dith2_cm dith2_cmb dith3_cm dith3_cmb}
set gate_y {}
set level -44.0
foreach gate $shared_gates {
    dict set gate_y $gate $level
    set level [expr {$level - 1.0}]
}
foreach {name y} $bus_y {
    rect metal4 -61.0 [expr {$y - 0.25}] 61.0 [expr {$y + 0.25}]
    name_net $name metal4 0 $y 1
}
dict for {name y} $gate_y {
    rect metal4 -61.0 [expr {$y - 0.25}] 61.0 [expr {$y + 0.25}]
    name_net $name metal4 0 $y 1
}

set device_cells {}
proc device_cell {type w l} {
    global device_cells
    set key "$type $w $l"
    if {[dict exists $device_cells $key]} { return [dict get $device_cells $key] }
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type probe_device w $w l $l nf 1 guard 1 topc 1 botc 1
    set cell [instance list celldef probe_device]
    select cell probe_device
    delete
    select clear
    dict set device_cells $key $cell
    return $cell
}

# Both gate contacts are drawn, because with one the generator leaves too little implant between
# the gate and the guard ring at the other end (pSD.i, pSD.j). The idle pad is stretched to
# Metal2's minimum area.
proc place_device {type w l x y {gate_on_top 0}} {
    set cell [device_cell $type $w $l]
    set half_width [expr {0.7 + $l / 2}]
    set half_height [expr {$w / 2.0 + 0.59}]
    box [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]] [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]]
    getcell $cell
    select clear
    set stub [expr {$l / 2 + 0.19}]
    set pad [expr {$w / 2.0 + 0.22}]
    set side [expr {$gate_on_top ? -1 : 1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y + $side * ($pad - 0.145)}] [expr {$x + 0.1}] [expr {$y + $side * ($half_height + 0.4)}]
    return [list [expr {$x - $stub}] [expr {$x + $stub}] $y [expr {$y - $side * $pad}] $half_height]
}

# side, slot, type, w, l, group, source net, gate net
set bank {
    -1 0 nmos 20 0.13 cx vinp ginp      1 0 nmos 20 0.13 cx vinn ginn
    -1 1 nmos 20 0.13 cx vcm gcmp       1 1 nmos 20 0.13 cx vcm gcmn
}
set slot 2
foreach group {dacp dacm dith1 dith2 dith3} {
    set big [string match dac* $group]
    set n [expr {$big ? 8 : 1}]
    set p [expr {$big ? 16 : 2}]
    lappend bank -1 $slot nmos $n 0.13 $group vrefn ${group}_lo   1 $slot nmos $n 0.13 $group vrefn ${group}_hi
    lappend bank -1 [expr {$slot + 1}] nmos $n 0.3 $group vcm ${group}_cm   1 [expr {$slot + 1}] nmos $n 0.3 $group vcm ${group}_cm
    set pslot [expr {13 + ($slot - 2)}]
    lappend bank -1 $pslot pmos $p 0.13 $group vrefp ${group}_hib   1 $pslot pmos $p 0.13 $group vrefp ${group}_lob
    lappend bank -1 [expr {$pslot + 1}] pmos $p 0.3 $group vcm ${group}_cmb   1 [expr {$pslot + 1}] pmos $p 0.3 $group vcm ${group}_cmb
    incr slot 2
}

set slot_pitch 2.5
foreach {side slot type w l group source gate} $bank {
    set x [expr {$side * (61.0 - 1.25 - $slot_pitch * $slot)}]
    set y [expr {$ring_top - $w / 2.0 - 0.59}]
    lassign [place_device $type $w $l $x $y] drain_x source_x centre gate_y_pad half_height
    set stub_top [expr {$centre + $w / 2.0 - 0.18}]
    set stub_bottom [expr {$centre - $w / 2.0 + 0.18}]

    # drain up to the leg
    set via_y [expr {$stub_top - 0.2}]
    rect via2 [expr {$drain_x - 0.1}] [expr {$via_y - 0.15}] [expr {$drain_x + 0.1}] [expr {$via_y + 0.15}]
    rect metal3 [expr {$x - 1.05}] [expr {$via_y - 0.2}] [expr {$drain_x + 0.1}] [expr {$via_y + 0.2}]
    set leg [dict get $leg_y $group]
    rect metal3 [expr {$x - 1.05}] [expr {$via_y - 0.2}] [expr {$x - 0.75}] [expr {$leg + 0.2}]
    rect via3 [expr {$x - 1.05}] [expr {$leg - 0.15}] [expr {$x - 0.75}] [expr {$leg + 0.15}]

    # source down to its bus
    set via_y [expr {$stub_bottom + 0.2}]
    rect via2 [expr {$source_x - 0.1}] [expr {$via_y - 0.15}] [expr {$source_x + 0.1}] [expr {$via_y + 0.15}]
    rect metal3 [expr {$source_x - 0.1}] [expr {$via_y - 0.2}] [expr {$x + 1.05}] [expr {$via_y + 0.2}]
    if {[dict exists $bus_y $source]} {
        set bus [dict get $bus_y $source]
        rect metal3 [expr {$x + 0.75}] [expr {$bus - 0.2}] [expr {$x + 1.05}] [expr {$via_y + 0.2}]
        rect via3 [expr {$x + 0.75}] [expr {$bus - 0.15}] [expr {$x + 1.05}] [expr {$bus + 0.15}]
    } else {
        set end [expr {$ring_top - 2 * $half_height - 1.0}]
        rect metal3 [expr {$x + 0.75}] $end [expr {$x + 1.05}] [expr {$via_y + 0.2}]
        name_net $source metal3 [expr {$x + 0.9}] [expr {$end + 0.1}] 1
    }

    # gate
    if {[dict exists $gate_y $gate]} {
        set line [dict get $gate_y $gate]
        rect metal2 [expr {$x - 0.1}] [expr {$line - 0.2}] [expr {$x + 0.1}] $gate_y_pad
        stack $x $line 2 4
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$gate_y_pad - 1.2}] [expr {$x + 0.1}] $gate_y_pad
        name_net $gate metal2 $x [expr {$gate_y_pad - 1.0}] 1
    }
}

# guard rings, joined along their top edge
foreach side {-1 1} {
    set outer [expr {$side * (61.0 - 0.15)}]
    set inner [expr {$side * (61.0 - $slot_pitch * 12 - 1.25)}]
    rect metal1 $outer [expr {$ring_top - 0.08}] $inner [expr {$ring_top + 0.08}]
    stack $inner $ring_top 1 3
    rect metal3 [expr {$inner - 0.15}] $ring_top [expr {$inner + 0.15}] -9.8
    rect via3 [expr {$inner - 0.15}] -10.15 [expr {$inner + 0.15}] -9.85
}
set pmos_edge [expr {61.0 - $slot_pitch * 13 - 0.2}]
rect metal1 [expr {-$pmos_edge}] [expr {$ring_top - 0.08}] $pmos_edge [expr {$ring_top + 0.08}]
name_net vdd metal1 0 $ring_top 1

# SUMMING-NODE CLAMPS
set clamp_y 126.0
set stack_y 124.5
foreach side {-1 1} {
    set stub_x [unit_x $side 5 [expr {$unit / 2}]]
    rect metal7 [expr {$stub_x - 1.0}] $bus_bottom [expr {$stub_x + 1.0}] [expr {$stack_y + 1.2}]
    rect metal7 [expr {$stub_x - 1.2}] [expr {$stack_y - 1.2}] [expr {$stub_x + 1.2}] [expr {$stack_y + 1.2}]
    rect metal6 [expr {$stub_x - 1.2}] [expr {$stack_y - 1.2}] [expr {$stub_x + 1.2}] [expr {$stack_y + 1.2}]
    rect via6 [expr {$stub_x - 0.95}] [expr {$stack_y - 0.95}] [expr {$stub_x + 0.95}] [expr {$stack_y + 0.95}]
    rect metal5 [expr {$stub_x - 0.6}] [expr {$stack_y - 0.6}] [expr {$stub_x + 0.6}] [expr {$stack_y + 0.6}]
    rect via5 [expr {$stub_x - 0.31}] [expr {$stack_y - 0.31}] [expr {$stub_x + 0.31}] [expr {$stack_y + 0.31}]
    stack $stub_x $stack_y 3 5
    name_net [expr {$side < 0 ? "mp" : "mn"}] metal7 $stub_x [expr {($bus_bottom + $bus_top) / 2}] 1

    set x [expr {$side * 14.0}]
    lassign [place_device nmos 4 0.13 $x $clamp_y 1] drain_x source_x centre gate_pad half_height
    rect via2 [expr {$drain_x - 0.1}] [expr {$stack_y - 0.15}] [expr {$drain_x + 0.1}] [expr {$stack_y + 0.15}]
    rect metal3 [expr {$drain_x + $side * 0.15}] [expr {$stack_y - 0.2}] $stub_x [expr {$stack_y + 0.2}]

    set via_y [expr {$centre + 1.6}]
    rect via2 [expr {$source_x - 0.1}] [expr {$via_y - 0.15}] [expr {$source_x + 0.1}] [expr {$via_y + 0.15}]
    rect metal3 [expr {$source_x - 0.15}] [expr {$via_y - 0.2}] [expr {$source_x + 0.15}] 132.75
    rect via3 [expr {$source_x - 0.15}] 132.4 [expr {$source_x + 0.15}] 132.7

    set gate_x [expr {$x + $side * 1.0}]
    rect metal2 [expr {$x - 0.1}] $gate_pad [expr {$x + 0.1}] 130.2
    rect metal2 [expr {min($x, $gate_x) - 0.1}] 130.0 [expr {max($x, $gate_x) + 0.1}] 130.4
    rect metal2 [expr {$gate_x - 0.1}] 130.0 [expr {$gate_x + 0.1}] 131.45
    stack $gate_x 131.45 2 4

    # ring to the inner shield
    set ring_bottom [expr {$clamp_y - $half_height}]
    set shield [expr {[unit_x $side 5 0] + $side * $gap / 2}]
    rect metal4 [expr {$shield - 0.9}] $shield_top [expr {$shield + 0.9}] [expr {$ring_bottom + 0.2}]
    rect metal4 $shield [expr {$ring_bottom - 0.2}] [expr {$x - 0.6}] [expr {$ring_bottom + 0.2}]
    stack [expr {$x - 0.6}] $ring_bottom 1 4
}
rect metal4 -15.5 131.2 15.5 131.7
name_net phi1e metal4 0 131.45 1
rect metal4 -15.5 132.3 15.5 132.8
name_net vcmi metal4 0 132.55 1

# NAMES
foreach side {-1 1} suffix {p n} {
    foreach group {cx dacp dacm dith1 dith2 dith3} {
        set net [expr {$group eq "cx" ? "cx" : $group}]b$suffix
        name_net $net metal4 [expr {[collector_x $side $group] - $side * 1.0}] [dict get $leg_y $group] [expr {$group eq "cx"}]
    }
}

# OUTPUT
select top cell
set bounds [box values]
puts [format "array area: %.1f x %.1f um = %.0f um2" [expr {[lindex $bounds 2] - [lindex $bounds 0]}] \
    [expr {[lindex $bounds 3] - [lindex $bounds 1]}] \
    [expr {([lindex $bounds 2] - [lindex $bounds 0]) * ([lindex $bounds 3] - [lindex $bounds 1])}]]
file mkdir build/layout
gds write build/layout/array.gds
quit -noprompt

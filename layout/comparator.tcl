# ---------------------------------------------------------------------------
# comparator.tcl  drawn preamp and StrongARM comparator
# ---------------------------------------------------------------------------
# Rows of kit devices with their gates contacted on top. Source and drain
# strips drop to metal2 tracks in the channel below a row, gates rise to the
# channel above, and metal3 lanes join the channels. The P side is drawn on
# the left and every pair is mirrored about x = 0.

set cell    comparator
set outdir  build/layout

# ---------------------------------------------------------------- geometry
set pitch_track 0.70
set gap_row     0.60
set gap_pad     0.55
set gap_well    1.00
set lane_w      0.33
set x_vss       8.60
set x_vdd       9.60
set x_lane_pr   7.60

proc grid {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2   [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3   [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# ---------------------------------------------------------------- floorplan
# Channels from top to bottom. The upper band takes the strips of the row
# above, nearest first, and the lower band the gates of the row below,
# nearest the row first. Each member of a pair is flanked by the same nets
# as its twin, and NET~x is an extra supply track kept for that purpose.
set channels {
    ch0 {}                                  {VB EN_PRA}
    ch1 {VDD ENPB CS PRP PRN CS~a}          {INP INN}
    ch2 {CS PRN PRP CS~a}                   {INN INP}
    ch3 {CS PRP PRN CS~a}                   {ENPB PRP PRN ENPB~a}
    ch4 {VSS~a PRP PRN VSS}                 {EN_LTC PRP PRN EN_LTC~a}
    ch5 {VSS XP XN VSS~a LTAIL}             {EN_PRA LN LP EN_PRA~a}
    ch6 {VSS OUTP OUTN VSS~a LP LN VSS~b XN XP VSS~c ENPB}
        {EN_LTC LP LN EN_LTC~a}
    ch7 {VDD XP XN VDD~a LP LN VDD~b OUTP OUTN VDD~c} {}
}
set wells {ch3 ch6}

# device: name type x w l nf strips (left to right) gate
set rows {
    r1 {
        MENPP_L pfet_01v8     -5.50 0.84 0.15 1 {VDD ENPB}    EN_PRA
        MTAIL_L pfet_01v8     -3.00 1.50 1.00 2 {CS VDD CS}   VB
        MEQP    pfet_01v8_lvt  0.00 3.36 0.35 1 {PRP PRN}     EN_PRA
        MTAIL_R pfet_01v8      3.00 1.50 1.00 2 {CS VDD CS}   VB
        MENPP_R pfet_01v8      5.50 0.84 0.15 1 {ENPB VDD}    EN_PRA
    }
    r2 {
        XQ1 pfet_01v8_lvt 0.00 4.00 0.50 10
            {CS CS PRN CS PRP CS PRP CS PRN CS CS}
            {{0} tie {1 2} INP {3 4 5 6} INN {7 8} INP {9} tie}
    }
    r3 {
        XQ2 pfet_01v8_lvt 0.00 4.00 0.50 10
            {CS CS PRP CS PRN CS PRN CS PRP CS CS}
            {{0} tie {1 2} INN {3 4 5 6} INP {7 8} INN {9} tie}
    }
    r4 {
        MLDP    nfet_01v8     -5.60 2.00 2.00 1 {VSS PRP}     PRP
        MXP     nfet_01v8     -2.60 1.00 2.00 1 {PRP VSS}     PRN
        MEQN    nfet_01v8_lvt  0.00 1.68 0.15 1 {PRP PRN}     ENPB
        MXN     nfet_01v8      2.60 1.00 2.00 1 {VSS PRN}     PRP
        MLDN    nfet_01v8      5.60 2.00 2.00 1 {PRN VSS}     PRN
    }
    r5 {
        MLIP    nfet_01v8_lvt -2.20 3.00 0.30 2 {XP LTAIL XP} PRP
        MLT_L   nfet_01v8     -0.60 4.00 0.15 1 {VSS LTAIL}   EN_LTC
        MLT_R   nfet_01v8      0.60 4.00 0.15 1 {LTAIL VSS}   EN_LTC
        MLIN    nfet_01v8_lvt  2.20 3.00 0.30 2 {XN LTAIL XN} PRN
    }
    r6 {
        MBNP    nfet_01v8     -3.00 1.00 0.15 1 {OUTP VSS}    LP
        MLCNP   nfet_01v8     -1.50 2.00 0.15 1 {LP XP}       LN
        MENPN   nfet_01v8      0.00 0.84 0.15 1 {ENPB VSS}    EN_PRA
        MLCNN   nfet_01v8      1.50 2.00 0.15 1 {XN LN}       LP
        MBNN    nfet_01v8      3.00 1.00 0.15 1 {VSS OUTN}    LN
    }
    r7 {
        MBPP    pfet_01v8     -4.20 2.00 0.15 1 {OUTP VDD}    LP
        MLCPP   pfet_01v8     -3.00 1.00 0.15 1 {LP VDD}      LN
        MRLP    pfet_01v8     -1.80 1.00 0.15 1 {LP VDD}      EN_LTC
        MRXP    pfet_01v8     -0.60 0.42 0.15 1 {XP VDD}      EN_LTC
        MRXN    pfet_01v8      0.60 0.42 0.15 1 {VDD XN}      EN_LTC
        MRLN    pfet_01v8      1.80 1.00 0.15 1 {VDD LN}      EN_LTC
        MLCPN   pfet_01v8      3.00 1.00 0.15 1 {VDD LN}      LP
        MBPN    pfet_01v8      4.20 2.00 0.15 1 {VDD OUTN}    LN
    }
}

# metal3 lanes: net x first and last channel. A net without a mirror twin
# gets a lane on each side, so that its coupling to a pair stays equal.
set lanes [list \
    CS     -0.395  ch1 ch3 \
    CS      0.395  ch1 ch3 \
    PRP    -$x_lane_pr ch1 ch4 \
    PRN     $x_lane_pr ch1 ch4 \
    INP    -1.975  ch1 ch2 \
    INN     1.975  ch1 ch2 \
    EN_PRA -3.555  ch0 ch5 \
    EN_PRA  3.555  ch0 ch5 \
    ENPB   -4.345  ch1 ch6 \
    ENPB    4.345  ch1 ch6 \
    EN_LTC  0.000  ch4 ch6 \
    XP     -1.900  ch5 ch7 \
    XN      1.900  ch5 ch7 \
    LP     -2.600  ch5 ch7 \
    LN      2.600  ch5 ch7 \
    OUTP   -3.600  ch6 ch7 \
    OUTN    3.600  ch6 ch7 ]

# Both input lanes span every input track, so they are equal in length, and
# VDD shields flank them down past the second input row. The enable lines
# switch after every decision, and any charge they couple unequally into the
# inputs stays on the floating virtual ground.
set inputs  {INP INN}
set shields {-2.765 -1.185 1.185 2.765}

set pairs {PRP PRN INP INN XP XN LP LN OUTP OUTN}

# ---------------------------------------------------------------- device shape
proc is_pfet {type} {return [string match pfet* $type]}

# The generator centres the device on its bounding box, so with the gate
# contact on top only the diffusion sits below the origin by half the
# contact overhang.
proc diff_drop {type} {return [expr {[is_pfet $type] ? 0.18 : 0.155}]}
proc gate_gap  {type} {return [expr {[is_pfet $type] ? 0.32 : 0.275}]}

proc strip_x {x l nf k} {
    set half [expr {$nf == 1 ? $l / 2.0 : max($l / 2.0, 0.0925)}]
    set pitch [expr {2 * $half + 0.29}]
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

proc pad_half {l} {return [expr {(max($l - 0.16, 0.17) + 0.12) / 2.0}]}

proc pad_top {type w} {return [expr {$w + [gate_gap $type] + 0.115}]}

# ---------------------------------------------------------------- vertical plan
proc band_tracks {name} {
    global channels
    foreach {ch upper lower} $channels {
        if {$ch eq $name} {return [list $upper $lower]}
    }
}

proc row_height {body} {
    set top 0
    foreach {name type x w l nf strips gate} $body {
        set top [expr {max($top, [pad_top $type $w])}]
    }
    return $top
}

# y of every track, and the base (diffusion bottom) of every row
set y 0.0
set plan {}
set order {ch0 r1 ch1 r2 ch2 r3 ch3 r4 ch4 r5 ch5 r6 ch6 r7 ch7}
array set track {}
array set base {}
array set well_y {}
foreach item $order {
    if {[string match ch* $item]} {
        lassign [band_tracks $item] upper lower
        if {$item ne "ch0"} {set y [expr {$y - $gap_row}]}
        foreach net $upper {
            set track($item,u,$net) $y
            set y [expr {$y - $pitch_track}]
        }
        if {[llength $upper]} {set y [expr {$y + $pitch_track}]}
        if {[lsearch $wells $item] >= 0} {
            set y [expr {$y - $gap_well}]
            set well_y($item) [expr {$y + $gap_well / 2.0}]
        } elseif {[llength $upper] && [llength $lower]} {
            set y [expr {$y - $pitch_track}]
        }
        set lowest_first [lreverse $lower]
        foreach net $lowest_first {
            set track($item,l,$net) $y
            set y [expr {$y - $pitch_track}]
        }
        if {[llength $lower]} {
            set y [expr {$y + $pitch_track - $gap_pad}]
        }
    } else {
        set body [dict get $rows $item]
        set base($item) [expr {$y - [row_height $body]}]
        set y $base($item)
    }
}
set y_top    [expr {$track(ch0,l,VB) + 1.2}]
set y_bottom [expr {$y - 1.2}]

# ---------------------------------------------------------------- connections
# points(channel,band,net) lists the x of every via1 on that track
array set points {}
proc add_point {ch band net x} {
    global points
    lappend points($ch,$band,$net) $x
}

proc channel_below {row} {
    global order
    return [lindex $order [expr {[lsearch $order $row] + 1}]]
}
proc channel_above {row} {
    global order
    return [lindex $order [expr {[lsearch $order $row] - 1}]]
}

proc strip_down {row x net bottom} {
    global track
    set ch [channel_below $row]
    set ty $track($ch,u,$net)
    rect m1 [expr {$x - 0.115}] [expr {$ty - 0.16}] [expr {$x + 0.115}] [expr {$bottom + 0.2}]
    via1 $x $ty
    add_point $ch u $net $x
}

proc gate_up {row x net ypad} {
    global track
    set ch [channel_above $row]
    set ty $track($ch,l,$net)
    rect m1 [expr {$x - 0.115}] [expr {$ypad - 0.1}] [expr {$x + 0.115}] [expr {$ty + 0.16}]
    via1 $x $ty
    add_point $ch l $net $x
}

proc place {name type x base w l nf} {
    set cellname [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
    load comparator
    box values 0 0 0 0
    set yo [expr {$base + $w / 2.0 + [diff_drop $type]}]
    getcell $cellname child 0 0 parent [grid $x]um [grid $yo]um
    identify $name
}

# gate pads of fingers first to last joined by one metal1 strap
proc strap {type x w l nf base first last} {
    set yp [expr {$base + $w + [gate_gap $type]}]
    set ph [pad_half $l]
    set x1 [expr {[finger_x $x $l $nf $first] - $ph}]
    set x2 [expr {[finger_x $x $l $nf $last] + $ph}]
    rect m1 $x1 [expr {$yp - 0.115}] $x2 [expr {$yp + 0.115}]
    return $yp
}

proc finger_x {x l nf j} {
    return [expr {([strip_x $x $l $nf $j] + [strip_x $x $l $nf [expr {$j + 1}]]) / 2.0}]
}

cellname create $cell
load $cell
snap internal

# ---------------------------------------------------------------- devices
foreach {row body} $rows {
    set b $base($row)
    foreach {name type x w l nf strips gate} $body {
        place $name $type $x $b $w $l $nf
        set k 0
        foreach net $strips {
            strip_down $row [strip_x $x $l $nf $k] $net $b
            incr k
        }
        if {[llength $gate] == 1} {
            set yp [strap $type $x $w $l $nf $b 0 [expr {$nf - 1}]]
            set xc [expr {$nf % 2 ? [finger_x $x $l $nf [expr {$nf / 2}]] : $x}]
            gate_up $row $xc $gate $yp
            continue
        }
        foreach {fingers net} $gate {
            set first [lindex $fingers 0]
            set last  [lindex $fingers end]
            set yp [strap $type $x $w $l $nf $b $first $last]
            if {$net ne "tie"} {
                set xc [expr {([finger_x $x $l $nf $first] + [finger_x $x $l $nf $last]) / 2.0}]
                gate_up $row $xc $net $yp
                continue
            }
            # dummy gate to its outer strip, which carries CS
            set outer [expr {$first == 0 ? 0 : $nf}]
            set xs [strip_x $x $l $nf $outer]
            set xf [finger_x $x $l $nf $first]
            rect m1 [expr {min($xs - 0.115, $xf)}] [expr {$yp - 0.115}] \
                    [expr {max($xs + 0.115, $xf)}] [expr {$yp + 0.115}]
            rect m1 [expr {$xs - 0.115}] [expr {$b + $w - 0.2}] [expr {$xs + 0.115}] [expr {$yp}]
        }
    }
}

# ---------------------------------------------------------------- lanes
set chs {ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7}
foreach {net x first last} $lanes {
    set i1 [lsearch $chs $first]
    set i2 [lsearch $chs $last]
    set ys {}
    set span [expr {$net in $inputs ? $inputs : $net}]
    foreach ch [lrange $chs $i1 $i2] {
        foreach key [array names track $ch,*] {
            lassign [split $key ,] - band name
            set base_net [lindex [split $name ~] 0]
            if {$base_net ni $span} continue
            lappend ys $track($key)
            if {$base_net ne $net} continue
            via2 $x $track($key)
            add_point $ch $band $name $x
        }
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - $lane_w / 2}] [expr {[lindex $ys 0] - 0.165}] \
            [expr {$x + $lane_w / 2}] [expr {[lindex $ys end] + 0.165}]
}

# VDD shields
foreach x $shields {
    set ty $track(ch1,u,VDD)
    via2 $x $ty
    rect m3 [expr {$x - $lane_w / 2}] [expr {$base(r3) - 0.3}] \
            [expr {$x + $lane_w / 2}] [expr {$ty + 0.165}]
}

# ---------------------------------------------------------------- supplies
# Power tracks run out to the tap strips, and the preamp drain tracks span
# the whole width on both sides to keep their loads equal. The two input
# tracks of a channel span the same width.
foreach key [array names track] {
    lassign [split $key ,] ch band net
    switch -- [lindex [split $net ~] 0] {
        VDD     {add_point $ch $band $net -$x_vdd; add_point $ch $band $net $x_vdd}
        VSS     {add_point $ch $band $net -$x_vss; add_point $ch $band $net $x_vss}
        PRP - PRN {add_point $ch $band $net -$x_lane_pr; add_point $ch $band $net $x_lane_pr}
    }
    if {[lsearch $pairs [lindex [split $net ~] 0]] < 0 && $net ni {VB INP INN}} {
        add_point $ch $band $net -$x_lane_pr
        add_point $ch $band $net $x_lane_pr
    }
}

foreach key [array names points] {
    lassign [split $key ,] ch band net
    set xs [lsort -real $points($key)]
    if {$net in $inputs} {
        set both [concat $points($ch,$band,INP) $points($ch,$band,INN)]
        set reach [expr {max(-[tcl::mathfunc::min {*}$both], [tcl::mathfunc::max {*}$both])}]
        lappend xs -$reach $reach
        set xs [lsort -real $xs]
    } elseif {[lsearch $pairs $net] < 0} {
        set reach [expr {max(-[lindex $xs 0], [lindex $xs end])}]
        lappend xs -$reach $reach
        set xs [lsort -real $xs]
    }
    set ty $track($ch,$band,$net)
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$ty - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$ty + 0.15}]
    if {[lindex [split $net ~] 0] in {VDD VSS}} {
        via1 [lindex $xs 0] $ty
        via1 [lindex $xs end] $ty
    }
}

# ---------------------------------------------------------------- wells and taps
set y_well_a $well_y(ch3)
set y_well_c $well_y(ch6)
set x_well [expr {$x_vdd + 0.6}]
rect nwell -$x_well $y_well_a $x_well $y_top
rect nwell -$x_well $y_bottom $x_well $y_well_c

proc tap_strip {x y1 y2 kind} {
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    rect $diff [expr {$x - 0.205}] [expr {$y1 - 0.12}] [expr {$x + 0.205}] [expr {$y2 + 0.12}]
    rect $cont [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li    [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect mcon  [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

foreach side {-1 1} {
    set xn [expr {$side * $x_vdd}]
    set xp [expr {$side * $x_vss}]
    tap_strip $xn [expr {$y_well_a + 0.8}] [expr {$y_top - 0.8}] n
    tap_strip $xn [expr {$y_bottom + 0.8}] [expr {$y_well_c - 0.8}] n
    tap_strip $xp [expr {$y_well_c + 1.0}] [expr {$y_well_a - 1.0}] p
    rect m1 [expr {$xn - 0.25}] [expr {$y_bottom + 0.5}] [expr {$xn + 0.25}] [expr {$y_top - 0.5}]
    rect m1 [expr {$xp - 0.25}] [expr {$y_well_c + 0.7}] [expr {$xp + 0.25}] [expr {$y_well_a - 0.7}]
}

# ---------------------------------------------------------------- ports
proc port_label {net layer x1 y1 x2 y2 index} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
    port make $index
}

proc track_label {net ch band index} {
    global track points
    set ty $track($ch,$band,$net)
    set x [lindex [lsort -real $points($ch,$band,$net)] 0]
    port_label $net metal2 [expr {$x - 0.2}] [expr {$ty - 0.1}] [expr {$x - 0.15}] [expr {$ty + 0.1}] $index
}

port_label VDD metal1 [expr {-$x_vdd - 0.2}] [expr {$y_top - 1.0}] [expr {-$x_vdd + 0.2}] [expr {$y_top - 0.6}] 1
port_label VSS metal1 [expr {-$x_vss - 0.2}] [expr {$y_well_a - 1.1}] [expr {-$x_vss + 0.2}] [expr {$y_well_a - 0.8}] 2
track_label INP    ch1 l 3
track_label INN    ch1 l 4
track_label EN_PRA ch0 l 5
track_label EN_LTC ch4 l 6
track_label VB     ch0 l 7
track_label OUTP   ch7 u 8
track_label OUTN   ch7 u 9

# ---------------------------------------------------------------- output
select top cell
puts "comparator: [box width] x [box height] internal units"
file mkdir $outdir
gds write $outdir/$cell.gds
quit -noprompt

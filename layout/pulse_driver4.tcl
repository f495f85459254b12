# ---------------------------------------------------------------------------
# pulse_driver4.tcl  drawn pulse driver of the first OTA
# ---------------------------------------------------------------------------
# Rows of kit devices with their gates contacted on top, as in the drawn
# comparator. Strips drop to metal2 tracks in the channel below a row and
# gates rise to the channel above. Tracks are packed by left edge and
# metal3 lanes join the channels of a net. The P side of each row is drawn
# on the left and the N side on the right.

set cell    pulse_driver4
set outdir  build/layout

# ---------------------------------------------------------------- geometry
set pitch_track 0.46
set pitch_lane  0.70
set lane_w      0.33
set gap_dev     0.35
set gap_tap     0.45
set gap_segment 1.20
set gap_row     0.40
set gap_pad     0.40
set gap_band    0.60
set gap_well    0.80
set gap_span    0.60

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

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# ---------------------------------------------------------------- devices
# d NAME TYPE W L {STRIPS} GATE, one strip more than fingers
proc d {name type w l strips gate} {return [list $name $type $w $l $strips $gate]}

# one-shot of one side: X is p or n, CMP the comparator output it follows
# Strips are ordered so that no ramp strip sits beside delay_in or ramp_b.
proc oneshot_n {x cmp} {
    return [list \
        [d MNSET${x}A  nfet_01v8 0.42 0.15 [list VSS pulse_b_$x]  $cmp] \
        [d MNSET${x}B  nfet_01v8 0.42 0.15 [list pulse_b_$x VSS]  pulse_$x] \
        [d MNRST${x}B  nfet_01v8 0.42 0.15 [list VSS pulse_$x]    pulse_b_$x] \
        [d MNRST${x}A  nfet_01v8 0.42 0.15 [list pulse_$x VSS]    reset_$x] \
        [d MNRST${x}C  nfet_01v8 0.42 0.15 [list pulse_$x VSS]    RST] \
        [d MNDLY${x}   nfet_01v8 0.42 0.15 [list VSS delay_in_$x] pulse_$x] \
        [d MNRMP${x}   nfet_01v8 0.84 0.15 [list VSS ramp_$x]     delay_in_$x] \
        [d MNSQA${x}   nfet_01v8 0.42 0.15 [list VSS ramp_b_$x]   ramp_$x] \
        [d MNSQB${x}   nfet_01v8 0.42 0.15 [list VSS reset_$x]    ramp_b_$x] \
        [d MNBFA${x}   nfet_01v8 0.84 0.15 [list VSS pulse_n_$x]  pulse_$x] \
        [d MNBFB${x}   nfet_01v8 1.68 0.15 [list fire_$x VSS]     pulse_n_$x]]
}

proc oneshot_p {x cmp} {
    return [list \
        [d MPSET${x}A  pfet_01v8 0.84 0.15 [list VDD mid_set$x]          $cmp] \
        [d MPSET${x}B  pfet_01v8 0.84 0.15 [list mid_set$x pulse_b_$x]   pulse_$x] \
        [d MPRST${x}B  pfet_01v8 1.05 0.15 [list pulse_$x mid_rst$x]     pulse_b_$x] \
        [d MPRST${x}A  pfet_01v8 1.05 0.15 [list mid_rst$x mid_clear_$x] reset_$x] \
        [d MPRST${x}C  pfet_01v8 2.52 0.15 [list mid_clear_$x VDD]       RST] \
        [d MPDLY${x}   pfet_01v8 0.84 0.15 [list VDD delay_in_$x]        pulse_$x] \
        [d MPRMP${x}   pfet_01v8 0.84 0.15 [list starve_$x ramp_$x]      delay_in_$x] \
        [d MPSQA${x}   pfet_01v8 0.84 0.15 [list VDD ramp_b_$x]          ramp_$x] \
        [d MPSTV${x}   pfet_01v8 2.25 0.50 [list VDD starve_$x VDD] vbp_delay] \
        [d MPSQB${x}   pfet_01v8 0.84 0.15 [list VDD reset_$x]           ramp_b_$x] \
        [d MPBFA${x}   pfet_01v8 1.68 0.15 [list pulse_n_$x VDD]         pulse_$x] \
        [d MPBFB${x}   pfet_01v8 3.36 0.15 [list VDD fire_$x]            pulse_n_$x]]
}

# level select of one side: XK is p0 .. n3
proc select_p {xk w wsel} {
    set x [string index $xk 0]
    set amp AMP_[string toupper $xk]
    return [list \
        [d MPSEL${xk}A pfet_01v8 $w    0.15 [list VDD on_b_$xk] fire_$x] \
        [d MPSEL${xk}B pfet_01v8 $w    0.15 [list on_b_$xk VDD] $amp] \
        [d MPSEL${xk}  pfet_01v8 $wsel 0.15 [list VDD on_$xk]   on_b_$xk]]
}

proc select_n {xk w wsel} {
    set x [string index $xk 0]
    set amp AMP_[string toupper $xk]
    return [list \
        [d MNSEL${xk}A nfet_01v8 $w    0.15 [list on_b_$xk mid_sel$xk] fire_$x] \
        [d MNSEL${xk}B nfet_01v8 $w    0.15 [list mid_sel$xk VSS]      $amp] \
        [d MNSEL${xk}  nfet_01v8 $wsel 0.15 [list VSS on_$xk]          on_b_$xk]]
}

proc select_row {kind} {
    set wide  [expr {$kind eq "p" ? 3.36 : 1.68}]
    set small [expr {$kind eq "p" ? 0.84 : 0.42}]
    set items {}
    foreach xk {p3 p2 p1} {set items [concat $items [select_$kind $xk 0.84 $small]]}
    set items [concat $items [select_$kind p0 1.68 $wide]]
    return $items
}

proc select_row_n_side {kind} {
    set wide  [expr {$kind eq "p" ? 3.36 : 1.68}]
    set small [expr {$kind eq "p" ? 0.84 : 0.42}]
    set items [select_$kind n0 1.68 $wide]
    foreach xk {n1 n2 n3} {set items [concat $items [select_$kind $xk 0.84 $small]]}
    return $items
}

# finest cell gate drivers, VCM to VSS
proc gsnk_p {xk} {
    return [list \
        [d MPGSNK_OUT_[string toupper $xk]  pfet_01v8_lvt 0.84 0.35 [list VCM gsnk_out_$xk]  on_b_$xk] \
        [d MPGSNK_DUMP_[string toupper $xk] pfet_01v8_lvt 0.84 0.35 [list gsnk_dump_$xk VCM] on_$xk]]
}

proc gsnk_n {xk} {
    return [list \
        [d MNGSNK_OUT_[string toupper $xk]  nfet_01v8 0.42 0.15 [list VSS gsnk_out_$xk]  on_b_$xk] \
        [d MNGSNK_DUMP_[string toupper $xk] nfet_01v8 0.42 0.15 [list gsnk_dump_$xk VSS] on_$xk]]
}

# level-3 split of one side: eight always-on units around the pair
proc split3 {x} {
    set X [string toupper $x]
    set items {}
    foreach k {1 2 3 4} {lappend items [d MNSP${X}3_$k nfet_01v8 0.42 0.50 [list VCM snk_${x}3] VCM]}
    lappend items [d MNST${X}3 nfet_01v8 0.42 0.50 [list snk_${x}3 OUT$X] gsnk_out_${x}3]
    lappend items [d MNSD${X}3 nfet_01v8 0.42 0.50 [list VCM snk_${x}3]  gsnk_dump_${x}3]
    foreach k {5 6 7 8} {lappend items [d MNSP${X}3_$k nfet_01v8 0.42 0.50 [list snk_${x}3 VCM] VCM]}
    return $items
}

# interdigitated current cells: each letter is one unit of the P or N
# side, D a dummy tied to the row's rail
proc matched {pattern rail type w l p_unit n_unit} {
    set items {}
    set k 0
    foreach c [split $pattern {}] {
        incr k
        switch $c {
            D {lappend items [d DUMMY_[lindex $p_unit 3 1]_$k $type $w $l [list $rail $rail] $rail]}
            P {lappend items [concat X[lindex $p_unit 3 1]_$k $p_unit]}
            N {lappend items [concat X[lindex $n_unit 3 1]_$k $n_unit]}
        }
    }
    return $items
}

proc unit {type w l drain gate rail} {return [list $type $w $l [list $rail $drain] $gate]}

# ---------------------------------------------------------------- floorplan
# rows from top to bottom, each a list of segments: well {devices}.
# Well p is on VDD, l is the LVT well on VCM, n is the substrate.
set rows [list \
    r1 [list n [concat [oneshot_n p CMP_P] [oneshot_n n CMP_N]]] \
    r2 [list p [concat [oneshot_p p CMP_P] [oneshot_p n CMP_N]]] \
    r3 [list p [concat [select_row p] [list \
            [d MPSWP0 pfet_01v8 4.00 0.50 {OUTN src_p0 OUTN} on_b_p0] \
            [d MPSWP1 pfet_01v8 1.00 0.50 {src_p1 OUTN}      on_b_p1] \
            [d MPSWN1 pfet_01v8 1.00 0.50 {OUTP src_n1}      on_b_n1] \
            [d MPSWN0 pfet_01v8 4.00 0.50 {OUTP src_n0 OUTP} on_b_n0]] \
            [select_row_n_side p]]] \
    r4 [list p [concat \
            [matched DPNNPPNNPPNNPPND VDD pfet_01v8 3.30 0.50 \
                [unit pfet_01v8 3.30 0.50 src_p0 VBP VDD] [unit pfet_01v8 3.30 0.50 src_n0 VBP VDD]] \
            [matched DPND VDD pfet_01v8 2.50 0.50 \
                [unit pfet_01v8 2.50 0.50 src_p1 VBP VDD] [unit pfet_01v8 2.50 0.50 src_n1 VBP VDD]]]] \
    r5 [list n [concat [select_row n] [list \
            [d MNSWP0 nfet_01v8 2.00 0.50 {snk_p0 OUTP} on_p0] \
            [d MNSWP1 nfet_01v8 0.84 0.50 {snk_p1 OUTP} on_p1] \
            [d MNSWN1 nfet_01v8 0.84 0.50 {OUTN snk_n1} on_n1] \
            [d MNSWN0 nfet_01v8 2.00 0.50 {OUTN snk_n0} on_n0]] \
            [select_row_n_side n]]] \
    r6 [list \
        l [concat [gsnk_p p2] [gsnk_p p3] [gsnk_p n3] [gsnk_p n2]] \
        n [concat [gsnk_n p2] [gsnk_n p3] [list \
            [d MNSTP2 nfet_01v8 0.42 0.15 {snk_p2 OUTP} gsnk_out_p2] \
            [d MNSDP2 nfet_01v8 0.42 0.15 {VCM snk_p2}  gsnk_dump_p2] \
            [d MNSDN2 nfet_01v8 0.42 0.15 {snk_n2 VCM}  gsnk_dump_n2] \
            [d MNSTN2 nfet_01v8 0.42 0.15 {OUTN snk_n2} gsnk_out_n2]] \
            [gsnk_n n3] [gsnk_n n2]]] \
    r7 [list n [concat \
            [list [d DUMMY_SPLIT_L nfet_01v8 0.42 0.50 {VSS VSS} VSS]] \
            [split3 p] [split3 n] \
            [list [d DUMMY_SPLIT_R nfet_01v8 0.42 0.50 {VSS VSS} VSS]]]] \
    r8 [list n [concat \
            [matched DPNNPPNNPD VSS nfet_01v8 1.68 0.15 \
                [unit nfet_01v8 1.68 0.15 snk_p0 VBN_CM VSS] [unit nfet_01v8 1.68 0.15 snk_n0 VBN_CM VSS]] \
            [matched DPND VSS nfet_01v8 0.94 0.15 \
                [unit nfet_01v8 0.94 0.15 snk_p1 VBN_CM VSS] [unit nfet_01v8 0.94 0.15 snk_n1 VBN_CM VSS]] \
            [list [d DUMMY_FINE_L nfet_01v8 0.42 1.90 {VSS VSS} VSS] \
                  [d MNIP3 nfet_01v8 0.42 1.90 {snk_p3 VSS} VBN_CM] \
                  [d MNIP2 nfet_01v8 0.84 1.90 {snk_p2 VSS} VBN_CM] \
                  [d MNIN2 nfet_01v8 0.84 1.90 {VSS snk_n2} VBN_CM] \
                  [d MNIN3 nfet_01v8 0.42 1.90 {VSS snk_n3} VBN_CM] \
                  [d DUMMY_FINE_R nfet_01v8 0.42 1.90 {VSS VSS} VSS]]]] \
]

set well_net {p VDD l VCM n VSS}

# Rows wider than twice the latch-up distance get a tap after these
set mid_taps {MNBFBp MPBFBp MPSWP1 DUMMY_src_p0_16 MNSWP1 MNGSNK_DUMP_P3 MNSPP3_8 DUMMY_snk_p1_4}

# ---------------------------------------------------------------- device shape
proc is_pfet {type} {return [string match pfet* $type]}

# The generator centres the device on its bounding box, so with the gate
# contact on top only the diffusion sits below the origin by half the
# contact overhang.
proc diff_drop {type} {return [expr {[is_pfet $type] ? 0.18 : 0.155}]}
proc gate_gap  {type} {return [expr {[is_pfet $type] ? 0.32 : 0.275}]}

proc finger_pitch {l nf} {
    set half [expr {$nf == 1 ? $l / 2.0 : max($l / 2.0, 0.0925)}]
    return [expr {2 * $half + 0.29}]
}
proc strip_x {x l nf k} {return [expr {$x + ($k - $nf / 2.0) * [finger_pitch $l $nf]}]}
proc finger_x {x l nf j} {return [expr {$x + ($j + 0.5 - $nf / 2.0) * [finger_pitch $l $nf]}]}
proc half_width {l nf} {return [expr {$nf * [finger_pitch $l $nf] / 2.0 + 0.145}]}
proc pad_half {l} {return [expr {(max($l - 0.16, 0.17) + 0.12) / 2.0}]}
proc pad_top {type w} {return [expr {$w + [gate_gap $type] + 0.115}]}

# The N one-shot of r1 moves right by the starve device that r2 holds, so
# the two halves of each one-shot stack and the ramp nodes stay short.
set pad_after [list MNBFBp [expr {2 * [half_width 0.50 2] + $gap_dev}]]

# ---------------------------------------------------------------- placement
# x of every device and tap, and the points each row leaves on its channels
array set dev_x {}
array set row_top {}
set taps {}
set wells {}
set x_max 0.0

foreach {row segments} $rows {
    set x 0.0
    set top 0.0
    set first 1
    foreach {well items} $segments {
        if {!$first} {set x [expr {$x + $gap_segment}]}
        set first 0
        set height 0.42
        foreach item $items {
            lassign $item name type w l strips gate
            set height [expr {max($height, $w)}]
            set top [expr {max($top, [pad_top $type $w])}]
        }
        set x_seg $x
        set net [dict get $well_net $well]
        lappend taps [list $row [expr {$x + 0.205}] $height $well $net]
        set x [expr {$x + 0.41 + $gap_tap}]
        foreach item $items {
            lassign $item name type w l strips gate
            set nf [expr {[llength $strips] - 1}]
            set hw [half_width $l $nf]
            set dev_x($row,$name) [expr {$x + $hw}]
            set x [expr {$x + 2 * $hw + $gap_dev}]
            if {$name in $mid_taps} {
                set x [expr {$x - $gap_dev + $gap_tap}]
                lappend taps [list $row [expr {$x + 0.205}] $height $well $net]
                set x [expr {$x + 0.41 + $gap_tap}]
            }
            if {[dict exists $pad_after $name]} {
                set x [expr {$x + [dict get $pad_after $name]}]
            }
        }
        set x [expr {$x - $gap_dev + $gap_tap}]
        lappend taps [list $row [expr {$x + 0.205}] $height $well $net]
        set x [expr {$x + 0.41}]
        lappend wells [list $row $well $x_seg $x [llength $segments]]
    }
    set row_top($row) $top
    set x_max [expr {max($x_max, $x)}]
}

# ---------------------------------------------------------------- capacitors and resistor
# The top row holds the delay resistor and the MIM capacitors. Each plate
# drops to the first channel on a metal3 lane of its own.
# The ramp capacitors set the pulse width, and their wiring adds to it.
# Each is therefore centred over the devices of its own one-shot, and the
# larger capacitors fill the gaps.
set cap_row {
    XCRMPP 1.8 1.8 ramp_p    VSS {r1,MNRMPp r1,MNSQAp}
    XCDLY  6 6 vbp_delay VDD {}
    XCRMPN 1.8 1.8 ramp_n    VSS {r1,MNRMPn r1,MNSQAn}
    XCVBP  6 6 VBP       VDD {}
}
set res_l   8.45
set res_nx  4
set res_w   2.84
set res_h   7.5

proc cap_size {w l} {
    # m3 plate of the generated capacitor, from its centre
    return [list [expr {$w / 2.0 + 0.93}] [expr {$l / 2.0 + 0.2}]]
}

set res_x [expr {$res_w / 2.0}]
set x [expr {$res_w + 1.5}]
set cap_place {}
foreach {name w l top bottom anchor} $cap_row {
    lassign [cap_size $w $l] hx hy
    set xc [expr {$x + $hx}]
    if {[llength $anchor]} {
        lassign $anchor first last
        set xc [expr {max($xc, ($dev_x($first) + $dev_x($last)) / 2.0)}]
    }
    lappend cap_place [list $name $w $l $top $bottom $xc $hx $hy]
    set x [expr {$xc + $hx + 1.5}]
}
set x_max [expr {max($x_max, $x - 1.5)}]

# ---------------------------------------------------------------- connection points
# points(ch,band,net): x of every drop on that band; band u takes the
# strips of the row above, band l the gates of the row below
array set points {}
proc add_point {ch band net x} {
    global points
    lappend points($ch,$band,$net) $x
}

set row_names {}
foreach {row segments} $rows {lappend row_names $row}
set channels {}
for {set i 0} {$i <= [llength $row_names]} {incr i} {lappend channels ch$i}

proc channel_below {row} {
    global row_names
    return ch[expr {[lsearch $row_names $row] + 1}]
}
proc channel_above {row} {
    global row_names
    return ch[lsearch $row_names $row]
}

foreach {row segments} $rows {
    foreach {well items} $segments {
        foreach item $items {
            lassign $item name type w l strips gate
            set nf [expr {[llength $strips] - 1}]
            set xc $dev_x($row,$name)
            set k 0
            foreach net $strips {
                add_point [channel_below $row] u $net [strip_x $xc $l $nf $k]
                incr k
            }
            add_point [channel_above $row] l $gate [finger_x $xc $l $nf [expr {$nf / 2}]]
        }
    }
}
foreach tap $taps {
    lassign $tap row xt height well net
    add_point [channel_below $row] u $net $xt
}

# resistor ends and capacitor plates, on ch0
set res_ends [list vbp_delay [expr {$res_x - 1.245}] VBP [expr {$res_x + 1.245}]]
foreach {net xe} $res_ends {add_point ch0 u $net $xe}

# fixed lanes: net x first_band last_band
set fixed_lanes {}
set slot0 0.40
proc slot_x {k} {
    global slot0 pitch_lane
    return [expr {$slot0 + $k * $pitch_lane}]
}
proc slot_of {x} {
    global slot0 pitch_lane
    return [expr {int(round(($x - $slot0) / $pitch_lane))}]
}

set cap_drops {}
foreach cap $cap_place {
    lassign $cap name w l top bottom xc hx hy
    # top plate contact on the left of the plate, bottom plate on the right
    set k_top [slot_of [expr {$xc - $hx + 0.9}]]
    set k_bot [slot_of [expr {$xc + $hx - 0.5}]]
    foreach {net k} [list $top $k_top $bottom $k_bot] {
        lappend fixed_lanes [list $net $k -1 0]
        add_point ch0 u $net [slot_x $k]
        lappend cap_drops [list $name $net [slot_x $k] [expr {$net eq $top}] $xc $hx]
    }
}

# ---------------------------------------------------------------- lanes
# band index: 2i for ch_i upper, 2i + 1 for ch_i lower
proc band_index {ch band} {
    return [expr {2 * [string range $ch 2 end] + ($band eq "l")}]
}

array set net_bands {}
array set net_xs {}
foreach key [array names points] {
    lassign [split $key ,] ch band net
    lappend net_bands($net) [band_index $ch $band]
    foreach x $points($key) {lappend net_xs($net) $x}
}

set n_slots [expr {int(($x_max - $slot0) / $pitch_lane) + 1}]
array set slot_use {}
proc slot_free {k b1 b2} {
    global slot_use
    if {![info exists slot_use($k)]} {return 1}
    foreach span $slot_use($k) {
        lassign $span a b
        if {$b1 <= $b + 1 && $a <= $b2 + 1} {return 0}
    }
    return 1
}

array set lane_x {}
array set lane_span {}
foreach lane $fixed_lanes {
    lassign $lane net k b1 b2
    lappend slot_use($k) [list $b1 $b2]
}

# longest lanes first, each on the free slot nearest the middle of its net.
# The nets of the one-shot loops go ahead of all others, because their
# wiring sets the pulse width. The slots beside the first eight stay
# empty over their span.
set lane_first {ramp_p ramp_n ramp_b_p ramp_b_n delay_in_p delay_in_n reset_p reset_n pulse_p pulse_n pulse_b_p pulse_b_n}
set lane_clear {ramp_p ramp_n ramp_b_p ramp_b_n delay_in_p delay_in_n reset_p reset_n}
set wanted {}
foreach net [array names net_bands] {
    set bands [lsort -integer -unique $net_bands($net)]
    if {[llength $bands] < 2} continue
    set xs [lsort -real $net_xs($net)]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    lappend wanted [list $net [lindex $bands 0] [lindex $bands end] $middle]
}
set wanted [lsort -decreasing -command {apply {{a b} {
    expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}}}} $wanted]
set ahead {}
foreach net $lane_first {
    set k [lsearch -index 0 $wanted $net]
    if {$k >= 0} {lappend ahead [lindex $wanted $k]}
}
set rest {}
foreach want $wanted {
    if {[lindex $want 0] ni $lane_first} {lappend rest $want}
}
set wanted [concat $ahead $rest]

foreach want $wanted {
    lassign $want net b1 b2 middle
    set k0 [slot_of $middle]
    set found -1
    for {set step 0} {$step < 2 * $n_slots + 200} {incr step} {
        set k [expr {$k0 + (($step % 2) ? -($step + 1) / 2 : $step / 2)}]
        if {$k < 0} continue
        if {[slot_free $k $b1 $b2]} {set found $k; break}
    }
    lappend slot_use($found) [list $b1 $b2]
    if {$net in $lane_clear} {
        foreach k [list [expr {$found - 1}] [expr {$found + 1}]] {lappend slot_use($k) [list $b1 $b2]}
    }
    set lane_x($net) [slot_x $found]
    set lane_span($net) [list $b1 $b2]
    set x_max [expr {max($x_max, [slot_x $found] + 0.4)}]
}

# ---------------------------------------------------------------- tracks
# segments of one band packed onto tracks by left edge
array set track_of {}
array set band_tracks {}
foreach key [array names points] {
    lassign [split $key ,] ch band net
    set xs $points($key)
    if {[info exists lane_x($net)]} {lappend xs $lane_x($net)}
    set xs [lsort -real $xs]
    set span($key) [list [lindex $xs 0] [lindex $xs end]]
}
foreach ch $channels {
    foreach band {u l} {
        set keys {}
        foreach key [array names span $ch,$band,*] {lappend keys [list $key {*}$span($key)]}
        set keys [lsort -real -index 1 $keys]
        set ends {}
        foreach entry $keys {
            lassign $entry key left right
            set t 0
            while {$t < [llength $ends] && [lindex $ends $t] + $gap_span > $left} {incr t}
            if {$t == [llength $ends]} {lappend ends $right} else {lset ends $t $right}
            set track_of($key) $t
        }
        set band_tracks($ch,$band) [llength $ends]
    }
}

# ---------------------------------------------------------------- vertical plan
proc row_well {row} {
    global rows
    set segments [dict get $rows $row]
    if {[llength $segments] > 2} {return mixed}
    return [lindex $segments 0]
}

set y [expr {-$res_h}]
set base(r0) $y
array set track_y {}
array set mid_y {}
set order [list r0]
foreach row $row_names {lappend order $row}
set i 0
foreach ch $channels {
    set above [lindex $order $i]
    set below [lindex $order [expr {$i + 1}]]
    set y_ch_top $y
    if {$above eq "r0"} {set y [expr {$y - 2.0}]} else {set y [expr {$y - $gap_row}]}
    set nu $band_tracks($ch,u)
    for {set t 0} {$t < $nu} {incr t} {
        set track_y($ch,u,$t) $y
        set y [expr {$y - $pitch_track}]
    }
    if {$nu} {set y [expr {$y + $pitch_track}]}
    set well_a [expr {$above eq "r0" ? "n" : [row_well $above]}]
    set well_b [expr {$below eq "" ? "n" : [row_well $below]}]
    if {$well_a ne $well_b} {
        set y [expr {$y - $gap_well}]
        set mid_y($ch) [expr {$y + $gap_well / 2.0}]
    } else {
        set y [expr {$y - $gap_band}]
        set mid_y($ch) [expr {$y + $gap_band / 2.0}]
    }
    set nl $band_tracks($ch,l)
    for {set t [expr {$nl - 1}]} {$t >= 0} {incr t -1} {
        set track_y($ch,l,$t) $y
        set y [expr {$y - $pitch_track}]
    }
    if {$nl} {set y [expr {$y + $pitch_track}]}
    if {$below ne ""} {
        set y [expr {$y - $gap_pad - $row_top($below)}]
        set base($below) $y
    }
    incr i
}

proc track_at {ch band net} {
    global track_y track_of
    return $track_y($ch,$band,$track_of($ch,$band,$net))
}

# ---------------------------------------------------------------- drawing
cellname create $cell
load $cell
snap internal

proc place {name type x base w l nf} {
    global cell
    set cellname [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
    load $cell
    box values 0 0 0 0
    set yo [expr {$base + $w / 2.0 + [diff_drop $type]}]
    getcell $cellname child 0 0 parent [grid $x]um [grid $yo]um
    identify $name
}

proc drop {ch net x ytop} {
    set ty [track_at $ch u $net]
    rect m1 [expr {$x - 0.115}] [expr {$ty - 0.16}] [expr {$x + 0.115}] $ytop
    via1 $x $ty
}

proc rise {ch net x ypad} {
    set ty [track_at $ch l $net]
    rect m1 [expr {$x - 0.115}] [expr {$ypad - 0.1}] [expr {$x + 0.115}] [expr {$ty + 0.16}]
    via1 $x $ty
}

# devices
foreach {row segments} $rows {
    set b $base($row)
    foreach {well items} $segments {
        foreach item $items {
            lassign $item name type w l strips gate
            set nf [expr {[llength $strips] - 1}]
            set xc $dev_x($row,$name)
            place $name $type $xc $b $w $l $nf
            set k 0
            foreach net $strips {
                drop [channel_below $row] $net [strip_x $xc $l $nf $k] [expr {$b + 0.2}]
                incr k
            }
            set yp [expr {$b + $w + [gate_gap $type]}]
            if {$nf > 1} {
                set ph [pad_half $l]
                rect m1 [expr {[finger_x $xc $l $nf 0] - $ph}] [expr {$yp - 0.115}] \
                        [expr {[finger_x $xc $l $nf [expr {$nf - 1}]] + $ph}] [expr {$yp + 0.115}]
            }
            set xg [finger_x $xc $l $nf [expr {$nf / 2}]]
            rise [channel_above $row] $gate $xg $yp
        }
    }
}

# taps
proc tap_strip {x y1 y2 kind} {
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    rect $diff [expr {$x - 0.205}] [expr {$y1 - 0.12}] [expr {$x + 0.205}] [expr {$y2 + 0.12}]
    rect $cont [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li    [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect mcon  [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect m1    [expr {$x - 0.115}] [expr {$y1 - 0.07}] [expr {$x + 0.115}] [expr {$y2 + 0.07}]
}

foreach tap $taps {
    lassign $tap row xt height well net
    set b $base($row)
    set y1 [expr {$b + 0.12}]
    set y2 [expr {$b + $height - 0.12}]
    tap_strip $xt $y1 $y2 [expr {$well eq "n" ? "p" : "n"}]
    drop [channel_below $row] $net $xt $y1
}

# wells: a VDD row spans the whole width, the LVT well its own segment
set x_well_l -0.6
set x_well_r [expr {$x_max + 0.6}]
foreach entry $wells {
    lassign $entry row well x1 x2 n
    if {$well eq "n"} continue
    set i [lsearch $row_names $row]
    set y_hi $mid_y(ch$i)
    set y_lo $mid_y(ch[expr {$i + 1}])
    if {$n == 2} {
        rect nwell $x_well_l $y_lo $x_well_r $y_hi
    } else {
        rect nwell [expr {$x1 - 0.3}] $y_lo [expr {$x2 + 0.3}] $y_hi
    }
}

# capacitors and resistor
foreach cap $cap_place {
    lassign $cap name w l top bottom xc hx hy
    set cellname [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    load $cell
    box values 0 0 0 0
    set yc [expr {$base(r0) + $hy}]
    getcell $cellname child 0 0 parent [grid $xc]um [grid $yc]um
    identify $name
}
foreach drop $cap_drops {
    lassign $drop name net x is_top xc hx
    set ty [track_at ch0 u $net]
    set yb $base(r0)
    if {$is_top} {
        # top plate brought out on metal4 below the bottom plate
        set yv [expr {$yb - 1.45}]
        set xp [expr {$xc - $hx + 0.7}]
        rect m4 [expr {$xp - 0.2}] [expr {$yv - 0.2}] [expr {$xp + 0.2}] [expr {$yb + 0.6}]
        rect m4 [expr {min($xp, $x) - 0.2}] [expr {$yv - 0.2}] [expr {max($xp, $x) + 0.2}] [expr {$yv + 0.2}]
        via3 $x $yv
        rect m3 [expr {$x - $lane_w / 2}] [expr {$ty - 0.165}] [expr {$x + $lane_w / 2}] $yv
    } else {
        rect m3 [expr {$x - $lane_w / 2}] [expr {$ty - 0.165}] [expr {$x + $lane_w / 2}] [expr {$yb + 0.3}]
    }
    via2 $x $ty
}

set cellname [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    l $res_l nx $res_nx snake 1 guard 0]
load $cell
box values 0 0 0 0
getcell $cellname child 0 0 parent [grid $res_x]um [grid [expr {$base(r0) + $res_h / 2.0}]]um
identify XRDLY
foreach {net xe} $res_ends {
    set yc [expr {$base(r0) + 0.3}]
    rect li   [expr {$xe - 0.175}] [expr {$base(r0) - 0.35}] [expr {$xe + 0.175}] [expr {$yc}]
    rect mcon [expr {$xe - 0.085}] [expr {$base(r0) - 0.285}] [expr {$xe + 0.085}] [expr {$base(r0) - 0.115}]
    rect m1   [expr {$xe - 0.145}] [expr {$base(r0) - 0.345}] [expr {$xe + 0.145}] [expr {$base(r0) - 0.055}]
    drop ch0 $net $xe [expr {$base(r0) - 0.1}]
}

# lanes
foreach net [array names lane_x] {
    set x $lane_x($net)
    set ys {}
    foreach key [array names track_of *,$net] {
        lassign [split $key ,] ch band
        set ty [track_at $ch $band $net]
        via2 $x $ty
        lappend ys $ty
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - $lane_w / 2}] [expr {[lindex $ys 0] - 0.165}] \
            [expr {$x + $lane_w / 2}] [expr {[lindex $ys end] + 0.165}]
}

# tracks
foreach key [array names span] {
    lassign [split $key ,] ch band net
    lassign $span($key) left right
    set ty [track_at $ch $band $net]
    rect m2 [expr {$left - 0.2}] [expr {$ty - 0.14}] [expr {$right + 0.2}] [expr {$ty + 0.14}]
}

# ---------------------------------------------------------------- ports
set ports {VDD VSS CMP_P CMP_N AMP_P0 AMP_P1 AMP_P2 AMP_P3 AMP_N0 AMP_N1 AMP_N2 AMP_N3
           RST VBP VBN_CM VCM OUTP OUTN}
set index 0
foreach net $ports {
    incr index
    set key [lindex [lsort [array names span *,$net]] 0]
    lassign [split $key ,] ch band
    set x [lindex $span($key) 0]
    set ty [track_at $ch $band $net]
    box values [grid [expr {$x - 0.2}]]um [grid [expr {$ty - 0.1}]]um [grid [expr {$x - 0.1}]]um [grid [expr {$ty + 0.1}]]um
    label $net c metal2
    port make $index
}

# ---------------------------------------------------------------- output
select top cell
puts "$cell: [box width] x [box height] internal units"
file mkdir $outdir
gds write $outdir/$cell.gds
quit -noprompt

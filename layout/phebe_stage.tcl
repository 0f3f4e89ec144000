# phebe_stage, two slices of one bit-stage; make layout runs it in Magic

# MIM array
set cap_unit 1.0
set cap_rows 15
set cap_pitch 3.8
set row_pitch 1.85
set trim_pitch 3.8

# sampler input switches
set w_input_n 24
set w_input_p 54
set l_input_p 0.35
# top-plate shorts and switches at vcm
set w_top_short 16
set w_top 2
set w_bottom_vcm 4
set w_fold 6
set w_reset 1
# calibration and threshold switches
set w_cal_n 1
set w_cal_p 6
set l_switch_p 0.35

# comparator core
set w_input_pair 12
set l_input_pair 0.5
set w_kick 6
set w_tail 8
set w_latch_p 3
set w_latch_n 2
set l_latch 0.3
set w_reset_p 1
set w_buffer_p 1.5
set w_buffer_n 1
# trim switches
set w_step_p 1.5
set w_step_n 0.75
set w_sign 0.42
set w_rail_select 4
set w_rail_sign 3
set w_trim_inverter 0.42
set w_trim_on {0.42 0.75 1.5 3.0}
set w_trim_off {0.42 0.42 0.5 1.0}

# finger widths, channel track pitch, half width of the corridor under and over the middle of a slice
set finger_n 4
set finger_p 6
set track_pitch 1.2
set corridor 10.5

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir

# devices of one slice: name, kind, W, L, drain, gate, source
set sampler_devices [list \
    [list minp nlvt $w_input_n 0.15 bp sig_trk vip] \
    [list mipp plvt $w_input_p $l_input_p bp sig_trkb vip] \
    [list mcnp nlvt $w_cal_n 0.15 bp cal_trk tp] \
    [list mcpp plvt $w_cal_p $l_switch_p bp cal_trkb tp] \
    [list mvp nlvt $w_bottom_vcm 0.15 bp vcm_on vcm] \
    [list mtp nlvt $w_top 0.15 sig_top_p top vcm] \
    [list minn nlvt $w_input_n 0.15 bn sig_trk vin] \
    [list mipn plvt $w_input_p $l_input_p bn sig_trkb vin] \
    [list mcnn nlvt $w_cal_n 0.15 bn cal_trk tn] \
    [list mcpn plvt $w_cal_p $l_switch_p bn cal_trkb tn] \
    [list mvn nlvt $w_bottom_vcm 0.15 bn vcm_on vcm] \
    [list mtn nlvt $w_top 0.15 sig_top_n top vcm] \
    [list mshortp nlvt $w_top_short 0.15 sig_top_p top sig_top_n] \
    [list mshortn nlvt $w_top_short 0.15 sig_top_n top sig_top_p] \
    [list mstp nlvt $w_fold 0.15 cip straight sig_top_n] \
    [list mstn nlvt $w_fold 0.15 cin straight sig_top_p] \
    [list mxp nlvt $w_fold 0.15 cip crossed sig_top_p] \
    [list mxn nlvt $w_fold 0.15 cin crossed sig_top_n] \
    [list mrcp nlvt $w_reset 0.15 vcm top cip] \
    [list mrcn nlvt $w_reset 0.15 vcm top cin] \
    [list mtnp nlvt $w_cal_n 0.15 thr_bottom_p thr_trk tp] \
    [list mtpp plvt $w_cal_p $l_switch_p thr_bottom_p thr_trkb tp] \
    [list mhp nlvt $w_bottom_vcm 0.15 thr_bottom_p hold vcm] \
    [list mttp nlvt $w_top 0.15 thr_top_p top vcm] \
    [list mtnn nlvt $w_cal_n 0.15 thr_bottom_n thr_trk tn] \
    [list mtpn plvt $w_cal_p $l_switch_p thr_bottom_n thr_trkb tn] \
    [list mhn nlvt $w_bottom_vcm 0.15 thr_bottom_n hold vcm] \
    [list mttn nlvt $w_top 0.15 thr_top_n top vcm] \
    [list mtshortp nlvt $w_top_short 0.15 thr_top_p top thr_top_n] \
    [list mtshortn nlvt $w_top_short 0.15 thr_top_n top thr_top_p] \
    [list mfp nlvt $w_fold 0.15 crp thr_fold thr_top_n] \
    [list mfn nlvt $w_fold 0.15 crn thr_fold thr_top_p] \
    [list mdp nlvt $w_fold 0.15 crp vss thr_top_p] \
    [list mdn nlvt $w_fold 0.15 crn vss thr_top_n] \
    [list mrrp nlvt $w_reset 0.15 vcm top crp] \
    [list mrrn nlvt $w_reset 0.15 vcm top crn] \
]

set comparator_devices [list \
    [list mrlp p $w_reset_p 0.15 latch_p ck vdd] \
    [list mplp p $w_latch_p $l_latch latch_p latch_n vdd] \
    [list mpln p $w_latch_p $l_latch latch_n latch_p vdd] \
    [list mrln p $w_reset_p 0.15 latch_n ck vdd] \
    [list mrip p $w_reset_p 0.15 integ_p ck vdd] \
    [list mrin p $w_reset_p 0.15 integ_n ck vdd] \
    [list mbpp p $w_buffer_p 0.15 outp latch_p vdd] \
    [list mbpn p $w_buffer_p 0.15 outn latch_n vdd] \
    [list msbp p $w_step_p 0.15 step_b top vdd] \
    [list mtbp p $w_sign 0.15 ts_b ts vdd] \
    [list mnlp n $w_latch_n $l_latch latch_p latch_n integ_p] \
    [list mnln n $w_latch_n $l_latch latch_n latch_p integ_n] \
    [list mksp n $w_kick $l_input_pair ck cip ck] \
    [list msp n $w_input_pair $l_input_pair integ_p cip tail] \
    [list mrn n $w_input_pair $l_input_pair integ_p crn tail] \
    [list mkrn n $w_kick $l_input_pair ck crn ck] \
    [list mtail n $w_tail 0.15 tail ck vss] \
    [list mkrp n $w_kick $l_input_pair ck crp ck] \
    [list mrp n $w_input_pair $l_input_pair integ_n crp tail] \
    [list msn n $w_input_pair $l_input_pair integ_n cin tail] \
    [list mksn n $w_kick $l_input_pair ck cin ck] \
    [list mbnp n $w_buffer_n 0.15 outp latch_p vss] \
    [list mbnn n $w_buffer_n 0.15 outn latch_n vss] \
    [list msbn n $w_step_n 0.15 step_b top vss] \
    [list mtbn n $w_sign 0.15 ts_b ts vss] \
    [list muph n $w_rail_select 0.15 rise step_b vth] \
    [list mupl n $w_rail_select 0.15 rise top vtl] \
    [list mdnh n $w_rail_select 0.15 fall top vth] \
    [list mdnl n $w_rail_select 0.15 fall step_b vtl] \
    [list mspu n $w_rail_sign 0.15 rail_p ts rise] \
    [list mspd n $w_rail_sign 0.15 rail_p ts_b fall] \
    [list msnu n $w_rail_sign 0.15 rail_n ts_b rise] \
    [list msnd n $w_rail_sign 0.15 rail_n ts fall] \
]
for {set bit 0} {$bit < 4} {incr bit} {
    set on [lindex $w_trim_on $bit]
    set off [lindex $w_trim_off $bit]
    lappend comparator_devices \
        [list mip$bit p $w_trim_inverter 0.15 tm${bit}_b tm$bit vdd] \
        [list min$bit n $w_trim_inverter 0.15 tm${bit}_b tm$bit vss] \
        [list monp$bit n $on 0.15 plate_p$bit tm$bit rail_p] \
        [list moffp$bit n $off 0.15 plate_p$bit tm${bit}_b vtl] \
        [list monn$bit n $on 0.15 plate_n$bit tm$bit rail_n] \
        [list moffn$bit n $off 0.15 plate_n$bit tm${bit}_b vtl]
}
set device_table {}
foreach device [concat $sampler_devices $comparator_devices] {
    dict set device_table [lindex $device 0] [lrange $device 1 end]
}

# nets shared by both slices, and slice ports with their stage names
set shared_nets {vdd vss vcm vip vin tp tn sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb top hold
    straight crossed thr_fold vtl vth}
set stage_ports {vdd vss vcm vip vin tp tn lobp lobn hibp hibn sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
    top hold vcmlo vcmhi straight crossed thr_fold cklo ckhi lop lon hip hin vtl vth
    lots lotm3 lotm2 lotm1 lotm0 hits hitm3 hitm2 hitm1 hitm0}

proc stage_net {slice net} {
    global shared_nets
    if {$net in $shared_nets} {return $net}
    set ports {bp {lobp hibp} bn {lobn hibn} vcm_on {vcmlo vcmhi} ck {cklo ckhi} outp {lop hip} outn {lon hin}
        ts {lots hits} tm3 {lotm3 hitm3} tm2 {lotm2 hitm2} tm1 {lotm1 hitm1} tm0 {lotm0 hitm0}}
    if {[dict exists $ports $net]} {
        return [lindex [dict get $ports $net] [expr {$slice eq "hi"}]]
    }
    return ${slice}_$net
}

# geometry helpers, in um on the 5 nm grid

proc grid {v} {return [expr {round($v * 200.0)}]}

# Devices are drawn in row coordinates; a row above the array is turned upside down about its y_origin.
set y_origin 0.0
set y_sign 1
proc row_y_of {y} {return [expr {$::y_origin + $::y_sign * $y}]}

proc rect {layer x1 y1 x2 y2} {
    set y1 [row_y_of $y1]
    set y2 [row_y_of $y2]
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1_at {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.38
    square via1 $x $y 0.26
}

# A drop joins a terminal to its net's track in the channel of the row being drawn. Row B1 has a channel on each
# side: its bottom plates and well supplies go up into C1, every other net down into C2.
set channel C1
proc drop {net x y {layer m2}} {
    set channel $::channel
    if {$channel eq "C1" && ![regexp {^(lob|hib|.*_thr_bottom_)[pn]$} $net] && $net ni {vdd vss vcm}} {set channel C2}
    lappend ::drops($channel,$net) [list $x [row_y_of $y] $layer]
}

proc fingers {kind w} {
    set limit [expr {[string match p* $kind] ? $::finger_p : $::finger_n}]
    return [expr {int(ceil(double($w) / $limit - 1e-9))}]
}

# One transistor, fingers vertical. The gate joins below the diffusion and is taken out at the left (right when
# mirrored); even stripes join in m1 below and leave at the far side, odd stripes join in m1 above.
proc transistor {kind w l drain gate source x0 dir} {
    set fingers [fingers $kind $w]
    set wf [expr {double($w) / $fingers}]
    if {abs([grid $wf] - $wf * 200.0) > 1e-6} {error "finger width $wf of $w um is off grid"}
    switch $kind {
        nlvt {set gate_type nfetlvt; set diff ndiff; set contact ndiffc}
        n {set gate_type nfet; set diff ndiff; set contact ndiffc}
        plvt {set gate_type pfetlvt; set diff pdiff; set contact pdiffc}
        p {set gate_type pfet; set diff pdiff; set contact pdiffc}
    }
    set pitch [expr {0.33 + $l}]
    set xd [expr {$x0 + $dir * 0.6}]
    set xg [expr {$x0 + $dir * 0.25}]
    set middle_odd [expr {2 * ((($fingers + 1) / 2) / 2) + 1}]
    set xdr [expr {$xd + $dir * (0.145 + $middle_odd * $pitch)}]
    set xs [expr {$xd + $dir * (0.29 + $fingers * $pitch + 0.45)}]

    # diffusion and gates
    rect $diff $xd 0 [expr {$xd + $dir * (0.29 + $fingers * $pitch)}] $wf
    for {set f 0} {$f < $fingers} {incr f} {
        set a [expr {$xd + $dir * (0.31 + $f * $pitch)}]
        set b [expr {$a + $dir * $l}]
        rect poly $a -0.46 $b [expr {$wf + 0.13}]
        rect $gate_type $a 0 $b $wf
    }
    rect poly [expr {$x0 + $dir * 0.085}] -0.46 [expr {$xd + $dir * (0.31 + ($fingers - 1) * $pitch + $l)}] -0.13

    # gate contact
    square pc $xg -0.295 0.17
    rect li [expr {$xg - 0.165}] -0.38 [expr {$xg + 0.165}] -0.21
    square mcon $xg -0.295 0.17
    via1_at $xg -0.295
    drop $gate $xg -0.295

    # stripes
    set odd_x {}
    for {set s 0} {$s <= $fingers} {incr s} {
        set c [expr {$xd + $dir * (0.145 + $s * $pitch)}]
        rect $contact [expr {$c - 0.085}] 0.06 [expr {$c + 0.085}] [expr {$wf - 0.06}]
        rect li [expr {$c - 0.085}] -0.02 [expr {$c + 0.085}] [expr {$wf + 0.02}]
        rect mcon [expr {$c - 0.085}] 0.06 [expr {$c + 0.085}] [expr {$wf - 0.06}]
        if {$s % 2 == 0} {
            rect m1 [expr {$c - 0.115}] -0.6 [expr {$c + 0.115}] $wf
            if {$s == 0} {set first_even $c}
        } else {
            rect m1 [expr {$c - 0.115}] 0 [expr {$c + 0.115}] [expr {$wf + 0.6}]
            lappend odd_x $c
        }
    }

    # source side: even stripes, out past the diffusion
    rect m1 [expr {$first_even - $dir * 0.115}] -0.6 [expr {$xs + $dir * 0.16}] -0.28
    via1_at $xs -0.44
    drop $source $xs -0.44

    # drain side: odd stripes, out above
    rect m1 [expr {[lindex $odd_x 0] - $dir * 0.16}] [expr {$wf + 0.28}] [expr {[lindex $odd_x end] + $dir * 0.16}] [expr {$wf + 0.6}]
    via1_at $xdr [expr {$wf + 0.44}]
    drop $drain $xdr [expr {$wf + 0.44}]

    return [expr {$xs + $dir * 0.35}]
}

proc tap_strip {kind xa xb} {
    if {$kind eq "ntap"} {set diff nsubdiff; set contact nsc} else {set diff psubdiff; set contact psc}
    set left [expr {min($xa, $xb)}]
    set right [expr {max($xa, $xb)}]
    rect $diff $left -1.41 $right -0.84
    rect $contact [expr {$left + 0.12}] -1.29 [expr {$right - 0.12}] -0.96
    rect li [expr {$left + 0.04}] -1.29 [expr {$right - 0.04}] -0.96
    rect mcon [expr {$left + 0.12}] -1.29 [expr {$right - 0.12}] -0.96
    rect m1 [expr {$left + 0.06}] -1.32 [expr {$right - 0.06}] -0.93
}

proc body_drop {net x} {
    via1_at $x -1.125
    drop $net $x -1.125
}

# A row section of one body, placed outward from x_start in direction dir. A name with /2 is half of the
# device, drawn once on each side of the slice.
proc section {slice names x_start dir} {
    global device_table
    set x [expr {$x_start + $dir * 0.6}]
    foreach entry $names {
        lassign [split $entry /] name share
        lassign [dict get $device_table $name] kind w l drain gate source
        if {$share ne ""} {set w [expr {double($w) / $share}]}
        set x [transistor $kind $w $l [stage_net $slice $drain] [stage_net $slice $gate] [stage_net $slice $source] $x $dir]
    }
    return [expr {$x + $dir * 0.3}]
}

proc well_section {slice body names x dir} {
    set end [section $slice $names $x $dir]
    body_drop $body [expr {$x + $dir * 0.3}]
    if {$body eq "vss"} {
        tap_strip ptap $x $end
    } else {
        tap_strip ntap $x $end
        rect nwell [expr {$x - $dir * 0.3}] -1.7 [expr {$end + $dir * 0.3}] [expr {$::finger_p + 0.5}]
    }
    return $end
}

# Isolated p-well for switches at vcm, in a deep n-well whose n-well ring is tied to vdd
proc isolated_well {left right} {
    global finger_n
    tap_strip ptap $left $right
    set dn_left [expr {$left - 1.6}]
    set dn_right [expr {$right + 1.6}]
    set dn_bottom -3.2
    set dn_top [expr {$finger_n + 2.0}]
    rect dnwell $dn_left $dn_bottom $dn_right $dn_top
    rect pwell $dn_left $dn_bottom $dn_right $dn_top
    foreach {xa xb} [list [expr {$dn_left - 0.45}] [expr {$dn_left + 1.05}] [expr {$dn_right - 1.05}] [expr {$dn_right + 0.45}]] {
        rect nwell $xa [expr {$dn_bottom - 0.45}] $xb [expr {$dn_top + 0.45}]
    }
    rect nwell [expr {$dn_left - 0.45}] [expr {$dn_bottom - 0.45}] [expr {$dn_right + 0.45}] [expr {$dn_bottom + 1.05}]
    rect nwell [expr {$dn_left - 0.45}] [expr {$dn_top - 1.05}] [expr {$dn_right + 0.45}] [expr {$dn_top + 0.45}]
    foreach x [list [expr {$dn_left + 0.3}] [expr {$dn_right - 0.3}]] {
        rect nsubdiff [expr {$x - 0.285}] [expr {$dn_bottom + 0.3}] [expr {$x + 0.285}] [expr {$dn_top - 0.3}]
        rect nsc [expr {$x - 0.165}] [expr {$dn_bottom + 0.42}] [expr {$x + 0.165}] [expr {$dn_top - 0.42}]
        rect li [expr {$x - 0.165}] [expr {$dn_bottom + 0.34}] [expr {$x + 0.165}] [expr {$dn_top - 0.34}]
        rect mcon [expr {$x - 0.165}] [expr {$dn_bottom + 0.42}] [expr {$x + 0.165}] [expr {$dn_top - 0.42}]
        rect m1 [expr {$x - 0.195}] [expr {$dn_bottom + 0.36}] [expr {$x + 0.195}] [expr {$dn_top - 0.36}]
        via1_at $x [expr {$dn_top - 0.6}]
        drop vdd $x [expr {$dn_top - 0.6}]
    }
}

proc unit {x y} {
    square mimcap $x $y $::cap_unit
    square mimcc $x $y 0.5
}

# Dummy unit with its top plate strapped to the m3 ring beside it (dx, dy point away from the array)
proc dummy {x y dx dy} {
    unit $x $y
    set vx [expr {$x + $dx * 0.8}]
    set vy [expr {$y + $dy * 0.8}]
    rect m4 [expr {min($x - 0.4, $vx - 0.2)}] [expr {min($y - 0.4, $vy - 0.2)}] \
        [expr {max($x + 0.4, $vx + 0.2)}] [expr {max($y + 0.4, $vy + 0.2)}]
    square via3 $vx $vy 0.32
}

# Capacitor array

# Columns of each slice, outer end first. The sampler columns keep every net's centroid on the slice's axis,
# and the inner eight mirror the outer eight with each net swapped for its partner, so every net of a pair
# meets the same neighbours as its partner. Dummy columns (V) on the slice's axis and at the ends of the
# sampler groups give the signal and threshold columns like surroundings.
set outer_columns {sp hp sn hn sn hn sp hp}
set partner_column {sp sn sn sp hp hn hn hp}
set inner_columns [lreverse [lmap kind $outer_columns {dict get $partner_column $kind}]]
set slice_columns [concat $outer_columns {V tn dp V dn tp V} $inner_columns]
set column_nets {
    sp {sig_top_p bp} sn {sig_top_n bn} hp {thr_top_p thr_bottom_p} hn {thr_top_n thr_bottom_n}
    dp {cip vtl} dn {cin vtl} tp {crp {plate_p3 plate_p2 plate_p1 plate_p0}} tn {crn {plate_n3 plate_n2 plate_n1 plate_n0}}
}
# trim segments from the bottom, bit 3 to bit 0: rows, the row above the via to its line (-1: beside the last
# unit), and the line's offset from the column centre, outward
set trim_segments {{0 7 1 1.04} {8 11 9 0.35} {12 13 13 -0.35} {14 14 -1 -1.04}}
set segment_pitch 2.5

# column centres, the middle V of the stage on x = 0 and the lo slice on the left
set columns {}
set x [expr {-$cap_pitch / 2.0}]
foreach kind [lreverse $slice_columns] {
    set width [expr {[string match t? $kind] ? $trim_pitch : $cap_pitch}]
    set x [expr {$x - $width / 2.0}]
    lappend columns [list lo $kind $x]
    set x [expr {$x - $width / 2.0}]
}
foreach column $columns {
    lassign $column slice kind x
    lappend columns [list hi $kind [expr {-$x}]]
}
lappend columns {mid V 0.0}
set slice_axis(lo) [lindex [lindex $columns [expr {[llength $inner_columns] + 3}]] 2]
set slice_axis(hi) [expr {-$slice_axis(lo)}]
set outward(lo) -1
set outward(hi) 1

set plate [expr {$cap_unit / 2.0 + 0.14}]

# Rows are 1.85 um apart within a trim segment, and 2.5 um apart where a trim segment or the dummy ring
# begins, since the MIM must keep 1.34 um from an unrelated bottom plate (capm.11).
proc cap_y {row} {
    global array_base row_pitch segment_pitch cap_rows trim_segments
    set y [expr {$array_base + $row * $row_pitch}]
    foreach first [concat [lmap segment $trim_segments {lindex $segment 0}] $cap_rows] {
        if {$row >= $first} {set y [expr {$y + $segment_pitch - $row_pitch}]}
    }
    return $y
}

# A bottom-plate line runs in m2 under its column and the dummy row, and turns to m4 on a m3 pad clear of the
# MIM; neighbouring lines of a trim column turn at two heights.
proc bottom_exit {channel net x via_y level} {
    set y [expr {$::transition_y - 1.3 * $level}]
    square m2 $x $via_y 0.38
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $via_y
    square m2 $x $y 0.38
    square via2 $x $y 0.28
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.2}] [expr {$x + 0.22}] [expr {$y + 0.75}]
    square via3 $x [expr {$y + 0.5}] 0.32
    lappend ::drops($channel,$net) [list $x [expr {$y + 0.5}] m4]
}

proc draw_array {} {
    global columns column_nets cap_rows row_pitch trim_segments plate transition_y cap_pitch slice_axis
    set bottom_dummy_y [cap_y -1]
    set top_dummy_y [cap_y $cap_rows]
    set last_row [cap_y [expr {$cap_rows - 1}]]
    set transition_y [expr {$bottom_dummy_y - 2.7}]

    foreach column $columns {
        lassign $column slice kind x
        for {set row 0} {$row < $cap_rows} {incr row} {unit $x [cap_y $row]}
        rect m4 [expr {$x - 0.35}] [expr {[cap_y 0] - 0.35}] [expr {$x + 0.35}] [expr {$last_row + 0.35}]

        # dummy column: plate joined to the ring, top strapped to the top ring row
        if {$kind eq "V"} {
            rect m3 [expr {$x - $plate}] $bottom_dummy_y [expr {$x + $plate}] $top_dummy_y
            rect m4 [expr {$x - 0.35}] $last_row [expr {$x + 0.35}] [expr {$top_dummy_y + 0.2}]
            square via3 $x $top_dummy_y 0.32
            continue
        }

        # top plates rise to the upper channel, the comparator inputs on to the core's channel
        lassign [dict get $column_nets $kind] top bottoms
        set top [stage_net $slice $top]
        lappend ::drops(T1,$top) [list $x $last_row m4]
        if {$kind in {dp dn tp tn}} {lappend ::drops(T2,$top) [list $x $last_row m4]}

        # bottom plates; via2 keeps 0.1 um from the MIM, so the vias sit between units or on side tabs
        if {[string match t? $kind]} {
            set dir [expr {$x > $slice_axis($slice) ? 1 : -1}]
            foreach segment $trim_segments bottom $bottoms level {0 1 0 1} {
                lassign $segment first last via_row offset
                set line_x [expr {$x + $dir * $offset}]
                rect m3 [expr {$x - 0.75}] [expr {[cap_y $first] - $plate}] [expr {$x + 0.75}] [expr {[cap_y $last] + $plate}]
                if {$via_row < 0} {
                    set via_y [cap_y $last]
                } else {
                    set via_y [expr {[cap_y $via_row] - $row_pitch / 2.0}]
                }
                if {abs($offset) > 0.4} {
                    rect m3 $x [expr {$via_y - 0.3}] [expr {$line_x + $dir * ($offset > 0 ? 0.22 : -0.22)}] [expr {$via_y + 0.3}]
                }
                square via2 $line_x $via_y 0.28
                bottom_exit C2 [stage_net $slice $bottom] $line_x $via_y $level
            }
        } else {
            rect m3 [expr {$x - $plate}] [expr {[cap_y 0] - $plate}] [expr {$x + $plate}] [expr {$last_row + $plate}]
            set via_y [expr {[cap_y 1] - $row_pitch / 2.0}]
            square via2 $x $via_y 0.28
            bottom_exit [expr {$kind in {dp dn} ? "C2" : "C1"}] [stage_net $slice $bottoms] $x $via_y 0
        }
    }

    # Dummy ring tied to vss. In the top and bottom rows the dummies stand between the columns, where the
    # column lines do not pass.
    set xs [lsort -real [lmap column $columns {lindex $column 2}]]
    set side [expr {[lindex $xs end] + $cap_pitch}]
    rect m3 [expr {-$side - 1.0}] [expr {$bottom_dummy_y - 1.0}] [expr {$side + 1.0}] [expr {$bottom_dummy_y + $plate}]
    rect m3 [expr {-$side - 1.0}] [expr {$top_dummy_y - $plate}] [expr {$side + 1.0}] [expr {$top_dummy_y + 1.0}]
    foreach dir {-1 1} {
        set x [expr {$dir * $side}]
        rect m3 [expr {$x - $dir * $plate}] [expr {$bottom_dummy_y - 1.0}] [expr {$x + $dir * 1.0}] [expr {$top_dummy_y + 1.0}]
        for {set row -1} {$row <= $cap_rows} {incr row} {dummy $x [cap_y $row] $dir 0}
    }
    set xs [concat [expr {-$side}] $xs $side]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set middle [expr {([lindex $xs $i] + [lindex $xs [expr {$i - 1}]]) / 2.0}]
        dummy $middle $bottom_dummy_y 0 -1
        dummy $middle $top_dummy_y 0 1
    }
    return [list [expr {-$side - 1.0}] [cap_y 7]]
}

# Rows: each side of a slice is the mirror of the other with every device swapped for its partner, the p side
# outward. A section is a body, the names on the outer side, the names on the inner side and the gap after it.
# A gate contact faces the bar of the device before it, so the signal devices and their threshold copies come in
# the same order, and the threshold top-plate switch stands apart so that neither top-plate switch faces the other.
set rows {
    B2 {0.4 {
        vss {monn3 moffn3 monn2 moffn2 monn1 moffn1 monn0 moffn0 msnu msnd muph mupl min0 min1 msbn}
            {monp3 moffp3 monp2 moffp2 monp1 moffp1 monp0 moffp0 mspu mspd mdnh mdnl min2 min3 mtbn} 1.5
        vdd {mip0 mip1 msbp} {mip2 mip3 mtbp} 0}}
    B1 {corridor {
        vcm {mvp mhp} {mvn mhn} 2.8
        vss {minp mcnp mtnp} {minn mcnn mtnn} 1.5
        vdd {mipp mcpp mtpp} {mipn mcpn mtpn} 0}}
    T1 {corridor {
        vcm {mshortp/2 mxp mstp mrcp mtshortp/2 mdn mfn mrrn mtp}
            {mshortn/2 mxn mstn mrcn mtshortn/2 mdp mfp mrrp mtn} 1.0
        vcm {mttp} {mttn} 0}}
    T2 {0.4 {
        vss {mksp msp mtail/2 mkrn mrn mbnp mnlp} {mksn msn mtail/2 mkrp mrp mbnn mnln} 1.5
        vdd {mplp mrlp mrip mbpp} {mpln mrln mrin mbpn} 0}}
}

proc draw_row {name origin sign} {
    global rows slice_axis outward corridor
    set ::channel [string map {B C} $name]
    set ::y_origin $origin
    set ::y_sign $sign
    lassign [dict get $rows $name] start sections
    if {$start eq "corridor"} {set start $corridor}
    foreach slice {lo hi} {
        set isolated {}
        foreach side {outer inner} {
            set dir [expr {$side eq "outer" ? $outward($slice) : -$outward($slice)}]
            set x [expr {$slice_axis($slice) + $dir * $start}]
            foreach {body outer inner gap} $sections {
                set names [set $side]
                if {$body eq "vcm"} {
                    set end [section $slice $names $x $dir]
                    body_drop vcm [expr {$x + $dir * 0.3}]
                    lappend isolated $end
                } else {
                    set end [well_section $slice $body $names $x $dir]
                }
                set x [expr {$end + $dir * $gap}]
            }
        }
        if {$isolated ne ""} {isolated_well [tcl::mathfunc::min {*}$isolated] [tcl::mathfunc::max {*}$isolated]}
    }
}

# Channels: tracks given by hand, the first next to the row. A net of a pair runs beside its partner with a
# vss track on the far side of each, so both meet the same neighbours; vss/N are those shield tracks. top is the
# first track of its channels, because the drops of its many gates make most of its load.
set channels {
    C1 {vss vdd vcm vss/1 thr_bottom_p thr_bottom_n vss/2 bp bn vss/3}
    C2 {top {} vss vdd step_b ts ts_b tm0 tm1 tm2 tm3 tm0_b tm1_b tm2_b tm3_b vth vtl rise fall vss/1 rail_p rail_n
        vss/2 plate_p0 plate_n0 vss/3 plate_p1 plate_n1 vss/4 plate_p2 plate_n2 vss/5 plate_p3 plate_n3 vss/6
        tp tn vss/7 vip vin vss/8 vcm_on hold thr_trkb thr_trk cal_trkb cal_trk sig_trkb sig_trk}
    T1 {top {} vcm vdd {} straight crossed thr_fold vss cip cin vss/1 crp crn vss/2 sig_top_p sig_top_n vss/3
        thr_top_p thr_top_n vss/4}
    T2 {vdd vss outp outn vss/1 latch_p latch_n vss/2 integ_p integ_n vss/3 tail ck vss/4 cip cin vss/5 crp crn vss/6}
}
set pairs {vip vin tp tn}
foreach {p n} {bp bn thr_bottom_p thr_bottom_n sig_top_p sig_top_n thr_top_p thr_top_n cip cin crp crn
        latch_p latch_n integ_p integ_n outp outn rail_p rail_n plate_p0 plate_n0 plate_p1 plate_n1
        plate_p2 plate_n2 plate_p3 plate_n3} {
    foreach slice {lo hi} {lappend pairs [stage_net $slice $p] [stage_net $slice $n]}
}

# Supplies and top are carried between channels by risers at the left of the block
set risers {vss vdd vcm top}

# Heights, from the bottom row up. A channel's track i lies at base + i * step.
proc track_count {name} {return [llength [dict get $::channels $name]]}
set origin(B2) 0.0
set base(C2) [expr {$finger_p + 1.1}]
set origin(B1) [expr {$base(C2) + ([track_count C2] - 1) * $track_pitch + 4.6}]
set base(C1) [expr {$origin(B1) + $finger_p + 1.1}]
set array_base 0.0
set array_base [expr {$base(C1) + ([track_count C1] - 1) * $track_pitch + 5.0 - [cap_y -1]}]
set last_base [expr {[cap_y $cap_rows] + 2.8}]
set origin(T1) [expr {$last_base + ([track_count T1] - 1) * $track_pitch + 7.2}]
set base(T1) [expr {$origin(T1) - 7.2}]
set last_base [expr {$origin(T1) + 4.6}]
set origin(T2) [expr {$last_base + ([track_count T2] - 1) * $track_pitch + 7.2}]
set base(T2) [expr {$origin(T2) - 7.2}]
set step(C1) $track_pitch
set step(C2) $track_pitch
set step(T1) [expr {-$track_pitch}]
set step(T2) [expr {-$track_pitch}]

load phebe_stage
snap internal

draw_row B2 $origin(B2) 1
draw_row B1 $origin(B1) 1
draw_row T1 $origin(T1) -1
draw_row T2 $origin(T2) -1
set ::y_origin 0.0
set ::y_sign 1
lassign [draw_array] ring_x ring_y

# extent of everything drawn so far, and the risers to its left
set left 1e9
set right -1e9
foreach key [array names drops] {
    foreach entry $drops($key) {
        set left [expr {min($left, [lindex $entry 0])}]
        set right [expr {max($right, [lindex $entry 0])}]
    }
}
set left [expr {min($left, $ring_x) - 1.5}]
set block_left $left
foreach net $risers {
    set riser_x($net) $left
    set left [expr {$left - 2.5}]
}
set right [expr {$right + 0.5}]

# vss ring of the array onto its riser
rect m3 [expr {$riser_x(vss) - 0.3}] [expr {$ring_y - 0.3}] $ring_x [expr {$ring_y + 0.3}]
square via3 $riser_x(vss) $ring_y 0.32
set riser_ys(vss) [list $ring_y]

# Tracks in m3. An m2 drop lands with a via2, an m4 drop with a via3. Pairs span the mirror of each other
# about their slice's axis, or both the union of the two for the stage's own pairs.
proc mirror_span {net span} {
    foreach slice {lo hi} {
        if {[string match ${slice}* $net] || [string match x${slice}* $net]} {
            set axis $::slice_axis($slice)
            return [list [expr {2 * $axis - [lindex $span 1]}] [expr {2 * $axis - [lindex $span 0]}]]
        }
    }
    return $span
}

foreach {name order} $channels {
    set spans {}
    foreach entry $order {
        set local [lindex [split $entry /] 0]
        set nets [lsort -unique [list [stage_net lo $local] [stage_net hi $local]]]
        foreach net $nets {
            if {![info exists drops($name,$net)] && $entry eq $local} continue
            set xs {}
            if {[info exists drops($name,$net)] && $entry eq $local} {
                set xs [lmap entry_drop $drops($name,$net) {lindex $entry_drop 0}]
            }
            if {$net in $risers} {lappend xs $riser_x($net)}
            if {$entry ne $local || $net in $::shared_nets} {lappend xs $block_left $right}
            set key [expr {$entry eq $local ? $net : $entry}]
            set span [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            if {$net ni $::pairs} {
                lassign [mirror_span $net $span] a b
                set span [list [expr {min($a, [lindex $span 0])}] [expr {max($b, [lindex $span 1])}]]
            }
            dict set spans $key [concat $span [lsearch $order $entry] $entry]
        }
    }
    foreach {p n} $::pairs {
        if {![dict exists $spans $p] || ![dict exists $spans $n]} continue
        lassign [dict get $spans $p] pl pr pi pe
        lassign [dict get $spans $n] nl nr ni ne
        if {$p in {vip tp}} {
            set both [list [expr {min($pl, $nl)}] [expr {max($pr, $nr)}]]
            dict set spans $p [concat $both $pi $pe]
            dict set spans $n [concat $both $ni $ne]
        } else {
            lassign [mirror_span $n [list $nl $nr]] ml mr
            set both [list [expr {min($pl, $ml)}] [expr {max($pr, $mr)}]]
            dict set spans $p [concat $both $pi $pe]
            dict set spans $n [concat [mirror_span $n $both] $ni $ne]
        }
    }
    set partner_track {}
    foreach {p n} $::pairs {
        if {![dict exists $spans $p] || ![dict exists $spans $n]} continue
        set track_p [expr {$base($name) + [lindex [dict get $spans $p] 2] * $step($name)}]
        set track_n [expr {$base($name) + [lindex [dict get $spans $n] 2] * $step($name)}]
        dict set partner_track $p $track_n
        dict set partner_track $n $track_p
    }

    # the fold lines' drops all run on to the farthest fold track, so each kicks its plates alike
    set far {}
    foreach net {straight crossed thr_fold} {
        if {[dict exists $spans $net]} {lappend far [lindex [dict get $spans $net] 2]}
    }
    if {$far ne ""} {
        set y_far [expr {$base($name) + [tcl::mathfunc::max {*}$far] * $step($name)}]
        foreach net {straight crossed thr_fold} {dict set partner_track $net $y_far}
    }
    foreach net_key [dict keys $spans] {
        lassign [dict get $spans $net_key] a b index entry
        set net [lindex [split $net_key /] 0]
        set y [expr {$base($name) + $index * $step($name)}]
        rect m3 [expr {$a - 0.2}] [expr {$y - 0.2}] [expr {$b + 0.2}] [expr {$y + 0.2}]
        if {$net in $risers} {
            square via3 $riser_x($net) $y 0.32
            lappend riser_ys($net) $y
        }
        if {![info exists track_y($net)]} {set track_y($net) [list $a $y]}
        if {$entry ne [lindex [split $entry /] 0] || ![info exists drops($name,$net)]} continue
        set y_partner $y
        if {[dict exists $partner_track $net]} {set y_partner [dict get $partner_track $net]}
        foreach drop $drops($name,$net) {
            lassign $drop x y0 layer

            # a drop of a pair runs on to its partner's track, so both nets of the pair cross the same tracks
            set y_end [expr {abs($y_partner - $y0) > abs($y - $y0) ? $y_partner : $y}]
            if {$layer eq "m2"} {
                rect m2 [expr {$x - 0.1}] [expr {min($y_end, $y0)}] [expr {$x + 0.1}] [expr {max($y_end, $y0)}]
                square m2 $x $y_end 0.38
                square m2 $x $y 0.38
                square via2 $x $y 0.28
            } else {
                rect m4 [expr {$x - 0.15}] [expr {min($y_end, $y0)}] [expr {$x + 0.15}] [expr {max($y_end, $y0)}]
                square m4 $x $y_end 0.45
                square m4 $x $y 0.45
                square m4 $x $y0 0.45
                square via3 $x $y 0.32
            }
        }
    }
}
foreach net $risers {
    set ys [lsort -real $riser_ys($net)]
    rect m4 [expr {$riser_x($net) - 0.25}] [expr {[lindex $ys 0] - 0.25}] [expr {$riser_x($net) + 0.25}] [expr {[lindex $ys end] + 0.25}]
}

# port labels at the left end of their tracks
set index 0
foreach port $stage_ports {
    lassign $track_y($port) x y
    box values [grid [expr {$x - 0.2}]] [grid [expr {$y - 0.2}]] [grid [expr {$x + 0.2}]] [grid [expr {$y + 0.2}]]
    label $port c m3
    port $port make [incr index]
}

select top cell
puts "phebe_stage: [box values]"
cd $out_dir
save phebe_stage
gds write phebe_stage
quit -noprompt

# phebe_stage, two slices of one bit-stage; make layout runs it in Magic

# MIM array
set cap_unit 1.0
set cap_rows 15
set cap_pitch 2.5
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

# finger widths
set finger_n 4
set finger_p 6

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir

# devices of one slice: name, kind, W, L, drain, gate, source, body
set sampler_devices [list \
    [list minp nlvt $w_input_n 0.15 bp sig_trk vip vss] \
    [list mipp plvt $w_input_p $l_input_p bp sig_trkb vip vdd] \
    [list mcnp nlvt $w_cal_n 0.15 tp cal_trk bp vss] \
    [list mcpp plvt $w_cal_p $l_switch_p bp cal_trkb tp vdd] \
    [list mvp nlvt $w_bottom_vcm 0.15 bp vcm_on vcm vcm] \
    [list mtp nlvt $w_top 0.15 sig_top_p top vcm vcm] \
    [list minn nlvt $w_input_n 0.15 bn sig_trk vin vss] \
    [list mipn plvt $w_input_p $l_input_p bn sig_trkb vin vdd] \
    [list mcnn nlvt $w_cal_n 0.15 tn cal_trk bn vss] \
    [list mcpn plvt $w_cal_p $l_switch_p bn cal_trkb tn vdd] \
    [list mvn nlvt $w_bottom_vcm 0.15 bn vcm_on vcm vcm] \
    [list mtn nlvt $w_top 0.15 sig_top_n top vcm vcm] \
    [list mshort nlvt $w_top_short 0.15 sig_top_p top sig_top_n vcm] \
    [list mstp nlvt $w_fold 0.15 cip straight sig_top_n vcm] \
    [list mstn nlvt $w_fold 0.15 cin straight sig_top_p vcm] \
    [list mxp nlvt $w_fold 0.15 cip crossed sig_top_p vcm] \
    [list mxn nlvt $w_fold 0.15 cin crossed sig_top_n vcm] \
    [list mrcp nlvt $w_reset 0.15 vcm top cip vcm] \
    [list mrcn nlvt $w_reset 0.15 vcm top cin vcm] \
    [list mtnp nlvt $w_cal_n 0.15 tp thr_trk thr_bottom_p vss] \
    [list mtpp plvt $w_cal_p $l_switch_p thr_bottom_p thr_trkb tp vdd] \
    [list mhp nlvt $w_bottom_vcm 0.15 thr_bottom_p hold vcm vcm] \
    [list mttp nlvt $w_top 0.15 thr_top_p top vcm vcm] \
    [list mtnn nlvt $w_cal_n 0.15 tn thr_trk thr_bottom_n vss] \
    [list mtpn plvt $w_cal_p $l_switch_p thr_bottom_n thr_trkb tn vdd] \
    [list mhn nlvt $w_bottom_vcm 0.15 thr_bottom_n hold vcm vcm] \
    [list mttn nlvt $w_top 0.15 thr_top_n top vcm vcm] \
    [list mtshort nlvt $w_top_short 0.15 thr_top_p top thr_top_n vcm] \
    [list mfp nlvt $w_fold 0.15 crp thr_fold thr_top_n vcm] \
    [list mfn nlvt $w_fold 0.15 crn thr_fold thr_top_p vcm] \
    [list mdp nlvt $w_fold 0.15 crp vss thr_top_p vcm] \
    [list mdn nlvt $w_fold 0.15 crn vss thr_top_n vcm] \
    [list mrrp nlvt $w_reset 0.15 vcm top crp vcm] \
    [list mrrn nlvt $w_reset 0.15 vcm top crn vcm] \
]

set comparator_devices [list \
    [list mrlp p $w_reset_p 0.15 latch_p ck vdd vdd] \
    [list mplp p $w_latch_p $l_latch latch_p latch_n vdd vdd] \
    [list mpln p $w_latch_p $l_latch latch_n latch_p vdd vdd] \
    [list mrln p $w_reset_p 0.15 latch_n ck vdd vdd] \
    [list mrip p $w_reset_p 0.15 integ_p ck vdd vdd] \
    [list mrin p $w_reset_p 0.15 integ_n ck vdd vdd] \
    [list mbpp p $w_buffer_p 0.15 outp latch_p vdd vdd] \
    [list mbpn p $w_buffer_p 0.15 outn latch_n vdd vdd] \
    [list msbp p $w_step_p 0.15 step_b top vdd vdd] \
    [list mtbp p $w_sign 0.15 ts_b ts vdd vdd] \
    [list mnlp n $w_latch_n $l_latch latch_p latch_n integ_p vss] \
    [list mnln n $w_latch_n $l_latch latch_n latch_p integ_n vss] \
    [list mksp n $w_kick $l_input_pair ck cip ck vss] \
    [list msp n $w_input_pair $l_input_pair integ_p cip tail vss] \
    [list mrn n $w_input_pair $l_input_pair integ_p crn tail vss] \
    [list mkrn n $w_kick $l_input_pair ck crn ck vss] \
    [list mtail n $w_tail 0.15 tail ck vss vss] \
    [list mkrp n $w_kick $l_input_pair ck crp ck vss] \
    [list mrp n $w_input_pair $l_input_pair integ_n crp tail vss] \
    [list msn n $w_input_pair $l_input_pair integ_n cin tail vss] \
    [list mksn n $w_kick $l_input_pair ck cin ck vss] \
    [list mbnp n $w_buffer_n 0.15 outp latch_p vss vss] \
    [list mbnn n $w_buffer_n 0.15 outn latch_n vss vss] \
    [list msbn n $w_step_n 0.15 step_b top vss vss] \
    [list mtbn n $w_sign 0.15 ts_b ts vss vss] \
    [list muph n $w_rail_select 0.15 rise step_b vth vss] \
    [list mupl n $w_rail_select 0.15 rise top vtl vss] \
    [list mdnh n $w_rail_select 0.15 fall top vth vss] \
    [list mdnl n $w_rail_select 0.15 fall step_b vtl vss] \
    [list mspu n $w_rail_sign 0.15 rail_p ts rise vss] \
    [list mspd n $w_rail_sign 0.15 rail_p ts_b fall vss] \
    [list msnu n $w_rail_sign 0.15 rail_n ts_b rise vss] \
    [list msnd n $w_rail_sign 0.15 rail_n ts fall vss] \
]
for {set bit 0} {$bit < 4} {incr bit} {
    set on [lindex $w_trim_on $bit]
    set off [lindex $w_trim_off $bit]
    lappend comparator_devices \
        [list mip$bit p $w_trim_inverter 0.15 tm${bit}_b tm$bit vdd vdd] \
        [list min$bit n $w_trim_inverter 0.15 tm${bit}_b tm$bit vss vss] \
        [list monp$bit n $on 0.15 plate_p$bit tm$bit rail_p vss] \
        [list moffp$bit n $off 0.15 plate_p$bit tm${bit}_b vtl vss] \
        [list monn$bit n $on 0.15 plate_n$bit tm$bit rail_n vss] \
        [list moffn$bit n $off 0.15 plate_n$bit tm${bit}_b vtl vss]
}

# nets shared by both slices, and slice ports with their stage names
set shared_nets {vdd vss vcm vip vin tp tn sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb top hold
    straight crossed thr_fold vtl vth}
set stage_ports {vdd vss vcm vip vin tp tn lobp lobn hibp hibn sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
    top hold vcmlo vcmhi straight crossed thr_fold cklo ckhi lop lon hip hin vtl vth
    lots lotm3 lotm2 lotm1 lotm0 hits hitm3 hitm2 hitm1 hitm0}

# stage name of a slice net
proc stage_net {slice net} {
    global shared_nets
    if {$net in $shared_nets} {return $net}
    set ports {bp {lobp hibp} bn {lobn hibn} vcm_on {vcmlo vcmhi} ck {cklo ckhi} outp {lop hip} outn {lon hin}
        ts {lots hits} tm3 {lotm3 hitm3} tm2 {lotm2 hitm2} tm1 {lotm1 hitm1} tm0 {lotm0 hitm0}}
    if {[dict exists $ports $net]} {
        set name [lindex [dict get $ports $net] [expr {$slice eq "hi"}]]
    } else {
        set name ${slice}_$net
    }
    return $name
}

# geometry helpers, in um on the 5 nm grid

proc grid {v} {return [expr {round($v * 200.0)}]}

# Devices are drawn in row coordinates; the upper row is the lower one turned upside down about y_origin.
set y_origin 0.0
set y_sign 1
proc row_y_of {y} {return [expr {$::y_origin + $::y_sign * $y}]}

proc rect {layer x1 y1 x2 y2} {
    set y1 [row_y_of $y1]
    set y2 [row_y_of $y2]
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    if {!$::painting} return
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via1 with its metal pads, m1 to m2
proc via1_at {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.38
    square via1 $x $y 0.26
}

# Vertical drops onto the m3 tracks of a channel: m2 from the devices of the row beside it, m4 from the array.
# Every row has its channel between it and the array.
set channel B
array set drops_B {}
array set drops_T {}
proc drop {net x y {layer m2}} {
    lappend ::drops_$::channel\($net) [list $x [row_y_of $y] $layer]
}

proc fingers {kind w} {
    global finger_n finger_p
    set limit [expr {[string match p* $kind] ? $finger_p : $finger_n}]
    return [expr {int(ceil(double($w) / $limit - 1e-9))}]
}

# x of the gate, drain and source drops of a transistor whose cell starts at x0
proc terminals {kind w l x0 dir} {
    set fingers [fingers $kind $w]
    set pitch [expr {0.33 + $l}]
    set xd [expr {$x0 + $dir * 0.6}]
    set middle_odd [expr {2 * ((($fingers + 1) / 2) / 2) + 1}]
    set xdr [expr {$xd + $dir * (0.145 + $middle_odd * $pitch)}]
    set xs [expr {$xd + $dir * (0.29 + $fingers * $pitch + 0.45)}]
    return [list [expr {$x0 + $dir * 0.25}] $xdr $xs]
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
    lassign [terminals $kind $w $l $x0 $dir] xg xdr xs
    set pitch [expr {0.33 + $l}]
    set xd [expr {$x0 + $dir * 0.6}]
    set diff_width [expr {0.29 + $fingers * $pitch}]

    # diffusion and gates
    rect $diff $xd 0 [expr {$xd + $dir * $diff_width}] $wf
    for {set f 0} {$f < $fingers} {incr f} {
        set a [expr {$xd + $dir * (0.31 + $f * $pitch)}]
        set b [expr {$a + $dir * $l}]
        rect poly $a -0.46 $b [expr {$wf + 0.13}]
        rect $gate_type $a 0 $b $wf
    }
    set last_gate [expr {$xd + $dir * (0.31 + ($fingers - 1) * $pitch + $l)}]
    rect poly [expr {$x0 + $dir * 0.085}] -0.46 $last_gate -0.13

    # gate contact
    square pc $xg -0.295 0.17
    rect li [expr {$xg - 0.165}] -0.38 [expr {$xg + 0.165}] -0.21
    square mcon $xg -0.295 0.17
    via1_at $xg -0.295
    drop $gate $xg -0.295

    # stripes
    set even_x {}
    set odd_x {}
    for {set s 0} {$s <= $fingers} {incr s} {
        set c [expr {$xd + $dir * (0.145 + $s * $pitch)}]
        rect $contact [expr {$c - 0.085}] 0.06 [expr {$c + 0.085}] [expr {$wf - 0.06}]
        rect li [expr {$c - 0.085}] -0.02 [expr {$c + 0.085}] [expr {$wf + 0.02}]
        rect mcon [expr {$c - 0.085}] 0.06 [expr {$c + 0.085}] [expr {$wf - 0.06}]
        if {$s % 2 == 0} {
            rect m1 [expr {$c - 0.115}] -0.6 [expr {$c + 0.115}] $wf
            lappend even_x $c
        } else {
            rect m1 [expr {$c - 0.115}] 0 [expr {$c + 0.115}] [expr {$wf + 0.6}]
            lappend odd_x $c
        }
    }

    # source side: even stripes, out past the diffusion
    rect m1 [expr {[lindex $even_x 0] - $dir * 0.115}] -0.6 [expr {$xs + $dir * 0.16}] -0.28
    via1_at $xs -0.44
    drop $source $xs -0.44

    # drain side: odd stripes, out above
    set first [lindex $odd_x 0]
    set last [lindex $odd_x end]
    rect m1 [expr {$first - $dir * 0.16}] [expr {$wf + 0.28}] [expr {$last + $dir * 0.16}] [expr {$wf + 0.6}]
    via1_at $xdr [expr {$wf + 0.44}]
    drop $drain $xdr [expr {$wf + 0.44}]

    return [expr {$xs + $dir * 0.35}]
}

# Body tap strip under a row section, taken up at its start.
proc tap_strip {kind net xa xb} {
    if {$kind eq "ntap"} {set diff nsubdiff; set contact nsc} else {set diff psubdiff; set contact psc}
    rect $diff $xa -1.41 $xb -0.84
    rect $contact [expr {min($xa, $xb) + 0.12}] -1.29 [expr {max($xa, $xb) - 0.12}] -0.96
    rect li [expr {min($xa, $xb) + 0.04}] -1.29 [expr {max($xa, $xb) - 0.04}] -0.96
    rect mcon [expr {min($xa, $xb) + 0.12}] -1.29 [expr {max($xa, $xb) - 0.12}] -0.96
    rect m1 [expr {min($xa, $xb) + 0.06}] -1.32 [expr {max($xa, $xb) - 0.06}] -0.93
}

# A row section of one body, placed outward from x_start in direction dir.
proc section {slice names x_start dir} {
    global device_table
    set x [expr {$x_start + $dir * 0.6}]
    set tap_x [expr {$x_start + $dir * 0.3}]
    foreach entry $names {
        lassign [split $entry /] name share
        lassign [dict get $device_table $name] kind w l drain gate source
        if {$share ne ""} {set w [expr {double($w) / $share}]}
        set x [transistor $kind $w $l [stage_net $slice $drain] [stage_net $slice $gate] [stage_net $slice $source] $x $dir]
    }
    set x_end [expr {$x + $dir * 0.3}]
    return [list $tap_x $x_end]
}

proc section_width {names} {
    global device_table
    set width 0.9
    foreach entry $names {
        lassign [split $entry /] name share
        lassign [dict get $device_table $name] kind w l
        if {$share ne ""} {set w [expr {double($w) / $share}]}
        set width [expr {$width + 1.69 + [fingers $kind $w] * (0.33 + $l)}]
    }
    return $width
}

proc body_drop {net x} {
    via1_at $x -1.125
    drop $net $x -1.125
}

proc well_section {slice body names x dir} {
    global finger_p
    lassign [section $slice $names $x $dir] tap end
    body_drop $body $tap
    if {$body eq "vss"} {
        tap_strip ptap vss $x $end
    } else {
        tap_strip ntap vdd $x $end
        rect nwell [expr {$x - $dir * 0.3}] -1.7 [expr {$end + $dir * 0.3}] [expr {$finger_p + 0.5}]
    }
    return $end
}

# Isolated p-well for the switches at vcm of both slices, in a deep n-well whose n-well ring is tied to vdd
proc isolated_well {left right} {
    global finger_n axis_gap
    tap_strip ptap vcm $left $right
    body_drop vcm [expr {-$axis_gap + 0.2}]
    body_drop vcm [expr {$axis_gap - 0.2}]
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

# Capacitor array. Columns of 15 units run outward from the axis, the hi slice mirroring the lo slice. The signal
# and threshold pairs take four groups of four, each group the one before turned by a column, so that their
# centroids coincide. No column stands beside its partner of the other polarity, whose bottom plate swings the
# other way, and sp stands beside hn exactly as often as sn beside hp.
set sampler_group {sp hp sn hn}
set column_kinds {dp tp tn dn}
for {set g 0} {$g < 4} {incr g} {
    set column_kinds [concat $column_kinds $sampler_group]
    set sampler_group [concat [lindex $sampler_group end] [lrange $sampler_group 0 end-1]]
}
set column_nets {
    dp {cip vtl} dn {cin vtl} tp {crp {plate_p3 plate_p2 plate_p1 plate_p0}} tn {crn {plate_n3 plate_n2 plate_n1 plate_n0}}
    sp {sig_top_p bp} sn {sig_top_n bn} hp {thr_top_p thr_bottom_p} hn {thr_top_n thr_bottom_n}
}
# trim segments from the bottom, bit 3 to bit 0: rows, the row above the via to its line (-1: beside the last
# unit), and the line's offset from the column centre
set trim_segments {{0 7 1 1.04} {8 11 9 0.35} {12 13 13 -0.35} {14 14 -1 -1.04}}

set column_x(lo) {}
set column_x(hi) {}
foreach {slice dir} {lo -1 hi 1} {
    set x [expr {$dir * $cap_pitch / 2.0}]
    set previous [expr {$cap_pitch / 2.0}]
    set first 1
    foreach kind $column_kinds {
        set width [expr {[string match t? $kind] ? $trim_pitch : $cap_pitch}]
        if {!$first} {set x [expr {$x + $dir * ($previous + $width / 2.0)}]}
        set first 0
        lappend column_x($slice) $x
        set previous [expr {$width / 2.0}]
    }
    set side_x($slice) [expr {$x + $dir * ($previous + $cap_pitch / 2.0)}]
}

set plate [expr {$cap_unit / 2.0 + 0.14}]
set device_top [expr {$finger_p + 0.6}]
set track_pitch 1.2

proc unit {x y} {
    global cap_unit
    square mimcap $x $y $cap_unit
    square mimcc $x $y 0.5
}

# Dummy unit with its top plate strapped to the ring beside it (dx, dy point away from the array)
proc dummy {x y dx dy} {
    unit $x $y
    set vx [expr {$x + $dx * 0.8}]
    set vy [expr {$y + $dy * 0.8}]
    rect m4 [expr {min($x - 0.4, $vx - 0.2)}] [expr {min($y - 0.4, $vy - 0.2)}] \
        [expr {max($x + 0.4, $vx + 0.2)}] [expr {max($y + 0.4, $vy + 0.2)}]
    square via3 $vx $vy 0.32
}

# Rows are 1.85 um apart within a trim segment, and the full pitch apart where a trim segment or the dummy
# ring begins, since the MIM must keep 1.34 um from an unrelated bottom plate (capm.11). Every column uses the
# same rows.
proc cap_y {row} {
    global array_base row_pitch cap_pitch cap_rows trim_segments
    set y [expr {$array_base + $row * $row_pitch}]
    foreach first [concat [lmap segment $trim_segments {lindex $segment 0}] $cap_rows] {
        if {$row >= $first} {set y [expr {$y + $cap_pitch - $row_pitch}]}
    }
    return $y
}

# A bottom-plate line runs in m2 under its column and the dummy row, and turns to m4 on a m3 pad clear of the
# MIM; neighbouring lines of a trim column turn at two heights.
proc bottom_exit {net x via_y level} {
    set y [expr {$::transition_y - 1.3 * $level}]
    square m2 $x $via_y 0.38
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $via_y
    square m2 $x $y 0.38
    square via2 $x $y 0.28
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.2}] [expr {$x + 0.22}] [expr {$y + 0.75}]
    square via3 $x [expr {$y + 0.5}] 0.32
    lappend ::drops_B($net) [list $x [expr {$y + 0.5}] m4]
}

proc draw_array {} {
    global column_kinds column_x column_nets cap_rows row_pitch trim_segments plate side_x transition_y
    set bottom_dummy_y [cap_y -1]
    set top_dummy_y [cap_y $cap_rows]
    set last_row [cap_y [expr {$cap_rows - 1}]]
    set transition_y [expr {$bottom_dummy_y - 2.7}]

    foreach {slice dir} {lo -1 hi 1} {
        foreach kind $column_kinds x $column_x($slice) {
            lassign [dict get $column_nets $kind] top bottoms
            for {set row 0} {$row < $cap_rows} {incr row} {unit $x [cap_y $row]}

            # top plates: a m4 strip over the column, carried up to the upper channel
            rect m4 [expr {$x - 0.35}] [expr {[cap_y 0] - 0.35}] [expr {$x + 0.35}] [expr {$last_row + 0.35}]
            lappend ::drops_T([stage_net $slice $top]) [list $x $last_row m4]

            # bottom plates; via2 keeps 0.1 um from the MIM, so the vias sit between units or on side tabs
            if {[string match t? $kind]} {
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
                    bottom_exit [stage_net $slice $bottom] $line_x $via_y $level
                }
            } else {
                rect m3 [expr {$x - $plate}] [expr {[cap_y 0] - $plate}] [expr {$x + $plate}] [expr {$last_row + $plate}]
                set via_y [expr {[cap_y 1] - $row_pitch / 2.0}]
                square via2 $x $via_y 0.28
                bottom_exit [stage_net $slice $bottoms] $x $via_y 0
            }
        }
    }

    # Dummy ring, every unit strapped top to bottom and the ring tied to vss. In the top and bottom rows the
    # dummies stand between the columns, where the column lines do not pass.
    set ring_left [expr {$side_x(lo) - 1.0}]
    set ring_right [expr {$side_x(hi) + 1.0}]
    rect m3 $ring_left [expr {$bottom_dummy_y - 1.0}] $ring_right [expr {$bottom_dummy_y + $plate}]
    rect m3 $ring_left [expr {$top_dummy_y - $plate}] $ring_right [expr {$top_dummy_y + 1.0}]
    foreach {slice dir} {lo -1 hi 1} {
        set xs $side_x($slice)
        rect m3 [expr {$xs - $dir * $plate}] [expr {$bottom_dummy_y - 1.0}] [expr {$xs + $dir * 1.0}] [expr {$top_dummy_y + 1.0}]
        for {set row -1} {$row <= $cap_rows} {incr row} {dummy $xs [cap_y $row] $dir 0}
        set columns $column_x($slice)
        for {set i 1} {$i < [llength $columns]} {incr i} {
            set middle [expr {([lindex $columns $i] + [lindex $columns [expr {$i - 1}]]) / 2.0}]
            dummy $middle $bottom_dummy_y 0 -1
            dummy $middle $top_dummy_y 0 1
        }
    }
    dummy 0 $bottom_dummy_y 0 -1
    dummy 0 $top_dummy_y 0 1
    rect m3 -0.3 [expr {$bottom_dummy_y - 1.7}] 0.3 [expr {$bottom_dummy_y - 0.9}]
    rect m4 -0.225 [expr {$bottom_dummy_y - 1.7}] 0.225 [expr {$bottom_dummy_y - 0.9}]
    square via3 0 [expr {$bottom_dummy_y - 1.45}] 0.32
    lappend ::drops_B(vss) [list 0 [expr {$bottom_dummy_y - 1.45}] m4]
}

load phebe_stage
snap internal
set painting 1

set device_table {}
foreach device [concat $sampler_devices $comparator_devices] {
    dict set device_table [lindex $device 0] [lrange $device 1 end]
}
set bottom_vcm_devices {mvp mvn mhp mhn}
set top_vcm_devices {}
foreach device $sampler_devices {
    set name [lindex $device 0]
    if {[lindex $device end] eq "vcm" && $name ni $bottom_vcm_devices} {lappend top_vcm_devices $name}
}
set trim_n {}
set trim_p {}
for {set bit 0} {$bit < 4} {incr bit} {
    lappend trim_n min$bit monp$bit moffp$bit monn$bit moffn$bit
    lappend trim_p mip$bit
}
# The devices driven by top sit nearest the axis, where its riser is, because a slow fall of top would let
# the top plates open after the input switches.
set lower_sections [list \
    vss {msbn mupl mdnh muph mdnl} \
    vdd {msbp mtbp} \
    vss {minp minn mcnp mcnn mtnp mtnn} \
    vdd {mipp mipn mcpp mcpn mtpp mtpn} \
    vss [concat {mspu mspd msnu msnd mtbn} $trim_n] \
    vdd $trim_p \
]

# Comparator core, mirrored about its own axis so that each node of the pair sees the same wiring. The tail
# device is drawn as two halves, one on each side of the axis.
set core_n_inner {mtail/2 mksn msn mrp mkrp mbnn mnln}
set core_p_inner {mpln mrln mrin mbpn}
set core_n_outer {mtail/2 mksp msp mrn mkrn mbnp mnlp}
set core_p_outer {mplp mrlp mrip mbpp}
set axis_gap 1.0

# Lower row, from the axis outward in each half: the bottom-plate switches at vcm, the trim step drivers, the
# sampler's input and threshold switches, and the trim switches. Its channel takes the bottom plates.
proc lower_row {} {
    global bottom_vcm_devices lower_sections axis_gap row_extent
    set ::channel B
    set ::y_origin 0.0
    set ::y_sign 1
    foreach {slice dir} {lo -1 hi 1} {
        lassign [section $slice $bottom_vcm_devices [expr {$dir * $axis_gap}] $dir] tap iso_end($slice)
        set x [expr {$iso_end($slice) + $dir * 2.8}]
        foreach {body names} $lower_sections {
            set x [expr {[well_section $slice $body $names $x $dir] + $dir * 1.5}]
        }
        set row_extent(B,$slice) $x
    }
    isolated_well [expr {$iso_end(lo) - 0.2}] [expr {$iso_end(hi) + 0.2}]
}

# Upper row, upside down above the array: the top-plate, folding and reset switches at vcm, then the
# comparator core. Its channel takes the top plates and the comparator inputs.
proc upper_row {origin} {
    global top_vcm_devices core_n_inner core_p_inner core_n_outer core_p_outer axis_gap row_extent
    set ::channel T
    set ::y_origin $origin
    set ::y_sign -1
    foreach {slice dir} {lo -1 hi 1} {
        lassign [section $slice $top_vcm_devices [expr {$dir * $axis_gap}] $dir] tap iso_end($slice)

        # the core's inner n-well keeps 4.5 um from the deep n-well
        set inner [expr {$iso_end($slice) + $dir * 7.0}]
        set p_width [section_width $core_p_inner]
        set axis [expr {$inner + $dir * ($p_width + 1.5 + [section_width $core_n_inner])}]
        well_section $slice vss $core_n_inner $axis [expr {-$dir}]
        well_section $slice vdd $core_p_inner [expr {$inner + $dir * $p_width}] [expr {-$dir}]
        set end [well_section $slice vss $core_n_outer $axis $dir]
        tap_strip ptap vss [expr {$axis - $dir}] [expr {$axis + $dir}]
        set x [expr {$end + $dir * 1.5}]
        set row_extent(T,$slice) [expr {[well_section $slice vdd $core_p_outer $x $dir] + $dir * 1.5}]
    }
    isolated_well [expr {$iso_end(lo) - 0.2}] [expr {$iso_end(hi) + 0.2}]
    set ::channel B
    set ::y_origin 0.0
    set ::y_sign 1
}

# Track assignment: shortest spans first, each on the lowest track where it fits, so the local nets of a
# block take the tracks nearest its devices. The two nets of a pair share a track where their spans allow.
# A pair that cannot share one takes two tracks with its between net on the track in the middle, and the
# tracks on either side are kept clear along its span, so that both nets see the same neighbours. A block
# of nets takes consecutive tracks in its own order, where an empty name keeps a track clear.
proc pack {spans} {
    global partner between block
    set tracks {}
    set assignment {}
    set by_net {}
    foreach span $spans {dict set by_net [lindex $span 0] [lrange $span 1 2]}
    foreach span [lsort -real -index 3 [lsort -index 0 $spans]] {
        set net [lindex $span 0]
        if {[dict exists $assignment $net]} continue
        set group [list $net 0]
        if {[info exists block($net)] && [dict size [dict filter $by_net script {member span} {
                expr {$member in $block($net)}}]] == [llength [lsearch -all -inline -not $block($net) {}]]} {
            set group {}
            set offset 0
            set clear {1e9 -1e9}
            foreach member $block($net) {
                if {$member ne ""} {
                    lassign [dict get $by_net $member] left right
                    set clear [list [expr {min($left, [lindex $clear 0])}] [expr {max($right, [lindex $clear 1])}]]
                }
                lappend group $member $offset
                incr offset
            }
        } elseif {[info exists partner($net)] && [dict exists $by_net $partner($net)]
                && ![dict exists $assignment $partner($net)]} {
            lassign [dict get $by_net $net] left right
            lassign [dict get $by_net $partner($net)] other_left other_right
            if {$other_left > $right + 1.0 || $other_right < $left - 1.0} {
                lappend group $partner($net) 0
            } elseif {[info exists between($net)] && [dict exists $by_net $between($net)]
                    && ![dict exists $assignment $between($net)]} {
                lassign [dict get $by_net $between($net)] middle_left middle_right
                set clear [list [expr {min($left, $other_left, $middle_left)}] [expr {max($right, $other_right, $middle_right)}]]
                set group [list {} 0 $net 1 $between($net) 2 $partner($net) 3 {} 4]
            }
        }
        set track 0
        while 1 {
            set fits 1
            foreach {member offset} $group {
                while {$track + $offset >= [llength $tracks]} {lappend tracks {}}
                if {$member eq ""} {
                    lassign $clear left right
                } else {
                    lassign [dict get $by_net $member] left right
                }
                foreach used [lindex $tracks [expr {$track + $offset}]] {
                    if {$left < [lindex $used 1] + 1.0 && $right > [lindex $used 0] - 1.0} {set fits 0}
                }
            }
            if {$fits} break
            incr track
        }
        foreach {member offset} $group {
            set t [expr {$track + $offset}]
            if {$member eq ""} {
                lset tracks $t [concat [lindex $tracks $t] [list $clear]]
                continue
            }
            lset tracks $t [concat [lindex $tracks $t] [list [dict get $by_net $member]]]
            dict set assignment $member $t
        }
    }
    return $assignment
}

# Span of each net's track. The shorter track of a pair is lengthened at its outer end to match the other.
proc spans {name} {
    upvar #0 $name drops
    global partner
    set ends {}
    foreach net [array names drops] {
        set xs [lsort -real [lmap drop $drops($net) {lindex $drop 0}]]
        dict set ends $net [list [lindex $xs 0] [lindex $xs end]]
    }
    set spans {}
    dict for {net span} $ends {
        lassign $span left right
        if {[info exists partner($net)] && [dict exists $ends $partner($net)]} {
            lassign [dict get $ends $partner($net)] other_left other_right
            set missing [expr {($other_right - $other_left) - ($right - $left)}]
            if {$missing > 0} {
                if {abs($left) > abs($right)} {set left [expr {$left - $missing}]} else {set right [expr {$right + $missing}]}
            }
        }
        lappend spans [list $net $left $right [expr {$right - $left}]]
    }
    return $spans
}

# pairs whose wiring should match
foreach slice {lo hi} {
    foreach {a b} {latch_p latch_n integ_p integ_n outp outn cip cin crp crn sig_top_p sig_top_n thr_top_p thr_top_n
        bp bn thr_bottom_p thr_bottom_n rail_p rail_n plate_p0 plate_n0 plate_p1 plate_n1 plate_p2 plate_n2
        plate_p3 plate_n3} {
        set a [stage_net $slice $a]
        set b [stage_net $slice $b]
        set partner($a) $b
        set partner($b) $a
    }

    # the latch pair runs either side of its clock
    foreach net {latch_p latch_n} {set between([stage_net $slice $net]) [stage_net $slice ck]}

    # Each bottom plate runs beside the other pair's plate that swings the same way at hold, and the two
    # halves are kept apart by a clear track, as are the tracks outside.
    set plates [lmap net {{} bn thr_bottom_n {} thr_bottom_p bp {}} {
        expr {$net eq "" ? "" : [stage_net $slice $net]}
    }]
    foreach net $plates {if {$net ne ""} {set block($net) $plates}}
}

# Rows, array and risers are first laid out without paint for the spans that set the two channels.
set painting 0
set array_base 0
lower_row
upper_row 0
draw_array
set riser_x [expr {min($row_extent(B,lo), $row_extent(T,lo), $side_x(lo)) - 1.0}]
set risers {}
foreach net [lsort [array names drops_T]] {
    if {![info exists drops_B($net)]} continue
    if {$net eq "top"} {
        # top rises on the axis, under the dummy between the two middle columns
        set x 0
    } else {
        set x $riser_x
        set riser_x [expr {$riser_x - 0.6}]
    }
    lappend risers $net $x
    lappend drops_B($net) [list $x riser m2]
    lappend drops_T($net) [list $x riser m2]
}
set lower_tracks [pack [spans drops_B]]
set upper_tracks [pack [spans drops_T]]
set lower_count [expr {[tcl::mathfunc::max {*}[dict values $lower_tracks]] + 1}]
set upper_count [expr {[tcl::mathfunc::max {*}[dict values $upper_tracks]] + 1}]
set lower_base [expr {$device_top + 1.2}]
set array_base [expr {$lower_base + $lower_count * $track_pitch + 8.0}]
set upper_base [expr {[cap_y $cap_rows] + 2.5}]
set upper_origin [expr {$upper_base + $upper_count * $track_pitch + 1.2 + $device_top}]

array unset drops_B
array unset drops_T
set painting 1
lower_row
upper_row $upper_origin
draw_array
foreach {net x} $risers {
    lappend drops_B($net) [list $x riser m2]
    lappend drops_T($net) [list $x riser m2]
}

# Tracks in m3. An m2 drop lands with a via2, an m4 drop with a via3; a riser runs in m2 from its lower track
# to its upper one.
proc tracks {name assignment base} {
    upvar #0 $name drops
    global track_pitch
    set ys {}
    foreach net [array names drops] {
        set y [expr {$base + 0.5 + [dict get $assignment $net] * $track_pitch}]
        dict set ys $net $y
        foreach drop $drops($net) {
            lassign $drop x y0 layer
            if {$y0 eq "riser"} {
                square via2 $x $y 0.28
                square m2 $x $y 0.38
                continue
            }
            if {$layer eq "m2"} {
                rect m2 [expr {$x - 0.1}] [expr {min($y, $y0)}] [expr {$x + 0.1}] [expr {max($y, $y0)}]
                square m2 $x $y 0.38
                square m2 $x $y0 0.38
                square via2 $x $y 0.28
            } else {
                rect m4 [expr {$x - 0.15}] [expr {min($y, $y0)}] [expr {$x + 0.15}] [expr {max($y, $y0)}]
                square m4 $x $y 0.45
                square m4 $x $y0 0.45
                square via3 $x $y 0.32
            }
        }
    }
    foreach span [spans $name] {
        lassign $span net left right
        set y [dict get $ys $net]
        rect m3 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    }
    return $ys
}
set lower_y [tracks drops_B $lower_tracks $lower_base]
set upper_y [tracks drops_T $upper_tracks $upper_base]
foreach {net x} $risers {
    rect m2 [expr {$x - 0.1}] [dict get $lower_y $net] [expr {$x + 0.1}] [dict get $upper_y $net]
}

# port labels on their tracks
set index 0
foreach port $stage_ports {
    if {[dict exists $lower_y $port]} {
        set name drops_B
        set y [dict get $lower_y $port]
    } else {
        set name drops_T
        set y [dict get $upper_y $port]
    }
    set x [lindex [lsort -real [lmap drop [set ${name}($port)] {lindex $drop 0}]] 0]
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

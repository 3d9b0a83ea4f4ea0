# C_var bank: a row of accumulation units, common-centroid, over three section switches.
# magic -dnull -noconsole -rcfile <kit magicrc> layout/cvar_bank.tcl, with LAYOUT_OUT naming the folder

set out $env(LAYOUT_OUT)
cd $out
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# kit device centred on (x, y); its guard ring is left open at the top for the gate
proc mos {type name w l x y} {
    set hw [expr {$l / 2.0 + 0.78}]
    set hh [expr {$w / 2.0 + 0.67}]
    box [expr {$x - $hw + 0.08}]um [expr {$y - $hh + 0.08}]um \
        [expr {$x - $hw + 0.08}]um [expr {$y - $hh + 0.08}]um
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf 1 guard 1 \
        viasrc 100 viadrn 100 viagate 0 topc 1 botc 1 gtc 0 full_metal 0

    # the kit draws a bottom gate contact too (without it the implant misses the gate end); widen its pad for area
    set py [expr {$y - $w / 2.0 - 0.30}]
    rect metal1 [expr {$x - 0.3}] $py [expr {$x + 0.3}] [expr {$py + 0.16}]
    return [list $hw $hh]
}

# via stack from metal1 up to metal3, centred on (x, y)
proc stack13 {x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# leftmost and rightmost tap of each track
set reach {}
proc tap {net x} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $net [list $x $x]
    }
}

proc via2at {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# section switch: one row of devices under a channel with one metal3 track a net

set track_pitch 0.52
# CAP sits between PLATE and CREF, away from VIN, since wiring to VIN adds to C_var
# VSS shields PLATE from JD, whose rise after the join would put about 11 fC into CAP
set switch_nets {VIN S SB NH H HB HD NJ J JB JD VSS PLATE CAP CREF}

# name type w l source gate drain bulk, left to right; gaps between guard rings follow the wells
set switch_devices {
    MIP  pmos 1.0 0.4  VIN S   SB   VIN
    MHPA pmos 2.0 0.4  VIN S   NH   VIN
    MHPB pmos 2.0 0.4  NH  JD  H    VIN
    MHBP pmos 1.0 0.4  VIN H   HB   VIN
    MHDP pmos 1.0 0.4  VIN HB  HD   VIN
    MJPA pmos 2.0 0.4  VIN SB  NJ   VIN
    MJPB pmos 2.0 0.4  NJ  HD  J    VIN
    MJBP pmos 1.0 0.4  VIN J   JB   VIN
    MJDP pmos 1.0 0.4  VIN JB  JD   VIN
    MHP  pmos 1.0 0.4  PLATE HB CREF CREF
    MJP  pmos 0.5 0.4  PLATE JB CAP CAP
    MIN  nmos 0.5 0.45 VSS S   SB   VSS
    MHNA nmos 0.5 0.45 VSS S   H    VSS
    MHNB nmos 0.5 0.45 VSS JD  H    VSS
    MHBN nmos 0.5 0.45 VSS H   HB   VSS
    MHDN nmos 0.5 0.45 VSS HB  HD   VSS
    MJNA nmos 0.5 0.45 VSS SB  J    VSS
    MJNB nmos 0.5 0.45 VSS HD  J    VSS
    MJBN nmos 0.5 0.45 VSS J   JB   VSS
    MJDN nmos 0.5 0.45 VSS JB  JD   VSS
    MHN  nmos 0.5 0.45 CREF H  PLATE VSS
    MJN  nmos 0.5 0.45 CAP J   PLATE VSS
}

proc track_y {net} {
    global switch_nets track_pitch switch_channel
    return [expr {$switch_channel + 0.6 + [lsearch $switch_nets $net] * $track_pitch}]
}

# ring tops line up at y = 0; the channel starts above the gate jogs
set switch_channel 1.4
set switch_left 0.0

load cvar_switch -silent
set x $switch_left
set previous ""
foreach {name type w l source gate drain bulk} $switch_devices {
    # wells of other nets need 1.8 um of p-well between them, a p+ tie 0.62 um from an n-well
    set gap 0.9
    if {$previous ne ""} {
        lassign $previous ptype pbulk
        if {$ptype eq "pmos" && $type eq "pmos" && $pbulk ne $bulk} { set gap 3.3 }
        if {$ptype ne $type} { set gap 1.6 }
    }
    set hw [expr {$l / 2.0 + 0.78}]
    set hh [expr {$w / 2.0 + 0.67}]
    if {$previous ne ""} { set x [expr {$x + $gap + $hw}] } else { set x [expr {$x + $hw}] }
    set y [expr {-$hh}]
    mos $type $name $w $l $x $y

    # source and drain on metal2 straight up to their tracks
    set sd [expr {$l / 2.0 + 0.19}]
    set top [expr {$y + $w / 2.0 - 0.03}]
    foreach net [list $source $drain] dx [list -$sd $sd] {
        set xs [expr {$x + $dx}]
        set yt [track_y $net]
        rect metal2 [expr {$xs - 0.1}] $top [expr {$xs + 0.1}] [expr {$yt + 0.15}]
        via2at $xs $yt
        tap $net $xs
    }

    # gate from its contact up, over to the column right of the ring, up to its track
    set gy [expr {$y + $w / 2.0 + 0.30}]
    set jog [expr {0.75}]
    set column [expr {$x + $hw + 0.45}]
    rect metal1 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$jog + 0.1}]
    rect metal1 [expr {$x - 0.1}] [expr {$jog - 0.1}] [expr {$column + 0.1}] [expr {$jog + 0.1}]
    set yt [track_y $gate]
    rect metal1 [expr {$column - 0.1}] [expr {$jog - 0.1}] [expr {$column + 0.1}] [expr {$yt + 0.15}]
    stack13 $column $yt
    tap $gate $column

    # guard ring to its net from the left side
    set rx [expr {$x - $hw + 0.08}]
    set ry [expr {$y + $hh - 0.34 - 0.3}]
    rect metal1 [expr {$rx - 0.15}] [expr {$ry - 0.15}] [expr {$rx + 0.15}] [expr {$ry + 0.15}]
    set yt [track_y $bulk]
    rect via1 [expr {$rx - 0.15}] [expr {$ry - 0.15}] [expr {$rx + 0.15}] [expr {$ry + 0.15}]
    rect metal2 [expr {$rx - 0.1}] $ry [expr {$rx + 0.1}] [expr {$yt + 0.15}]
    via2at $rx $yt
    tap $bulk $rx

    set x [expr {$x + $hw}]
    set previous [list $type $bulk]
}
set switch_right [expr {$x + 1.0}]

# tracks reach only as far as their taps; those that leave the cell run on to its right edge, S to its left
foreach net $switch_nets {
    set yt [track_y $net]
    lassign [dict get $reach $net] low high
    if {$net in {VIN VSS PLATE CAP CREF}} { set high $switch_right }
    if {$net eq "S"} { set low [expr {$switch_left - 1.0}] }
    rect metal3 [expr {$low - 0.15}] [expr {$yt - 0.15}] [expr {$high + 0.15}] [expr {$yt + 0.15}]
}

# accumulation units: one multi-finger device a half section, gates on VIN, source, drain and well on the plate

proc unit_half {name nf plate gate x y channel} {
    set l 0.45
    set w 1.0
    set hw [expr {$nf * ($l + 0.38) / 2.0 + 0.59}]
    set hh [expr {$w / 2.0 + 0.67}]
    box [expr {$x - $hw + 0.08}]um [expr {$y - $hh + 0.08}]um \
        [expr {$x - $hw + 0.08}]um [expr {$y - $hh + 0.08}]um
    magic::gencell sg13g2::sg13_hv_pmos $name w $w l $l nf $nf guard 1 \
        viasrc 100 viadrn 100 viagate 0 topc 1 botc 1 gtc 0 full_metal 0

    # gate contacts joined above and below the fingers
    set bar [expr {$hw - 0.4}]
    foreach y1 [list [expr {$y + $w / 2.0 + 0.14}] [expr {$y - $w / 2.0 - 0.30}]] {
        rect metal1 [expr {$x - $bar}] $y1 [expr {$x + $bar}] [expr {$y1 + 0.16}]
    }
    set yt [dict get $channel $gate]
    rect metal1 [expr {$x - 0.1}] [expr {$y + $w / 2.0 + 0.2}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
    stack13 $x $yt
    tap $gate $x

    # sources and drains joined on metal2, then to the guard ring and up to the plate track
    set rx [expr {$x - $hw + 0.08}]
    set last [expr {$x + $nf * ($l + 0.38) / 2.0}]
    rect metal2 [expr {$rx - 0.1}] [expr {$y - 0.1}] [expr {$last + 0.1}] [expr {$y + 0.1}]
    rect metal1 [expr {$rx - 0.15}] [expr {$y - 0.15}] [expr {$rx + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$rx - 0.15}] [expr {$y - 0.15}] [expr {$rx + 0.15}] [expr {$y + 0.15}]
    set yt [dict get $channel $plate]
    rect metal2 [expr {$rx - 0.1}] $y [expr {$rx + 0.1}] [expr {$yt + 0.15}]
    via2at $rx $yt
    tap $plate $rx
    return $hw
}

# half sections left to right, then mirrored, so each section's two halves share a centroid
set base 12
set section_units {5 7 9}
proc halves {n} { return [list [expr {($n + 1) / 2}] [expr {$n / 2}]] }
lassign [halves $base] base_a base_b
set row_a [list CAP $base_a]
set row_b {}
foreach n $section_units k {1 2 3} {
    lassign [halves $n] a b
    lappend row_a PLATE$k $a
    set row_b [linsert $row_b 0 PLATE$k $b]
}
lappend row_b CAP $base_b

set unit_nets {CAP PLATE1 PLATE2 PLATE3 VIN}
set strap_nets {VIN VSS CAP CREF PLATE1 PLATE2 PLATE3}

load cvar_bank -silent

# switch rows from the bottom, section 3 first; each row's tracks in the parent's coordinates
set row_pitch [expr {[track_y CREF] + 0.15 + 4.03 + 0.8}]
set tracks {}
foreach k {3 2 1} index {0 1 2} {
    set y0 [expr {$index * $row_pitch}]
    box 0um ${y0}um 0um ${y0}um
    getcell cvar_switch child 0 0 parent 0um ${y0}um
    foreach net {VIN VSS CAP CREF PLATE S} {
        set name [expr {$net eq "PLATE" ? "PLATE$k" : $net}]
        lappend tracks [list $name [expr {$y0 + [track_y $net]}] $switch_right]
    }
    set ys [expr {$y0 + [track_y S]}]
    pin S$k metal3 [expr {$switch_left - 2.0}] [expr {$ys - 0.15}] [expr {$switch_left - 1.0}] [expr {$ys + 0.15}]
}

# one row of units above, under its own channel
set y [expr {2 * $row_pitch + [track_y CREF] + 0.15 + 1.86 + 1.0}]
set channel {}
foreach net $unit_nets i {0 1 2 3 4} {
    dict set channel $net [expr {$y + 3.0 + $i * $track_pitch}]
}
set reach {}
set x 0.0
set number 0
foreach {plate nf} [concat [list VIN 2] $row_a $row_b [list VIN 2]] {
    set hw [expr {$nf * 0.83 / 2.0 + 0.59}]
    set x [expr {$x + $hw}]
    unit_half U$number $nf $plate VIN $x $y $channel
    set x [expr {$x + $hw + 3.3}]
    incr number
}
set right [expr {$x - 2.3}]
foreach net $unit_nets {
    set yt [dict get $channel $net]
    lappend tracks [list $net $yt $right]
    set low [lindex [dict get $reach $net] 0]
    rect metal3 [expr {$low - 0.15}] [expr {$yt - 0.15}] $right [expr {$yt + 0.15}]
}
if {$switch_right > $right} { set right $switch_right }

# metal4 straps at the right join each net's tracks; the supplies and CAP, CREF leave from their tops
set strap_x {}
foreach net $strap_nets i {0 1 2 3 4 5 6} {
    dict set strap_x $net [expr {$right + 1.5 + $i * 1.0}]
}
set top [expr {$y + 3.0 + 5 * $track_pitch + 1.0}]
foreach net $strap_nets {
    set xs [dict get $strap_x $net]
    set ys {}
    foreach track $tracks {
        lassign $track name yt end
        if {$name ne $net} continue
        lappend ys $yt
        rect metal3 $end [expr {$yt - 0.15}] [expr {$xs + 0.2}] [expr {$yt + 0.15}]
        rect via3 [expr {$xs - 0.15}] [expr {$yt - 0.15}] [expr {$xs + 0.15}] [expr {$yt + 0.15}]
    }
    set ylow [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    if {$net in {VIN VSS CAP CREF}} {
        rect metal4 [expr {$xs - 0.2}] $ylow [expr {$xs + 0.2}] $top
        pin $net metal4 [expr {$xs - 0.2}] [expr {$top - 0.6}] [expr {$xs + 0.2}] $top
    } else {
        rect metal4 [expr {$xs - 0.2}] $ylow [expr {$xs + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

gds write cvar_bank.gds
quit -noprompt

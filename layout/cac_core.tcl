# Current amplifier core: rows of devices, each under its own channel of metal3 tracks, joined by metal4 straps.
# magic -dnull -noconsole -rcfile <kit magicrc> layout/cac_core.tcl, with LAYOUT_OUT naming the folder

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

proc half_width {l nf} {
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.59}]
}

# kit device centred on (x, y) with its own guard ring, left open at the top for the gate
proc mos {type name w l nf x y} {
    set hw [half_width $l $nf]
    set hh [expr {$w / $nf / 2.0 + 0.67}]
    box [expr {$x - $hw + 0.08}]um [expr {$y - $hh + 0.08}]um \
        [expr {$x - $hw + 0.08}]um [expr {$y - $hh + 0.08}]um
    # the generator takes the width of one finger; on the narrowest, a short gate contact leaves room for wider source and drain pads
    set finger [expr {$w / $nf}]
    set cover [expr {$finger < 0.3 ? 30 : 100}]
    magic::gencell sg13g2::sg13_hv_$type $name w $finger l $l nf $nf guard 1 polycov $cover \
        viasrc 100 viadrn 100 viagate 0 topc 1 botc 1 gtc 0 full_metal 0

    # the kit draws a bottom gate contact too (without it the implant misses the gate end); widen it for area
    set bottom [expr {$y - $finger / 2.0 - 0.30}]
    if {$nf == 1} {
        rect metal1 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 0.16}]
    } else {
        # the bar stops short of the ring's tap pad on the left
        set bar [expr {$hw - 0.45}]
        foreach y1 [list [expr {$y + $finger / 2.0 + 0.14}] $bottom] {
            rect metal1 [expr {$x - $bar}] $y1 [expr {$x + $bar}] [expr {$y1 + 0.16}]
        }
    }
}

# via stack from metal1 up to metal3, centred on (x, y)
proc stack13 {x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2at {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via3at {x y} {
    rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# leftmost and rightmost tap of each track in the row being drawn
proc tap {net x} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $net [list $x $x]
    }
}

set track_pitch 0.52
set tracks {}
set rows_right 0.0

# one row: ring tops at y0, tracks from the bottom in the order of nets
# device entries: name type w l nf source gate drain; a dummy is all on its supply
proc device_row {devices nets y0} {
    global reach track_pitch tracks rows_right
    set reach {}
    set channel [expr {$y0 + 2.0}]
    set x 0.0
    set previous ""
    foreach {name type w l nf source gate drain} $devices {
        set bulk [expr {$type eq "pmos" ? "VIN" : "VSS"}]
        set gap [expr {$previous eq "" ? 0.0 : ($previous eq $type ? 0.9 : 1.6)}]
        set hw [half_width $l $nf]
        set finger [expr {$w / $nf}]
        set hh [expr {$finger / 2.0 + 0.67}]
        set x [expr {$x + $gap + $hw}]
        set y [expr {$y0 - $hh}]
        mos $type $name $w $l $nf $x $y

        # sources and drains alternate along the fingers, each on metal2 straight up to its track
        set bottom [expr {$y - $finger / 2.0 + 0.03}]
        set pitch [expr {$l + 0.38}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 == 0 ? $source : $drain}]
            set xs [expr {$x - $nf * $pitch / 2.0 + $k * $pitch}]
            set yt [expr {$channel + [lsearch $nets $net] * $track_pitch}]
            rect metal2 [expr {$xs - 0.1}] $bottom [expr {$xs + 0.1}] [expr {$yt + 0.15}]

            # contacts of narrow long fingers are widened for metal1 area, inwards at the ends to clear the ring's tap
            if {$finger < 0.6 && $l >= 1} {
                set half [expr {max($finger / 2.0 - 0.12, 0.1)}]
                set left [expr {$k == 0 ? 0.1 : 0.25}]
                set right [expr {$k == $nf ? 0.1 : 0.25}]
                if {$k == 0} { set right 0.4 }
                if {$k == $nf} { set left 0.4 }
                rect metal1 [expr {$xs - $left}] [expr {$y - $half}] [expr {$xs + $right}] [expr {$y + $half}]
            }
            via2at $xs $yt
            tap $net $xs
        }

        # gate up from its contact, over to a column right of the ring, up to its track
        set gy [expr {$y + $finger / 2.0 + 0.30}]
        set jog [expr {$y0 + 0.75}]
        set column [expr {$x + $hw + 0.45}]
        rect metal1 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$jog + 0.1}]
        rect metal1 [expr {$x - 0.1}] [expr {$jog - 0.1}] [expr {$column + 0.1}] [expr {$jog + 0.1}]
        set yt [expr {$channel + [lsearch $nets $gate] * $track_pitch}]
        rect metal1 [expr {$column - 0.1}] [expr {$jog - 0.1}] [expr {$column + 0.1}] [expr {$yt + 0.15}]
        stack13 $column $yt
        tap $gate $column

        # guard ring to its supply from the left side
        set rx [expr {$x - $hw + 0.08}]
        set ry [expr {$y + $hh - 0.64}]
        rect metal1 [expr {$rx - 0.15}] [expr {$ry - 0.15}] [expr {$rx + 0.15}] [expr {$ry + 0.15}]
        rect via1 [expr {$rx - 0.15}] [expr {$ry - 0.15}] [expr {$rx + 0.15}] [expr {$ry + 0.15}]
        set yt [expr {$channel + [lsearch $nets $bulk] * $track_pitch}]
        rect metal2 [expr {$rx - 0.1}] $ry [expr {$rx + 0.1}] [expr {$yt + 0.15}]
        via2at $rx $yt
        tap $bulk $rx

        set x [expr {$x + $hw}]
        set previous $type
    }

    # each track spans its taps; the straps are reached later from its right end
    foreach net $nets {
        set yt [expr {$channel + [lsearch $nets $net] * $track_pitch}]
        lassign [dict get $reach $net] low high
        rect metal3 [expr {$low - 0.15}] [expr {$yt - 0.15}] [expr {$high + 0.15}] [expr {$yt + 0.15}]
        lappend tracks [list $net $yt $high]
    }
    set rows_right [expr {max($rows_right, $x)}]
    return [expr {$channel + [llength $nets] * $track_pitch}]
}

proc dummy {type w l} {
    global dummy_count
    incr dummy_count
    set supply [expr {$type eq "pmos" ? "VIN" : "VSS"}]
    return [list DUM$dummy_count $type $w $l 1 $supply $supply $supply]
}
set dummy_count 0

load cac_core -silent

# enable logic, dump drive, bias and the output cascodes
set logic_devices [concat {
    MI1    nmos 0.5  0.45 1 VSS  BYP  BYPB
    MI3    nmos 0.5  0.45 1 VSS  EN   ENB
    MA4    nmos 0.5  0.45 1 VSS  BYPB NAND
    MA3    nmos 0.5  0.45 1 NAND EN   ONB
    MO1    nmos 0.5  0.45 1 VSS  ONB  ON
    MDN3   nmos 0.5  0.45 1 VSS  ON   DUMP
    MDN4   nmos 0.5  0.45 1 VSS  BYPB DUMP
    MDA4   nmos 0.5  0.45 1 VSS  BYP  DUMPNAND
    MDA3   nmos 0.5  0.45 1 DUMPNAND DUMP DUMPB
    MNBOFF nmos 0.5  0.45 1 VSS  ENB  NB
    MCNOFF nmos 0.5  0.45 1 VSS  ENB  NC
    MTOFF  nmos 0.5  0.45 1 VSS  ENB  TA
    MNB    nmos 0.5  4    1 VSS  NB   NB
    MCPN   nmos 0.5  4    1 VSS  NB   PC
    MCN    nmos 0.5  16   1 VSS  NC   NC
    MSNKC  nmos 10   0.5  2 SNK  NC   SNKO
    MSNKTN nmos 2.0  0.45 1 SNKO ON   VG
    MSRCTN nmos 2.0  0.45 1 SRCO ON   VG
    MSRCD  nmos 2.0  0.5  1 VSS  DUMP SRCO
    MSRCC  pmos 10   0.5  2 SRC  PC   SRCO
    MSRCTP pmos 4.0  0.4  1 SRCO ONB  VG
    MSNKTP pmos 4.0  0.4  1 SNKO ONB  VG
    MSNKD  pmos 2.0  0.5  1 VIN  DUMPB SNKO
    MCP    pmos 0.5  10   1 VIN  PC   PC
    MCPOFF pmos 0.5  0.4  1 VIN  EN   PC
    MBOFF  pmos 0.5  0.4  1 VIN  EN   IB
    MI2    pmos 1.0  0.4  1 VIN  BYP  BYPB
    MI4    pmos 1.0  0.4  1 VIN  EN   ENB
    MA1    pmos 1.0  0.4  1 VIN  EN   ONB
    MA2    pmos 1.0  0.4  1 VIN  BYPB ONB
    MO2    pmos 1.0  0.4  1 VIN  ONB  ON
    MDN1   pmos 1.0  0.4  1 VIN  BYPB DUMPNOR
    MDN2   pmos 1.0  0.4  1 DUMPNOR ON DUMP
    MDA1   pmos 1.0  0.4  1 VIN  BYP  DUMPB
    MDA2   pmos 1.0  0.4  1 VIN  DUMP DUMPB
    MB     pmos 2.0  2    1 VIN  IB   IB
    MBN    pmos 0.4  2    1 VIN  IB   NB
    MCNP   pmos 0.4  2    1 VIN  IB   NC
    MTL    pmos 0.4  2    1 VIN  IB   TA
    MCREFL pmos 0.4  2    1 VIN  IB   CREF
}]
set logic_nets {VSS BYP BYPB NAND EN ENB ONB ON DUMPNOR DUMP DUMPNAND DUMPB NB NC TA SNK SNKO VG SRCO SRC PC IB CREF VIN}

# stage 1 mirror: the diode halves at the ends of the row, the 21x copy in two halves between them
set stage1_devices [concat [dummy pmos 0.5 1] {
    MD1A  pmos 0.5  1 1  VIN D1 D1
    MM20A pmos 10.5 1 21 VIN D1 D2
    MM20B pmos 10.5 1 21 VIN D1 D2
    MD1B  pmos 0.5  1 1  VIN D1 D1
} [dummy pmos 0.5 1]]
set stage1_nets {D2 VIN D1}

# replica mirror over two rows, crossed so that the diode and its copy share a centroid
set replica_low [concat [dummy pmos 0.5 1] {
    MD1RA  pmos 0.5  1 1  VIN D1R D1R
    MSRCA  pmos 25.5 1 51 VIN D1R SRC
} [dummy pmos 0.5 1]]
set replica_high [concat [dummy pmos 0.5 1] {
    MSRCB  pmos 25.5 1 51 VIN D1R SRC
    MD1RB  pmos 0.5  1 1  VIN D1R D1R
} [dummy pmos 0.5 1]]
# VIN runs between SRC and D1R: coupling from the cascode node back to the mirror gate cost a tenth of the gain at ff_hot
set replica_nets {SRC VIN D1R}

# input row: sinks, common-gate pair, the tge device against its cref copy, stage 2 mirror
set input_devices [concat [dummy nmos 0.25 4] {
    MSK   nmos 0.25 4   1 VSS  NB  CAP
    MSKR  nmos 0.25 4   1 VSS  NB  CAPR
} [dummy nmos 0.25 4] [dummy nmos 2.0 0.5] {
    MCGA  nmos 4.0  0.5 2 CAP  TB  D1
    MCGRA nmos 4.0  0.5 2 CAPR TB  D1R
    MCGRB nmos 4.0  0.5 2 CAPR TB  D1R
    MCGB  nmos 4.0  0.5 2 CAP  TB  D1
} [dummy nmos 2.0 0.5] [dummy nmos 2.0 1] {
    MCREFA nmos 4.0 1   2 VSS  CREF CREF
    MTGA   nmos 4.0 1   2 VSS  CAP  TA
    MTGB   nmos 4.0 1   2 VSS  CAP  TA
    MCREFB nmos 4.0 1   2 VSS  CREF CREF
} [dummy nmos 2.0 1] [dummy nmos 1.0 2] {
    MD2A  nmos 2.0  2   2 VSS  D2  D2
    MSNKA nmos 5.0  2   5 VSS  D2  SNK
    MSNKB nmos 5.0  2   5 VSS  D2  SNK
    MD2B  nmos 2.0  2   2 VSS  D2  D2
} [dummy nmos 1.0 2]]
# CAP keeps to the bottom of its channel, away from the supply
set input_nets {CAP CAPR NB TB D1 D1R TA CREF D2 SNK VSS}

# rows from the bottom; the input row goes on top so that CAP stays short
set y0 0.0
set next [device_row $logic_devices $logic_nets $y0]
foreach {devices nets} [list $stage1_devices $stage1_nets $replica_low $replica_nets \
                             $replica_high $replica_nets $input_devices $input_nets] {
    set height 0.0
    foreach {name type w l nf source gate drain} $devices {
        set height [expr {max($height, $w / $nf + 1.34 + ($type eq "pmos" ? 0.7 : 0.0))}]
    }
    set y0 [expr {$next + 1.5 + $height}]
    set next [device_row $devices $nets $y0]
}
set top [expr {$next + 1.0}]

# metal4 straps right of the rows join each net's tracks; ports leave from the tops
set ports {VIN VSS EN BYP CAP VG IB TA TB CREF}
set strap_order {VIN IB EN BYP NB SRC D1R D1 D2 SNK VG CREF TB CAP VSS TA}
set strap_x {}
set i 0
foreach net $strap_order {
    dict set strap_x $net [expr {$rows_right + 1.5 + $i * 1.0}]
    incr i
}
set straps_right [expr {$rows_right + 1.5 + $i * 1.0}]

# the tge capacitor right of the straps, its plate on VSS and its top on TA
set cap_x [expr {$straps_right + 1.5}]
box ${cap_x}um 0um ${cap_x}um 0um
magic::gencell sg13g2::cap_cmim CTA w 14 l 14
set vss_x [dict get $strap_x VSS]
set ta_x [dict get $strap_x TA]
rect metal5 [expr {$vss_x - 0.4}] 1.0 [expr {$cap_x + 0.5}] 2.6
rect via4 [expr {$vss_x - 0.3}] 1.3 [expr {$vss_x + 0.3}] 2.3
rect metal4 [expr {$vss_x - 0.4}] 1.0 [expr {$vss_x + 0.4}] 2.6
rect metal6 [expr {$ta_x - 0.85}] 9.0 [expr {$cap_x + 2.0}] 12.0
rect via5 [expr {$ta_x - 0.5}] 10.0 [expr {$ta_x + 0.5}] 11.0
rect metal5 [expr {$ta_x - 0.7}] 9.8 [expr {$ta_x + 0.7}] 11.2
rect via4 [expr {$ta_x - 0.3}] 10.2 [expr {$ta_x + 0.3}] 10.8
rect metal4 [expr {$ta_x - 0.4}] 9.8 [expr {$ta_x + 0.4}] 11.2
set extra [dict create VSS {1.0 2.6} TA {9.8 11.2}]

foreach net $strap_order {
    set xs [dict get $strap_x $net]
    set ys {}
    foreach track $tracks {
        lassign $track name yt end
        if {$name ne $net} continue
        lappend ys $yt
        rect metal3 $end [expr {$yt - 0.15}] [expr {$xs + 0.2}] [expr {$yt + 0.15}]
        via3at $xs $yt
    }
    if {[dict exists $extra $net]} { lappend ys {*}[dict get $extra $net] }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    if {$net in $ports} {
        rect metal4 [expr {$xs - 0.2}] $low [expr {$xs + 0.2}] $top
        pin $net metal4 [expr {$xs - 0.2}] [expr {$top - 0.6}] [expr {$xs + 0.2}] $top
    } else {
        rect metal4 [expr {$xs - 0.2}] $low [expr {$xs + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

gds write cac_core.gds
quit -noprompt

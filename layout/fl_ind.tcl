# ============================================================================
# fl_ind.tcl    floating inductor layout from the kit's generators
# ============================================================================
# Run in batch from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/.../ihp-sg13g2.magicrc fl_ind.tcl
# Every part is its own cell; finish_gds.py cuts one GDS per part from fl_ind.gds.

# ----------------------------------------------------------------------------
# Sizes: pair C (trim_cap at cnom 6.97p, cpar 0.17p, grounded)
# ----------------------------------------------------------------------------
set cap(fixed)       41.61   ;# sidefixed, two plates a bank
set cap(unit)        18.40   ;# sideunit
set cap(switch_w)    14.305  ;# wswitch
set cap(switch_l)    0.45

# ----------------------------------------------------------------------------
# Sizes: cmfb_amp (W per finger, fingers)
# ----------------------------------------------------------------------------
set cmfb(sense_w)    16      ;# xm1s xm1r xm2s xm2r, 2 fingers each
set cmfb(sense_l)    1
set cmfb(inv_p_w)    2
set cmfb(inv_n_w)    1
set cmfb(inv_l)      0.5
set cmfb(switch_w)   4       ;# xms1 xms2
set cmfb(switch_l)   0.5
set cmfb(tail_w)     8       ;# xmt1 xmt2
set cmfb(tail_l)     1
set cmfb(tail_rw)    2       ;# xrt1 xrt2
set cmfb(load_l)     1
set cmfb(lr_w)       8       ;# xmlr
set cmfb(lm_w)       12      ;# xmlm, 2 fingers
set cmfb(ls_w)       16      ;# xmls, 2 fingers
set cmfb(rlr_w)      0.5
set cmfb(rlm_w)      1.5
set cmfb(rls_w)      2
set cmfb(res_l)      19
set cmfb(clamp_w)    4       ;# xkfb
set cmfb(clamp_l)    0.5

# ----------------------------------------------------------------------------
# Sizes: power-down holds
# ----------------------------------------------------------------------------
set hold(pu_w)       1
set hold(pu_l)       0.5
set hold(det_w)      1
set hold(det_l)      1
set hold(sw_w)       4
set hold(sw_l)       0.5
set hold(c_w)        2       ;# xhold_cp, xhold_cn
set hold(c_l)        0.5

# ----------------------------------------------------------------------------
# Sizes: gm_cell, as in its schematic (MOS: W L fingers, rppd: W L)
# ----------------------------------------------------------------------------
set gm(x)      {112  1     8}    ;# xmx
set gm(xc)     {56   0.5   4}    ;# xmxc
set gm(m1)     {20   0.45  2}    ;# xm1
set gm(m2)     {16   0.4   2}    ;# xm2 xm3
set gm(m2c)    {32   0.4   2}    ;# xm2c xm3c
set gm(tc)     {56   0.5   4}    ;# xmtc
set gm(t)      {56   1     4}    ;# xmt
set gm(off)    {1    0.5   1}    ;# xmoff
set gm(pdp)    {2    0.5   1}    ;# xmpdp
set gm(pdn)    {1    0.5   1}    ;# xmpdn
set gm(vg)     {16   1     1}    ;# xmvg
set gm(vd)     {4    1     1}    ;# xmvd
set gm(oc)     {12   0.5   2}    ;# xmocp xmocn
set gm(o)      {32   1     2}    ;# xmop xmon
set gm(cm)     {16   1     1}    ;# xmcp xmcn
set gm(cmc)    {16   0.5   1}    ;# xmccp xmccn
set gm(rx)     {7    19}         ;# xrx
set gm(rt)     {14   19}         ;# xrt
set gm(rvg)    {1    19}         ;# xrvg
set gm(rvs)    {0.5  77}         ;# xrvs
set gm(rvd)    {1    19}         ;# xrvd
set gm(rg)     {2    12.1}       ;# xrg
set gm(rcl)    {2    1}          ;# xrcl
set gm(ro)     {8    19}         ;# xrop xron
set gm(rcm)    {1    19}         ;# xrcp xrcn
set gm(cl)     10.4              ;# xcl, square side

# ----------------------------------------------------------------------------
# Drawing rules of this script (um)
# ----------------------------------------------------------------------------
set rule(pitch)      0.8     ;# track pitch on Metal2 and Metal3
set rule(gap)        0.9     ;# diffusion gap between neighbours in a row
set rule(tap)        0.5     ;# tap diffusion height

# ============================================================================
# Drawing primitives
# ============================================================================

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return "[format %.3f [snap $value]]um"
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Vertical wire of width w centred on x
proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2
}

# Horizontal wire of width w centred on y
proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]
}

# One cut with 0.05 of metal beyond it on every side, pads of 0.154 um2
array set via_metals {
    via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}
}
proc via {cut x y} {
    global via_metals
    foreach metal $via_metals($cut) {
        rect $metal [expr {$x - 0.15}] [expr {$y - 0.26}] \
            [expr {$x + 0.15}] [expr {$y + 0.26}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# TopVia2 with its TopMetal1 and TopMetal2 pads
proc topvia {x y} {
    rect m6 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    rect m7 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

proc label_on {layer net x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] \
        [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# Place a generated device with its own origin at (x, y)
proc place {device name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    set use [getcell $def child 0 0 parent [um $x] [um $y]]
    select cell $use
    identify $name
    select clear
}

# ============================================================================
# Rows with wiring channels
# ============================================================================
# A row holds single-finger MOS and rppd bodies, with the gates on one side
# (side = 1: up, -1: down). Gates and resistor heads on the gate side go to
# the gate-side channel, sources, drains and the far heads to the other one.
# Element forms:
#   {n W L d g s}  {p W L d g s}  {r W L gate_side_net far_net}
# A net written as "-" is left for the part to wire.
# Every net of a part gets one Metal2 column in the part's left margin, so a
# track runs from its column to its last stub and ends in Via2 on both.

proc part_begin {name} {
    global part
    array unset part
    set part(name)   $name
    set part(nets)   {}
    set part(links)  {}
    set part(reach)  {}
    set part(quiet)  {}
    set part(rows)   0
    set part(xmin)   1e9
    set part(xmax)  -1e9
    set part(ymin)   1e9
    set part(ymax)  -1e9
    load $name
}

proc part_extent {x1 y1 x2 y2} {
    global part
    foreach x [list $x1 $x2] {
        if {$x < $part(xmin)} {set part(xmin) $x}
        if {$x > $part(xmax)} {set part(xmax) $x}
    }
    foreach y [list $y1 $y2] {
        if {$y < $part(ymin)} {set part(ymin) $y}
        if {$y > $part(ymax)} {set part(ymax) $y}
    }
}

proc part_net {net} {
    global part
    if {[lsearch -exact $part(nets) $net] < 0} {lappend part(nets) $net}
}

# A Metal3 link from (x, y) to the net's column, drawn by part_end
proc link {net x y} {
    global part
    part_net $net
    lappend part(links) [list $net $x $y]
}

# Stub on Metal2 from (x, y) to a channel track; records the track reach
proc stub {net x y channel} {
    global part
    part_net $net
    lappend part(stubs,$channel) [list $net $x $y]
}

# Empty track slots on both sides of every quiet net, against coupling
proc spread {nets} {
    global part
    set slots {}
    foreach net $nets {
        if {$net in $part(quiet)} {
            if {[lindex $slots end] ne ""} {lappend slots ""}
            lappend slots $net ""
        } else {
            lappend slots $net
        }
    }
    return $slots
}

proc element_size {element} {
    set kind [lindex $element 0]
    set w [lindex $element 1]
    set l [lindex $element 2]
    if {$kind eq "r"} {
        return [list [expr {$w + 0.4}] [expr {$l + 0.9}]]
    }
    return [list [expr {$l + 0.68}] $w]
}

# Width of a row, from its first diffusion or body to its last
proc row_span {elements} {
    global rule
    set span [expr {-$rule(gap)}]
    foreach element $elements {
        set span [expr {$span + [lindex [element_size $element] 0] + $rule(gap)}]
    }
    return $span
}

# Channel nets and device height of a row
proc row_nets {elements tapnet} {
    # nets of each channel, gate side first
    set gate_nets [list $tapnet]
    set far_nets {}
    set height 0
    foreach element $elements {
        lassign $element kind w l a b c
        if {$kind eq "r"} {
            if {$a ne "-" && [lsearch -exact $gate_nets $a] < 0} {lappend gate_nets $a}
            if {$b ne "-" && [lsearch -exact $far_nets $b] < 0} {lappend far_nets $b}
        } else {
            if {$b ne "-" && [lsearch -exact $gate_nets $b] < 0} {lappend gate_nets $b}
            foreach net [list $a $c] {
                if {$net ne "-" && [lsearch -exact $far_nets $net] < 0} {lappend far_nets $net}
            }
        }
        set size [lindex [element_size $element] 1]
        if {$size > $height} {set height $size}
    }

    return [list [spread $far_nets] [spread $gate_nets] $height]
}

# Height of a row from its lowest edge to its top edge
proc row_height {elements tapnet} {
    global rule
    lassign [row_nets $elements $tapnet] far_nets gate_nets height
    set u_gate [expr {[llength $far_nets] * $rule(pitch) + 1.2 + $height + 1.0 + $rule(tap) + 0.9}]
    return [expr {$u_gate + [llength $gate_nets] * $rule(pitch) + 0.2}]
}

# Draw one row from x0 with its lowest edge at ybase; returns its top edge.
# tapnet is the row's tie (vss: p+ substrate tap, vdd: n+ tap in an NWell).
proc row {x0 ybase side elements tapnet {pitch 0}} {
    global part rule
    incr part(rows)
    set index $part(rows)
    set gate_channel "$index,gate"
    set far_channel  "$index,far"
    set part(stubs,$gate_channel) {}
    set part(stubs,$far_channel)  {}

    lassign [row_nets $elements $tapnet] far_nets gate_nets height

    # u runs from the far channel (u = 0) towards the gate side
    set n_far  [llength $far_nets]
    set n_gate [llength $gate_nets]
    set u_ref  [expr {$n_far * $rule(pitch) + 1.2 + $height}]
    set u_tap  [expr {$u_ref + 1.0}]
    set u_gate [expr {$u_tap + $rule(tap) + 0.9}]
    set u_end  [expr {$u_gate + $n_gate * $rule(pitch) + 0.2}]
    if {$side > 0} {
        set y0 $ybase
    } else {
        set y0 [expr {$ybase + $u_end}]
    }

    # channel tracks
    set k 0
    foreach net $far_nets {
        if {$net ne ""} {
            set part(track,$far_channel,$net) [expr {$y0 + $side * (0.6 + $k * $rule(pitch))}]
        }
        incr k
    }
    set k 0
    foreach net $gate_nets {
        if {$net ne ""} {
            set part(track,$gate_channel,$net) \
                [expr {$y0 + $side * ($u_gate + 0.4 + $k * $rule(pitch))}]
        }
        incr k
    }

    # elements, packed, at a pitch, or centred on a list of places
    set x $x0
    if {[llength $pitch] > 1} {
        set x [expr {[lindex $pitch 0] - [lindex [element_size [lindex $elements 0]] 0] / 2.0}]
    }
    set n 0
    foreach element $elements {
        lassign $element kind w l a b c
        lassign [element_size $element] width
        set xc [expr {$x + $width / 2.0}]
        set name "$part(name)_e${index}_$n"
        incr n
        if {$kind eq "r"} {
            set yc [expr {$y0 + $side * ($u_ref + 0.45 - $l / 2.0 - 0.43)}]
            place rppd $name $xc $yc w $w l $l bar 0 guard 0
            set head [expr {$l / 2.0 + 0.24}]
            if {$a ne "-"} {
                stub $a $xc [expr {$yc + $side * $head}] $gate_channel
            }
            if {$b ne "-"} {
                stub $b $xc [expr {$yc - $side * $head}] $far_channel
            }
            set part(pin,$name,gate) [list $xc [expr {$yc + $side * $head}]]
            set part(pin,$name,far)  [list $xc [expr {$yc - $side * $head}]]
        } else {
            set device [expr {$kind eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
            set yc [expr {$y0 + $side * ($u_ref - $w / 2.0)}]
            set top [expr {$side > 0 ? 1 : 0}]
            place $device $name $xc $yc w $w l $l nf 1 guard 0 \
                topc $top botc [expr {1 - $top}] viagate 0 viasrc 0 viadrn 0
            set strip [expr {$l / 2.0 + 0.19}]
            set u_strip [expr {$u_ref - $w + 0.07 + 0.16}]
            set y_strip [expr {$y0 + $side * $u_strip}]
            set xd [expr {$xc - $strip}]
            set xs [expr {$xc + $strip}]
            # gate pad widened for Via1
            set y_pad [expr {$y0 + $side * ($u_ref + 0.29)}]
            rect m1 [expr {$xc - $l/2.0 + 0.02}] [expr {$y0 + $side * ($u_ref + 0.14)}] \
                [expr {$xc + $l/2.0 - 0.02}] [expr {$y0 + $side * ($u_ref + 0.44)}]
            via via1 $xc $y_pad
            via via1 $xd $y_strip
            via via1 $xs $y_strip
            if {$b ne "-"} {stub $b $xc $y_pad $gate_channel}
            if {$a ne "-"} {stub $a $xd $y_strip $far_channel}
            if {$c ne "-"} {stub $c $xs $y_strip $far_channel}
            set part(pin,$name,d) [list $xd $y_strip]
            set part(pin,$name,s) [list $xs $y_strip]
            set part(pin,$name,g) [list $xc $y_pad]
            set part(pin,$name,xc) $xc
        }
        if {[llength $pitch] > 1} {
            if {$n < [llength $pitch]} {
                set next [lindex [element_size [lindex $elements $n]] 0]
                set x [expr {[lindex $pitch $n] - $next / 2.0}]
            }
        } elseif {$pitch > 0} {
            set x [expr {$x + $pitch}]
        } else {
            set x [expr {$x + $width + $rule(gap)}]
        }
    }
    if {[llength $pitch] > 1} {
        set x [expr {[lindex $pitch end] + $width / 2.0 + $rule(gap)}]
    } elseif {$pitch > 0} {
        set x [expr {$x - $pitch + $width + $rule(gap)}]
    }
    set x_end [expr {$x - $rule(gap)}]

    # tie strip on the gate side, its stub at the row's left end
    set ya [expr {$y0 + $side * $u_tap}]
    set yb [expr {$y0 + $side * ($u_tap + $rule(tap))}]
    set x_tap [expr {$x0 - 1.2}]
    if {$tapnet eq "vss"} {
        rect hvpsd $x_tap $ya [expr {$x_end + 0.3}] $yb
        rect hvpsc [expr {$x_tap + 0.1}] [expr {($ya + $yb) / 2.0 - 0.1}] \
            [expr {$x_end + 0.2}] [expr {($ya + $yb) / 2.0 + 0.1}]
    } else {
        rect nwell [expr {$x_tap - 0.7}] [expr {$y0 + $side * ($u_ref - $height - 0.7)}] \
            [expr {$x_end + 1.0}] [expr {$yb + $side * 0.7}]
        rect hvnsd $x_tap $ya [expr {$x_end + 0.3}] $yb
        rect hvnsc [expr {$x_tap + 0.1}] [expr {($ya + $yb) / 2.0 - 0.1}] \
            [expr {$x_end + 0.2}] [expr {($ya + $yb) / 2.0 + 0.1}]
    }
    set ym [expr {($ya + $yb) / 2.0}]
    rect m1 $x_tap [expr {$ym - 0.15}] [expr {$x_end + 0.3}] [expr {$ym + 0.15}]
    via via1 [expr {$x_tap + 0.4}] $ym
    stub $tapnet [expr {$x_tap + 0.4}] $ym $gate_channel

    if {$side > 0} {
        set top_edge [expr {$y0 + $u_end}]
        part_extent $x_tap $y0 $x_end $top_edge
    } else {
        set top_edge $y0
        part_extent $x_tap [expr {$y0 - $u_end}] $x_end $y0
    }
    return $top_edge
}

# Tracks, stubs and the margin columns. A column spans its net's tracks; the
# column of a port runs on to the part's edge on the exit side (bottom or
# top), where it is labelled and where the level above picks it up.
proc part_end {ports exit} {
    global part rule partinfo
    set nets $part(nets)
    set right [expr {[info exists part(right)] ? $part(right) : {}}]
    foreach side {left right} {set slots($side) {}}
    foreach net $nets {
        set side [expr {$net in $right ? "right" : "left"}]
        if {$net in $part(quiet)} {
            lappend slots($side) "" "" $net "" ""
        } else {
            lappend slots($side) $net
        }
    }
    set x_col0 [expr {$part(xmin) - 1.0 - [llength $slots(left)] * $rule(pitch)}]
    set x_col1 [expr {$part(xmax) + 1.0}]
    foreach side {left right} {
        set k 0
        foreach net $slots($side) {
            if {$net ne ""} {
                set x [expr {$side eq "left" ? $x_col0 : $x_col1}]
                set part(column,$net) [expr {$x + $k * $rule(pitch)}]
                set span($net) {}
            }
            incr k
        }
    }

    # stubs and tracks of every channel
    foreach key [array names part stubs,*] {
        set channel [string range $key 6 end]
        array unset low
        array unset high
        foreach record $part($key) {
            lassign $record net x y
            set track $part(track,$channel,$net)
            vwire m2 $x $y $track
            via via2 $x $track
            if {![info exists high($net)] || $x > $high($net)} {set high($net) $x}
            if {![info exists low($net)] || $x < $low($net)} {set low($net) $x}
        }
        foreach net [array names high] {
            set track $part(track,$channel,$net)
            set column $part(column,$net)
            set x1 [expr {min($column, $low($net) - 0.15)}]
            set x2 [expr {max($column, $high($net) + 0.15)}]
            hwire m3 $track $x1 $x2
            via via2 $column $track
            lappend span($net) $track
        }
    }

    # links on Metal3 from a drawn stack to the net's column
    foreach record $part(links) {
        lassign $record net x y
        hwire m3 $y $part(column,$net) $x
        via via2 $part(column,$net) $y
        lappend span($net) $y
    }
    foreach record $part(reach) {
        lassign $record net y
        lappend span($net) $y
    }

    set y_bottom [expr {$part(ymin) - 1.0}]
    set y_top [expr {$part(ymax) + 1.0}]
    foreach net $nets {
        set ys [lsort -real $span($net)]
        set y1 [expr {[lindex $ys 0] - 0.26}]
        set y2 [expr {[lindex $ys end] + 0.26}]
        if {[lsearch -exact $ports $net] >= 0} {
            if {$exit eq "bottom"} {
                set y1 $y_bottom
                set y_label [expr {$y1 + 0.3}]
            } else {
                set y2 $y_top
                set y_label [expr {$y2 - 0.3}]
            }
            label_on m2 $net $part(column,$net) $y_label
            set partinfo($part(name),exit,$net) \
                [list $part(column,$net) [expr {$exit eq "bottom" ? $y1 : $y2}]]
        }
        vwire m2 $part(column,$net) $y1 $y2
    }
    set part(xmin) [expr {$x_col0 - 0.5}]
    if {[llength $slots(right)]} {
        set part(xmax) [expr {$x_col1 + [llength $slots(right)] * $rule(pitch) + 0.5}]
    }
    set part(ymin) $y_bottom
    set part(ymax) $y_top
    set partinfo($part(name),box) [list $part(xmin) $part(ymin) $part(xmax) $part(ymax)]
    save $part(name)
}

# A y that the net's column must reach, for wiring the part draws itself
proc column_reach {net y} {
    global part
    part_net $net
    lappend part(reach) [list $net $y]
}

# ============================================================================
# Parts
# ============================================================================

# ----------------------------------------------------------------------------
# Power-down holds of b and of pair C
# ----------------------------------------------------------------------------
proc draw_holds {} {
    global hold part
    part_begin fl_hold
    set part(quiet) {cp cn}
    set y [row 0 0 1 [list \
        [list n $hold(det_w) $hold(det_l) hold vbn vss] \
        [list n $hold(sw_w)  $hold(sw_l)  a hold b] \
        [list n $hold(c_w)   $hold(c_l)   a hold cp] \
        [list n $hold(c_w)   $hold(c_l)   a hold cn] \
    ] vss]
    row 0 [expr {$y + 0.6}] 1 [list \
        [list p $hold(pu_w) $hold(pu_l) hold pdb vdd] \
    ] vdd
    part_end {a b cp cn pdb vbn vdd vss} bottom
}

# ----------------------------------------------------------------------------
# cmfb_amp: sensing pairs, tails, loads
# ----------------------------------------------------------------------------
proc draw_cmfb {} {
    global cmfb part
    part_begin cmfb_amp
    set part(quiet) {vp vn}
    set rl $cmfb(res_l)

    set y [row 0 0 1 [list \
        [list r $cmfb(tail_rw) $rl vss ts1] \
        [list r $cmfb(tail_rw) $rl vss ts2] \
        [list r $cmfb(rlr_w)   $rl vdd lrs] \
        [list r $cmfb(rlm_w)   $rl vdd lms] \
        [list r $cmfb(rls_w)   $rl vdd lss] \
    ] vss]

    set sw  [list $cmfb(switch_w) $cmfb(switch_l)]
    set tl  [list $cmfb(tail_w) $cmfb(tail_l)]
    set y [row 0 [expr {$y + 0.6}] 1 [list \
        [list n {*}$sw vss vss vss] \
        [list n {*}$sw src1 pdb tc1] \
        [list n {*}$sw src2 pdb tc2] \
        [list n {*}$sw vss vss vss] \
        [list n {*}$tl vss vss vss] \
        [list n {*}$tl tc1 vbn ts1] \
        [list n {*}$tl tc2 vbn ts2] \
        [list n {*}$tl vss vss vss] \
        [list n $cmfb(inv_n_w) $cmfb(inv_l) pdb pd vss] \
    ] vss]

    # ABBA in each pair, the second pair mirrored inside the first
    set ws [list $cmfb(sense_w) $cmfb(sense_l)]
    set y [row 0 [expr {$y + 0.6}] 1 [list \
        [list n {*}$ws vss vss vss] \
        [list n {*}$ws sum vp src1] \
        [list n {*}$ws vcmfb vcm src1] \
        [list n {*}$ws sum vn src2] \
        [list n {*}$ws vcmfb vcm src2] \
        [list n {*}$ws vcmfb vcm src2] \
        [list n {*}$ws sum vn src2] \
        [list n {*}$ws vcmfb vcm src1] \
        [list n {*}$ws sum vp src1] \
        [list n {*}$ws vss vss vss] \
    ] vss]

    set ll $cmfb(load_l)
    set y [row 0 [expr {$y + 0.6}] 1 [list \
        [list p $cmfb(ls_w) $ll vdd vdd vdd] \
        [list p $cmfb(ls_w) $ll sum sum lss] \
        [list p $cmfb(lm_w) $ll vcmfb sum lms] \
        [list p $cmfb(lr_w) $ll vcmfb vcmfb lrs] \
        [list p $cmfb(lm_w) $ll vcmfb sum lms] \
        [list p $cmfb(ls_w) $ll sum sum lss] \
        [list p $cmfb(ls_w) $ll vdd vdd vdd] \
        [list p $cmfb(clamp_w) $cmfb(clamp_l) vcmfb pdb vdd] \
        [list p $cmfb(inv_p_w) $cmfb(inv_l) pdb pd vdd] \
    ] vdd]
    part_end {vp vn vcm vcmfb vbn pd vdd vss} bottom
}

# ----------------------------------------------------------------------------
# Pair C: one cmim array, fixed plates as a cross-coupled quad
# ----------------------------------------------------------------------------
# The four fixed plates form a quad, cp at top left and bottom right, with a
# column of units on each side of it and an outer column of the other node,
# so that a gradient moves both nodes alike. cp runs on TopMetal1 and cn on
# TopMetal2, which lets the two cross at the centre of the quad. Bottom plates
# leave through Via4 outside the MIM, because Via4 must stay 0.81 um from a
# MIM edge, and drop on Metal4 to the switch row under the array.
proc draw_pair_c {} {
    global cap part partinfo
    part_begin pair_c
    set hu [expr {$cap(unit) / 2.0}]
    set hf [expr {$cap(fixed) / 2.0}]
    set gap_quad  4.5
    set gap_side  2.5
    set gap_route 4.6
    set half_quad [expr {$cap(fixed) + $gap_quad / 2.0}]
    set pitch_y [expr {(2.0 * $half_quad - $cap(unit)) / 3.0}]
    set xf [expr {$hf + $gap_quad / 2.0}]
    set x_inner [expr {$half_quad + $gap_side + $hu}]
    set x_outer [expr {$x_inner + $cap(unit) + $gap_route}]

    # fixed quad, bottom plates merged on Metal5
    foreach {name sx sy} {pfixa -1 1 nfixa 1 1 nfixb -1 -1 pfixb 1 -1} {
        place cap_cmim c_$name [expr {$sx * $xf}] [expr {$sy * $xf}] \
            w $cap(fixed) l $cap(fixed) lmax 80 wmax 80
    }
    set edge [expr {$half_quad + 0.6}]
    set inner [expr {$gap_quad / 2.0 - 0.5}]
    rect m5 [expr {-$inner}] [expr {-$edge}] $inner $edge
    rect m5 [expr {-$edge}] [expr {-$inner}] $edge $inner

    # unit columns, rows counted from the bottom; the right columns leave
    # their bottom slot empty
    set slots {
        n -1 {0a 2b 1a 2a}
        p -1 {0a 2b 1a 2a}
        p  1 {-  2d 1b 2c}
        n  1 {-  2d 1b 2c}
    }
    set y_low [expr {-$half_quad + $hu}]
    array set switches {low {} high {}}
    foreach {node side bits} $slots {
        set x [expr {$side * ($node eq "p" ? $x_inner : $x_outer)}]
        set r 0
        set ys {}
        foreach bit $bits {
            set y [expr {$y_low + $r * $pitch_y}]
            if {$bit ne "-"} {
                set unit "$node$bit"
                place cap_cmim c_$unit $x $y w $cap(unit) l $cap(unit)
                # Metal5 tab and via outside the MIM, Metal4 down the gap
                set x_via [expr {$x + $side * ($hu + 0.95 + ($r % 2) * 1.3)}]
                rect m5 [expr {$x + $side * $hu}] [expr {$y - 0.26}] \
                    [expr {$x_via + $side * 0.15}] [expr {$y + 0.26}]
                via via4 $x_via $y
                if {$node eq "n"} {topvia $x $y}
                lappend switches([expr {$r < 2 ? "low" : "high"}]) [list $unit $x_via $y]
                lappend ys $y
            }
            incr r
        }
        set y1 [lindex [lsort -real $ys] 0]
        set y2 [lindex [lsort -real $ys] end]
        set x_column($node,$side) $x
        set y_column($node,$side) [list $y1 $y2]
    }

    # switch rows, the lower units' under the array and the upper units'
    # over it, one Metal3 track per unit
    set y_array [expr {$half_quad + 0.6}]
    set row_top 0
    foreach group {low high} side {-1 1} {
        set records [lsort -real -index 1 $switches($group)]
        set count [llength $records]
        set elements {}
        foreach record $records {
            set gate "t[string index [lindex $record 0] 1]"
            lappend elements [list n $cap(switch_w) $cap(switch_l) - $gate vss]
        }
        set y_tracks [expr {$side * ($y_array + 3.0)}]
        set y_near [expr {$y_tracks + $side * (($count - 1) * 0.8 + 1.0)}]
        set height [row_height $elements vss]
        set ybase [expr {$side > 0 ? $y_near : $y_near - $height}]
        # each switch under its own Metal4 line
        set places {}
        foreach record $records {
            set x [expr {[lindex $record 1] + 0.4}]
            if {[llength $places] && $x < [lindex $places end] + 2.2} {
                set x [expr {[lindex $places end] + 2.2}]
            }
            lappend places $x
        }
        set top [row [expr {[lindex $places 0] - 1.0}] $ybase $side $elements vss $places]
        if {$side > 0} {set row_top $top} else {set y_bottom $ybase}
        set index $part(rows)
        set k 0
        foreach record $records {
            lassign $record unit x_via y_via
            lassign $part(pin,pair_c_e${index}_$k,d) xd yd
            set y_track [expr {$y_tracks + $side * $k * 0.8}]
            vwire m4 $x_via $y_via $y_track
            via via3 $x_via $y_track
            hwire m3 $y_track $x_via $xd
            via via2 $xd $y_track
            vwire m2 $xd $yd $y_track
            incr k
        }
    }

    # cp on TopMetal1: columns, tabs into the quad, bus over the top
    set y_cn [expr {$row_top + 3.0}]
    set y_cp [expr {$y_cn + 3.8}]
    foreach side {-1 1} {
        lassign $y_column(p,$side) y1
        vwire m6 $x_column(p,$side) $y1 [expr {$y_cp + 1.0}] 2.0
        set y_tab [expr {$side < 0 ? $xf : -$xf}]
        hwire m6 $y_tab $x_column(p,$side) [expr {$side * $xf}] \
            [expr {$pitch_y - $cap(unit) + 0.8}]
    }
    hwire m6 $y_cp [expr {-$x_inner - 1.0}] [expr {$x_inner + 1.0}] 2.0

    # cn on TopMetal2: columns, a jumper across the quad's centre, bus
    foreach side {-1 1} {
        set x $x_column(n,$side)
        lassign $y_column(n,$side) y1 y2
        vwire m7 $x $y1 [expr {$y_cn + 1.0}] 2.0
    }
    set c [expr {$gap_quad / 2.0 + 1.35}]
    topvia $c $c
    topvia [expr {-$c}] [expr {-$c}]
    rect m7 [expr {-$c - 1.0}] [expr {-$c - 1.0}] [expr {$c + 1.0}] [expr {$c + 1.0}]
    topvia $xf [expr {$half_quad - 2.0}]
    vwire m7 $xf [expr {$half_quad - 2.0}] [expr {$y_cn + 1.0}] 2.0
    hwire m7 $y_cn [expr {-$x_outer - 1.0}] [expr {$x_outer + 1.0}] 2.0

    # quad bottom plates to vss
    set y_stack [expr {-$y_array - 1.4}]
    vwire m5 0 [expr {-$y_array}] $y_stack 1.0
    via via4 0 $y_stack
    via via3 0 $y_stack
    link vss 0 $y_stack

    set x_edge [expr {$x_outer + $hu + 3.5}]
    part_extent [expr {-$x_edge}] $y_bottom $x_edge [expr {$y_cp + 1.0}]
    label_on m6 cp 0 $y_cp
    label_on m7 cn [expr {$x_outer - 4.0}] $y_cn
    part_end {t0 t1 t2 vss} top
    set partinfo(pair_c,bus,cp) [list $y_cp [expr {-$x_inner - 1.0}] [expr {$x_inner + 1.0}]]
    set partinfo(pair_c,bus,cn) [list $y_cn [expr {-$x_outer - 1.0}] [expr {$x_outer + 1.0}]]
    save pair_c
}

# ----------------------------------------------------------------------------
# gm_cell: p side left, n side right, every row centred on x = 0
# ----------------------------------------------------------------------------
# Rows are collected first and drawn in the order that suits the wiring
proc add_row {key elements tap} {
    upvar 1 rows rows
    set rows($key) [list $elements $tap]
}

# One finger of a MOS given as {W L fingers}
proc finger {kind size d g s} {
    lassign $size w l count
    return [list $kind [expr {double($w) / $count}] $l $d $g $s]
}

proc rppd {size a b} {
    lassign $size w l
    return [list r $w $l $a $b]
}

# A matched pair, ABBA in groups, an odd last finger as AB, dummies at the
# ends tied to the row's rail
proc pair_row {kind size a b rail} {
    set count [lindex $size 2]
    set finger_a [finger $kind $size {*}$a]
    set finger_b [finger $kind $size {*}$b]
    set dummy [finger $kind $size $rail $rail $rail]
    set elements [list $dummy]
    for {set k 0} {$k + 1 < $count} {incr k 2} {
        lappend elements $finger_a $finger_b $finger_b $finger_a
    }
    if {$count % 2} {lappend elements $finger_a $finger_b}
    lappend elements $dummy
    return $elements
}

# Two matched pairs of one size (M2 and M3), each side ABBA, n side mirrored
proc quad_row {kind size a b c d rail} {
    set count [lindex $size 2]
    set dummy [finger $kind $size $rail $rail $rail]
    set elements [list $dummy]
    foreach {first second} [list $a $b $d $c] {
        set finger_1 [finger $kind $size {*}$first]
        set finger_2 [finger $kind $size {*}$second]
        for {set k 0} {$k < $count} {incr k 2} {
            lappend elements $finger_1 $finger_2
            if {$k + 1 < $count} {lappend elements $finger_2 $finger_1}
        }
    }
    lappend elements $dummy
    return $elements
}

proc draw_gm {{name gm_cell}} {
    global gm part
    part_begin $name
    set part(quiet) {inp inn outp outn}
    set part(right) {outp outn}

    # degeneration, lead zero and cascode-gate divider
    add_row rdeg [list \
        [rppd $gm(rg)  sp sn] \
        [rppd $gm(rcl) sp cla] \
        [rppd $gm(rvs) dvg vcg] \
    ] vss
    add_row rbias [list \
        [rppd $gm(rx)  vdd axp] \
        [rppd $gm(rt)  vss atp] \
        [rppd $gm(ro)  vss aop] \
        [rppd $gm(rcm) vdd acp] \
        [rppd $gm(rvg) vdd avg] \
        [rppd $gm(rvd) vss svg] \
        [rppd $gm(rcm) vdd acn] \
        [rppd $gm(ro)  vss aon] \
        [rppd $gm(rt)  vss atn] \
        [rppd $gm(rx)  vdd axn] \
    ] vss

    # tails and their cascodes, input pair
    add_row tail  [pair_row n $gm(t)  {ctp vbn atp}  {ctn vbn atn}  vss] vss
    add_row tailc [pair_row n $gm(tc) {sp vbnc ctp}  {sn vbnc ctn}  vss] vss
    add_row input [pair_row n $gm(m1) {xp inp sp}    {xn inn sn}    vss] vss

    # output sinks; their cascodes with the cascode-gate bias and the
    # power-down inverter at the ends
    add_row sinks [concat \
        [list [finger n $gm(vd) vcg vbn svg]] \
        [pair_row n $gm(oc) {outp inn cop} {outn inp con} vss] \
        [list [finger n $gm(pdn) pdb pd vss]]] vss
    add_row sink_sources [pair_row n $gm(o) {cop vbn aop} {con vbn aon} vss] vss

    # X-node sources and their cascodes
    add_row xsrc  [pair_row p $gm(x)  {cxp vbp axp}  {cxn vbp axn}  vdd] vdd
    add_row xcasc [pair_row p $gm(xc) {xp vbpc cxp}  {xn vbpc cxn}  vdd] vdd

    # M2 and M3, then their cascodes
    add_row m23 [quad_row p $gm(m2) {d2p xp vdd} {d3p xp vdd} \
        {d2n xn vdd} {d3n xn vdd} vdd] vdd
    add_row m23c [quad_row p $gm(m2c) {sp vcg d2p} {outp vcg d3p} \
        {sn vcg d2n} {outn vcg d3n} vdd] vdd

    # common-mode trim, cascode-gate diode, X clamps, power-down inverter
    add_row trim [list \
        [finger p $gm(cm)  vdd vdd vdd] \
        [finger p $gm(cmc) outp vbpc ccp] \
        [finger p $gm(cm)  ccp vcmfb acp] \
        [finger p $gm(off) xp pdb vdd] \
        [finger p $gm(vg)  dvg dvg avg] \
        [finger p $gm(pdp) pdb pd vdd] \
        [finger p $gm(off) xn pdb vdd] \
        [finger p $gm(cm)  ccn vcmfb acn] \
        [finger p $gm(cmc) outn vbpc ccn] \
        [finger p $gm(cm)  vdd vdd vdd] \
    ] vdd

    # rows carrying the outputs and inputs sit next to the exit, to keep
    # pair C's wiring short
    set y 0.0
    foreach key {sinks input m23c trim sink_sources m23 xcasc xsrc tailc tail rbias rdeg} {
        lassign $rows($key) elements tap
        set x0 [expr {-[row_span $elements] / 2.0}]
        set y [expr {[row $x0 $y 1 $elements $tap] + 0.6}]
    }

    # lead-zero cap over the rows; its top plate leaves on TopMetal1
    set half [expr {$gm(cl) / 2.0}]
    set xc 0.0
    set yc [expr {$y + $half + 2.0}]
    place cap_cmim gm_cl $xc $yc w $gm(cl) l $gm(cl)
    set xt [expr {$xc - $half - 3.0}]
    hwire m6 $yc $xt [expr {$xc - $half + 0.5}] 2.0
    rect m6 [expr {$xt - 1.0}] [expr {$yc - 1.0}] [expr {$xt + 1.0}] [expr {$yc + 1.0}]
    rect m5 [expr {$xt - 0.6}] [expr {$yc - 0.6}] [expr {$xt + 0.6}] [expr {$yc + 0.6}]
    rect via5 [expr {$xt - 0.31}] [expr {$yc - 0.31}] [expr {$xt + 0.31}] [expr {$yc + 0.31}]
    via via4 $xt $yc
    via via3 $xt $yc
    link cla $xt $yc
    set xb [expr {$xc + $half + 2.5}]
    set yb [expr {$yc + 2.5}]
    hwire m5 $yb [expr {$xc + $half}] [expr {$xb + 0.4}] 1.0
    via via4 $xb $yb
    via via3 $xb $yb
    link sn $xb $yb
    part_extent [expr {$xt - 1.0}] $y [expr {$xb + 1.0}] [expr {$yc + $half + 0.6}]
    part_end {inp inn outp outn vcmfb vbn vbnc vbp vbpc pd vdd vss} bottom
}

# ============================================================================
# fl_ind: parts, the channel between the two rows, power rails
# ============================================================================
# Cell A, the holds, the CMFB and cell B sit side by side, the gm cells in
# the same orientation, above the channel; pair C sits under it. Signals cross on Metal3
# tracks, pair C on TopMetal1 and power on Metal4 with Metal5 over it.

proc place_part {cell name dx dy} {
    global offset
    box 0 0 0 0
    set use [getcell $cell child 0 0 parent [um $dx] [um $dy]]
    select cell $use
    identify $name
    select clear
    set offset($name) [list $cell $dx $dy]
}

proc exit_of {name net} {
    global offset partinfo
    lassign $offset($name) cell dx dy
    lassign $partinfo($cell,exit,$net) x y
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc draw_top {} {
    global partinfo rule offset
    load fl_ind

    # channel slots above y = 0
    set signals {a b vcmfb_a vcmb vcm vbn vbnc vbp vbpc pd pdb t0 t1 t2}
    set k 0
    foreach net $signals {
        set slot($net) [expr {1.0 + $k * $rule(pitch)}]
        incr k
    }
    set slot(vss) [expr {$slot(t2) + 3.0}]
    set slot(vdd) [expr {$slot(vss) + 4.5}]
    set y_parts [expr {$slot(vdd) + 3.0}]

    # top row
    set x_next 10.0
    foreach {cell name} {gm_cell xa fl_hold xhold cmfb_amp xcmfb gm_cell xb} {
        lassign $partinfo($cell,box) x1 y1 x2 y2
        place_part $cell $name [expr {$x_next - $x1}] [expr {$y_parts - $y1}]
        set x_next [expr {$x_next + $x2 - $x1 + 4.0}]
    }

    # pair C under the channel, centred between cell A's outputs and cell
    # B's inputs
    set x_out [lindex [exit_of xa outn] 0]
    set x_in  [lindex [exit_of xb inn] 0]
    set x_mid [expr {($x_out + $x_in) / 2.0}]
    lassign $partinfo(pair_c,box) x1 y1 x2 y2
    place_part pair_c xcap $x_mid [expr {-$y2}]

    set ports {
        xa    {inp a inn b outp cp outn cn vcmfb vcmfb_a vbn vbn vbnc vbnc vbp vbp
               vbpc vbpc pd pd vdd vdd vss vss}
        xcmfb {vp cp vn cn vcm vcm vcmfb vcmfb_a vbn vbn pd pd vdd vdd vss vss}
        xb    {inp cp inn cn outp b outn a vcmfb vcmb vbn vbn vbnc vbnc vbp vbp
               vbpc vbpc pd pd vdd vdd vss vss}
        xcap  {t0 t0 t1 t1 t2 t2 vss vss}
        xhold {a a b b cp cp cn cn pdb pdb vbn vbn vdd vdd vss vss}
    }

    # pair C's buses in this cell's frame
    foreach net {cp cn} {
        lassign $partinfo(pair_c,bus,$net) y bx1 bx2
        set bus($net) [expr {$y - $y2}]
        set reach($net) [list [expr {$bx1 + $x_mid}] [expr {$bx2 + $x_mid}]]
    }

    # drops from every exit to its slot; pair C's nets go on down to their
    # bus and rise to TopMetal1 (cp) or TopMetal2 (cn)
    foreach {name map} $ports {
        foreach {local net} $map {
            lassign [exit_of $name $local] x y
            if {$net in {cp cn}} {
                set yb $bus($net)
                vwire m2 $x $y $yb
                via via2 $x $yb
                via via3 $x $yb
                via via4 $x $yb
                rect m5 [expr {$x - 0.5}] [expr {$yb - 0.5}] [expr {$x + 0.5}] [expr {$yb + 0.5}]
                rect via5 [expr {$x - 0.31}] [expr {$yb - 0.31}] \
                    [expr {$x + 0.31}] [expr {$yb + 0.31}]
                rect m6 [expr {$x - 1.0}] [expr {$yb - 1.0}] [expr {$x + 1.0}] [expr {$yb + 1.0}]
                if {$net eq "cn"} {topvia $x $yb}
            } else {
                vwire m2 $x $y $slot($net)
                via via2 $x $slot($net)
                if {$net in {vdd vss}} {via via3 $x $slot($net)}
            }
            lappend reach($net) $x
        }
    }

    # tracks, pair C's buses, power on Metal4 and Metal5
    set x_min 1e9
    set x_max -1e9
    foreach net [array names reach] {
        set xs [lsort -real $reach($net)]
        set x1 [expr {[lindex $xs 0] - 1.0}]
        set x2 [expr {[lindex $xs end] + 1.0}]
        if {$net eq "cp"} {
            hwire m6 $bus(cp) $x1 $x2 2.0
            label_on m6 cp [expr {$x1 + 1.0}] $bus(cp)
            continue
        }
        if {$net eq "cn"} {
            hwire m7 $bus(cn) $x1 $x2 2.0
            label_on m7 cn [expr {$x1 + 1.0}] $bus(cn)
            continue
        }
        if {$x1 < $x_min} {set x_min $x1}
        if {$x2 > $x_max} {set x_max $x2}
        if {$net ni {vdd vss}} {
            hwire m3 $slot($net) [expr {$x1 + 0.6}] [expr {$x2 - 0.6}]
            label_on m3 $net [expr {$x1 + 0.8}] $slot($net)
        }
    }
    foreach net {vss vdd} {
        hwire m4 $slot($net) $x_min $x_max 3.0
        hwire m5 $slot($net) $x_min $x_max 3.0
        for {set x [expr {$x_min + 1.0}]} {$x < $x_max - 1.0} {set x [expr {$x + 10.0}]} {
            foreach dy {-0.9 0 0.9} {
                rect via4 [expr {$x - 0.1}] [expr {$slot($net) + $dy - 0.1}] \
                    [expr {$x + 0.1}] [expr {$slot($net) + $dy + 0.1}]
            }
        }
        label_on m5 $net [expr {$x_min + 0.5}] $slot($net)
    }
    save fl_ind
}

# ============================================================================
# Build
# ============================================================================
draw_holds
draw_cmfb
draw_pair_c
draw_gm
draw_top
load fl_ind
gds write fl_ind.gds
quit -noprompt

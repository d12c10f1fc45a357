# ============================================================================
# fl_ind.tcl    floating inductor layout from the kit's generators
# ============================================================================
# Run in batch from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/.../ihp-sg13g2.magicrc fl_ind.tcl
# Every part is its own cell; finish_gds.py cuts one GDS per part from fl_ind.gds.

# ----------------------------------------------------------------------------
# Sizes: pair C (trim_cap at cnom 6.97p, cpar 0.21p, grounded)
# ----------------------------------------------------------------------------
set cap(fixed)       41.45   ;# sidefixed, two plates a bank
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
# Sizes: power-down holds (MOS: W L, rppd: W L)
# ----------------------------------------------------------------------------
set hold(pu)   {1    0.5}    ;# xhold_pu
set hold(ps)   {12.8 1}      ;# xhold_ps
set hold(ns)   {8    1}      ;# xhold_ns
set hold(sw)   {4    0.5}    ;# xhold_sw
set hold(c)    {2    0.5}    ;# xhold_cp, xhold_cn
set hold(rps)  {0.8  67}     ;# xhold_rps
set hold(rns)  {1    47.5}   ;# xhold_rns

# ----------------------------------------------------------------------------
# Sizes: gm_cell, as in its schematic (MOS: W L fingers, rppd: W L)
# ----------------------------------------------------------------------------
set gm(m1)     {40   0.45  4}    ;# xm1
set gm(x)      {64   1     4}    ;# xmx
set gm(m2)     {16   0.4   2}    ;# xm2 xm3
set gm(m2c)    {24   0.4   2}    ;# xm2c xm3c
set gm(t)      {64   1     4}    ;# xmt
set gm(off)    {1    0.5   1}    ;# xmoff
set gm(pdp)    {2    0.5   1}    ;# xmpdp
set gm(pdn)    {1    0.5   1}    ;# xmpdn
set gm(vg)     {4    0.4   1}    ;# xmvg
set gm(vd)     {8    1     1}    ;# xmvd
set gm(sf)     {16   1     1}    ;# xmsf
set gm(sd)     {4    0.5   1}    ;# xmsd
set gm(oc)     {20   0.5   4}    ;# xmocp xmocn
set gm(o)      {40   1     4}    ;# xmop xmon
set gm(cm)     {16   1     1}    ;# xmcp xmcn
set gm(cmc)    {16   0.5   1}    ;# xmccp xmccn
set gm(rx)     {4    67}         ;# xrx
set gm(rt)     {8    47.5}       ;# xrt
set gm(ro)     {5    47.5}       ;# xrop xron
set gm(rcm)    {1    19}         ;# xrcp xrcn
set gm(rvs)    {1    113}        ;# xrvs
set gm(rvd)    {1    47.5}       ;# xrvd
set gm(rsf)    {1    67}         ;# xrsf
set gm(rsd)    {1    125}        ;# xrsd
set gm(rg)     {2    11.85}      ;# xrg
set gm(lead)   {20   5     2}    ;# xclp xcln
set gm(rlm)    {0.5  200}        ;# xrlm
set gm(cl)     5                 ;# xcl, square side
set gm(cvg)    15                ;# xcvg, square side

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
# Every net of a part gets a Metal2 column in a margin beside the rows (see
# part_end), so a track runs from its column to its last stub and ends in
# Via2 on both.

proc part_begin {name} {
    global part
    array unset part
    set part(name)   $name
    set part(nets)   {}
    set part(links)  {}
    set part(quiet)  {}
    set part(apart)  {}
    set part(mirror) {}
    set part(names)  {}
    set part(inner)  {}
    set part(outer)  {}
    set part(side)   left
    set part(pair_tracks) 0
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

# Empty track slots on both sides of every quiet net, against coupling, and
# of every net kept apart only in the channels
proc spread {nets} {
    global part
    set slots {}
    foreach net $nets {
        if {$net in $part(quiet) || $net in $part(apart)} {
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
    global part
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

    # In a row split about the axis an n-side net shares its p-side net's
    # track, each running on its own side.
    set pairs(far) {}
    set pairs(gate) {}
    if {$part(pair_tracks)} {
        foreach {left right} $part(mirror) {
            foreach channel {far gate} {
                set nets [set ${channel}_nets]
                if {$left in $nets && $right in $nets} {
                    set ${channel}_nets [lsearch -all -inline -not -exact $nets $right]
                    lappend pairs($channel) $left $right
                }
            }
        }
    }
    # the quiet nets, then the inner ones, take the tracks next to the
    # devices, so that their stubs are the shortest
    set first {}
    foreach net [concat $part(quiet) $part(inner)] {
        if {$net ni $first} {lappend first $net}
    }
    set near {}
    set rest {}
    foreach net $gate_nets {
        if {$net in $first} {lappend near $net} else {lappend rest $net}
    }
    set gate_nets [concat [lsort -command [list by_rank $first] $near] $rest]
    set near {}
    set rest {}
    foreach net $far_nets {
        if {$net in $first} {lappend near $net} else {lappend rest $net}
    }
    set far_nets [concat $rest [lreverse [lsort -command [list by_rank $first] $near]]]
    return [list [spread $far_nets] [spread $gate_nets] $height $pairs(far) $pairs(gate)]
}

proc by_rank {ranking a b} {
    return [expr {[lsearch -exact $ranking $a] - [lsearch -exact $ranking $b]}]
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

    lassign [row_nets $elements $tapnet] far_nets gate_nets height far_pairs gate_pairs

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

    foreach {left right} $far_pairs {
        set part(track,$far_channel,$right) $part(track,$far_channel,$left)
    }
    foreach {left right} $gate_pairs {
        set part(track,$gate_channel,$right) $part(track,$gate_channel,$left)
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

    # tie strip on the gate side, its stub at the row's left end; strip and
    # well reach as far beyond the last device as before the first, so that
    # a split row is its own mirror image
    set ya [expr {$y0 + $side * $u_tap}]
    set yb [expr {$y0 + $side * ($u_tap + $rule(tap))}]
    set x_tap [expr {$x0 - 1.2}]
    set x_tap_end [expr {$x_end + 1.2}]
    if {$tapnet eq "vss"} {
        rect hvpsd $x_tap $ya $x_tap_end $yb
        rect hvpsc [expr {$x_tap + 0.1}] [expr {($ya + $yb) / 2.0 - 0.1}] \
            [expr {$x_tap_end - 0.1}] [expr {($ya + $yb) / 2.0 + 0.1}]
    } else {
        set well_y1 [expr {$y0 + $side * ($u_ref - $height - 0.7)}]
        set well_y2 [expr {$yb + $side * 0.7}]
        set part(well,$index) [list [expr {$x_tap - 0.7}] [expr {min($well_y1, $well_y2)}] \
            [expr {$x_tap_end + 0.7}] [expr {max($well_y1, $well_y2)}]]
        rect nwell {*}$part(well,$index)
        rect hvnsd $x_tap $ya $x_tap_end $yb
        rect hvnsc [expr {$x_tap + 0.1}] [expr {($ya + $yb) / 2.0 - 0.1}] \
            [expr {$x_tap_end - 0.1}] [expr {($ya + $yb) / 2.0 + 0.1}]
    }
    set ym [expr {($ya + $yb) / 2.0}]
    rect m1 $x_tap [expr {$ym - 0.15}] $x_tap_end [expr {$ym + 0.15}]
    via via1 [expr {$x_tap + 0.4}] $ym
    stub $tapnet [expr {$x_tap + 0.4}] $ym $gate_channel

    if {$side > 0} {
        set top_edge [expr {$y0 + $u_end}]
        part_extent $x_tap $y0 $x_tap_end $top_edge
    } else {
        set top_edge $y0
        part_extent $x_tap [expr {$y0 - $u_end}] $x_tap_end $y0
    }
    return $top_edge
}

# Tracks, stubs and the margin columns. A column spans its net's tracks; the
# column of a port runs on to the part's edge on the exit side (bottom or
# top), where it is labelled and where the level above picks it up.
proc part_end {ports exit} {
    global part rule partinfo
    set nets $part(nets)
    set y_bottom [expr {$part(ymin) - 1.0}]
    set y_top [expr {$part(ymax) + 1.0}]

    # span of each column: its tracks and links, and for a port the
    # part's edge on the exit side
    foreach net $nets {set ys($net) {}}
    foreach key [array names part track,*] {
        lappend ys([lindex [split $key ,] end]) $part($key)
    }
    foreach record $part(links) {
        lappend ys([lindex $record 0]) [lindex $record 2]
    }
    foreach net $nets {
        set sorted [lsort -real $ys($net)]
        set y1 [expr {[lindex $sorted 0] - 0.26}]
        set y2 [expr {[lindex $sorted end] + 0.26}]
        if {$net in $ports} {
            if {$exit eq "bottom"} {set y1 $y_bottom} else {set y2 $y_top}
        }
        set span($net) [list $y1 $y2]
    }

    # Columns are packed outwards from the rows, on the side that part(side)
    # names, the nets of part(inner) first and those of part(outer) beyond
    # all others, and nets whose spans do not overlap share one. A quiet net keeps
    # the two columns on each side free over its span. An n-side net takes
    # the mirror image of its p-side net's column. Shared nets start one free
    # column beyond the last mirrored one, so that both sides of a pair have
    # the same neighbours.
    array set partner {}
    array set mate {}
    foreach {left right} $part(mirror) {
        set partner($right) $left
        set mate($left) $right
    }
    set order {}
    foreach net $part(inner) {
        if {$net in $nets} {lappend order $net}
    }
    foreach net $nets {
        if {$net ni $order && $net ni $part(outer) && [info exists mate($net)]} {
            lappend order $net
        }
    }
    foreach net $nets {
        if {$net ni $order && $net ni $part(outer) && ![info exists partner($net)]} {
            lappend order $net
        }
    }
    foreach net $part(outer) {
        if {$net in $nets} {lappend order $net}
    }
    array set busy {}
    set k_last -1
    set k_mirror -2
    set x_left $part(xmin)
    set x_right $part(xmax)
    foreach net $order {
        set need [list $span($net)]
        if {[info exists mate($net)]} {lappend need $span($mate($net))}
        set reach [expr {$net in $part(quiet) ? 2 : 0}]
        if {$net in $part(outer)} {
            set k [expr {$k_last + 1 + $reach}]
        } elseif {[info exists mate($net)]} {
            set k 0
        } else {
            set k [expr {$k_mirror + 2}]
        }
        while {![column_free busy $k $reach $need]} {incr k}
        set k_last [expr {max($k_last, $k)}]
        if {[info exists mate($net)]} {set k_mirror [expr {max($k_mirror, $k + $reach)}]}
        for {set j [expr {max(0, $k - $reach)}]} {$j <= $k + $reach} {incr j} {
            foreach interval $need {lappend busy($j) $interval}
        }
        if {$part(side) eq "right"} {
            set part(column,$net) [expr {$part(xmax) + 1.0 + $k * $rule(pitch)}]
            set x_right [expr {max($x_right, $part(column,$net) + 0.5)}]
        } else {
            set part(column,$net) [expr {$part(xmin) - 1.0 - $k * $rule(pitch)}]
            set x_left [expr {min($x_left, $part(column,$net) - 0.5)}]
        }
    }
    foreach {left right} $part(mirror) {
        set part(column,$right) [expr {-$part(column,$left)}]
        set x_right [expr {max($x_right, $part(column,$right) + 0.5)}]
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
            onto_column $net $column $track
        }
    }

    # links on Metal3 from a drawn stack to the net's column
    foreach record $part(links) {
        lassign $record net x y
        hwire m3 $y $part(column,$net) $x
        onto_column $net $part(column,$net) $y
    }

    foreach net $nets {
        lassign $span($net) y1 y2
        set layer [column_layer $net]
        if {$net in $ports} {
            set y_label [expr {$exit eq "bottom" ? $y1 + 0.3 : $y2 - 0.3}]
            label_on $layer $net $part(column,$net) $y_label
            set partinfo($part(name),exit,$net) \
                [list $part(column,$net) [expr {$exit eq "bottom" ? $y1 : $y2}]]
            set partinfo($part(name),layer,$net) $layer
        }
        vwire $layer $part(column,$net) $y1 $y2
    }

    # inner nets named for probes and reports
    foreach net $part(names) {
        lassign $span($net) y1 y2
        set x $part(column,$net)
        set y [expr {($y1 + $y2) / 2.0}]
        box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
        label $net c [column_layer $net]
    }
    set part(xmin) $x_left
    set part(xmax) $x_right
    set part(ymin) $y_bottom
    set part(ymax) $y_top
    set partinfo($part(name),box) [list $part(xmin) $part(ymin) $part(xmax) $part(ymax)]
    save $part(name)
}

# A quiet net's column runs on Metal5, furthest from the substrate, and
# every other column on Metal2
proc column_layer {net} {
    global part
    return [expr {$net in $part(quiet) ? "m5" : "m2"}]
}

# Via from a Metal3 track or link onto the net's column
proc onto_column {net x y} {
    if {[column_layer $net] eq "m5"} {
        via via3 $x $y
        via via4 $x $y
    } else {
        via via2 $x $y
    }
}

# True where column k and, for a quiet net, the reach columns on each side
# are clear of every given span, with 0.6 um between ends
proc column_free {busy_name k reach spans} {
    upvar 1 $busy_name busy
    for {set j [expr {max(0, $k - $reach)}]} {$j <= $k + $reach} {incr j} {
        if {![info exists busy($j)]} continue
        foreach taken $busy($j) {
            lassign $taken a1 a2
            foreach wanted $spans {
                lassign $wanted b1 b2
                if {$b1 < $a2 + 0.6 && $a1 < $b2 + 0.6} {return 0}
            }
        }
    }
    return 1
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
    set part(inner) {cp cn}
    set part(side)  right
    set y [row 0 0 1 [list \
        [list r {*}$hold(rps) vdd hps] \
        [list r {*}$hold(rns) vss hns] \
    ] vss]
    set y [row 0 [expr {$y + 0.6}] 1 [list \
        [list p {*}$hold(pu) hold pdb vdd] \
        [list p {*}$hold(ps) hold vbp hps] \
    ] vdd]

    # switches at the exit, their channel of sources and drains on top
    row 0 [expr {$y + 0.6}] -1 [list \
        [list n {*}$hold(ns) hold vbnc hns] \
        [list n {*}$hold(sw) a hold b] \
        [list n {*}$hold(c)  a hold cp] \
        [list n {*}$hold(c)  a hold cn] \
    ] vss
    part_end {a b cp cn pdb vbp vbnc vdd vss} top
}

# ----------------------------------------------------------------------------
# cmfb_amp: sensing pairs, tails, loads
# ----------------------------------------------------------------------------
proc draw_cmfb {} {
    global cmfb part
    part_begin cmfb_amp
    set part(quiet) {vp vn}
    set part(inner) {vn vp}
    set part(side)  right

    set rl $cmfb(res_l)
    set y [row 0 0 1 [list \
        [list r $cmfb(tail_rw) $rl vss ts1] \
        [list r $cmfb(tail_rw) $rl vss ts2] \
        [list r $cmfb(rlr_w)   $rl vdd lrs] \
        [list r $cmfb(rlm_w)   $rl vdd lms] \
        [list r $cmfb(rls_w)   $rl vdd lss] \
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

    # sensing pairs at the exit, ABBA in each pair, the second pair
    # mirrored inside the first
    set ws [list $cmfb(sense_w) $cmfb(sense_l)]
    row 0 [expr {$y + 0.6}] 1 [list \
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
    ] vss
    part_end {vp vn vcm vcmfb vbn pd vdd vss} top
}

# ----------------------------------------------------------------------------
# Pair C: one cmim array under a cross-coupled quad
# ----------------------------------------------------------------------------
# The four fixed plates form a quad, cp at top left and bottom right, so that
# a gradient moves both nodes' fixed parts alike. cp's two plates meet through
# a TopMetal1 step across the middle of the quad and cn's through TopMetal2
# over it. The units sit in four rows under the quad, each node's in two
# columns under its lower plate (cn left, cp right), the two nodes mirrored,
# with their top plates strapped on TopMetal1 across the gaps. All switches
# sit in one row under the units, so the top of the quad faces the channel
# and each node leaves from its upper plate with no wiring over the array.
# Bottom plates leave through Via4 outside the MIM, because Via4 must stay
# 0.81 um from a MIM edge, and run on Metal4 down the gaps to the switch row:
# from the two rows next to the quad down the gap between a node's columns,
# from the other two down the middle gap (inner column) or the outer side.
proc draw_pair_c {} {
    global cap part partinfo
    part_begin pair_c
    # columns on the right, so that the CMFB and the holds reach close
    set part(side) right
    set hu [expr {$cap(unit) / 2.0}]
    set hf [expr {$cap(fixed) / 2.0}]
    set gap_quad 8.0
    set gap      4.6
    set gap_row  2.0
    set strap    2.0
    set half_quad [expr {$cap(fixed) + $gap_quad / 2.0}]
    set xf [expr {$hf + $gap_quad / 2.0}]
    set pitch [expr {$cap(unit) + $gap}]
    set pitch_row [expr {$cap(unit) + $gap_row}]
    set x_inner [expr {$gap_quad / 2.0 + $hu}]

    # fixed quad, bottom plates joined in pairs by Metal5 bridges at the far
    # ends of the middle gap, each bridge linked to VSS under its plates. The
    # gaps between cp and cn plates are wider than the rest to cut the
    # plates' coupling.
    foreach {name sx sy} {pfixa -1 1 nfixa 1 1 nfixb -1 -1 pfixb 1 -1} {
        place cap_cmim c_$name [expr {$sx * $xf}] [expr {$sy * $xf}] \
            w $cap(fixed) l $cap(fixed) lmax 80 wmax 80
    }
    set edge [expr {$half_quad + 0.6}]
    set inner [expr {$gap_quad / 2.0 - 0.5}]
    foreach sy {-1 1} {
        set y_bridge [expr {$sy * ($half_quad - 3.0)}]
        rect m5 [expr {-$inner}] [expr {$sy * ($half_quad - 6.0)}] $inner [expr {$sy * $edge}]
        via via4 0 $y_bridge
        via via3 0 $y_bridge
        link vss 0 $y_bridge
    }

    # cp step across the middle on TopMetal1, cn over it on TopMetal2
    set s [expr {$gap_quad / 2.0 + 2.2}]
    hwire m6 0 [expr {-$s - $strap}] [expr {$s + $strap}] $strap
    rect m6 [expr {-$s - $strap}] 0 [expr {-$s}] [expr {$gap_quad / 2.0 + 1.2}]
    rect m6 $s [expr {-$gap_quad / 2.0 - 1.2}] [expr {$s + $strap}] 0
    set c [expr {$gap_quad / 2.0 + 1.5}]
    topvia $c $c
    topvia [expr {-$c}] [expr {-$c}]
    rect m7 [expr {-$c - 1.0}] [expr {-$c - 1.0}] [expr {$c + 1.0}] [expr {$c + 1.0}]

    # units: slots of the inner and outer column, row by row from the quad
    set bits {0a 2a 1a 2b 1b 2c 2d -}
    set switches {}
    foreach node {n p} sx {-1 1} {
        set k 0
        foreach bit $bits {
            set column [expr {$k % 2}]
            set r [expr {$k / 2}]
            incr k
            if {$bit eq "-"} continue
            set x [expr {$sx * ($x_inner + $column * $pitch)}]
            set y [expr {-($half_quad + $gap_row + $hu + $r * $pitch_row)}]
            set unit "$node$bit"
            place cap_cmim c_$unit $x $y w $cap(unit) l $cap(unit)

            # top plate strapped towards the quad
            vwire m6 $x [expr {$y + $hu + $gap_row + 1.0}] $y $strap

            # Metal5 tab and via outside the MIM, Metal4 down a gap
            set out [expr {($r < 2) == ($column == 0) ? $sx : -$sx}]
            set x_via [expr {$x + $out * ($hu + 0.95 + ($r % 2) * 1.05)}]
            rect m5 [expr {$x + $out * $hu}] [expr {$y - 0.26}] \
                [expr {$x_via + $out * 0.15}] [expr {$y + 0.26}]
            via via4 $x_via $y
            lappend switches [list $unit $x_via $y]
        }
    }
    set y_array [expr {$half_quad + 4 * $pitch_row + 0.6}]

    # switch row under the array, one Metal3 track per unit
    set records [lsort -real -index 1 $switches]
    set count [llength $records]
    set elements {}
    foreach record $records {
        set gate "t[string index [lindex $record 0] 1]"
        lappend elements [list n $cap(switch_w) $cap(switch_l) - $gate vss]
    }
    set y_tracks [expr {-$y_array - 1.5}]
    set y_near [expr {$y_tracks - (($count - 1) * 0.8 + 1.0)}]
    set y_bottom [expr {$y_near - [row_height $elements vss]}]
    # each switch under its own Metal4 line
    set places {}
    foreach record $records {
        set x [expr {[lindex $record 1] + 0.4}]
        if {[llength $places] && $x < [lindex $places end] + 2.2} {
            set x [expr {[lindex $places end] + 2.2}]
        }
        lappend places $x
    }
    row [expr {[lindex $places 0] - 1.0}] $y_bottom -1 $elements vss $places
    set index $part(rows)
    set k 0
    foreach record $records {
        lassign $record unit x_via y_via
        lassign $part(pin,pair_c_e${index}_$k,d) xd yd
        set y_track [expr {$y_tracks - $k * 0.8}]
        vwire m4 $x_via $y_via $y_track
        via via3 $x_via $y_track
        hwire m3 $y_track $x_via $xd
        via via2 $xd $y_track
        vwire m2 $xd $yd $y_track
        incr k
    }

    # cp and cn leave the top edges of the upper plates on TopMetal1, cp near
    # the left end of its plate and cn near the left end of its own, so that
    # pair C can sit under cell B's inputs
    set y_exit [expr {$half_quad + 2.0}]
    set x_cp [expr {-$half_quad + 1.5}]
    set x_cn [expr {$gap_quad / 2.0 + 1.5}]
    foreach net {cp cn} x [list $x_cp $x_cn] {
        vwire m6 $x [expr {$half_quad - 1.0}] $y_exit $strap
        label_on m6 $net $x [expr {$y_exit - 0.5}]
        set partinfo(pair_c,exit,$net) [list $x $y_exit]
        set partinfo(pair_c,layer,$net) m6
    }

    set x_edge [expr {$x_inner + $pitch + $hu + 3.5}]
    part_extent [expr {-$x_edge}] $y_bottom $x_edge [expr {$y_exit - 1.0}]
    part_end {t0 t1 t2 vss} top
}

# ----------------------------------------------------------------------------
# gm_cell: p side left, n side right, mirrored about x = 0
# ----------------------------------------------------------------------------
# Rows are collected first and drawn in the order that suits the wiring.
# places, where given, are the element centres; side -1 turns the gates down.
proc add_row {key elements tap {places 0} {side 1}} {
    upvar 1 rows rows
    set rows($key) [list $elements $tap $places $side]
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

# Two devices of one size with their fingers alternating A B A B, split in
# two halves around a centre group, dummies at both ends. B's drain and
# source are exchanged, so that the row is its own mirror image with A and B
# exchanged.
proc interleave_row {kind size a b rail {centre {}}} {
    set count [lindex $size 2]
    set finger_a [finger $kind $size {*}$a]
    lassign $b d g source
    set finger_b [finger $kind $size $source $g $d]
    set dummy [finger $kind $size $rail $rail $rail]
    set fingers {}
    for {set k 0} {$k < $count} {incr k} {lappend fingers $finger_a $finger_b}
    return [concat [list $dummy] [lrange $fingers 0 [expr {$count - 1}]] $centre \
        [lrange $fingers $count end] [list $dummy]]
}

# The p side's fingers left of the axis, in the order given, and the n
# side's as their mirror image right of it, drain and source exchanged,
# dummies at both ends. A side is a list of {d g s}, one for each finger.
proc split_row {kind size pside nside rail {centre {}} {left {}} {right {}}} {
    set dummy [finger $kind $size $rail $rail $rail]
    set elements [concat $left [list $dummy]]
    foreach terminals $pside {
        lappend elements [finger $kind $size {*}$terminals]
    }
    set elements [concat $elements $centre]
    foreach terminals [lreverse $nside] {
        lassign $terminals d g source
        lappend elements [finger $kind $size $source $g $d]
    }
    return [concat $elements [list $dummy] $right]
}

# count copies of one finger's terminals
proc repeat {count terminals} {
    return [lrepeat $count $terminals]
}

# A cmim square over the rows from y up: the top plate leaves on TopMetal1
# to the left, the bottom plate on Metal5 to the right, both down to Metal3.
# Returns the next free y.
proc part_mim {name side y top_net bottom_net} {
    set half [expr {$side / 2.0}]
    set yc [expr {$y + $half + 2.0}]
    place cap_cmim $name 0.0 $yc w $side l $side
    set xt [expr {-$half - 3.0}]
    hwire m6 $yc $xt [expr {-$half + 0.5}] 2.0
    rect m6 [expr {$xt - 1.0}] [expr {$yc - 1.0}] [expr {$xt + 1.0}] [expr {$yc + 1.0}]
    rect m5 [expr {$xt - 0.6}] [expr {$yc - 0.6}] [expr {$xt + 0.6}] [expr {$yc + 0.6}]
    rect via5 [expr {$xt - 0.31}] [expr {$yc - 0.31}] [expr {$xt + 0.31}] [expr {$yc + 0.31}]
    via via4 $xt $yc
    via via3 $xt $yc
    link $top_net $xt $yc
    set xb [expr {$half + 2.5}]
    set yb [expr {$yc + 2.5}]
    hwire m5 $yb $half [expr {$xb + 0.4}] 1.0
    via via4 $xb $yb
    via via3 $xb $yb
    link $bottom_net $xb $yb
    part_extent [expr {$xt - 1.0}] $y [expr {-$xt + 1.0}] [expr {$yc + $half + 0.6}]
    return [expr {$yc + $half + 2.0}]
}

proc draw_gm {{name gm_cell}} {
    global gm part
    part_begin $name
    # x is kept apart from s as well, because their coupling acts as a lead
    # in the local loop and moves the inductor's Q at 18 MHz
    set part(quiet)  {inp inn outp outn xp xn}
    # lm's tracks stay clear of the lead gates, since a coupling of one gate
    # to lm adds to that side's lead
    set part(apart)  {lm}
    set part(mirror) {inp inn outp outn xp xn sp sn cop con aop aon ccp ccn acp acn
                      d2p d2n d3p d3n atp atn axp axn}
    set part(names)  {xp xn sp sn vcg vsc lm}
    set inner        {outp inp xp sp}
    set inner_high   {outp inp xp sn}
    set part(inner)  $inner

    # output sink cascodes, split like the followers since their drains are
    # the outputs; the cascode diode, the vcg sink and the power-down
    # inverter on the axis
    add_row sinks [split_row n $gm(oc) [repeat 4 {outp vsc cop}] [repeat 4 {outn vsc con}] vss \
        [list \
            [finger n $gm(vd)  vcg vbnc svg] \
            [finger n $gm(sd)  vsc vsc asd] \
            [finger n $gm(pdn) pdb pd vss]]] vss

    # followers: M2 and M3 cascodes, with the common-mode trim and its
    # cascodes at the ends, input devices with their gates down, degeneration
    # on the axis; M2 and M3 of one side share a centroid
    add_row m23c [split_row p $gm(m2c) \
        {{sp vcg d2p} {outp vcg d3p} {outp vcg d3p} {sp vcg d2p}} \
        {{sn vcg d2n} {outn vcg d3n} {outn vcg d3n} {sn vcg d2n}} vdd \
        [list [finger p $gm(pdp) pdb pd vdd]] \
        [list [finger p $gm(cm) ccp vcmfb acp] [finger p $gm(cmc) outp vbpc ccp]] \
        [list [finger p $gm(cmc) ccn vbpc outn] [finger p $gm(cm) acn vcmfb ccn]]] vdd
    add_row input [split_row n $gm(m1) [repeat 4 {xp inp sp}] [repeat 4 {xn inn sn}] vss] \
        vss 0 -1
    add_row rdeg [list [rppd $gm(rg) sp sn]] vss {0.0}

    # lead PMOS as a cross-quad in two rows whose far channels face, so that
    # one well on lm holds both. The dummies at the ends are 1 um long: they
    # give the outer gate edges the same neighbours as the inner ones, and
    # full-length dummies would make this the widest row of the cell.
    lassign $gm(lead) w_lead l_lead fingers
    set lead_p [finger p $gm(lead) lm sp lm]
    set lead_n [finger p $gm(lead) lm sn lm]
    set lead_dummy [list p [expr {double($w_lead) / $fingers}] 1 lm lm lm]
    add_row lead_low  [list $lead_dummy $lead_p $lead_n $lead_dummy] lm 0 -1
    add_row lead_high [list $lead_dummy $lead_n $lead_p $lead_dummy] lm

    # tails, interleaved
    add_row tail [interleave_row n $gm(t) {sp vbnc atp} {sn vbnc atn} vss] vss

    # M2 and M3 with the vcg replica on the axis and the X clamps at the
    # ends, then the X sources, interleaved, with the sink-bias source
    add_row m23 [split_row p $gm(m2) \
        {{d2p xp vdd} {d3p xp vdd} {d3p xp vdd} {d2p xp vdd}} \
        {{d2n xn vdd} {d3n xn vdd} {d3n xn vdd} {d2n xn vdd}} vdd \
        [list [finger p $gm(vg) dvg dvg vdd]] \
        [list [finger p $gm(off) xp pdb vdd]] [list [finger p $gm(off) vdd pdb xn]]] vdd
    add_row xsrc [interleave_row p $gm(x) {xp vbp axp} {xn vbp axn} vdd \
        [list [finger p $gm(sf) vsc vbp asf]]] vdd

    # output sink sources, interleaved
    add_row sink_sources [interleave_row n $gm(o) {cop vbnc aop} {con vbnc aon} vss] vss

    # source degeneration and bias resistors; xrlm is two halves in series
    # so that it is no taller than xrsd
    add_row rmid [list \
        [rppd $gm(ro) vss aop] \
        [rppd $gm(rt) vss atp] \
        [rppd $gm(rvd) vss svg] \
        [rppd $gm(rt) vss atn] \
        [rppd $gm(ro) vss aon] \
    ] vss
    add_row rshort [list \
        [rppd $gm(rcm) vdd acp] \
        [rppd $gm(rcm) vdd acn] \
    ] vss
    lassign $gm(rlm) w_lm l_lm
    set half_lm [list $w_lm [expr {$l_lm / 2.0}]]
    add_row rlong [list \
        [rppd $gm(rx)  vdd axp] \
        [rppd $gm(rsf) vdd asf] \
        [rppd $gm(rsd) vss asd] \
        [rppd $half_lm vdd -] \
        [rppd $half_lm lm -] \
        [rppd $gm(rvs) vcg dvg] \
        [rppd $gm(rx)  vdd axn] \
    ] vss

    # rows carrying pair C's nets sit next to the exit, the input devices
    # first with their gates down
    set y 0.0
    foreach key {input sinks m23c rdeg lead_low lead_high lead tail m23 xsrc
                 sink_sources rmid rshort rlong bypass} {
        switch $key {
            lead   {set y [part_mim gm_cl  $gm(cl)  $y sp sn]}
            bypass {set y [part_mim gm_cvg $gm(cvg) $y vcg vdd]}
            default {
                set part(pair_tracks) [expr {$key in {sinks m23c input m23}}]
                # sn takes the gate track next to lead_high, as sp does next
                # to lead_low, so that both lead gates couple alike to lm
                set part(inner) [expr {$key eq "lead_high" ? $inner_high : $inner}]
                lassign $rows($key) elements tap places side
                if {[llength $places] > 1} {
                    set first [lindex [element_size [lindex $elements 0]] 0]
                    set x0 [expr {[lindex $places 0] - $first / 2.0}]
                } else {
                    set x0 [expr {-[row_span $elements] / 2.0}]
                }
                set y [expr {[row $x0 $y $side $elements $tap $places] + 0.6}]
                set drawn($key) $part(rows)
            }
        }
    }

    # one well over both lead rows
    lassign $part(well,$drawn(lead_low)) x1 y1 x2 y2
    lassign $part(well,$drawn(lead_high)) x3 y3 x4 y4
    rect nwell [expr {min($x1, $x3)}] $y2 [expr {max($x2, $x4)}] $y3

    # the halves of xrlm joined at their far heads
    set index $drawn(rlong)
    lassign $part(pin,${name}_e${index}_3,far) xa ya
    lassign $part(pin,${name}_e${index}_4,far) xb yb
    hwire m2 $ya $xa $xb
    part_end {inp inn outp outn vcmfb vbnc vbp vbpc pd vdd vss} bottom
}

# ============================================================================
# fl_ind: parts, the channel between the two rows, power rails
# ============================================================================
# Cell A and cell B sit side by side above the channel, 1 um apart, in the
# same orientation. Under it sit the CMFB, the holds and pair C, with pair C
# under cell B's inputs. Pair C's nets run at the bottom of the channel, cp
# on Metal4 and cn on Metal5: cp spans the distance between the cells and cn
# reaches on to the CMFB. Signals cross on Metal3 tracks and power on Metal3
# with Metal4 over it.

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

# TopVia1 from a TopMetal1 pad down to Metal5, and Via4 on to Metal4
proc stack_down {x y bottom} {
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    if {$bottom eq "m4"} {via via4 $x $y}
}

proc draw_top {} {
    global partinfo rule offset
    load fl_ind

    # channel above y = 0: pair C's nets, signal tracks, power rails
    set bus(cn) 1.2
    set bus(cp) 3.0
    set layer(cp) m4
    set layer(cn) m5
    # a and b lie next to the static pd, and a free track keeps b off the
    # bias lines
    set signals {a pd b {} vcmfb_a vbnc vbp vbpc}
    set k 0
    foreach net $signals {
        if {$net ne ""} {set slot($net) [expr {4.4 + $k * $rule(pitch)}]}
        incr k
    }
    set slot(vss) [expr {$slot([lindex $signals end]) + 1.4}]
    set slot(vdd) [expr {$slot(vss) + 2.0}]
    set y_parts [expr {$slot(vdd) + 1.4}]

    set ports {
        xa    {inp a inn b outp cp outn cn vcmfb vcmfb_a vbnc vbnc vbp vbp
               vbpc vbpc pd pd vdd vdd vss vss}
        xb    {inp cp inn cn outp b outn a vcmfb vcmb vbnc vbnc vbp vbp
               vbpc vbpc pd pd vdd vdd vss vss}
        xcmfb {vp cp vn cn vcm vcm vcmfb vcmfb_a vbn vbn pd pd vdd vdd vss vss}
        xcap  {t0 t0 t1 t1 t2 t2 vss vss cp cp cn cn}
        xhold {a a b b cp cp cn cn pdb pdb vbp vbp vbnc vbnc vdd vdd vss vss}
    }

    # upper row, the cells 1 um apart
    set x_next 10.0
    foreach {cell name} {gm_cell xa gm_cell xb} {
        lassign $partinfo($cell,box) x1 y1 x2 y2
        place_part $cell $name [expr {$x_next - $x1}] [expr {$y_parts - $y1}]
        set x_next [expr {$x_next + $x2 - $x1 + 1.0}]
    }
    set drops {}
    foreach name {xa xb} {
        foreach {local net} [dict get $ports $name] {
            lappend drops [list $net [lindex [exit_of $name $local] 0]]
        }
    }

    # lower row with its top edge at y = 0: the CMFB, the holds, pair C, 2 um
    # apart. Pair C's cn exit lines up with cell B's inn, so that cp spans no
    # more than the cells and cn only reaches further to the CMFB. The row
    # moves by the least step that keeps every Metal2 riser clear of the
    # drops from above.
    foreach net [array names slot] {set level($net) $slot($net)}
    foreach net {cp cn} {set level($net) $bus($net)}
    foreach net {t0 t1 t2 pdb vcm vbn} {set level($net) 1.0}
    set level(vcmb) [expr {$y_parts - 1.0}]
    lassign $partinfo(pair_c,box) px1 py1 px2 py2
    lassign $partinfo(cmfb_amp,box) cx1 cy1 cx2 cy2
    lassign $partinfo(fl_hold,box) hx1 hy1 hx2 hy2
    set x_hold [expr {$px1 - 2.0 - $hx2}]
    set x_cmfb [expr {$x_hold + $hx1 - 2.0 - $cx2}]
    set x_start [expr {[lindex [exit_of xb inn] 0] - [lindex $partinfo(pair_c,exit,cn) 0]}]
    for {set step 0} {1} {incr step} {
        set x_mid [expr {$x_start + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.2}]
        set lower [list \
            cmfb_amp [expr {$x_mid + $x_cmfb}] \
            fl_hold  [expr {$x_mid + $x_hold}] \
            pair_c   $x_mid]
        set clear 1
        foreach {cell dx} $lower name {xcmfb xhold xcap} {
            foreach {local net} [dict get $ports $name] {
                if {$cell eq "pair_c" && $net in {cp cn}} continue
                set x [expr {[lindex $partinfo($cell,exit,$local) 0] + $dx}]
                foreach drop $drops {
                    lassign $drop net_above x_above
                    if {abs($x - $x_above) < 0.6 && $level($net) + 0.7 > $level($net_above)} {
                        set clear 0
                    }
                }
            }
        }
        if {$clear} break
    }
    foreach {cell dx} $lower name {xcmfb xhold xcap} {
        lassign $partinfo($cell,box) x1 y1 x2 y2
        place_part $cell $name $dx [expr {-$y2}]
    }

    # drops and risers from every exit to its slot; pair C's nets go to their
    # lines at the bottom of the channel. Exits on Metal5 (quiet nets) stay on
    # Metal5 across the channel, except cp from below, which turns to Metal4
    # under the cn line.
    foreach {name map} $ports {
        lassign $offset($name) cell
        foreach {local net} $map {
            lassign [exit_of $name $local] x y
            set from $partinfo($cell,layer,$local)
            if {$name eq "xcap" && $net in {cp cn}} {
                vwire m6 $x $y $bus($net) 2.0
                stack_down $x $bus($net) $layer($net)
                set stack($net) $x
            } elseif {$net in {cp cn} && $y > 0} {
                vwire m5 $x $y $bus($net)
                if {$net eq "cp"} {via via4 $x $bus($net)}
            } elseif {$net in {cp cn}} {
                if {$net eq "cp"} {via via4 $x $y}
                vwire $layer($net) $x $y $bus($net)
            } elseif {$from eq "m5"} {
                vwire m5 $x $y $slot($net)
                via via4 $x $slot($net)
                via via3 $x $slot($net)
            } elseif {![info exists slot($net)]} {
                # a port of one part alone is labelled on its exit
                vwire m2 $x $y $level($net)
                label_on m2 $net $x [expr {($y + $level($net)) / 2.0}]
                continue
            } else {
                vwire m2 $x $y $slot($net)
                via via2 $x $slot($net)
            }
            lappend reach($net) $x
        }
    }

    # tracks, pair C's lines, power on Metal4 and Metal5
    set x_min 1e9
    set x_max -1e9
    foreach net [array names reach] {
        set xs [lsort -real $reach($net)]
        set x1 [expr {[lindex $xs 0] - 1.0}]
        set x2 [expr {[lindex $xs end] + 1.0}]
        if {$net in {cp cn}} {
            # pair C's lines end at their last vias
            set x1 [expr {[lindex $xs 0] - 0.15}]
            set x2 [expr {[lindex $xs end] + 0.15}]
            hwire $layer($net) $bus($net) $x1 $x2
            # an exit next to pair C's stack joins its pad, against a notch
            foreach x $xs {
                if {abs($x - $stack($net)) < 1.5} {
                    foreach metal [lsort -unique [list m5 $layer($net)]] {
                        rect $metal [expr {min($x - 0.15, $stack($net) - 0.5)}] \
                            [expr {$bus($net) - 0.5}] [expr {max($x + 0.15, $stack($net) + 0.5)}] \
                            [expr {$bus($net) + 0.5}]
                    }
                }
            }
            box [um $x1] [um [expr {$bus($net) - 0.1}]] [um [expr {$x1 + 0.2}]] [um [expr {$bus($net) + 0.1}]]
            label $net c $layer($net)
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
        hwire m3 $slot($net) $x_min $x_max 1.2
        hwire m4 $slot($net) $x_min $x_max 1.2
        for {set x [expr {$x_min + 1.0}]} {$x < $x_max - 1.0} {set x [expr {$x + 5.0}]} {
            rect via3 [expr {$x - 0.1}] [expr {$slot($net) - 0.1}] \
                [expr {$x + 0.1}] [expr {$slot($net) + 0.1}]
        }
        label_on m4 $net [expr {$x_min + 0.5}] $slot($net)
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

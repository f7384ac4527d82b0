drc off
box 0 0 0 0

# GRID AND GEOMETRY HELPERS
proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }
proc um {v} { return "[format %.3f [snap $v]]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# cut regions are 0.2 um with 0.3 um metal pads on both sides; a lone pad in a via stack
# is 0.4 um for the minimum metal area
proc via {kind x y {half 0.15}} {
    array set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach layer $metals($kind) { square $layer $x $y $half }
    square $kind $x $y 0.1
}

proc vline {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

# DEVICE CELLS
# One cell per parameter set. Gates are tied along their top contacts, source and drain
# columns get the generator's Metal2 stubs, and gate Metal2 is drawn here.
array set cellcache {}
proc devcell {device args} {
    global cellcache
    set key "$device $args"
    if {![info exists cellcache($key)]} {
        set cellcache($key) [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    return $cellcache($key)
}

proc mos {type w l nf} {
    return [devcell sg13_lv_$type w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        conn_gates 1 viagate 0 viasrc 100 viadrn 100]
}

# ROWS
# A row holds device records in its own coordinates (x along the row, y = 0 on the device
# centre line) and the pins that leave it: {net x y up|down}. Every pin leaves its row as a
# straight Metal2 line to a Metal3 track of its net in the channel above or below. Each net
# has one Metal4 spine left of the rows, and all its tracks run to it.
array set rows {}
proc row_new {name} {
    global rows
    set rows($name,cells) {}
    set rows($name,pins) {}
    set rows($name,paint) {}
    set rows($name,top) 0.0
    set rows($name,bottom) 0.0
}

proc row_extent {name top bottom} {
    global rows
    set rows($name,top) [expr {max($rows($name,top), $top)}]
    set rows($name,bottom) [expr {min($rows($name,bottom), $bottom)}]
}

proc row_pin {name net x y dir} {
    global rows
    lappend rows($name,pins) [list $net $x $y $dir]
}

proc row_paint {name args} {
    global rows
    lappend rows($name,paint) $args
}

# A MOS in a row. columns: one net per source/drain column, left to right (the generator puts
# the drain on column 0). Long devices send drains up and sources down, with the gate via
# between columns 0 and 1; short ones send both columns down and the gate up from the middle.
proc place_mos {row x type w l nf columns gate} {
    global rows
    set cell [mos $type $w $l $nf]
    lappend rows($row,cells) [list $cell $x 0]
    set pitch [expr {$l + 0.38}]
    set short [expr {$l < 0.5}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$short || $k % 2} {
            set dir down
        } else {
            set dir up
        }
        row_pin $row [lindex $columns $k] $cx 0.0 $dir
    }
    set gx [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    if {$short} {
        set gy [expr {$w / 2.0 + 0.25}]
        row_paint $row metal1 [expr {$gx - 0.15}] [expr {$w / 2.0 + 0.045}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
    } else {
        set gy [expr {$w / 2.0 + 0.055}]
        row_paint $row metal1 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
    }
    row_paint $row via1 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
    row_paint $row metal2 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
    row_pin $row $gate $gx $gy up
    row_extent $row [expr {$w / 2.0 + 0.45}] [expr {-$w / 2.0 - 0.1}]
}

# A well of its own around one PMOS, with an n-tap strip under it tied to source column k.
# The generator's guard ring sits too close to the gates for pSD.i, so the strip is drawn here.
proc own_well {row x l nf w k} {
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0 + 0.8}]
    set ty [expr {-$w / 2.0 - 1.6}]
    row_paint $row nwell [expr {$x - $half}] [expr {$ty - 0.6}] [expr {$x + $half}] [expr {$w / 2.0 + 1.0}]
    row_paint $row nsubdiff [expr {$x - $half + 0.4}] [expr {$ty - 0.2}] [expr {$x + $half - 0.4}] [expr {$ty + 0.2}]
    row_paint $row nsubdiffcont [expr {$x - $half + 0.52}] [expr {$ty - 0.08}] [expr {$x + $half - 0.52}] [expr {$ty + 0.08}]
    row_paint $row metal1 [expr {$x - $half + 0.47}] [expr {$ty - 0.08}] [expr {$x + $half - 0.47}] [expr {$ty + 0.08}]
    set cx [expr {$x + ($k - $nf / 2.0) * $pitch}]
    row_paint $row metal1 [expr {$cx - 0.15}] [expr {$ty - 0.15}] [expr {$cx + 0.15}] [expr {$ty + 0.15}]
    row_paint $row via1 [expr {$cx - 0.1}] [expr {$ty - 0.1}] [expr {$cx + 0.1}] [expr {$ty + 0.1}]
    row_paint $row metal2 [expr {$cx - 0.15}] [expr {$ty - 0.15}] [expr {$cx + 0.15}] [expr {$ty + 0.15}]
    row_extent $row [expr {$w / 2.0 + 1.0}] [expr {$ty - 0.6}]
}

# Substrate or well tap strip under a row, tied to net with a pin at its left end.
proc tap_strip {row type x1 x2 y net} {
    if {$type eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    row_paint $row $diff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    row_paint $row $cont [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
    row_paint $row metal1 [expr {$x1 + 0.07}] [expr {$y - 0.15}] [expr {$x1 + 0.37}] [expr {$y + 0.15}]
    row_paint $row metal1 [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    set vx [expr {$x1 + 0.22}]
    row_paint $row via1 [expr {$vx - 0.1}] [expr {$y - 0.1}] [expr {$vx + 0.1}] [expr {$y + 0.1}]
    row_paint $row metal2 [expr {$vx - 0.15}] [expr {$y - 0.15}] [expr {$vx + 0.15}] [expr {$y + 0.15}]
    row_pin $row $net $vx $y down
    row_extent $row 0 [expr {$y - 0.4}]
}

# An rppd strip: pins at both heads, the upper one up, the lower one down, or none where a
# strap joins series pieces.
proc place_rppd {row x w l top bottom} {
    global rows
    set cell [devcell rppd w $w l $l m 1 nx 1 guard 0 bar 0]
    lappend rows($row,cells) [list $cell $x 0]
    set head [expr {$l / 2.0 + 0.24}]
    if {$top ne ""} { row_pin $row $top $x $head up }
    if {$bottom ne ""} { row_pin $row $bottom $x [expr {-$head}] down }
    row_extent $row [expr {$head + 0.3}] [expr {-$head - 0.3}]
}

proc rppd_strap {row x1 x2 y} { row_paint $row metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }

# A MIM unit with its pads under it: the bottom plate by a Metal5 tab, the top plate by a
# TopMetal1 tab and a TopVia1, each stacked down to Metal2.
proc place_mim {row x size top bottom} {
    global rows
    # the generator stops cap_cmim at 30 um a side, which the kit's rules do not
    set cell [devcell cap_cmim w $size l $size lmax 40 wmax 40]
    lappend rows($row,cells) [list $cell $x 0]
    set h [expr {$size / 2.0 + 0.6}]
    set t [expr {$size > 20 ? 8.0 : 4.0}]
    set py [expr {-$h - 2.5}]
    row_paint $row metal5 [expr {$x - $t - 1.0}] [expr {$py - 0.5}] [expr {$x - $t + 1.0}] [expr {-$h + 0.5}]
    row_paint $row metal6 [expr {$x + $t - 1.0}] [expr {$py - 1.0}] [expr {$x + $t + 1.0}] [expr {-$h + 2.0}]
    row_paint $row metal5 [expr {$x + $t - 0.41}] [expr {$py - 0.41}] [expr {$x + $t + 0.41}] [expr {$py + 0.41}]
    row_paint $row via5 [expr {$x + $t - 0.31}] [expr {$py - 0.31}] [expr {$x + $t + 0.31}] [expr {$py + 0.31}]
    foreach {px net} [list [expr {$x - $t}] $bottom [expr {$x + $t}] $top] {
        foreach kind {via4 via3 via2} { row_paint $row stack $kind $px $py }
        row_pin $row $net $px $py down
    }
    row_extent $row $h [expr {$py - 1.2}]
}

# UNIT MIRROR ROWS
# 1u/2u NMOS units: 36 for the reference, 3 x 52 for the trimmed tails, 20 for the CMFB tail.
# Tails a, b and c are interleaved unit by unit in every bit, the reference and CMFB units
# are spread evenly among them, and a row ends in dummies.
set tail_out {a snp b snn c vpb}
set tails {}
foreach {bit count} {5 16 4 8 3 4 2 2 1 1 0 21} {
    for {set i 0} {$i < $count} {incr i} {
        foreach tail {a b c} { lappend tails "xt${tail}_n$bit" }
    }
}
set others {}
for {set i 0} {$i < 18} {incr i} { lappend others ibias ncs ibias }
lappend others ncs ncs
set units {}
set total [expr {[llength $tails] + [llength $others]}]
set n_other [llength $others]
for {set i 0} {$i < $total} {incr i} {
    if {($i + 1) * $n_other / $total > $i * $n_other / $total} {
        set others [lassign $others unit]
    } else {
        set tails [lassign $tails unit]
    }
    lappend units $unit
}

set unit_pitch 3.4
for {set r 0} {$r < 4} {incr r} {
    set row unit$r
    row_new $row
    set list [concat vss [lrange $units [expr {$r * 53}] [expr {$r * 53 + 52}]] vss]
    set x 2.0
    foreach drain $list {
        set gate [expr {$drain eq "vss" ? "vss" : "ibias"}]
        place_mos $row $x nmos 1 2 1 [list $drain vss] $gate
        set x [expr {$x + $unit_pitch}]
    }
    tap_strip $row p 0.0 [expr {$x - 1.0}] -1.6 vss
}

# NMOS ROW: CMFB, PFA NMOS PAIR, RESET SWITCH, TEST TAPS, TAIL SWITCHES
row_new nmos
place_mos nmos 10.0 nmos 4 16 1 {v1p vss} cmfb_in
place_mos nmos 21.0 nmos 2 1 1 {ncm ncs} v1p
place_mos nmos 24.0 nmos 4 1 1 {cmfb_out ncs} vref
place_mos nmos 27.0 nmos 2 1 1 {ncm ncs} v1n
place_mos nmos 38.0 nmos 4 16 1 {v1n vss} cmfb_in
set x 50.0

# common centroid a b b a in 5u fingers between dummies
foreach unit {d a b b a d} {
    switch $unit {
        a { place_mos nmos $x nmos 5 1 1 {v1p snp} v1n }
        b { place_mos nmos $x nmos 5 1 1 {v1n snn} v1p }
        d { place_mos nmos $x nmos 5 1 1 {vss vss} vss }
    }
    set x [expr {$x + 3.0}]
}
set x [expr {$x + 1.0}]

foreach {w d g s} {2 v1p c1_short v1n  0.5 c1_short_b c1_short vss  1 v1p tp_on atp  1 v1n tp_on atn  0.5 tp_on_b tp_on vss} {
    place_mos nmos $x nmos $w 0.13 1 [list $d $s] $g
    set x [expr {$x + 1.6}]
}
foreach {tail out} $tail_out {
    foreach {bit w gate} {0 4 vdd 1 1 trim0 2 1 trim1 3 1 trim2 4 2 trim3 5 4 trim4} {
        place_mos nmos $x nmos $w 0.13 1 [list $out xt${tail}_n$bit] $gate
        set x [expr {$x + 1.6}]
    }
}
tap_strip nmos p 0.0 [expr {$x + 1.0}] -3.6 vss

# PMOS ROW IN THE VDD WELL: TAILS, CMFB LOADS, RESET SWITCH, TEST TAPS
# tails p, n and the diode d in 8u/4u finger pairs, p n d d n p twice between dummies x
row_new pmos
set x 8.0
foreach unit {x p n d d n p p n d d n p x} {
    switch $unit {
        p { place_mos pmos $x pmos 8 4 2 {spp vdd spp} vpb }
        n { place_mos pmos $x pmos 8 4 2 {spn vdd spn} vpb }
        d { place_mos pmos $x pmos 8 4 2 {vpb vdd vpb} vpb }
        x { place_mos pmos $x pmos 8 4 2 {vdd vdd vdd} vdd }
    }
    set x [expr {$x + 10.0}]
}
place_mos pmos $x pmos 4 1 1 {ncm vdd} ncm;       set x [expr {$x + 3.0}]
place_mos pmos $x pmos 4 1 1 {cmfb_out vdd} ncm;  set x [expr {$x + 3.0}]
foreach {w d g s} {4 v1p c1_short_b v1n  1 c1_short_b c1_short vdd  1 v1p tp_on_b atp  1 v1n tp_on_b atn  1 tp_on_b tp_on vdd} {
    place_mos pmos $x pmos $w 0.13 1 [list $d $s] $g
    set x [expr {$x + 1.6}]
}
set pmos_right [expr {$x + 1.0}]
tap_strip pmos n 1.0 $pmos_right -5.6 vdd
row_paint pmos nwell 0.0 -6.4 [expr {$pmos_right + 1.0}] 5.2

# RESISTORS
# Each strip of R1 and of the degeneration is two series halves in a common centroid,
# a b b a between shorted dummies; the halves meet through a track above the row.
row_new res
set x 3.0
foreach {piece l top bottom} {
    dummy 53.5 vss vss  dn 53.5 rdn_mid snp  dp 53.5 rdp_mid spp  dp 53.5 rdp_mid spn  dn 53.5 rdn_mid snn  dummy 53.5 vss vss
    dummy 36.85 vss vss  ap 36.85 r1p_mid vinp  an 36.85 r1n_mid vinn  an 36.85 r1n_mid v1n  ap 36.85 r1p_mid v1p  dummy 36.85 vss vss
} {
    place_rppd res $x 1 $l $top $bottom
    set x [expr {$x + 3.0}]
}

# 0.48 V divider in series pieces of 33.6u and 31.2u, joined by straps at alternate ends
set x [expr {$x + 1.0}]
set head [expr {33.6 / 2.0 + 0.24}]
foreach {k top bottom} {0 "" vrefn  1 "" ""  2 "" ""  3 "" vref} {
    place_rppd res $x 0.5 33.6 $top $bottom
    if {$k % 2 == 0} { rppd_strap res $x [expr {$x + 2.5}] $head } elseif {$k < 3} { rppd_strap res $x [expr {$x + 2.5}] -$head }
    set x [expr {$x + 2.5}]
}
set head [expr {31.2 / 2.0 + 0.24}]
foreach k {0 1 2 3 4 5 6 7} {
    set bottom [expr {$k == 0 ? "vref" : ($k == 7 ? "vrefp" : "")}]
    place_rppd res $x 0.5 31.2 "" $bottom
    if {$k % 2 == 0} { rppd_strap res $x [expr {$x + 2.5}] $head } elseif {$k < 7} { rppd_strap res $x [expr {$x + 2.5}] -$head }
    set x [expr {$x + 2.5}]
}

# PFA PMOS PAIR, RIGHT OF THE RESISTORS
# each 8u/1u finger pair sits in its own well tied to its source (body on source)
set x [expr {$x + 5.0}]
foreach unit {x a b b a b a a b x} {
    switch $unit {
        a { place_mos res $x pmos 8 1 2 {v1p spp v1p} v1n }
        b { place_mos res $x pmos 8 1 2 {v1n spn v1n} v1p }
        x { place_mos res $x pmos 8 1 2 {vdd vdd vdd} vdd }
    }
    own_well res $x 1 2 8 1
    set x [expr {$x + 6.5}]
}

# MIM CAPACITORS
# C1 as a b b a, a = xc1a/xc1c (top plate v1p), b = xc1b/xc1d (top plate v1n); then the CMFB pole cap
row_new mim
set x 20.0
foreach unit {a b b a} {
    if {$unit eq "a"} { place_mim mim $x 32.6 v1p v1n } else { place_mim mim $x 32.6 v1n v1p }
    set x [expr {$x + 40.0}]
}
place_mim mim [expr {$x - 8.0}] 15 cmfb_out vss

# CHANNELS AND ROW HEIGHTS
# Tracks of pins that come from below fill a channel from the bottom, those from above from the top.
set order {unit0 unit1 unit2 unit3 nmos pmos res mim}
set track_pitch 0.6
set nchan [expr {[llength $order] + 1}]
for {set c 0} {$c < $nchan} {incr c} { set below($c) {}; set above($c) {} }
set r 0
foreach row $order {
    foreach pin $rows($row,pins) {
        lassign $pin net px py dir
        if {$dir eq "up"} {
            set c [expr {$r + 1}]
            if {[lsearch -exact $below($c) $net] < 0} { lappend below($c) $net }
        } else {
            if {[lsearch -exact $above($r) $net] < 0} { lappend above($r) $net }
        }
    }
    incr r
}

# Both nets of a differential pair run side by side between two vss tracks, so that both see
# the same neighbours: v1, the inputs and the PFA's sources.
set pairs {{v1p v1n} {vinp vinn} {snp snn} {spp spn}}
proc shield {nets} {
    global pairs
    set out {}
    foreach pair $pairs {
        set here [lmap net $pair { expr {$net in $nets ? $net : [continue]} }]
        if {$here eq ""} { continue }
        set nets [lmap net $nets { expr {$net in $pair ? [continue] : $net} }]
        set out [concat $out vss:[lindex $pair 0]:1 $here vss:[lindex $pair 0]:2]
    }
    return [concat $out $nets]
}
for {set c 0} {$c < $nchan} {incr c} {
    set below($c) [shield $below($c)]
    set above($c) [shield $above($c)]
}

set y 0.0
set r 0
for {set c 0} {$c < $nchan} {incr c} {
    set chan_bottom($c) $y
    set n [expr {[llength $below($c)] + [llength $above($c)]}]
    set y [expr {$y + 1.5 + $n * $track_pitch + 1.0}]
    set i 0
    foreach net $below($c) { set track($c,below,$net) [expr {$chan_bottom($c) + 1.0 + $i * $track_pitch}]; incr i }
    foreach net $above($c) { set track($c,above,$net) [expr {$chan_bottom($c) + 1.0 + $i * $track_pitch}]; incr i }
    if {$c < [llength $order]} {
        set row [lindex $order $c]
        set row_y($row) [expr {$y - $rows($row,bottom)}]
        set y [expr {$row_y($row) + $rows($row,top) + 1.0}]
    }
}

# PLACEMENT AND WIRING
load budra_int1
select top cell
array set span {}
proc extend {key x} {
    global span
    if {![info exists span($key)]} { set span($key) [list $x $x] }
    lassign $span($key) lo hi
    set span($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

set r 0
foreach row $order {
    set y0 $row_y($row)
    foreach record $rows($row,cells) {
        lassign $record cell cx cy
        box [um $cx] [um [expr {$y0 + $cy}]] [um $cx] [um [expr {$y0 + $cy}]]
        getcell $cell child 0 0 parent [um $cx] [um [expr {$y0 + $cy}]]
    }
    foreach item $rows($row,paint) {
        if {[lindex $item 0] eq "stack"} {
            lassign $item - kind px py
            via $kind $px [expr {$y0 + $py}] 0.2
        } else {
            lassign $item layer x1 y1 x2 y2
            rect $layer $x1 [expr {$y0 + $y1}] $x2 [expr {$y0 + $y2}]
        }
    }
    foreach pin $rows($row,pins) {
        lassign $pin net px py dir
        if {$dir eq "up"} { set c [expr {$r + 1}]; set side below } else { set c $r; set side above }
        set ty $track($c,$side,$net)
        vline metal2 $px [expr {$y0 + $py}] $ty
        via via2 $px $ty
        extend "$c,$side,$net" $px
    }
    incr r
}

# shield tracks cover the pair tracks beside them
for {set c 0} {$c < $nchan} {incr c} {
    foreach side {below above} {
        foreach pair $pairs {
            foreach net $pair {
                if {![info exists span($c,$side,$net)]} { continue }
                foreach end {1 2} { foreach x $span($c,$side,$net) { extend "$c,$side,vss:[lindex $pair 0]:$end" $x } }
            }
        }
    }
}

# spines, one per net, left of the rows
set nets {}
foreach key [array names span] {
    lassign [split $key ,] c side net
    set net [lindex [split $net :] 0]
    if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
}
# the spines of each pair side by side between two alike quiet nets, so that both see the same neighbours
set first {atp vinp v1p v1n vinn atn  trim0 snp snn trim1  trim2 spp spn trim3}
set nets [concat $first [lsort [lmap net $nets { expr {$net in $first ? [continue] : $net} }]]]
set spine_x {}
set i 0
foreach net $nets {
    dict set spine_x $net [expr {-2.0 - $i * 0.8}]
    incr i
}
array set spine_span {}
foreach key [array names span] {
    lassign [split $key ,] c side track_net
    set ty $track($c,$side,$track_net)
    set net [lindex [split $track_net :] 0]
    set sx [dict get $spine_x $net]
    lassign $span($key) lo hi
    hline metal3 $ty $sx $hi
    via via3 $sx $ty
    if {![info exists spine_span($net)]} { set spine_span($net) [list $ty $ty] }
    lassign $spine_span($net) lo hi
    set spine_span($net) [list [expr {min($lo, $ty)}] [expr {max($hi, $ty)}]]
}
set top_y [expr {$row_y(mim) + $rows(mim,top)}]
foreach net $nets {
    set sx [dict get $spine_x $net]
    lassign $spine_span($net) lo hi
    vline metal4 $sx $lo $top_y 0.3
}

# PORTS
set ports {vinp vinn v1p v1n atp atn trim0 trim1 trim2 trim3 trim4 c1_short tp_on ibias vrefp vrefn cmfb_out cmfb_in vdd vss}
set index 1
foreach net $ports {
    set sx [dict get $spine_x $net]
    box [um [expr {$sx - 0.15}]] [um [expr {$top_y - 0.3}]] [um [expr {$sx + 0.15}]] [um $top_y]
    label $net n metal4
    port make $index
    incr index
}

# OUTPUT
file mkdir build/layout
select top cell
gds write build/layout/budra_int1.gds
puts "budra_int1: [llength $nets] nets, [array size span] tracks"
quit -noprompt

# hbc_core: the drawn core of hawburstclock (hbc_bias, hbc_dac, hbc_ring), IHP SG13G2.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/hbc_core.tcl          (HBC_OUT = output folder, default build/layout)
#
# Every device comes from the kit's Magic generators (sg13g2::sg13_lv_nmos, _pmos, rsil, rppd,
# cap_cmim). The three leaves are sub-cells; each is a stack of device rows. A row's drain,
# source and resistor-top terminals rise on Metal2 to Metal3 tracks above the row, its gates,
# resistor bottoms and substrate ties fall to Metal3 tracks below it. A net that lies in more
# than one channel of a leaf is joined by one Metal4 jumper; the core's ports and the nets
# between the leaves (nbias, vbn, vbp) run on Metal4 spines at the core's left edge, drawn in
# hbc_core. Net names are the schematic's (build/xschem/hbc_{bias,dac,ring}.spice).
#
# Matching, as the schematic asks:
#   hbc_bias  the 1:8 pair M1:M2 as 18 equal 10u/2u units, interdigitated
#             D 4xM2 M1 8xM2 M1 4xM2 D (D = dummy, all terminals on VSS), the rsil resistor
#             folded beside it as 25 series strips of 100 um with a dummy strip at each end.
#   hbc_dac   the 31 code units and the 24 base units (all 0.5u/20u, each its own device) in one
#             4 x 14 common-centroid array (point-symmetric about its centre) with a dummy unit
#             at both ends of every row; each code unit's switch pair sits beside it. The rppd
#             resistor as 20 series strips of 100 um with dummies.
#   hbc_ring  seven stages in a row (PMOS over NMOS), placed 0 6 1 5 2 4 3 so that each stage
#             drives the next over one or two slots (no long return wire); stages 1..6 are
#             identical slots, stage 0 holds the NAND's second input and the start pull-down
#             pair too; every tap buffer sits alike in its slot (equal tap wiring).
# Substrate: a p-tap strip under every NMOS run (N+ areas at most a few um from a tie; LU.b asks
# 20 um) and an n-tap strip inside every PMOS run's NWell.

set out [expr {[info exists ::env(HBC_OUT)] ? $::env(HBC_OUT) : "build/layout"}]
file mkdir $out
drc off
snap internal
# a fixed seed: the generated cells' names, and so the GDS, repeat from build to build
catch {random seed 20261225}

# ---------------------------------------------------------------- helpers
proc g {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc rect {x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
}
proc paintr {layer x1 y1 x2 y2} {rect $x1 $y1 $x2 $y2; paint $layer}
# a via of the kit's minimum size centred on (x, y), with the kit's own enclosures
proc via {n x y} {
    set x [g $x]; set y [g $y]
    rect [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    switch $n {
        1 {sg13g2::via1_draw horz}
        2 {sg13g2::via2_draw}
        3 {sg13g2::via3_draw}
        4 {sg13g2::via4_draw}
        5 {sg13g2::via5_draw}
    }
    units microns
}

# Label positions of a generated cell, relative to its lower-left corner (cached per cell).
array set labcache {}
proc labels_of {def} {
    global labcache
    if {[info exists labcache($def)]} {return $labcache($def)}
    set parent $::curcell
    load $def
    select top cell
    set bb [box values]
    set res [list bbox [list 0 0 [expr {[lindex $bb 2] - [lindex $bb 0]}] \
                                [expr {[lindex $bb 3] - [lindex $bb 1]}]]]
    foreach lab {D G S R1 R2 C1 C2 D1 D2} {
        box values -999um -999um -999um -999um
        catch {findlabel $lab}
        set b [box values]
        if {[lindex $b 0] > -900} {
            if {1} {
                lappend res $lab [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0 - [lindex $bb 0]}] \
                                       [expr {([lindex $b 1] + [lindex $b 3]) / 2.0 - [lindex $bb 1]}]]
            }
        }
    }
    load $parent
    set labcache($def) $res
    return $res
}

# Make one generated device at the origin; return {inst def width height labels}.
set nmade 0
proc make {name gen params} {
    # a staging place of its own (Magic refuses an exact copy on top of another)
    incr ::nmade
    box values [expr {-20000 + $::nmade}]um 0 [expr {-20000 + $::nmade}]um 0
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    set def [instance list celldef $name]
    set lab [labels_of $def]
    select cell $name
    set bb [box values]
    return [list $name $def [expr {[lindex $bb 2] - [lindex $bb 0]}] \
                [expr {[lindex $bb 3] - [lindex $bb 1]}] $lab]
}
# Move instance so that its bounding box's lower-left corner is at (x, y).
proc place {name x y} {
    select cell $name
    set bb [box values]
    set dx [g [expr {$x - [lindex $bb 0]}]]
    set dy [g [expr {$y - [lindex $bb 1]}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}


# ---------------------------------------------------------------- device rows
# A row element is one of
#   {n NAME W L D G S}  nmos (lv)     {p NAME W L D G S}  pmos (lv)
#   {rsil NAME W L TOP BOTTOM}, {rppd ...}  one resistor strip, terminals at top and bottom
#   {dpant NAME NET}  the kit's antenna diode (dpantenna, 0.45u x 0.45u) from NET to its own
#                     NWell on VDD, in an nmos run
#   {gap UM}  empty space    {align X}  empty space up to x = X
# A dummy has every terminal on VSS (nmos, resistor) or VDD (pmos). D and S rise to the channel
# above the row, G falls to the one below; a resistor's top rises, its bottom falls.
proc mosparams {w l} {
    return [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 doports 1]
}
proc resparams {w l} {
    return [list w $w l $l m 1 nx 1 guard 0 bar 0 vias 0 doports 1]
}
proc diodeparams {} {
    return [list w 0.45 l 0.45 nx 1 ny 1 doports 1]
}

# Make a row's devices and find their x places; nothing is final in y yet.
# Returns {height items runs up dn}: items {name x}, runs {kind xa xb}, and terminals
# {net x dy metalwidth} with dy from the row's bottom.
proc rowprep {elems} {
    set x 0.0
    set items {}
    set runs {}
    set cur {}
    set up {}
    set dn {}
    set height 0.0
    foreach e $elems {
        set kind [lindex $e 0]
        if {$kind eq "gap"} {set x [expr {$x + [lindex $e 1]}]; continue}
        if {$kind eq "align"} {set x [expr {max($x, [lindex $e 1])}]; continue}
        set name [lindex $e 1]
        switch $kind {
            n {set d [make $name sg13_lv_nmos [mosparams [lindex $e 2] [lindex $e 3]]]}
            p {set d [make $name sg13_lv_pmos [mosparams [lindex $e 2] [lindex $e 3]]]}
            dpant {set d [make $name dpantenna [diodeparams]]}
            default {set d [make $name $kind [resparams [lindex $e 2] [lindex $e 3]]]}
        }
        lassign $d - - wd ht lab
        set tk [expr {$kind eq "p" ? "p" : "n"}]
        if {$cur ne "" && [lindex $cur 0] ne $tk} {
            lappend runs $cur
            set cur {}
            set x [expr {$x + 2.0}]
        }
        lappend items [list $name $x]
        if {$cur eq ""} {set cur [list $tk $x [expr {$x + $wd}]]} else {lset cur 2 [expr {$x + $wd}]}
        if {$ht > $height} {set height $ht}
        if {$kind eq "n" || $kind eq "p"} {
            foreach {ln net side} [list D [lindex $e 4] up S [lindex $e 6] up G [lindex $e 5] dn] {
                lassign [dict get $lab $ln] lx ly
                lappend $side [list $net [expr {$x + $lx}] $ly 0.3]
            }
        } elseif {$kind eq "dpant"} {
            # the diode's own via1 sits on its centre, inside its n-tap ring: the terminal leaves
            # on Metal2; the ring (the NWell) falls to VDD in Metal1 beside it
            lassign [dict get $lab D1] lx ly
            lappend dn [list [lindex $e 2] [expr {$x + $lx}] $ly m2]
            lassign [dict get $lab D2] lx ly
            lappend dn [list VDD [expr {$x + $lx + 0.5}] $ly 0.3]
        } else {
            foreach {ln net side} [list R1 [lindex $e 4] up R2 [lindex $e 5] dn] {
                lassign [dict get $lab $ln] lx ly
                lappend $side [list $net [expr {$x + $lx}] $ly 0.46]
            }
        }
        # rppd: its outline is the poly alone; EXTBlock and SalBlock reach 0.2 um further.
        # dpantenna: its outline is its NWell, and two NWells keep 0.62 um apart (NW.b)
        set x [expr {$x + $wd + ($kind in {rppd dpant} ? 1.0 : 0.6)}]
    }
    if {$cur ne ""} {lappend runs $cur}
    foreach r $runs {
        lassign $r tk xa xb
        lappend dn [list [expr {$tk eq "p" ? "VDD" : "VSS"}] [expr {$xa - 0.25}] -1.0 tie]
    }
    return [list $height $items $runs $up $dn]
}

# Place a prepared row with its bottom at y0 and draw its tie strips (and pmos wells).
proc rowdraw {prep y0} {
    lassign $prep height items runs
    foreach it $items {place [lindex $it 0] [lindex $it 1] $y0}
    set ytie [expr {$y0 - 1.0}]
    foreach r $runs {
        lassign $r tk xa xb
        set xl [expr {$xa - 0.5}]
        set xr [expr {$xb + 0.2}]
        if {$tk eq "p"} {
            paintr nwell [expr {$xa - 0.8}] [expr {$ytie - 0.6}] [expr {$xb + 0.6}] [expr {$y0 + $height + 0.3}]
            paintr nsd $xl [expr {$ytie - 0.18}] $xr [expr {$ytie + 0.18}]
            paintr nsc [expr {$xl + 0.1}] [expr {$ytie - 0.08}] [expr {$xr - 0.1}] [expr {$ytie + 0.08}]
        } else {
            paintr psd $xl [expr {$ytie - 0.18}] $xr [expr {$ytie + 0.18}]
            paintr psc [expr {$xl + 0.1}] [expr {$ytie - 0.08}] [expr {$xr - 0.1}] [expr {$ytie + 0.08}]
        }
        paintr metal1 [expr {$xl + 0.05}] [expr {$ytie - 0.13}] [expr {$xr - 0.05}] [expr {$ytie + 0.13}]
    }
}

# Track assignment in one channel: each net's span (to its spine or jumper too), packed
# left to right onto the fewest Metal3 tracks. Returns {net {track lo hi} ...}.
proc pack {terms} {
    global spinex jumpnet
    set lo [dict create]
    set hi [dict create]
    foreach t $terms {
        lassign $t net x
        if {![dict exists $lo $net] || $x < [dict get $lo $net]} {dict set lo $net $x}
        if {![dict exists $hi $net] || $x > [dict get $hi $net]} {dict set hi $net $x}
    }
    set spans {}
    foreach net [dict keys $lo] {
        set a [dict get $lo $net]
        set b [dict get $hi $net]
        if {[info exists spinex($net)]} {set a $spinex($net)}
        if {[info exists jumpnet($net)]} {
            set a [expr {min($a, $jumpnet($net))}]
            set b [expr {max($b, $jumpnet($net))}]
        }
        # a track at least 0.8 um long (Metal3 minimum area)
        if {$b - $a < 0.3} {set b [expr {$a + 0.3}]}
        lappend spans [list $net $a $b]
    }
    set spans [lsort -real -index 1 $spans]
    set ends {}
    set res [dict create]
    # nbias, where a channel holds it, takes the track next to the row and VSS the one beyond it
    # as a shield, so that no code line runs beside it: a code line's coupling kicks nbias (about
    # 10 pF, tau about 1 us) at every code step (doc/failures.md).
    set i [lsearch -index 0 $spans nbias]
    if {$i >= 0} {
        lassign [lindex $spans $i] - na nb
        set spans [lreplace $spans $i $i]
        set va [expr {[info exists spinex(VSS)] ? $spinex(VSS) : $na}]
        set vb $nb
        set j [lsearch -index 0 $spans VSS]
        if {$j >= 0} {
            lassign [lindex $spans $j] - ja jb
            set va [expr {min($va, $ja)}]
            set vb [expr {max($vb, $jb)}]
            set spans [lreplace $spans $j $j]
        }
        dict set res nbias [list 0 $na $nb]
        dict set res VSS [list 1 $va $vb]
        set ends {1e9 1e9}
    }
    foreach s $spans {
        lassign $s net a b
        set i 0
        while {$i < [llength $ends] && [lindex $ends $i] > $a - 0.9} {incr i}
        if {$i == [llength $ends]} {lappend ends $b} else {lset ends $i $b}
        dict set res $net [list $i $a $b]
    }
    return [list [llength $ends] $res]
}

# Draw a channel: tracks from ybase in direction dir (+1 up, -1 down), each terminal's
# Metal1 run to its via1 at yvia, its Metal2 stub to the track, and the track's vias to a
# spine or jumper. Records the y of every spine and jumper via.
proc drawchan {terms packed ybase dir yvia} {
    global spinex jumpnet spiney jumpy
    lassign $packed ntr res
    dict for {net v} $res {
        lassign $v i a b
        set ty [expr {$ybase + $dir * 0.5 * $i}]
        paintr metal3 [expr {$a - 0.25}] [expr {$ty - 0.1}] [expr {$b + 0.25}] [expr {$ty + 0.1}]
        if {[info exists spinex($net)]} {via 3 $spinex($net) $ty; lappend spiney($net) $ty}
        if {[info exists jumpnet($net)]} {via 3 $jumpnet($net) $ty; lappend jumpy($net) $ty}
    }
    foreach t $terms {
        lassign $t net x yl mw
        set x [g $x]
        set ty [expr {$ybase + $dir * 0.5 * [lindex [dict get $res $net] 0]}]
        if {$mw eq "m2"} {
            if {$dir > 0} {paintr metal2 [expr {$x - 0.1}] $yl [expr {$x + 0.1}] $ty} \
            else {paintr metal2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $yl}
            via 2 $x $ty
            continue
        }
        if {$mw eq "tie"} {
            set vy $yl
        } else {
            set vy $yvia
            set h [expr {$mw / 2.0}]
            if {$dir > 0} {paintr metal1 [expr {$x - $h}] $yl [expr {$x + $h}] [expr {$vy + 0.15}]} \
            else {paintr metal1 [expr {$x - $h}] [expr {$vy - 0.15}] [expr {$x + $h}] $yl}
        }
        via 1 $x $vy
        if {$dir > 0} {paintr metal2 [expr {$x - 0.1}] $vy [expr {$x + 0.1}] $ty} \
        else {paintr metal2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $vy}
        via 2 $x $ty
    }
}

proc shift {terms dy} {
    set r {}
    foreach t $terms {
        lassign $t net x y mw
        lappend r [list $net $x [expr {$y + $dy}] $mw]
    }
    return $r
}

# Build a leaf cell from its rows (bottom to top). A net in two or more channels that is not
# on a spine gets a Metal4 jumper at a free x near its first terminal. Returns the leaf's
# height; spiney() holds the y of its spine vias.
proc leaf {cell rows} {
    global spinex jumpnet jumpy
    set ::curcell $cell
    load $cell
    catch {unset jumpnet}; array set jumpnet {}
    catch {unset jumpy}; array set jumpy {}
    set preps {}
    foreach r $rows {lappend preps [rowprep $r]}
    set chans [dict create]
    set minx [dict create]
    set k 0
    foreach p $preps {
        foreach side {3 4} {
            foreach t [lindex $p $side] {
                lassign $t net x
                dict lappend chans $net "$k.$side"
                if {![dict exists $minx $net] || $x < [dict get $minx $net]} {dict set minx $net $x}
            }
        }
        incr k
    }
    set used {}
    foreach net [lsort [dict keys $chans]] {
        if {[llength [lsort -unique [dict get $chans $net]]] < 2 || [info exists spinex($net)]} continue
        set x [expr {[dict get $minx $net] + 0.55}]
        while {1} {
            set ok 1
            foreach u $used {if {abs($u - $x) < 0.6} {set ok 0; break}}
            if {$ok} break
            set x [expr {$x + 0.6}]
        }
        lappend used $x
        set jumpnet($net) [g $x]
    }
    set ycur 0.0
    foreach p $preps {
        lassign $p height items runs up dn
        set plo [pack $dn]
        set pup [pack $up]
        set nlo [lindex $plo 0]
        set y0 [expr {$ycur + 1.7 + 0.5 * max($nlo - 1, 0)}]
        rowdraw $p $y0
        drawchan [shift $dn $y0] $plo [expr {$y0 - 1.7}] -1 [expr {$y0 - 0.4}]
        set ytop [expr {$y0 + $height}]
        drawchan [shift $up $y0] $pup [expr {$ytop + 0.8}] 1 [expr {$ytop + 0.35}]
        set ycur [expr {$ytop + 0.8 + 0.5 * max([lindex $pup 0] - 1, 0) + 0.9}]
    }
    foreach net [array names jumpy] {
        set ys [lsort -real $jumpy($net)]
        set x $jumpnet($net)
        paintr metal4 [expr {$x - 0.1}] [lindex $ys 0] [expr {$x + 0.1}] [lindex $ys end]
    }
    return $ycur
}

# MIM capacitors in a row above the rest: each plate reaches a Metal4 stub below the capacitor
# (bottom plate: Metal5 and via4; top plate: TopMetal1, TopVia1, Metal5 and via4), and the
# stubs fall to Metal3 tracks that run to the spines. caps: {NAME W L TOPNET BOTNET} ...
proc caprow {ycur caps} {
    global spinex spiney
    set cy [expr {$ycur + 2.0 + 0.5 * 3 + 3.5 + 3.1}]
    set x 4.0
    set stubs {}
    foreach c $caps {
        lassign $c name w l tnet bnet
        set d [make $name cap_cmim [list w $w l $l nx 1 ny 1 doports 1]]
        lassign $d - - wd ht
        place $name $x [expr {$cy - $ht / 2.0}]
        set cx [expr {$x + $wd / 2.0}]
        # bottom plate (Metal5) to via4 below the capacitor
        paintr metal5 [expr {$cx + 1.6}] [expr {$cy - 4.8}] [expr {$cx + 2.4}] [expr {$cy - 3.0}]
        via 4 [expr {$cx + 2.0}] [expr {$cy - 4.4}]
        lappend stubs [list $bnet [expr {$cx + 2.0}] [expr {$cy - 4.4}]]
        # top plate (TopMetal1) to TopVia1, Metal5 and via4 below the capacitor
        paintr metal6 [expr {$cx - 2.2}] [expr {$cy - 6.3}] [expr {$cx - 0.2}] [expr {$cy - 2.0}]
        rect [expr {$cx - 1.51}] [expr {$cy - 5.91}] [expr {$cx - 0.89}] [expr {$cy - 5.29}]
        units internal
        sg13g2::via5_draw
        units microns
        via 4 [expr {$cx - 1.2}] [expr {$cy - 5.6}]
        lappend stubs [list $tnet [expr {$cx - 1.2}] [expr {$cy - 5.6}]]
        set x [expr {$x + $wd + 4.0}]
    }
    # one Metal3 track per net below the capacitors, to its spine
    set i 0
    foreach s $stubs {
        lassign $s net sx sy
        if {![info exists trk($net)]} {set trk($net) $i; incr i}
        set ty [expr {$ycur + 0.5 * $trk($net)}]
        if {![info exists hi($net)] || $sx > $hi($net)} {set hi($net) $sx}
        paintr metal4 [expr {$sx - 0.1}] $ty [expr {$sx + 0.1}] $sy
        via 3 $sx $ty
    }
    foreach net [array names trk] {
        set ty [expr {$ycur + 0.5 * $trk($net)}]
        paintr metal3 [expr {$spinex($net) - 0.25}] [expr {$ty - 0.1}] [expr {$hi($net) + 0.25}] [expr {$ty + 0.1}]
        via 3 $spinex($net) $ty
        lappend spiney($net) $ty
    }
    return [expr {$cy + 3.1 + 1.0}]
}

# ---------------------------------------------------------------- the core's spines
# Metal4 columns left of the leaves, one for each port of hbc_core and each net between leaves.
set spinenets {VDD VSS nbias vbn vbp en start code4 code3 code2 code1 code0 a b idle}
set i 0
foreach net $spinenets {set spinex($net) [g [expr {-1.5 - 0.6 * $i}]]; incr i}

# ---------------------------------------------------------------- hbc_bias
# Rows, bottom to top: the rsil resistor (25 strips of 100 um in series, dummy strip at each
# end), the 1:8 pair with the start-up's sense device, the PMOS mirror with the start-up's
# long devices, and M6 (nbias diode, 28 units of 0.5u/20u, two rows with end dummies).
proc rseries {prefix kind n w l from to} {
    set r [list [list $kind ${prefix}D0 $w $l VSS VSS]]
    for {set k 1} {$k <= $n} {incr k} {
        set a [expr {$k == 1 ? $from : "${prefix}_[expr {$k - 1}]"}]
        set b [expr {$k == $n ? $to : "${prefix}_$k"}]
        # odd strips run top to bottom, even ones bottom to top: the chain folds
        if {$k % 2} {lappend r [list $kind ${prefix}$k $w $l $a $b]} \
        else {lappend r [list $kind ${prefix}$k $w $l $b $a]}
    }
    lappend r [list $kind ${prefix}D1 $w $l VSS VSS]
    return $r
}
array unset spiney
set rows {}
lappend rows [rseries XR1 rsil 25 0.5 100 nr VSS]
# 1:8 pair, units of 10u/2u: M1 (n1 diode, 2 units) inside M2 (16 units to nr), dummies at ends
set r [list {n XMD0 10 2 VSS VSS VSS}]
set k2 0; set k1 0
foreach u {2 2 2 2 1 2 2 2 2 2 2 2 2 1 2 2 2 2} {
    if {$u == 1} {incr k1; lappend r [list n XM1_$k1 10 2 n1 n1 VSS]} \
    else {incr k2; lappend r [list n XM2_$k2 10 2 pb n1 nr]}
}
lappend r {n XMD1 10 2 VSS VSS VSS} {gap 1.0}
# start-up sense device MS3 (20u/2u ng=2: two units), with dummies
lappend r {n XMD2 10 2 VSS VSS VSS} {n XMS3_1 10 2 st n1 VSS} {n XMS3_2 10 2 st n1 VSS} {n XMD3 10 2 VSS VSS VSS}
lappend rows $r
# PMOS mirror M3:M4:M5 (2u/2u) with dummies, start-up MS1, MS2 (0.15u/10u), pull-down MS4
lappend rows {
    {p XMPD0 2 2 VDD VDD VDD} {p XM3 2 2 n1 pb VDD} {p XM4 2 2 pb pb VDD} {p XM5 2 2 nbias pb VDD}
    {p XMPD1 2 2 VDD VDD VDD} {gap 1.0} {p XMS1 0.15 10 st1 VSS VDD} {p XMS2 0.15 10 st VSS st1}
    {n XMS4 0.5 0.5 pb st VSS}
}
# M6 (14u/20u ng=28): 28 units of 0.5u/20u, 14 a row between dummies
for {set row 0} {$row < 2} {incr row} {
    set r [list [list n XM6D$row 0.5 20 VSS VSS VSS]]
    for {set k 1} {$k <= 14} {incr k} {lappend r [list n XM6_${row}_$k 0.5 20 nbias nbias VSS]}
    lappend r [list n XM6E$row 0.5 20 VSS VSS VSS]
    lappend rows $r
}
set hbias [leaf hbc_bias $rows]
array set ybias [array get spiney]
# ---------------------------------------------------------------- hbc_dac
# Rows, bottom to top: the rppd resistor (Ivdd: vbp to VSS, 20 strips of 100 um, dummies), the
# reference diodes and the code inverters, then the unit array: 4 rows of 14 units, each row
# between two dummy units. The array is point-symmetric about its centre: a unit at (r, c) has
# its twin of the same weight at (3 - r, 13 - c); bit 0, a single unit, sits at the centre with
# a dummy as its twin. B = base unit (24), 4..1 = code units (16, 8, 4, 2), 0 = code0, X = dummy.
array unset spiney
set rows {}
lappend rows [rseries XRV rppd 20 0.5 100 vbp VSS]
lappend rows {
    {n XMVN 0.25 0.5 vbn vbn VSS} {n XMIN0 0.15 0.13 codeb0 code0 VSS} {n XMIN1 0.15 0.13 codeb1 code1 VSS}
    {n XMIN2 0.15 0.13 codeb2 code2 VSS} {n XMIN3 0.15 0.13 codeb3 code3 VSS} {n XMIN4 0.15 0.13 codeb4 code4 VSS}
    {dpant XDA0_0 code0} {dpant XDA1_0 code1} {dpant XDA2_0 code2} {dpant XDA3_0 code3} {dpant XDA4_0 code4}
    {p XMVP 1 0.5 vbp vbp VDD} {p XMVM 0.5 0.5 vbn vbp VDD} {p XMVD 1 0.5 dump dump VDD}
    {p XMIP0 0.3 0.13 codeb0 code0 VDD} {p XMIP1 0.3 0.13 codeb1 code1 VDD} {p XMIP2 0.3 0.13 codeb2 code2 VDD}
    {p XMIP3 0.3 0.13 codeb3 code3 VDD} {p XMIP4 0.3 0.13 codeb4 code4 VDD}
}
set half {
    {B 4 B 3 4 B 2 B 4 3 B 4 B 4}
    {4 B 3 B 2 B 0 1 B 4 3 B 4 B}
}
set grid [list [lindex $half 0] [lindex $half 1]]
set mirror {}
foreach c [lreverse [lindex $half 1]] {lappend mirror [expr {$c eq "0" ? "X" : $c}]}
lappend grid $mirror [lreverse [lindex $half 0]]
array set nunit {0 0 1 0 2 0 3 0 4 0 B 0 X 0}
set ndummy 0
set nrow 0
foreach line $grid {
    # The code lines reach only gates here (switches and, in the row below, the code
    # inverters), and each row's Metal3 track joins the others only on the Metal4 spine: the
    # kit's antenna diode on every code track of the row, where it enters from the spine.
    # The diodes take the same width in every row, so that the array's columns stay aligned.
    incr nrow
    set r {}
    foreach c {0 1 2 3 4} {
        if {[lsearch $line $c] >= 0} {lappend r [list dpant XDA${c}_$nrow code$c]}
    }
    lappend r {align 16.0} [list n XMUD[incr ndummy] 0.5 20 VSS VSS VSS] {gap 2.82}
    foreach c $line {
        set k [incr nunit($c)]
        switch $c {
            B {lappend r {gap 2.82} [list n XMBASE_$k 0.5 20 vbp nbias VSS]}
            X {lappend r {gap 2.82} [list n XMUD[incr ndummy] 0.5 20 VSS VSS VSS]}
            default {
                # the unit's switch to vbp and its dump switch, left of the unit
                lappend r [list n XMS${c}_$k 0.3 0.13 vbp code$c d${c}_$k] \
                          [list n XMD${c}_$k 0.3 0.13 dump codeb$c d${c}_$k] \
                          [list n XMU${c}_$k 0.5 20 d${c}_$k nbias VSS]
            }
        }
    }
    lappend r {gap 2.82} [list n XMUD[incr ndummy] 0.5 20 VSS VSS VSS]
    lappend rows $r
}
set hdac [leaf hbc_dac $rows]
array set ydac [array get spiney]

# ---------------------------------------------------------------- hbc_ring
# The ring's nodes carry a few fF of devices, so its wiring is drawn short and apart from the
# generic rows: a PMOS row above an NMOS row, NMOS gate contacts on top and PMOS ones below, so
# that a column's gates meet in Metal1 across the gap and its drains in Metal2. Seven equal
# stage slots in the order 0 6 1 5 2 4 3 (stage k drives stage k+1 one or two slots away, N6
# returns to stage 0 from the next slot). A slot's columns: inverter (stage 0: NAND input N6),
# NAND input en (stage 0 only), starve pair, start pull-down pair idle over start (stage 0 only,
# two columns linked in Metal1), first and second tap buffer; stages 1..6 leave out stage 0's
# three extra columns, so their slots are identical and narrower (shorter ring-node tracks), and
# every tap buffer sits alike in its slot. Ring nodes, taps, vbp and en run on Metal3 tracks
# over the PMOS row (0.8 um pitch; vbp one free track away from the rest), vbn, start, idle and
# sn0 over the NMOS row; VDD above and VSS below.
# Extracted (typical, this layout): 3.4 to 6.1 fF of wiring on each ring node N0..N6.
proc ringslot {k} {
    set km [expr {($k + 6) % 7}]
    set o [expr {$k == 0 ? "a" : ($k == 4 ? "b" : "o$k")}]
    # columns: {pmos nmos}, each {NAME W L D G S} or ""
    if {$k == 0} {
        set c1 {{XMPB0 0.6 0.13 N0 N6 sp0} {XMNB0 1 0.13 N0 N6 x0}}
        set c2 {{XMPA0 0.6 0.13 N0 en sp0} {XMNA0 1 0.13 x0 en sn0}}
        set c4 {{} {XMNG0 2 0.13 sn0 idle sf0}}
        set c5 {{} {XMNF0 2 0.13 sf0 start VSS}}
    } else {
        set c1 [list [list XMP$k 0.6 0.13 N$k N$km sp$k] [list XMN$k 0.3 0.13 N$k N$km sn$k]]
        set c2 {{} {}}
        set c4 {{} {}}
        set c5 {{} {}}
    }
    set c3 [list [list XMPS$k 3.1 0.5 sp$k vbp VDD] [list XMNS$k 1.54 0.5 sn$k vbn VSS]]
    set c6 [list [list XMT1P$k 0.3 0.13 t$k N$k VDD] [list XMT1N$k 0.15 0.13 t$k N$k VSS]]
    set c7 [list [list XMT2P$k 1 0.13 $o t$k VDD] [list XMT2N$k 0.5 0.13 $o t$k VSS]]
    return [list $c1 $c2 $c3 $c4 $c5 $c6 $c7]
}
# Adjacent source/drain pairs joined by a Metal1 link at mid-diffusion: {row name S name D}.
# Stage 0's other sp0 and sn0 terminals reach their nets on tracks.
proc ringlinks {k} {
    if {$k == 0} {
        return {{p XMPA0 S XMPS0 D} {n XMNB0 S XMNA0 D} {n XMNA0 S XMNS0 D} {n XMNG0 S XMNF0 D}}
    }
    return [list [list p XMP$k S XMPS$k D] [list n XMN$k S XMNS$k D]]
}

proc ringleaf {cell order caps} {
    global spinex spiney
    set ::curcell $cell
    load $cell
    set gate_dy 0.5        ;# NMOS top to PMOS bottom
    # make every device once, learn column widths (the same in every slot)
    set slots {}
    set colw {0 0 0 0 0 0 0}
    foreach k $order {
        set cols [ringslot $k]
        set made {}
        set ci 0
        foreach c $cols {
            set pair {}
            foreach spec $c side {p n} {
                if {$spec eq ""} {lappend pair {}; continue}
                lassign $spec name w l
                if {$side eq "p"} {
                    set prm [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 doports 1]
                    set d [make $name sg13_lv_pmos $prm]
                } else {
                    set prm [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 1]
                    set d [make $name sg13_lv_nmos $prm]
                }
                lappend pair [list $spec $d]
                # a PMOS outline holds 0.3 um of NWell each side; the row's one NWell covers it
                set cw [expr {$side eq "p" ? [lindex $d 2] - 0.6 : [lindex $d 2]}]
                if {$cw > [lindex $colw $ci]} {lset colw $ci $cw}
            }
            lappend made $pair
            incr ci
        }
        lappend slots [list $k $made]
    }
    # column centres: stage 0's empty columns keep their place in every slot
    set YN 0.0
    set YP [expr {$YN + $gate_dy}]
    set x 0.5
    set up {}; set dn {}; set bandp {}; set bandn {}
    set ntop -1e9; set nbot 1e9; set ptop -1e9
    set pos [dict create]   ;# name -> {D {x y} S {x y} G {x y}}
    set pxa 1e9; set pxb -1e9
    foreach s $slots {
        lassign $s k made
        set ci 0
        foreach pair $made {
            # stage 0's NAND input and start pull-down columns are left out of stages 1..6
            if {[lindex $pair 0] eq "" && [lindex $pair 1] eq ""} {incr ci; continue}
            set xc [expr {$x + [lindex $colw $ci] / 2.0}]
            set g {}
            foreach pd $pair side {p n} {
                if {$pd eq ""} {lappend g {}; continue}
                lassign $pd spec d
                lassign $d name def wd ht lab
                lassign [dict get $lab G] gx gy
                set lx [g [expr {$xc - $gx}]]
                set ly [expr {$side eq "p" ? $YP : $YN - $ht}]
                place $name $lx $ly
                set t [dict create]
                foreach ln {D G S} {
                    lassign [dict get $lab $ln] ax ay
                    dict set t $ln [list [expr {$lx + $ax}] [expr {$ly + $ay}]]
                }
                dict set pos $name $t
                if {$side eq "p"} {
                    set ptop [expr {max($ptop, $ly + $ht)}]
                    set pxa [expr {min($pxa, $lx)}]; set pxb [expr {max($pxb, $lx + $wd)}]
                } else {
                    set nbot [expr {min($nbot, $ly)}]
                }
                lappend g [list $spec $t]
            }
            # gates: joined in Metal1 across the gap when both devices share the net
            lassign $g gp gn
            set xc [g $xc]
            # the gate's via sits 0.5 um right of the column's source contacts
            if {$gp ne ""} {set gs $gp} else {set gs $gn}
            set dxs 0.255
            if {$gs ne ""} {set dxs [expr {[lindex [dict get [lindex $gs 1] S] 0] - [lindex [dict get [lindex $gs 1] G] 0]}]}
            set xv [g [expr {$xc + $dxs + 0.45}]]
            if {$gp ne "" && $gn ne "" && [lindex $gp 0 4] eq [lindex $gn 0 4]} {
                lassign [dict get [lindex $gp 1] G] - ypg
                lassign [dict get [lindex $gn 1] G] - yng
                paintr metal1 [expr {$xc - 0.13}] $yng [expr {$xc + 0.13}] $ypg
                set ym [expr {($ypg + $yng) / 2.0}]
                paintr metal1 $xc [expr {$ym - 0.105}] [expr {$xv + 0.15}] [expr {$ym + 0.105}]
                via 1 $xv $ym
                lappend bandp [list [lindex $gp 0 4] $xv $ym]
            } else {
                if {$gp ne ""} {
                    lassign [dict get [lindex $gp 1] G] - ypg
                    set yj [expr {$ypg - 0.02}]
                    paintr metal1 $xc [expr {$yj - 0.105}] [expr {$xv + 0.15}] [expr {$yj + 0.105}]
                    via 1 $xv $yj
                    lappend bandp [list [lindex $gp 0 4] $xv $yj]
                }
                if {$gn ne ""} {
                    lassign [dict get [lindex $gn 1] G] - yng
                    set yj [expr {$yng + 0.02}]
                    paintr metal1 $xc [expr {$yj - 0.105}] [expr {$xv + 0.15}] [expr {$yj + 0.105}]
                    via 1 $xv $yj
                    lappend bandn [list [lindex $gn 0 4] $xv $yj]
                }
            }
            # drains: joined in Metal2 when both devices share the net
            if {$gp ne "" && $gn ne "" && [lindex $gp 0 3] eq [lindex $gn 0 3]} {
                lassign [dict get [lindex $gp 1] D] xd ypd0
                lassign [dict get [lindex $gn 1] D] - ynd0
                set xd [g $xd]
                set ypd [g [expr {$ypd0 + 0.1}]]; set ynd [g [expr {$ynd0 - 0.1}]]
                via 1 $xd $ypd
                via 1 $xd $ynd
                # Metal1 pads big enough for the minimum area
                paintr metal1 [expr {$xd - 0.15}] [expr {$ypd0 - 0.08}] [expr {$xd + 0.15}] [expr {$ypd + 0.155}]
                paintr metal1 [expr {$xd - 0.15}] [expr {$ynd - 0.155}] [expr {$xd + 0.15}] [expr {$ynd0 + 0.08}]
                paintr metal2 [expr {$xd - 0.1}] $ynd [expr {$xd + 0.1}] $ypd
                lappend bandp [list [lindex $gp 0 3] $xd $ypd]
            }
            set x [expr {$x + [lindex $colw $ci] + 0.6}]
            incr ci
        }
        set x [expr {$x + 1.0}]
    }
    set ntop $YN
    # the other source/drain terminals: links, tracks, or the supply channels
    set linked [dict create]
    foreach s $slots {
        foreach lk [ringlinks [lindex $s 0]] {
            lassign $lk side a ta b tb
            lassign [dict get $pos $a $ta] xa ya
            lassign [dict get $pos $b $tb] xb yb
            set y [expr {$side eq "p" ? min($ya, $yb) : max($ya, $yb)}]
            paintr metal1 $xa [expr {$y - 0.1}] $xb [expr {$y + 0.1}]
            dict set linked $a.$ta 1
            dict set linked $b.$tb 1
        }
    }
    foreach s $slots {
        lassign $s k made
        foreach pair $made {
            lassign $pair pp pn
            set joined [expr {$pp ne "" && $pn ne "" && [lindex $pp 0 3] eq [lindex $pn 0 3]}]
            foreach pd $pair side {p n} {
                if {$pd eq ""} continue
                lassign [lindex $pd 0] name w l dnet gnet snet
                foreach ln {D S} net [list $dnet $snet] {
                    if {$ln eq "D" && $joined} continue
                    lassign [dict get $pos $name $ln] tx ty
                    if {$net eq "VDD"} {lappend up [list VDD $tx $ty 0.3]; continue}
                    if {$net eq "VSS"} {lappend dn [list VSS $tx $ty 0.3]; continue}
                    # a net that stays on its link needs no track (sp1..6, sn1..6, x0, sf0)
                    if {[dict exists $linked $name.$ln] && ![string match {s[np]0} $net]} continue
                    if {[dict exists $linked $name.$ln] && $net eq "sn0" && $name ne "XMNA0"} continue
                    if {[dict exists $linked $name.$ln] && $net eq "sp0" && $name ne "XMPA0"} continue
                    set tx [g $tx]
                    set vy [g [expr {$side eq "p" ? $ty + 0.1 : $ty - 0.1}]]
                    via 1 $tx $vy
                    paintr metal1 [expr {$tx - 0.15}] [expr {min($ty, $vy) - 0.105}] [expr {$tx + 0.15}] [expr {max($ty, $vy) + 0.105}]
                    if {$side eq "p"} {lappend bandp [list $net $tx $vy]} else {lappend bandn [list $net $tx $vy]}
                }
            }
        }
    }
    # tracks over the rows: Metal2 from each terminal's via to its net's track
    # 0.8 um pitch: the ring nodes' tracks couple less to each other and to vbp
    set bpitch 0.8
    foreach band [list $bandp $bandn] y0 [list [expr {$YP + 0.3}] [expr {$YN - 0.3}]] dir {1 -1} {
        set pk [pack $band]
        if {$dir > 0 && [dict exists [lindex $pk 1] vbp]} {
            # vbp runs the whole row: its track goes last, one free track away from the ring's
            lassign [dict get [lindex $pk 1] vbp] i a b
            set n [lindex $pk 0]
            set d [lindex $pk 1]
            dict set d vbp [list [expr {$n + 1}] $a $b]
            set pk [list [expr {$n + 2}] $d]
        }
        dict for {net v} [lindex $pk 1] {
            lassign $v i a b
            set ty [expr {$y0 + $dir * $bpitch * $i}]
            paintr metal3 [expr {$a - 0.25}] [expr {$ty - 0.1}] [expr {$b + 0.25}] [expr {$ty + 0.1}]
            if {[info exists spinex($net)]} {via 3 $spinex($net) $ty; lappend spiney($net) $ty}
        }
        foreach t $band {
            lassign $t net tx vy
            set tx [g $tx]
            set ty [expr {$y0 + $dir * $bpitch * [lindex [dict get [lindex $pk 1] $net] 0]}]
            set y1 [expr {min($ty, $vy)}]; set y2 [expr {max($ty, $vy)}]
            # at least 0.72 um of Metal2 (minimum area)
            if {$y2 - $y1 < 0.72} {set ym [expr {($y1 + $y2) / 2.0}]; set y1 [expr {$ym - 0.36}]; set y2 [expr {$ym + 0.36}]}
            paintr metal2 [expr {$tx - 0.1}] $y1 [expr {$tx + 0.1}] $y2
            via 2 $tx $ty
        }
        if {$dir > 0} {set bandtop [expr {$y0 + $bpitch * [lindex $pk 0]}]} else {set bandbot [expr {$y0 - $bpitch * [lindex $pk 0]}]}
    }
    # wells and ties: one NWell over the PMOS row with its n-tap strip above, a p-tap strip
    # below the NMOS row; the supplies in their channels
    set ytp [expr {max($ptop + 1.0, $bandtop)}]
    paintr nwell [expr {$pxa - 0.3}] $YP [expr {$pxb + 0.6}] [expr {$ytp + 0.6}]
    paintr nsd [expr {$pxa}] [expr {$ytp - 0.18}] [expr {$pxb}] [expr {$ytp + 0.18}]
    paintr nsc [expr {$pxa + 0.1}] [expr {$ytp - 0.08}] [expr {$pxb - 0.1}] [expr {$ytp + 0.08}]
    paintr metal1 [expr {$pxa + 0.05}] [expr {$ytp - 0.13}] [expr {$pxb - 0.05}] [expr {$ytp + 0.13}]
    lappend up [list VDD [expr {$pxa + 0.25}] $ytp tie]
    set ytn [expr {min($nbot, $bandbot + 0.4) - 1.0}]
    paintr psd 0.0 [expr {$ytn - 0.18}] $x [expr {$ytn + 0.18}]
    paintr psc 0.1 [expr {$ytn - 0.08}] [expr {$x - 0.1}] [expr {$ytn + 0.08}]
    paintr metal1 0.05 [expr {$ytn - 0.13}] [expr {$x - 0.05}] [expr {$ytn + 0.13}]
    lappend dn [list VSS 0.25 $ytn tie]
    set pup [pack $up]
    set pdn [pack $dn]
    set ynb [expr {min($nbot, $bandbot + 0.4)}]
    drawchan $up $pup [expr {$ytp + 0.7}] 1 [expr {$ptop + 0.35}]
    drawchan $dn $pdn [expr {$ynb - 1.7}] -1 [expr {$nbot - 0.35}]
    set ytop [expr {$ytp + 0.7 + 0.5 * max([lindex $pup 0] - 1, 0) + 0.9}]
    set ybot [expr {$ynb - 1.7 - 0.5 * max([lindex $pdn 0] - 1, 0)}]
    set ytop [caprow $ytop $caps]
    return [list $ybot $ytop]
}

array unset spiney
lassign [ringleaf hbc_ring {0 6 1 5 2 4 3} {{XCDN 5 5 vbn VSS} {XCDP 5 5 VDD vbp}}] ringbot ringtop
# the ring's cell starts below zero: shift its spine vias so that the core stacks it from its bottom
set hring [expr {$ringtop - $ringbot}]
foreach {net ys} [array get spiney] {
    set l {}
    foreach y $ys {lappend l [expr {$y - $ringbot}]}
    set spiney($net) $l
}
array set yring [array get spiney]

set leaves [list hbc_bias $hbias [array get ybias] hbc_dac $hdac [array get ydac] hbc_ring $hring [array get yring]]

# ---------------------------------------------------------------- hbc_core
# The leaves stacked bottom to top (bias, DAC, ring; the DAC array sits between M6 and the
# ring's references), the spines drawn from their lowest to their highest via, the ports
# labelled on the spines' tops.
load hbc_core
set ::curcell hbc_core
set ports {en start idle code4 code3 code2 code1 code0 a b VDD VSS}
set yoff 0.0
set spans [dict create]
foreach {leafcell h ylist} $leaves {
    box values 0 0 0 0
    getcell $leafcell
    set inst [lindex [lindex [what -list] 2] 0 0]
    select cell $inst
    identify x$leafcell
    # the leaf's own coordinates, moved up by yoff
    set bb [box values]
    load $leafcell
    select top cell
    set lb [box values]
    load hbc_core
    select cell x$leafcell
    set dx [g [expr {[lindex $lb 0] - [lindex $bb 0]}]]
    set base [expr {$leafcell eq "hbc_ring" ? -$ringbot : 0.0}]
    set dy [g [expr {$yoff + $base + [lindex $lb 1] - [lindex $bb 1]}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
    foreach {net ys} $ylist {
        foreach y $ys {
            set y [expr {$y + $yoff}]
            if {![dict exists $spans $net]} {dict set spans $net [list $y $y]}
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
        }
    }
    set yoff [expr {$yoff + $h + 2.0}]
}
set ytopall $yoff

# en, start and idle reach only gates inside the core (stage 0's NAND input and its start
# pull-down pair): the kit's antenna diode on each, above the ring. Each diode's terminal drops
# on Metal2 to its own Metal3 track to its spine, and its n-tap ring in Metal1 to a VDD track.
# en's diode sits right of the spines, start's and idle's left of them, so that en's and
# start's tracks do not run side by side (start is set while en rises); idle's track shares
# en's level, left of the spines.
set xleft [expr {$spinex([lindex $spinenets end]) - 4.0}]
set yvdd [g [expr {$ytopall + 2.6}]]
set ydio [expr {$ytopall + 3.4}]
set vddx {}
foreach net {en start idle} xdio [list 2.0 $xleft [expr {$xleft - 3.0}]] dy {1.0 1.8 1.0} {
    set yt [g [expr {$ytopall + $dy}]]
    lassign [make XDA_$net dpantenna [diodeparams]] - - wd ht lab
    place XDA_$net $xdio $ydio
    lassign [dict get $lab D1] lx ly
    set cx [g [expr {$xdio + $lx}]]
    paintr metal2 [expr {$cx - 0.1}] $yt [expr {$cx + 0.1}] [expr {$ydio + $ly}]
    via 2 $cx $yt
    set xa [expr {min($spinex($net), $cx)}]
    set xb [expr {max($spinex($net), $cx)}]
    paintr metal3 [expr {$xa - 0.25}] [expr {$yt - 0.1}] [expr {$xb + 0.25}] [expr {$yt + 0.1}]
    via 3 $spinex($net) $yt
    lassign [dict get $spans $net] a b
    dict set spans $net [list $a [expr {max($b, $yt)}]]
    # the ring: Metal1 from its lower side down to a via1, Metal2 on to the VDD track
    lassign [dict get $lab D2] lx ly
    set rx [g [expr {$xdio + $lx + 0.5}]]
    set vy [g [expr {$yvdd + 0.45}]]
    paintr metal1 [expr {$rx - 0.15}] [expr {$vy - 0.15}] [expr {$rx + 0.15}] [expr {$ydio + $ly}]
    via 1 $rx $vy
    paintr metal2 [expr {$rx - 0.1}] $yvdd [expr {$rx + 0.1}] $vy
    via 2 $rx $yvdd
    lappend vddx $rx
}
set xa [expr {min([tcl::mathfunc::min {*}$vddx], $spinex(VDD))}]
set xb [expr {max([tcl::mathfunc::max {*}$vddx], $spinex(VDD))}]
paintr metal3 [expr {$xa - 0.25}] [expr {$yvdd - 0.1}] [expr {$xb + 0.25}] [expr {$yvdd + 0.1}]
via 3 $spinex(VDD) $yvdd
lassign [dict get $spans VDD] a b
dict set spans VDD [list $a [expr {max($b, $yvdd)}]]

set idx 0
foreach net $spinenets {
    set x $spinex($net)
    if {![dict exists $spans $net]} continue
    lassign [dict get $spans $net] a b
    if {[lsearch $ports $net] >= 0} {set b [expr {max($b, $ytopall)}]}
    paintr metal4 [expr {$x - 0.1}] [expr {$a - 0.1}] [expr {$x + 0.1}] [expr {$b + 0.1}]
    rect [expr {$x - 0.1}] [expr {$b - 0.4}] [expr {$x + 0.1}] [expr {$b + 0.1}]
    label $net c metal4
    set p [lsearch $ports $net]
    if {$p >= 0} {port make [expr {$p + 1}]}
}
select top cell
gds write $out/hbc_core.gds
puts "hbc_core: [box values]"
quit -noprompt

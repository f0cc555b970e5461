# core: pair, tails, cascode bias, thr_dac, trim_dac and npn_array of duithermtrip
# magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl  (OUT names the GDS)

set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/layout/core.gds"}]

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname create core
load core

set serial 0
proc name {} { return d[incr ::serial] }

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# risers of the row being drawn: start, net, and whether they start on Metal1
set terminals {}
proc terminal {x y net layer {width 0.26}} {
    lappend ::terminals [list $x $y $net $layer $width]
}

# MOS from the kit generator, gate taken out on the left; strips alternate drain, source, drain, ...
proc mos {kind x y w l nf d g s} {
    set dx 0.0
    set dy 0.0
    if {$kind eq "p"} { set dx 0.31; set dy 0.13 }
    box [um $x] [um $y] [um $x] [um $y]
    # gates joined along the top and none of the generator's own vias, so every riser is ours
    magic::gencell sg13g2::sg13_lv_${kind}mos [name] w $w l $l nf $nf guard 0 topc 1 botc 0 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0
    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + $dx + 0.15 + $k * $pitch}]
        terminal $cx [expr {$y + $dy + 0.28}] [expr {$k % 2 ? $s : $d}] m1
    }
    set bar [expr {$y + $dy + $w + 0.32}]
    rect metal1 [expr {$x + $dx - 1.0}] $bar [expr {$x + $dx + 0.3}] [expr {$bar + 0.16}]
    rect metal1 [expr {$x + $dx - 1.0}] [expr {$bar - 0.07}] [expr {$x + $dx - 0.6}] [expr {$bar + 0.28}]
    terminal [expr {$x + $dx - 0.8}] [expr {$bar - 0.05}] $g m1
    return [list [expr {$x + $dx + 0.3 + $nf * $pitch + $dx}] [expr {$y + 2 * $dy + $w + 0.6}]]
}

# dummy MOS: gate and strips shorted on Metal1 under the gate bar, no gate riser
proc dummy {x y w l nf net} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_lv_nmos [name] w $w l $l nf $nf guard 0 topc 1 botc 0 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0
    set pitch [expr {$l + 0.38}]
    rect metal1 [expr {$x + 0.02}] [expr {$y + $w}] [expr {$x + 0.28 + $nf * $pitch}] [expr {$y + $w + 0.48}]
    for {set k 0} {$k <= $nf} {incr k} {
        terminal [expr {$x + 0.15 + $k * $pitch}] [expr {$y + 0.28}] $net m1
    }
    return [list [expr {$x + 0.3 + $nf * $pitch}] [expr {$y + $w + 0.6}]]
}

# rppd standing up, bottom terminal brought out to the right on a Metal2 as wide as the head
proc res {x y w l top bottom} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd [name] w $w l $l guard 0 bar 0
    set yt [expr {$y + $l + 0.43}]
    set wide [expr {$w - 0.14}]
    terminal [expr {$x + $w / 2.0}] [expr {$yt + 0.1}] $top m2 $wide
    set right [expr {$x + $w + 0.6 + $wide}]
    rect metal2 [expr {$x + 0.07}] [expr {$y - 0.6}] $right [expr {$y + 0.35}]
    terminal [expr {$right - $wide / 2.0}] [expr {$y - 0.5}] $bottom m2 $wide
    return [list [expr {$right + 0.2}] [expr {$yt + 0.43}]]
}

# MIM with both plates brought down to Metal2 beside it
proc cap {x y w top bottom} {
    set px [expr {$x + 7.0}]
    box [um $px] [um $y] [um $px] [um $y]
    magic::gencell sg13g2::cap_cmim [name] w $w l $w
    set edge [expr {$px + $w + 1.2}]
    set mid [expr {$y + ($w + 1.2) / 2.0}]
    rect metal6 [expr {$edge - 2.0}] [expr {$mid - 1.2}] [expr {$edge + 3.0}] [expr {$mid + 1.2}]
    rect metal5 [expr {$edge + 0.9}] [expr {$mid - 0.8}] [expr {$edge + 4.4}] [expr {$mid + 0.8}]
    rect via5 [expr {$edge + 1.0}] [expr {$mid - 0.65}] [expr {$edge + 2.3}] [expr {$mid + 0.65}]
    stack_down [expr {$edge + 3.9}] $mid
    terminal [expr {$edge + 2.3}] $mid $top m2
    rect metal5 [expr {$px - 4.5}] [expr {$mid - 0.8}] [expr {$px + 0.5}] [expr {$mid + 0.8}]
    stack_down [expr {$px - 4.0}] $mid
    terminal [expr {$px - 5.6}] $mid $bottom m2
    return [list [expr {$edge + 4.5}] [expr {$y + $w + 1.2}]]
}

# Metal5 at x down to Metal2 at x - 1.6, one step left for each via
proc stack_down {x y} {
    set layers {metal5 metal4 metal3 metal2}
    set vias {via4 via3 via2}
    for {set k 0} {$k < 3} {incr k} {
        set vx [expr {$x - 0.8 * $k}]
        rect [lindex $vias $k] [expr {$vx - 0.2}] [expr {$y - 0.2}] [expr {$vx + 0.2}] [expr {$y + 0.2}]
        rect [lindex $layers [expr {$k + 1}]] [expr {$vx - 1.1}] [expr {$y - 0.3}] [expr {$vx + 0.3}] [expr {$y + 0.3}]
    }
}

# kit npn13G2 as a diode, collector joined to base on the right
proc npn {x y q} {
    set cx [expr {$x + 3.35}]
    set cy [expr {$y + 3.33}]
    box [um $x] [um $y] [um $x] [um $y]
    getcell npn13G2 child 0 0 parent [um $cx] [um $cy]
    rect metal1 [expr {$cx + 0.9}] [expr {$cy - 1.26}] [expr {$cx + 1.6}] [expr {$cy - 1.02}]
    rect metal1 [expr {$cx + 0.9}] [expr {$cy + 1.01}] [expr {$cx + 1.6}] [expr {$cy + 1.25}]
    rect metal1 [expr {$cx + 1.2}] [expr {$cy - 1.26}] [expr {$cx + 1.6}] [expr {$cy + 1.25}]
    terminal [expr {$cx + 1.4}] [expr {$cy - 0.2}] $q m1
    terminal $cx [expr {$cy + 0.5}] vss m2
    return [list [expr {$x + 6.7}] [expr {$y + 7.1}]]
}

# substrate or well tie along a row
proc tie {kind x1 x2 y net} {
    rect ${kind} $x1 $y $x2 [expr {$y + 1.0}]
    rect [dict get {ptap ptapc ntap ntapc psd psc} $kind] [expr {$x1 + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.8}]
    terminal [expr {$x1 + 0.5}] [expr {$y + 0.35}] $net m1
}

# isolated tub: p-well in nBuLay with an NWell ring on vdd, body tie on net
proc tub {x y devices body} {
    set inner [expr {$x + 4.0}]
    set cx [expr {$inner + 2.0}]
    set base [expr {$y + 4.0}]
    set top $base
    # A dummy sits 0.4 um from the device after it and 1.3 um before the next one, whose gate
    # riser passes between them.
    foreach device $devices next [lrange $devices 1 end] {
        lassign [place $device $cx [expr {$base + 2.0}]] right height
        if {[lindex $next 0] eq "dummy"} {
            set cx [expr {$right + 0.4}]
        } elseif {[lindex $device 0] eq "dummy" && $next ne ""} {
            set cx [expr {$right + 1.3}]
        } else {
            set cx [expr {$right + 2.0}]
        }
        if {$height > $top} { set top $height }
    }
    set x2 $cx

    # The body tie is psd, not ptap, and the well is painted pwell: Magic joins a ptap only to the
    # global substrate, and a p+ contact to the isolated well only where pwell is painted.
    tie psd $inner $x2 $base $body
    set y2 [expr {$top + 0.5}]
    rect dnwell [expr {$inner - 2.3}] [expr {$base - 2.3}] [expr {$x2 + 2.3}] [expr {$y2 + 2.3}]
    rect nwell [expr {$inner - 3.8}] [expr {$base - 3.8}] [expr {$x2 + 3.8}] [expr {$y2 + 3.8}]
    box [um [expr {$inner - 1.3}]] [um [expr {$base - 1.3}]] [um [expr {$x2 + 1.3}]] [um [expr {$y2 + 1.3}]]
    erase nwell
    paint pwell
    tie ntap [expr {$inner - 3.2}] [expr {$x2 + 3.2}] [expr {$y2 + 2.0}] vdd
    return [list [expr {$x2 + 3.8}] [expr {$y2 + 3.8}]]
}

proc place {device x y} {
    set rest [lassign $device kind]
    switch $kind {
        n - p { return [mos $kind $x $y {*}$rest] }
        dummy { return [dummy $x $y {*}$rest] }
        r { return [res $x $y {*}$rest] }
        c { return [cap $x $y {*}$rest] }
        q { return [npn $x $y {*}$rest] }
        tub { return [tub $x $y {*}$rest] }
    }
}

# rows, bottom to top: tie kind, then devices
set rows {}

# a short row shares the row below it, left to right
proc share {} {
    set below [lindex $::rows end-1]
    set above [lrange [lindex $::rows end] 1 end]
    set ::rows [lreplace $::rows end-1 end [concat $below $above]]
}

# npn array, groups qy and qx in a checkerboard
lappend rows [list ptap {q qy} {q qx} {q qy} {q qx}]
lappend rows [list ptap {q qx} {q qy} {q qx} {q qy}]
lappend rows [list ptap {q qy} {q qx} {q qy} {q qx}]
lappend rows [list ptap {q qx} {q qy} {q qx} {q qy}]

# output capacitors
lappend rows [list ptap {c 23.79 outn vss} {c 23.79 outp vss} {c 23.79 outp vss} {c 23.79 outn vss}]

# loads, degeneration chain and the cascode gate shifts, each shift in three series pieces
lappend rows [list ptap {r 1 58.3 vdd outn} {r 2 45.94 s1 sc} {r 2 35.25 sc st} {r 2 10.69 st s2} \
    {r 1 58.3 vdd outp} {r 1 56.67 g1 fold1a} {r 1 56.67 fold1a fold1b} {r 1 56.67 fold1b top1} \
    {r 1 56.67 g2 fold2a} {r 1 56.67 fold2a fold2b} {r 1 56.67 fold2b top2}]
share

# A BB A row of isolated halves, each tub with end dummies and its body on the source net
proc abba_row {w l nf a b} {
    lassign $a drain1 gate1 source1
    lassign $b drain2 gate2 source2
    set one [list n $w $l $nf $drain1 $gate1 $source1]
    set two [list n $w $l $nf $drain2 $gate2 $source2]
    set dummy1 [list dummy $w $l 1 $source1]
    set dummy2 [list dummy $w $l 1 $source2]
    set outer [list tub [list $dummy1 $one $dummy1] $source1]
    return [list ptap $outer [list tub [list $dummy2 $two $two $dummy2] $source2] $outer]
}

# input pair, common centroid
lappend rows [abba_row 10 1 40 {d1 inp s1} {d2 inn s2}]

# input cascodes, the same way
lappend rows [abba_row 10 2 10 {outn g1 d1} {outp g2 d2}]

# followers and shift diodes, one tub for each input
lappend rows [list ptap [list tub {{n 10 2 4 top1 top1 level1} {n 10 1 16 vdd inp level1}} level1] \
    [list tub {{n 10 2 4 top2 top2 level2} {n 10 1 16 vdd inn level2}} level2]]
share

# cascodes
lappend rows [list ptap {n 8 8 12 s1 vcas ta} {n 8 8 12 s2 vcas tb} {n 4 4 16 s2 vcas bf}]
lappend rows [list ptap {n 4 4 16 ybs vcas bs} {n 4 4 16 vcas vcas xr} {n 4 4 2 vp inn xf} \
    {n 8 8 12 s1 vcas ys1} {n 8 8 12 s2 vcas ys2}]

# bias units, pairs mirrored about the code unit
set units {}
foreach drain {vss ys1 ta tb level1 level2 bf bs xr xf xc xt xr bs bf level2 level1 tb ta vps ys2 vss} {
    switch $drain {
        vss { lappend units {n 4 4 1 vss vss vss} }
        xr { lappend units {n 4 4 1 xr xr vss} }
        default { lappend units [list n 4 4 1 $drain vbn vss] }
    }
}
lappend rows [list ptap {*}$units]

# code fingers beside the units, binary and mirrored about bit 0
lappend rows [list ptap {n 1.5 8 4 cy3 vcas xc} {n 1.5 8 2 cy2 vcas xc} {n 1.5 8 1 cy1 vcas xc} \
    {n 1.5 8 1 cy0 vcas xc} {n 1.5 8 1 cy1 vcas xc} {n 1.5 8 2 cy2 vcas xc} {n 1.5 8 4 cy3 vcas xc}]
share

# trim fingers, binary and mirrored about bit 0 and the half elements
set fingers {}
foreach {bit nf} {6 32 5 16 4 8 3 4 2 2 1 1} { lappend fingers [list n 1 1 $nf ty$bit vbn xt] }
lappend fingers {n 1 1 1 yh vbn hm1} {n 1 1 1 hm1 vbn xt} {n 1 1 1 ty0 vbn xt} {n 1 1 1 hm2 vbn xt} {n 1 1 1 ys2 vbn hm2}
foreach {bit nf} {1 1 2 2 3 4 4 8 5 16 6 32} { lappend fingers [list n 1 1 $nf ty$bit vbn xt] }
lappend rows [list ptap {*}$fingers]

# steering switches
set switches [list {n 16 0.5 1 s2 thr_on ybs} {n 16 0.5 1 s1 thr_off ybs}]
for {set k 0} {$k < 4} {incr k} {
    lappend switches [list n 4 0.5 1 st on$k cy$k] [list n 4 0.5 1 sc off$k cy$k]
}
for {set k 0} {$k < 7} {incr k} {
    lappend switches [list n 1 0.13 1 ys2 trim$k ty$k] [list n 1 0.13 1 ys1 tb$k ty$k]
}
lappend switches {n 1 0.13 1 ys2 half yh} {n 1 0.13 1 ys1 halfb yh}
lappend rows [list ptap {*}$switches]

# logic, NMOS then PMOS
set nlogic [list {n 0.5 0.13 1 thr_off thr_on vss}]
set plogic [list {p 1 0.13 1 thr_off thr_on vdd}]
for {set k 0} {$k < 4} {incr k} {
    lappend nlogic [list n 1 0.13 1 off$k thr_on mid$k] [list n 1 0.13 1 mid$k code$k vss] [list n 0.5 0.13 1 on$k off$k vss]
    lappend plogic [list p 1 0.13 1 off$k thr_on vdd] [list p 1 0.13 1 off$k code$k vdd] [list p 1 0.13 1 on$k off$k vdd]
}
for {set k 0} {$k < 7} {incr k} {
    lappend nlogic [list n 0.5 0.13 1 tb$k trim$k vss]
    lappend plogic [list p 1 0.13 1 tb$k trim$k vdd]
}
lappend nlogic {n 0.5 0.13 1 halfb half vss}
lappend plogic {p 1 0.13 1 halfb half vdd}
lappend rows [list ptap {*}$nlogic]
share
lappend plogic {p 4 4 1 vcas vp vdd} {p 4 4 1 vp vp vdd} {p 4 4 1 vcas vp vdd} \
    {p 10 2 8 g1 vps vdd} {p 10 2 8 vps vps vdd} {p 10 2 8 g2 vps vdd}
lappend rows [list ntap {*}$plogic]

set ports {qy qx inp inn outp outn vbn thr_on code0 code1 code2 code3 trim0 trim1 trim2 trim3 trim4 trim5 trim6 half vdd vss}

# Rs chain nets carry the threshold current, so their tracks and spines are wide to keep wire
# resistance out of the threshold. vss is wider still, because a drop along it between the bias
# units moves their currents apart (about 2 % a millivolt).
set shielded {g1 g2}
set widths {s1 3.0 s2 3.0 sc 3.0 st 3.0 vdd 2.0 vss 6.0}
proc width {net} {
    return [expr {[dict exists $::widths $net] ? [dict get $::widths $net] : 0.3}]
}

# place rows and route each one into the channel above it
set y 0.0
set xmax 0.0
set channels {}
foreach row $rows {
    set rest [lassign $row tiekind]
    set ::terminals {}
    set x 3.0
    set top [expr {$y + 1.0}]
    foreach device $rest {
        lassign [place $device $x [expr {$y + 2.0}]] right height
        set x [expr {$right + 2.0}]
        if {$height > $top} { set top $height }
    }
    tie $tiekind 0.5 $x $y [expr {$tiekind eq "ntap" ? "vdd" : "vss"}]
    if {$tiekind eq "ntap"} {
        rect nwell 0.0 [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$top + 0.5}]
    }
    if {$x > $xmax} { set xmax $x }

    # One Metal3 track for each net of the row. The cascode gates g1 and g2 are high-impedance:
    # a logic track beside them (code3 and half were, 17 and 18 fF) kicks them in the centring
    # trial, and the kick is still on the pair's drains at the strobe. So they come last, each
    # between two tracks of the row's tie net.
    set nets [lsort -unique [lmap t $::terminals {lindex $t 2}]]
    set guarded [lmap net $nets {expr {$net in $::shielded ? $net : [continue]}}]
    set tienet [expr {$tiekind eq "ntap" ? "vdd" : "vss"}]
    set ny [expr {$top + 1.5}]
    set tracks [dict create]
    set shieldtracks {}
    foreach net [concat [lmap net $nets {expr {$net in $guarded ? [continue] : $net}}] $guarded] {
        if {$net in $guarded} {
            lappend shieldtracks $ny
            set ny [expr {$ny + [width $tienet] + 0.5}]
        }
        dict set tracks $net $ny
        set ny [expr {$ny + [width $net] + 0.5}]
    }
    if {[llength $guarded]} {
        lappend shieldtracks $ny
        set ny [expr {$ny + [width $tienet] + 0.5}]
    }
    foreach t $::terminals {
        lassign $t tx ty net layer wide
        set track [dict get $tracks $net]
        set half [expr {$wide / 2.0}]
        if {$layer eq "m1"} {
            rect via1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] [expr {$ty + 0.3}]
        }
        rect metal2 [expr {$tx - $half}] [expr {$ty - 0.1}] [expr {$tx + $half}] [expr {$track + [width $net] + 0.1}]
        rect via2 [expr {$tx - $half}] $track [expr {$tx + $half}] [expr {$track + [width $net]}]
    }
    dict for {net track} $tracks {
        set xs {}
        foreach t $::terminals {
            if {[lindex $t 2] eq $net} { lappend xs [expr {[lindex $t 0] - [lindex $t 4] / 2.0}] [expr {[lindex $t 0] + [lindex $t 4] / 2.0}] }
        }
        lappend channels [list $net $track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    # each shield track starts where the leftmost guarded track starts and runs to its spine
    if {[llength $shieldtracks]} {
        set x1 [tcl::mathfunc::min {*}[lmap t $::terminals {expr {[lindex $t 2] in $guarded ? [lindex $t 0] - [lindex $t 4] / 2.0 : [continue]}}]]
        foreach track $shieldtracks {
            lappend channels [list $tienet $track $x1 $x1]
        }
    }
    set y [expr {$ny + 1.5}]
}

# Metal4 spine on the right for every net in two channels or more, and every port
set count [dict create]
foreach c $channels { dict incr count [lindex $c 0] }
# The spines of g1 and g2 have a vss shield on each side as well.
set shields {}
set spinex [dict create]
set sx [expr {$xmax + 4.0}]
set last_shield 0
foreach net [lsort [dict keys $count]] {
    if {[dict get $count $net] > 1 || $net in $ports} {
        set guard [expr {$net in $shielded}]
        if {$guard && !$last_shield} {
            lappend shields [expr {$sx + 0.15}]
            set sx [expr {$sx + 1.0}]
        }
        set half [expr {[width $net] / 2.0 + 0.03}]
        dict set spinex $net [expr {$sx + $half}]
        set sx [expr {$sx + 2 * $half + 0.7}]
        if {$guard} {
            lappend shields [expr {$sx + 0.15}]
            set sx [expr {$sx + 1.0}]
        }
        set last_shield $guard
    }
}
foreach c $channels {
    lassign $c net track x1 x2
    set high [expr {$track + [width $net]}]
    if {[dict exists $spinex $net]} {
        set spine [dict get $spinex $net]
        set half [expr {[width $net] / 2.0 + 0.03}]
        rect metal3 [expr {$x1 - 0.2}] $track [expr {$spine + $half + 0.1}] $high
        rect via3 [expr {$spine - $half}] $track [expr {$spine + $half}] $high
        dict lappend ends $net $track
    } else {
        rect metal3 [expr {$x1 - 0.2}] $track [expr {$x2 + 0.2}] $high
    }
}
# spine shields span the shielded spines and meet every vss track that runs under them
set sy1 Inf
set sy2 -Inf
foreach net $shielded {
    set ys [dict get $ends $net]
    set sy1 [expr {min($sy1, [tcl::mathfunc::min {*}$ys])}]
    set sy2 [expr {max($sy2, [tcl::mathfunc::max {*}$ys] + [width $net])}]
}
foreach shield $shields {
    rect metal4 [expr {$shield - 0.15}] [expr {$sy1 - 0.1}] [expr {$shield + 0.15}] [expr {$sy2 + 0.1}]
    foreach c $channels {
        lassign $c net track
        if {$net eq "vss" && $track >= $sy1 && $track + [width vss] <= $sy2} {
            rect via3 [expr {$shield - 0.15}] $track [expr {$shield + 0.15}] [expr {$track + [width vss]}]
        }
    }
}
dict for {net spine} $spinex {
    set ys [dict get $ends $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + [width $net]}]
    set half [expr {[width $net] / 2.0 + 0.03}]
    rect metal4 [expr {$spine - $half}] [expr {$y1 - 0.1}] [expr {$spine + $half}] [expr {$y2 + 0.1}]
    if {$net in $ports} {
        box [um [expr {$spine - 0.1}]] [um [expr {$y2 - 0.2}]] [um [expr {$spine + 0.1}]] [um $y2]
        label $net c metal4
    }
}

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt

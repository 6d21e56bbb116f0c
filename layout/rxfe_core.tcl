# SIZES RE-SET AFTER EXTRACTION
set ct1_size 11.0
set ct2_size 5.3
set m56_width 80
set msb_size 5.5    ;# trim bit 2 units, lighter than 5.6 so the code 3 to 4 step matches its neighbours

drc off
snap internal
load rxfe_core -force
select top cell
edit

# DRAWING HELPERS
proc i {v} { return [expr {int(round($v * 200.0))}] }

# Contacts are snapped to the 0.01 um grid, because Magic writes no cut for
# a contact off that grid and gives no warning.
proc rect {layer x1 y1 x2 y2} {
    set b [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    if {$layer in {mcon via1 via2 via3 via4}} {
        set c {}
        foreach {lo hi} [list [lindex $b 0] [lindex $b 2] [lindex $b 1] [lindex $b 3]] {
            set lo2 [expr {round($lo * 100.0) / 100.0}]
            lappend c $lo2 [expr {$lo2 + round(($hi - $lo) * 100.0) / 100.0}]
        }
        set b [list [lindex $c 0] [lindex $c 2] [lindex $c 1] [lindex $c 3]]
    }
    box values {*}[lmap v $b {i $v}]
    paint $layer
}

# straight wire with square ends that overrun both points by half the width
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# via stack between levels 0 (li) and 5 (m5), cut area at least wx by wy
set metal {li m1 m2 m3 m4 m5}
set cut {mcon via1 via2 via3 via4}
set cutmin {0.17 0.26 0.28 0.32 1.18}
set padmin {0.25 0.4 0.4 0.5 0.5 2.0}
proc via {x y from to {wx 0} {wy 0}} {
    global metal cut cutmin padmin
    for {set l $from} {$l < $to} {incr l} {
        set cx [expr {max($wx, [lindex $cutmin $l])}]
        set cy [expr {max($wy, [lindex $cutmin $l])}]
        foreach m [list $l [expr {$l + 1}]] {
            set px [expr {max($cx + 0.2, [lindex $padmin $m]) / 2.0}]
            set py [expr {max($cy + 0.2, [lindex $padmin $m]) / 2.0}]
            rect [lindex $metal $m] [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
        }
        rect [lindex $cut $l] [expr {$x - $cx / 2.0}] [expr {$y - $cy / 2.0}] \
            [expr {$x + $cx / 2.0}] [expr {$y + $cy / 2.0}]
    }
}

# single via1 with the smallest pads, for tight places
proc cut1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# DEVICE PLACEMENT
# Every generated cell is symmetric about its own origin, so a device is
# placed by the centre of its bounding box.
proc place {name device x y params {flip 0}} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    set bw [expr {[lindex $b 2] - [lindex $b 0]}]
    set bh [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {[i $x] - $bw / 2}] [expr {[i $y] - $bh / 2}]
    select clear
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,rx) [expr {$bw * 0.0025 - 0.265}]
    set dev($name,ry) [expr {$bh * 0.0025 - 0.265}]
}

# Short fingers are spread to the generator's minimum effective length.
# With both ends contacted (ends 2) the generator's interleaving is turned off,
# and the pitch is widened to 0.54 um where the heads of neighbouring fingers
# belong to different gates.
proc mos {name type x y w l nf {ends 1} {pitch 0.48}} {
    global dev
    set extra {}
    if {$ends == 2 && $l < 0.26} {
        lappend extra min_allc 0
        if {$pitch > 0.48} { lappend extra min_effl [expr {$pitch - 0.295}] }
    }
    place $name sky130_fd_pr__$type $x $y [concat [list w $w l $l nf $nf] $extra]
    set dev($name,w) $w
    set dev($name,l) $l
    set dev($name,nf) $nf
    set dev($name,p) [expr {$nf > 1 && $l < 0.185 ? $pitch : $l + 0.29}]
    set dev($name,gy) [expr {[string match p* $type] ? 0.32 : 0.275}]
}

proc cap {name x y size {flip 0}} {
    global dev
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $size l $size] $flip
    set dev($name,s) $size
    set dev($name,f) $flip
}

proc res {name x y l} {
    global dev
    place $name sky130_fd_pr__res_high_po_0p35 $x $y [list l $l]
    set dev($name,l) $l
}

# TERMINAL GEOMETRY
proc sx {name k} {
    global dev
    return [expr {$dev($name,x) + ($k - $dev($name,nf) / 2.0) * $dev($name,p)}]
}
proc gx {name j} {
    global dev
    return [expr {$dev($name,x) + ($j + 0.5 - $dev($name,nf) / 2.0) * $dev($name,p)}]
}
proc top {name} {
    global dev
    return [expr {$dev($name,y) + $dev($name,w) / 2.0}]
}
proc bot {name} {
    global dev
    return [expr {$dev($name,y) - $dev($name,w) / 2.0}]
}
proc pady {name side} {
    global dev
    if {$side eq "t"} {
        return [expr {$dev($name,y) + $dev($name,w) / 2.0 + $dev($name,gy)}]
    }
    return [expr {$dev($name,y) - $dev($name,w) / 2.0 - $dev($name,gy)}]
}

# m2 bar across the body with via1 columns on the listed diffusion strips
proc sdbus {name strips y1 y2 {x1 {}} {x2 {}}} {
    set xs {}
    foreach k $strips { lappend xs [sx $name $k] }
    if {$x1 eq {}} { set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] }
    if {$x2 eq {}} { set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] }
    rect m2 $x1 $y1 $x2 $y2
    foreach x $xs {
        rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
    }
}

# m1 bar joining the gate contacts of the listed fingers on one side
proc gbar {name side fingers {x1 {}} {x2 {}}} {
    set xs {}
    foreach j $fingers { lappend xs [gx $name $j] }
    global dev
    set hw [expr {max(0.145, ($dev($name,l) - 0.04) / 2.0)}]
    if {$x1 eq {}} { set x1 [expr {[tcl::mathfunc::min {*}$xs] - $hw}] }
    if {$x2 eq {}} { set x2 [expr {[tcl::mathfunc::max {*}$xs] + $hw}] }
    set y [pady $name $side]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# mcon and m1 along one straight side of a tap ring
proc tapstrip {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        rect mcon [expr {$x1 - 0.085}] $y1 [expr {$x1 + 0.085}] $y2
        rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.06}] [expr {$x1 + 0.145}] [expr {$y2 + 0.06}]
    } else {
        rect mcon $x1 [expr {$y1 - 0.085}] $x2 [expr {$y1 + 0.085}]
        rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.145}] [expr {$x2 + 0.06}] [expr {$y1 + 0.145}]
    }
}

# mcon strip along one side of a guard ring, with m1 over it
proc ringtap {name side {from 0} {to 0}} {
    global dev
    set x $dev($name,x)
    set y $dev($name,y)
    set rx $dev($name,rx)
    set ry $dev($name,ry)
    switch $side {
        l { set r [list [expr {$x - $rx}] [expr {$y - $ry + $from}] [expr {$x - $rx}] [expr {$y + $ry - $to}]] }
        r { set r [list [expr {$x + $rx}] [expr {$y - $ry + $from}] [expr {$x + $rx}] [expr {$y + $ry - $to}]] }
        b { set r [list [expr {$x - $rx + $from}] [expr {$y - $ry}] [expr {$x + $rx - $to}] [expr {$y - $ry}]] }
        t { set r [list [expr {$x - $rx + $from}] [expr {$y + $ry}] [expr {$x + $rx - $to}] [expr {$y + $ry}]] }
    }
    tapstrip {*}$r
}

# both heads of dummy finger j tied on m1 to the outer strip k
proc tie_dummy {name j k lo hi} {
    global dev
    foreach sd {b t} {
        set yp [pady $name $sd]
        rect m1 [expr {min([sx $name $k], [gx $name $j]) - $lo}] [expr {$yp - 0.115}] \
            [expr {max([sx $name $k], [gx $name $j]) + $hi}] [expr {$yp + 0.115}]
        rect m1 [expr {[sx $name $k] - 0.115}] [expr {min($yp, $dev($name,y))}] \
            [expr {[sx $name $k] + 0.115}] [expr {max($yp, $dev($name,y))}]
    }
}

# capacitor terminals: centre of the top plate, and the bottom-plate strip
proc ctop {name} {
    global dev
    set o [expr {$dev($name,f) ? 0.73 : -0.73}]
    return [list [expr {$dev($name,x) + $o}] $dev($name,y)]
}
proc cbot {name} {
    global dev
    set o [expr {$dev($name,s) / 2.0 + 0.67}]
    if {$dev($name,f)} { set o [expr {-$o}] }
    return [list [expr {$dev($name,x) + $o}] $dev($name,y)]
}
# resistor contact at the top (t) or bottom (b) end
proc rpad {name end} {
    global dev
    set o [expr {$dev($name,l) / 2.0 + 0.9975}]
    return [expr {$end eq "t" ? $dev($name,y) + $o : $dev($name,y) - $o}]
}

# FLOORPLAN
# Core from (0, 0) to (217, 226), differential halves mirrored about x = 125
set xc 125.0
set xe2 217.0

# LNA INPUT
cap xcin1 18 18 28.3 1
cap xcin2 18 50 28.3 1
cap xcgs 47 20 7.4
cap xcn 47 7 6.05
res xrg1 44 61 40
mos xm1 nfet_01v8_lvt 72 30 4 0.15 70 2
mos xm1r nfet_01v8_lvt 72 42 4 0.15 12
mos xmpd_m nfet_01v8 84 45 1 0.15 1

# lna_in on the bottom plates of Cin
rect m3 3 32 8 36
pin lna_in m3 3 0 8 4

# M1
# Seventy fingers of 4 um, contacted at both ends: the heads are merged into
# poly, li and m1 bars with m2 and m3 straps over each, kept 0.7 um from the
# drain and source bars. The t1_a strap stays over the drain bar, because
# over the gate straps it added gate-drain capacitance that Cn had to follow. Sources and drains leave on m2, m3 and m4 bars inside the body.
set s {}; set d {}
for {set k 0} {$k <= 70} {incr k} { if {$k % 2} { lappend d $k } else { lappend s $k } }
sdbus xm1 $s 28.3 29.8
sdbus xm1 $d 30.2 31.7
set x1 [expr {[sx xm1 0] - 0.2}]
set x2 [expr {[sx xm1 70] + 0.2}]
rect via2 [expr {$x1 + 0.1}] 28.4 [expr {$x2 - 0.1}] 29.68
rect via2 [expr {$x1 + 0.1}] 30.32 [expr {$x2 - 0.1}] 31.6
rect m3 $x1 28.3 $x2 29.78
rect m3 $x1 30.22 $x2 31.7
rect via3 [expr {$x1 + 0.1}] 28.4 [expr {$x2 - 0.1}] 29.65
rect via3 [expr {$x1 + 0.1}] 30.35 [expr {$x2 - 0.1}] 31.6
rect m4 $x1 28.3 $x2 29.75
rect m4 $x1 30.25 $x2 31.7

# gate heads joined into bars, both ends
set hx1 [expr {[gx xm1 0] - 0.12}]
set hx2 [expr {[gx xm1 69] + 0.12}]
set xgl [expr {72 - $dev(xm1,rx) - 0.9}]
set xgr [expr {72 + $dev(xm1,rx) + 0.9}]
foreach sg {-1 1} {
    set e [expr {30 + $sg * 2.0}]
    rect poly $hx1 [expr {$e + $sg * 0.11}] $hx2 [expr {$e + $sg * 0.44}]
    rect li $hx1 [expr {$e + $sg * 0.19}] $hx2 [expr {$e + $sg * 0.36}]
    rect m1 $hx1 [expr {$e + $sg * 0.16}] $hx2 [expr {$e + $sg * 0.75}]
    rect via1 $hx1 [expr {$e + $sg * 0.46}] $hx2 [expr {$e + $sg * 0.72}]
    rect m2 [expr {$xgl - 0.3}] [expr {$e + $sg * 0.4}] [expr {$xgr + 0.3}] [expr {$e + $sg * 1.2}]
}
foreach x [list $xgl $xgr] {
    rect m2 [expr {$x - 0.6}] 26.8 [expr {$x + 0.6}] 33.2
    rect via2 [expr {$x - 0.5}] 26.9 [expr {$x + 0.5}] 33.1
    rect m3 [expr {$x - 0.6}] 26.8 [expr {$x + 0.6}] 33.2
}

# straps laid over on m3 (both) and m4 (top), fed from g1 at the left end
foreach y1 {32.4 26.8} y2 {33.2 27.6} {
    rect via2 [expr {$xgl - 0.5}] [expr {$y1 + 0.1}] [expr {$xgr + 0.5}] [expr {$y2 - 0.1}]
    rect m3 [expr {$xgl - 0.6}] $y1 [expr {$xgr + 0.6}] $y2
}
rect via3 [expr {$xgl - 0.5}] 32.5 [expr {$xgr + 0.5}] 33.1
rect m4 [expr {$xgl - 0.6}] 32.4 [expr {$xgr + 0.6}] 33.2

# g1: Cin, C', Cn and rg1 to the M1 gates
wire m4 2.0 37 7 37 50
rect m4 36 31.8 [expr {$xgl - 0.6}] 33.8
wire m4 1.0 32 18 37 18
wire m4 1.0 32 50 37 50
wire m4 1.0 37 20 42.5 20
wire m4 1.0 37 7 44.5 7
via 44 [rpad xrg1 b] 1 4
wire m4 1.0 37 [rpad xrg1 b] 44 [rpad xrg1 b]

# m1_s: M1 sources down an m4 plate to the pin, C' bottom plate on its edge
rect m4 51.5 0 [expr {$x2 - 1.0}] 29.75
pin m1_s m4 60 0 64 1

# t1_a: the M1 drains up to an m5 strap over the row
# 252 via3 cuts on each bar and seven via4 cuts for 1.4 mA
foreach k {3 13 23 35 47 57 67} {
    via [sx xm1 $k] 31.0 4 5
}
rect m5 [expr {$x1 + 1.0}] 30.1 [expr {$x2 + 1.0}] 31.7
rect m5 [expr {$x2 - 1.0}] 30.1 [expr {$xc - 6.96}] 33.6

# Cn to t1_b on m3 under the m1_s plate
wire m3 0.6 49.0 5.0 49.0 2.0
wire m3 0.6 49.0 2.0 [expr {$xc + 11.25}] 2.0
via [expr {$xc + 11.25}] 2.0 3 5

# M1r between dummy fingers 0 and 11, all of whose terminals sit on vss
sdbus xm1r {0 1 3 5 7 9 11 12} 40.2 41.8
sdbus xm1r {2 4 6 8 10} 42.2 43.8
gbar xm1r t {1 3 5 7 9}
gbar xm1r b {2 4 6 8 10}
rect m1 [expr {[sx xm1r 2] - 0.115}] [top xm1r] [expr {[sx xm1r 2] + 0.115}] [pady xm1r t]
rect m1 [expr {[sx xm1r 10] - 0.115}] [pady xm1r b] [expr {[sx xm1r 10] + 0.115}] [bot xm1r]
rect m1 [expr {[sx xm1r 0] - 0.115}] [expr {[pady xm1r b] - 0.115}] [expr {[gx xm1r 0] + 0.145}] [expr {[bot xm1r] + 0.6}]
rect m1 [expr {[gx xm1r 11] - 0.145}] [expr {[top xm1r] - 0.6}] [expr {[sx xm1r 12] + 0.115}] [expr {[pady xm1r t] + 0.115}]

# rep_m: M1r drains, rg1, the power-down switch, up to M3r
set xrep 77.5
rect m2 [expr {[sx xm1r 2] - 0.2}] 42.2 [expr {$xrep + 0.3}] 43.8
via $xrep 43.0 2 3
wire m3 0.5 $xrep 43.0 $xrep 82
wire m3 0.5 $xrep 45 83.78 45
via 44 [rpad xrg1 t] 1 3
wire m3 0.5 44 [rpad xrg1 t] 84 [rpad xrg1 t]
cut1 83.78 45
via 83.78 45 2 3

# vss: the M1r sources on their own m4 strap to the pin
set x1r [expr {[sx xm1r 0] - 0.2}]
set x2r [expr {[sx xm1r 12] + 0.2}]
rect via2 [expr {$x1r + 0.1}] 40.3 [expr {$x2r - 0.1}] 41.7
rect m3 $x1r 40.2 $x2r 41.8
rect via3 [expr {$x1r + 0.1}] 40.3 [expr {$x2r - 0.1}] 41.7
rect m4 $x1r 40.2 $x2r 41.8
rect m4 $x1r 40.2 [expr {$x1r + 6}] 80
rect m4 0 68 [expr {$x1r + 6}] 80

# LNA vss: guard rings, the power-down switch, the trim dummies
rect m2 48 22.4 92 23.4
wire m2 0.4 49 23 49 30
rect m1 [expr {72 - $dev(xm1,rx) - 0.145}] 29.8 49 30.2
cut1 49 30
ringtap xm1 l 0.6 0.6
ringtap xm1r b
ringtap xm1r l
foreach x [list [expr {$x1r + 1}] [expr {$x1r + 3}] [expr {$x1r + 5}]] { cut1 $x [expr {42 - $dev(xm1r,ry)}] }
rect m1 84.105 44.6 88 45.4
cut1 87.8 45
via 87.8 45 2 4
wire m4 0.6 [expr {$x1r + 5.7}] 45 87.8 45
wire m2 0.32 87.8 45 91.5 45
wire m2 0.32 91.5 23 91.5 45
rect m1 [expr {84 - 0.145}] [expr {[pady xmpd_m b] - 0.3}] [expr {84 + 0.145}] [expr {[pady xmpd_m b] + 0.115}]

# TANK CAPACITOR CT1 AND TRIM ARRAY
# Six by six units, the outer ring and one unit a side dummies. The a side
# (top plates on t1_a) is on the left, the b side mirrors it.
cap xct1 $xc 12 $ct1_size
set colx [list [expr {$xc - 27.23}] [expr {$xc - 16.73}] [expr {$xc - 6.23}] \
    [expr {$xc + 6.23}] [expr {$xc + 16.73}] [expr {$xc + 27.23}]]
proc rowy {r} { return [expr {30.0 + 9.0 * $r}] }
# bit of each unit by column and row, d for a dummy
proc bit {c r} {
    if {$c == 0 || $c == 5 || $r == 0 || $r == 5} { return d }
    if {$c == 2 || $c == 3} { return [lindex {- 2 1 1 2} $r] }
    return [lindex {- 2 0 d 2} $r]
}
# m4 tracks for the switch nodes in the column gaps, a side (b mirrors)
array set track [list 2,2 -1.6 2,1 -0.6 1,2 -11.6 1,0 -12.4]
for {set c 0} {$c < 6} {incr c} {
    set x [lindex $colx $c]
    set flip [expr {$c > 2}]
    set sg [expr {$flip ? -1 : 1}]
    for {set r 0} {$r < 6} {incr r} {
        set y [rowy $r]
        set b [bit $c $r]
        cap xu_${c}_$r $x $y [expr {$b eq "2" ? $msb_size : 5.6}] $flip
        if {$b eq "d"} {
            rect m4 [expr {$x + $sg * 1.6}] [expr {$y - 1}] [expr {$x + $sg * 3.5}] [expr {$y + 1}]
            continue
        }
        via [expr {$x - $sg * 0.73}] $y 4 5
        set ca [expr {$flip ? 5 - $c : $c}]
        set xt [expr {$xc + $sg * $track($ca,$b)}]
        rect m3 [expr {$x + $sg * 3.6}] [expr {$y - 0.5}] [expr {$xt + $sg * 0.25}] [expr {$y + 0.5}]
        via $xt $y 3 4
    }
}

# dummy bottom plates joined into one ring, tied to vss
foreach r {0 5} {
    for {set c 0} {$c < 5} {incr c} {
        set y [rowy $r]
        rect m3 [expr {[lindex $colx $c] + 3.6}] [expr {$y - 1}] [expr {[lindex $colx [expr {$c + 1}]] - 3.6}] [expr {$y + 1}]
    }
}
foreach c {0 5} {
    for {set r 0} {$r < 5} {incr r} {
        set x [lindex $colx $c]
        rect m3 [expr {$x - 1}] [expr {[rowy $r] + 2.9}] [expr {$x + 1}] [expr {[rowy [expr {$r + 1}]] - 2.9}]
    }
}
rect m3 [expr {[lindex $colx 0] + 3.6}] [expr {[rowy 3] - 1}] [expr {[lindex $colx 1] - 3.6}] [expr {[rowy 3] + 1}]
rect m3 [expr {[lindex $colx 4] + 3.6}] [expr {[rowy 3] - 1}] [expr {[lindex $colx 5] - 3.6}] [expr {[rowy 3] + 1}]
rect m2 92 22.4 97 23.4
rect m3 95 22.6 96.5 27.2
via 95.75 22.9 2 3

# t1_a and t1_b: pins, CT1, the M1 drains and the top-plate straps
foreach sg {-1 1} {
    set xp [expr {$xc + $sg * 11.25}]
    wire m5 3.0 $xp 1.5 $xp 32.1
    wire m5 2.0 [expr {$xc + $sg * 6.96}] 32.6 [expr {$xc + $sg * 17.46}] 32.6
    wire m5 2.0 [expr {$xc + $sg * 17.46}] 32.6 [expr {$xc + $sg * 17.46}] [rowy 4]
    wire m5 2.0 [expr {$xc + $sg * 6.96}] 32.6 [expr {$xc + $sg * 6.96}] [rowy 4]
    set xt [expr {$sg < 0 ? [lindex [ctop xct1] 0] - 1 : [lindex [cbot xct1] 0] - 0.24}]
    rect m4 $xt 11 $xp 13
    via $xp 12 4 5
}
pin t1_a m5 [expr {$xc - 12.25}] 0 [expr {$xc - 10.25}] 1
pin t1_b m5 [expr {$xc + 10.25}] 0 [expr {$xc + 12.25}] 1

# TRIM SWITCHES, DRIVERS AND PULLS
# One row a bit: driver, pull of the a node, switch on the axis, pull of the
# b node. Every small device ties its source to its own guard ring, and the
# ring to the rail.
proc tie {name side} {
    global dev
    ringtap $name $side
    set x $dev($name,x)
    set y $dev($name,y)
    set e [expr {$dev($name,w) / 2.0 < 0.15 ? $dev($name,w) / 2.0 : 0.15}]
    if {$side eq "l"} {
        rect m1 [expr {$x - $dev($name,rx) - 0.145}] [expr {$y - $e}] [sx $name 0] [expr {$y + $e}]
    } else {
        rect m1 [sx $name 1] [expr {$y - $e}] [expr {$x + $dev($name,rx) + 0.145}] [expr {$y + $e}]
    }
}
# the gate contact that is not wired needs more m1 area
proc nf1 {name type x y w l} {
    mos $name $type $x $y $w $l 1
    if {$l < 1} {
        if {[string match p* $type]} {
            set yp [pady $name t]
            rect m1 [expr {$x - 0.145}] [expr {$yp - 0.115}] [expr {$x + 0.145}] [expr {$yp + 0.195}]
        } else {
            set yp [pady $name b]
            rect m1 [expr {$x - 0.145}] [expr {$yp - 0.195}] [expr {$x + 0.145}] [expr {$yp + 0.115}]
        }
    }
}
set xi 86.0
set xb 90.0
foreach {k y nf} {2 86.0 16 1 94.0 8 0 102.0 4} {
    # rails
    rect m1 81.3 [expr {$y + 2.8}] 104.6 [expr {$y + 3.3}]
    rect m1 82.3 [expr {$y - 3.1}] 104.6 [expr {$y - 2.6}]
    rect m1 [expr {$xc + 19.4}] [expr {$y + 2.8}] [expr {$xc + 27.5}] [expr {$y + 3.3}]
    rect m1 [expr {$xc + 19.4}] [expr {$y - 3.1}] [expr {$xc + 27.5}] [expr {$y - 2.6}]
    cut1 81.5 [expr {$y + 3.05}]
    cut1 82.5 [expr {$y - 2.85}]

    # driver: bit to bitb to the switch gate
    nf1 xinv_p$k pfet_01v8 $xi [expr {$y + 1.6}] 1 0.15
    nf1 xinv_n$k nfet_01v8 $xi [expr {$y - 1.55}] 0.5 0.15
    nf1 xbuf_p$k pfet_01v8 $xb [expr {$y + 1.6}] 1 0.15
    nf1 xbuf_n$k nfet_01v8 $xb [expr {$y - 1.55}] 0.5 0.15
    foreach d [list xinv_p$k xbuf_p$k] { ringtap $d t }
    foreach d [list xinv_n$k xbuf_n$k] { ringtap $d b }
    tie xinv_p$k r
    tie xinv_n$k r
    tie xbuf_p$k l
    tie xbuf_n$k l
    rect m1 [expr {$xi - 0.15}] [pady xinv_n$k t] [expr {$xi + 0.15}] [pady xinv_p$k b]
    rect m1 [expr {$xb - 0.15}] [pady xbuf_n$k t] [expr {$xb + 0.15}] [pady xbuf_p$k b]
    set xd [expr {$xi - 0.22}]
    cut1 $xd [expr {$y + 1.6}]
    cut1 $xd [expr {$y - 1.55}]
    wire m2 0.32 $xd [expr {$y - 1.55}] $xd [expr {$y + 1.6}]
    wire m2 0.32 $xd $y $xb $y
    cut1 $xb $y
    wire m1 0.3 [expr {$xi - 1.3}] $y $xi $y
    via [expr {$xi - 1.3}] $y 1 3
    wire m3 0.4 0 $y [expr {$xi - 1.3}] $y
    pin trim$k m3 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}]
    set xg [expr {$xb + 0.22}]
    foreach yy [list [expr {$y + 1.6}] [expr {$y - 1.55}]] {
        cut1 $xg $yy
        via $xg $yy 2 3
    }
    wire m3 0.4 $xg [expr {$y - 1.55}] $xg [expr {$y + 1.6}]
    wire m3 0.4 $xg $y [expr {$xc + 24}] $y

    # pulls, node strip toward the axis
    foreach {s xp} [list a [expr {$xc - 24}] b [expr {$xc + 24}]] {
        nf1 xpu_$s$k pfet_01v8 $xp [expr {$y + 1.7}] 0.42 4
        nf1 xpd_$s$k nfet_01v8 $xp [expr {$y - 1.55}] 0.42 4
        ringtap xpu_$s$k t
        ringtap xpd_$s$k b
        set far [expr {$s eq "a" ? "l" : "r"}]
        tie xpu_$s$k $far
        tie xpd_$s$k $far
        wire m1 0.4 $xp [pady xpd_$s$k t] $xp [pady xpu_$s$k b]
        via $xp $y 1 3
        set xn [sx xpu_$s$k [expr {$s eq "a" ? 1 : 0}]]
        cut1 $xn [expr {$y + 1.7}]
        cut1 $xn [expr {$y - 1.55}]
        wire m2 0.32 $xn [expr {$y - 1.55}] $xn [expr {$y + 1.7}]
        set yn [expr {$s eq "a" ? $y + 1.05 : $y - 1.05}]
        via $xn $yn 2 3
        set xv [expr {$xc + ($s eq "a" ? -1 : 1) * [lindex {0.48 0.6 1.6} $k]}]
        wire m3 0.4 $xn $yn $xv $yn
        via $xv $yn 2 4
    }

    # switch, na on the odd strips above, nb on the even strips below
    mos xsw$k nfet_01v8 $xc $y 4 0.15 $nf
    set odd {}; set even {}; set fe {}; set fo {}
    for {set j 0} {$j <= $nf} {incr j} { if {$j % 2} { lappend odd $j } else { lappend even $j } }
    for {set j 0} {$j < $nf} {incr j} { if {$j % 2} { lappend fo $j } else { lappend fe $j } }
    sdbus xsw$k $odd [expr {$y + 0.3}] [expr {$y + 1.8}]
    sdbus xsw$k $even [expr {$y - 1.8}] [expr {$y - 0.3}]
    set xj [expr {$xc - $dev(xsw$k,rx) - 0.8}]
    gbar xsw$k b $fe [expr {$xj - 0.15}]
    gbar xsw$k t $fo [expr {$xj - 0.15}]
    wire m1 0.3 $xj [pady xsw$k b] $xj [pady xsw$k t]
    via $xj $y 1 3
}

# switch-node tracks from the array up to the switch buses
foreach sg {-1 1} {
    set y2 [expr {86.0 - $sg * 1.05}]
    set y1 [expr {94.0 - $sg * 1.05}]
    set y0 [expr {102.0 - $sg * 1.05}]
    wire m4 0.4 [expr {$xc + $sg * 1.6}] [rowy 1] [expr {$xc + $sg * 1.6}] $y2
    wire m4 0.4 [expr {$xc + $sg * 11.6}] [rowy 1] [expr {$xc + $sg * 11.6}] $y2
    wire m4 0.4 [expr {$xc + $sg * 11.6}] $y2 [expr {$xc + $sg * 1.6}] $y2
    wire m4 0.4 [expr {$xc + $sg * 0.6}] [rowy 2] [expr {$xc + $sg * 0.6}] $y1
    wire m4 0.4 [expr {$xc + $sg * 12.4}] [rowy 2] [expr {$xc + $sg * 12.4}] $y0
    wire m4 0.4 [expr {$xc + $sg * 12.4}] $y0 [expr {$xc + $sg * 0.48}] $y0
}

# driver supplies
wire m2 0.32 81.5 89.05 81.5 105.05
wire m2 0.32 82.5 80.5 82.5 99.15
wire m2 0.32 87.8 45 87.8 80.5
wire m2 0.32 82.5 80.5 87.8 80.5
foreach y {86.0 94.0 102.0} {
    cut1 [expr {$xc + 27.2}] [expr {$y + 3.05}]
    cut1 [expr {$xc + 26.2}] [expr {$y - 2.85}]
}
wire m2 0.32 [expr {$xc + 27.2}] 89.05 [expr {$xc + 27.2}] 105.05
wire m2 0.32 [expr {$xc + 26.2}] 79.6 [expr {$xc + 26.2}] 99.15
rect m3 [expr {$xc + 25.7}] 77.5 [expr {$xc + 26.7}] 80.0
via [expr {$xc + 26.2}] 79.6 2 3

# deep n-well with its n-well ring, around a box given in microns
proc dnwell {x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    sky130::deep_nwell_draw
}

# TRANSCONDUCTOR M3, M4
# One row of 28 two-finger units on a shared source (t1_c), M3 on a and M4 on
# b in ABBA order, with a dummy finger at each end. Fingers of 3 um contacted
# at both ends keep each device's gate near 6 ohm. Bars inside the body, a
# drains on top, sources in the middle, b drains below: the drains rise and
# fall on m3, and the sources leave at both row ends on m4.
set y34 136.0
mos xm34 nfet_01v8_lvt $xc $y34 3 0.15 58 2 0.54
set owner [string repeat {a b b a } 7]
set str(s) {0 58}; set str(a) {}; set str(b) {}
for {set k 1} {$k <= 57} {incr k} {
    if {$k % 2} { lappend str(s) $k } else { lappend str([lindex $owner [expr {($k - 2) / 2}]]) $k }
}
set rx34 $dev(xm34,rx)
set xse [expr {$rx34 + 4.7}]
array set bar34 {a {0.8 1.4} s {-0.35 0.35} b {-1.4 -0.8}}
foreach o {a s b} {
    lassign $bar34($o) lo hi
    set y1 [expr {$y34 + $lo}]
    set y2 [expr {$y34 + $hi}]
    if {$o eq "s"} {
        sdbus xm34 $str(s) $y1 $y2 [expr {$xc - $rx34 - 0.16}] [expr {$xc + $rx34 + 0.16}]
        set x1 [expr {$xc - $rx34 - 0.16}]
        set x2 [expr {$xc + $rx34 + 0.16}]
    } else {
        sdbus xm34 $str($o) $y1 $y2
        set x1 [expr {[sx xm34 [lindex $str($o) 0]] - 0.2}]
        set x2 [expr {[sx xm34 [lindex $str($o) end]] + 0.2}]
    }
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    if {$o eq "s"} { set x1 [expr {$xc - $xse}]; set x2 [expr {$xc + $xse}] }
    rect m3 $x1 $y1 $x2 $y2
}
ringtap xm34 l
ringtap xm34 r
cut1 [expr {$xc - $rx34}] [expr {$y34 - 0.0}]
cut1 [expr {$xc + $rx34}] [expr {$y34 - 0.0}]

# source bar on m4 too, and out to both row ends
rect via3 [expr {$xc - $xse + 0.1}] [expr {$y34 - 0.25}] [expr {$xc + $xse - 0.1}] [expr {$y34 + 0.25}]
rect m4 [expr {$xc - $xse}] [expr {$y34 - 0.35}] [expr {$xc + $xse}] [expr {$y34 + 0.35}]
foreach sg {-1 1} {
    set xe [expr {$xc + $sg * ($xse - 0.8)}]
    rect m3 [expr {$xe - 0.8}] [expr {$y34 - 1.0}] [expr {$xe + 0.8}] [expr {$y34 + 1.0}]
    rect m4 [expr {$xe - 0.8}] [expr {$y34 - 1.0}] [expr {$xe + 0.8}] [expr {$y34 + 1.0}]
    rect via3 [expr {$xe - 0.6}] [expr {$y34 - 0.8}] [expr {$xe + 0.6}] [expr {$y34 + 0.8}]
    via $xe $y34 4 5     ;# X: one via4 cut each end, 85 via3 along the bar, 1.44 mA in all
}

# drains: a up and b down on m3 risers to collectors, m4 laid over them
foreach o {a b} sg {1 -1} {
    set yc1 [expr {$y34 + $sg * 5.0}]
    set yc2 [expr {$y34 + $sg * 6.2}]
    foreach k $str($o) {
        set x [sx xm34 $k]
        rect m3 [expr {$x - 0.2}] [expr {$y34 + $sg * 1.0}] [expr {$x + 0.2}] $yc1
    }
    set x1 [expr {[sx xm34 [lindex $str($o) 0]] - 0.2}]
    set x2 [expr {[sx xm34 [lindex $str($o) end]] + 0.2}]
    rect m3 $x1 $yc1 $x2 $yc2
    rect via3 [expr {$x1 + 0.1}] [expr {min($yc1, $yc2) + 0.1}] [expr {$x2 - 0.1}] [expr {max($yc1, $yc2) - 0.1}]
    rect m4 $x1 $yc1 $x2 $yc2
    set ycol($o) [expr {($yc1 + $yc2) / 2.0}]
}

# gates: both heads of every finger, stubs to m2 bars, a inner and b outer
set xl [expr {$xc - $rx34 - 2.0}]
set xr [expr {$xc + $rx34 + 2.0}]
array set lvl {a 3.2 b 4.6}
foreach o {a b} { set gxs($o) {} }
for {set j 1} {$j <= 56} {incr j} {
    set o [lindex $owner [expr {($j - 1) / 2}]]
    set x [gx xm34 $j]
    foreach sd {b t} sg {-1 1} {
        set yb [expr {$y34 + $sg * $lvl($o)}]
        rect m1 [expr {$x - 0.145}] [pady xm34 $sd] [expr {$x + 0.145}] $yb
        cut1 $x $yb
    }
    lappend gxs($o) $x
}
foreach sg {-1 1} {
    set ya [expr {$y34 + $sg * $lvl(a)}]
    set yb [expr {$y34 + $sg * $lvl(b)}]
    rect m2 [expr {$xl - 0.2}] [expr {$ya - 0.3}] [expr {[tcl::mathfunc::max {*}$gxs(a)] + 0.16}] [expr {$ya + 0.3}]
    rect m2 [expr {[tcl::mathfunc::min {*}$gxs(b)] - 0.16}] [expr {$yb - 0.3}] [expr {$xr + 0.2}] [expr {$yb + 0.3}]
}
wire m2 0.4 $xl [expr {$y34 - 6.0}] $xl [expr {$y34 + 5.0}]
wire m2 0.4 $xr [expr {$y34 - 6.0}] $xr [expr {$y34 + 5.0}]

# dummy fingers 0 and 57 on the outer source strips
tie_dummy xm34 0 0 0.145 0.145
tie_dummy xm34 57 58 0.145 0.145

# M3 and M4 share one deep n-well, its p-well tied to t1_c through the ring
dnwell [expr {$xc - $rx34 - 3.2}] [expr {$y34 - 7.2}] [expr {$xc + $rx34 + 3.2}] [expr {$y34 + 7.2}]
tapstrip [expr {$xc - 8}] [expr {$y34 - 7.23}] [expr {$xc + 8}] [expr {$y34 - 7.23}]

# REPLICA M3r
set y3r 113.0
mos xm3r nfet_01v8_lvt $xc $y3r 6 0.15 4
set rx3r $dev(xm3r,rx)
sdbus xm3r {1 3} [expr {$y3r + 0.3}] [expr {$y3r + 2.9}]
sdbus xm3r {0 2 4} [expr {$y3r - 2.9}] [expr {$y3r - 0.3}] [expr {$xc - $rx3r - 0.16}] [expr {$xc + $rx3r + 0.16}]
ringtap xm3r l
ringtap xm3r r
cut1 [expr {$xc - $rx3r}] [expr {$y3r - 1.6}]
cut1 [expr {$xc + $rx3r}] [expr {$y3r - 1.6}]
gbar xm3r t {1 3}
gbar xm3r b {0 2}
rect m1 [expr {[sx xm3r 3] - 0.115}] [top xm3r] [expr {[sx xm3r 3] + 0.115}] [pady xm3r t]
rect m1 [expr {[sx xm3r 1] - 0.115}] [pady xm3r b] [expr {[sx xm3r 1] + 0.115}] [bot xm3r]
dnwell [expr {$xc - 4.0}] [expr {$y3r - 6.2}] [expr {$xc + 4.0}] [expr {$y3r + 6.2}]
tapstrip [expr {$xc - 3}] [expr {$y3r - 6.23}] [expr {$xc + 3}] [expr {$y3r - 6.23}]
tapstrip [expr {$xc - 3}] [expr {$y3r + 6.23}] [expr {$xc + 3}] [expr {$y3r + 6.23}]

# vb_gm: M3r drain and gates down to the bias line, rg3, rg4, Crep, pin
via $xc [expr {$y3r + 1.6}] 2 3
wire m3 0.5 $xc [expr {$y3r + 1.6}] $xc 109
wire m3 0.5 0.5 109 [expr {$xc + 21.5}] 109
pin vb_gm m3 0 108.75 0.5 109.25

# rep_m from M1r into the replica sources
wire m4 0.5 84 82 84 111.4
wire m4 0.5 84 111.4 [expr {$xc - 1.2}] 111.4
via 84 82 3 4
via [expr {$xc - 1.2}] 111.4 2 4

# vdd to both deep n-well rings
foreach x [list [expr {$xc - 2}] $xc [expr {$xc + 2}]] { cut1 $x [expr {$y3r - 6.23}] }
wire m2 0.4 $xc [expr {$y3r + 6.23}] $xc [expr {$y34 - 7.23}]
cut1 $xc [expr {$y3r + 6.23}]
cut1 $xc [expr {$y34 - 7.23}]
wire m2 0.32 81.5 107 [expr {$xc + 27.2}] 107
wire m2 0.32 81.5 105 81.5 107
wire m2 0.32 [expr {$xc + 27.2}] 105 [expr {$xc + 27.2}] 107

# GATE DIVIDERS AND BYPASS
# a side flipped so that the top plates face the axis, b side as drawn
set yc 136.0
foreach sg {-1 1} s {a b} r {3 4} {
    set f [expr {$sg < 0}]
    cap xcsh_$s [expr {$xc + $sg * 30.5}] $yc 13.5 $f
    cap xcint_$s [expr {$xc + $sg * 46.5}] $yc 11.5 $f
    res xrg$r [expr {$xc + $sg * 21.5}] 119 20

    # g3 and g4 on m5: gates, Csh, Cint, and rg3 or rg4 on m2
    set xg [expr {$sg < 0 ? $xl : $xr}]
    via $xg [expr {$y34 + $lvl(b)}] 2 5
    wire m5 2.0 $xg 140 [lindex [ctop xcint_$s] 0] 140
    via [lindex [ctop xcsh_$s] 0] 140 4 5
    via [lindex [ctop xcint_$s] 0] 140 4 5
    set xr3 [expr {$xc + $sg * 21.5}]
    cut1 $xr3 [rpad xrg$r t]
    wire m2 0.4 $xr3 [rpad xrg$r t] $xg [rpad xrg$r t]

    # tank end from the inner strap up to the Cint bottom plate
    set xt [expr {$xc + $sg * 46.5}]
    rect m3 [expr {$xt - 1}] 117 [expr {$xt + 1}] [expr {$yc - 5.8}]
    via $xt 118 3 5 1.2 1.2
    set xs [expr {$xc + $sg * 6.96}]
    wire m5 2.0 $xs [rowy 4] $xs 112
    wire m5 2.0 $xs 112 $xt 112
    wire m5 2.0 $xt 112 $xt 118

    # vb_gm to the far end of the resistor
    via $xr3 [rpad xrg$r b] 1 3
    wire m3 0.5 $xr3 [rpad xrg$r b] $xr3 109
}

# X (t1_c): the source ends, both Csh bottom plates, Cbyp, the pin
# A 6.5 um m5 strap carries the 1.4 mA of the stack from the pin to the row
# ends, and Cbyp sits beside the pin so its return to vss is short.
cap xcbyp1 55.0 $yc 28.3 1
cap xcbyp2 24.0 $yc 28.3
set xsl [expr {$xc - $xse + 0.8}]
set xsr [expr {$xc + $xse - 0.8}]
rect m5 0 126.5 $xsl 133.0
rect m5 [expr {$xsl - 1.0}] 126.5 [expr {$xsl + 1.0}] [expr {$y34 + 1.0}]
rect m5 [expr {$xsr - 1.0}] 126.5 [expr {$xsr + 1.0}] [expr {$y34 + 1.0}]
lassign [cbot xcsh_b] x y
rect m5 [expr {$xsr - 1.0}] 126.5 [expr {$x + 1.0}] 133.0
foreach s {a b} sg {-1 1} {
    lassign [cbot xcsh_$s] x y
    via $x 131 4 5
}
foreach n {1 2} { via [lindex [ctop xcbyp$n] 0] 131 4 5 }
pin t1_c m5 0 127 1 132.5

# b drains up to T2 through the row on m5, beside CT2
# T2 drains, 0.7 mA a side: 73 and 68 via2 cuts on the bars, 146 via3 on the
# a collector, one via4 cut for b here and one for a at the CT2 node.
set xdb [expr {$xc + 10.0}]
via $xdb $ycol(b) 4 5
wire m5 2.0 $xdb $ycol(b) $xdb 158

# vss: the pin, a strap up the left edge, and the Cbyp bottom plates on m3
pin vss m4 0 70 1 80
rect m4 0 70 6.0 122
rect via3 0.3 110.8 5.7 121.6
rect m3 0 110.5 71 122.2
rect m4 6 75 11.5 77
via 11 76 2 4

# Crep, from vb_gm to the trim drivers' vss on the right
cap xcrep 196 134 10
lassign [ctop xcrep] x y
rect m4 [expr {$x - 1}] 109 [expr {$x + 1}] $y
via $x 109 3 4
wire m3 0.5 [expr {$xc + 21.5}] 109 $x 109
lassign [cbot xcrep] x y
wire m4 1.0 $x 105 $x $y
via $x 105 3 4
wire m3 0.5 [expr {$xc + 26.2}] 99.15 [expr {$xc + 26.2}] 105
wire m3 0.5 [expr {$xc + 26.2}] 105 $x 105
via [expr {$xc + 26.2}] 99.15 2 3

# T2 LOAD AND COUPLING
# CT2 on the axis between the drain lines, Cc top plates up to the quad
set y2 160.0
cap xct2 $xc $y2 $ct2_size
cap xcc_p [expr {$xc - 23}] 166 30
cap xcc_n [expr {$xc + 23}] 166 30 1
foreach sg {-1 1} {
    set xd [expr {$xc + $sg * 6.85}]
    wire m4 1.0 $xd [expr {$sg < 0 ? $ycol(a) : 150.0}] $xd $y2
    set xt [expr {$sg < 0 ? [lindex [ctop xct2] 0] - 1 : [lindex [cbot xct2] 0] - 0.24}]
    rect m4 $xt [expr {$y2 - 1}] [expr {$xc + $sg * 7.5}] [expr {$y2 + 1}]
    via $xd $y2 4 5
    set xe [expr {$sg < 0 ? 0.0 : $xe2}]
    rect m5 $xd [expr {$y2 - 3.0}] $xe [expr {$y2 + 3.0}]
}
pin t2_a m5 0 157 1 163
pin t2_b m5 [expr {$xe2 - 1}] 157 $xe2 163

# QUAD CURRENT SOURCES M5, M6
# Ten two-finger units, M5 (a, qs_p) and M6 (b, qs_n) in ABBABAABBA order on the vdd sources,
# between two dummy fingers whose terminals all sit on vdd. The source bar is
# laid over on m3 and m4 and reaches an m5 strap to the vdd pin through five
# via4 stacks.
set y56 190.0
set w56 [expr {$m56_width / 10.0}]
mos xm56 pfet_01v8_lvt $xc $y56 $w56 1 22
set own56 {a b b a b a a b b a}
set s56(s) {0 22}; set s56(a) {}; set s56(b) {}
for {set k 1} {$k <= 21} {incr k} {
    if {$k % 2} { lappend s56(s) $k } else { lappend s56([lindex $own56 [expr {($k - 2) / 2}]]) $k }
}
set rx56 $dev(xm56,rx)
set hw56 [expr {$w56 / 2.0}]
sdbus xm56 $s56(a) [expr {$y56 - $hw56 + 0.3}] [expr {$y56 - 1.6}]
sdbus xm56 $s56(s) [expr {$y56 - 0.9}] [expr {$y56 + 0.9}] [expr {$xc - $rx56 - 0.16}] [expr {$xc + $rx56 + 0.16}]
sdbus xm56 $s56(b) [expr {$y56 + 1.6}] [expr {$y56 + $hw56 - 0.3}]
set x1 [expr {[sx xm56 1] - 0.2}]
set x2 [expr {[sx xm56 21] + 0.2}]
rect via2 [expr {$x1 + 0.1}] [expr {$y56 - 0.6}] [expr {$x2 - 0.1}] [expr {$y56 + 0.6}]
rect m3 [expr {$xc - $rx56 - 0.16}] [expr {$y56 - 0.7}] [expr {$xc + $rx56 + 0.16}] [expr {$y56 + 0.7}]
rect via3 [expr {$x1 + 0.1}] [expr {$y56 - 0.6}] [expr {$x2 - 0.1}] [expr {$y56 + 0.6}]
rect m4 $x1 [expr {$y56 - 0.7}] $x2 [expr {$y56 + 0.7}]
foreach k {3 7 11 15 19} { via [sx xm56 $k] $y56 4 5 }   ;# 0.5 mA: 196 via2, 195 via3, 5 via4
rect m5 0 186 [expr {$x2 - 0.3}] 194
pin vdd m5 0 186 1 194

# gates: bars over fingers 1 to 20, joined outside the ring on m2
set all {}
for {set j 1} {$j <= 20} {incr j} { lappend all $j }
set xj56 [expr {$xc - $rx56 - 0.8}]
gbar xm56 t $all
gbar xm56 b $all
set ry56 $dev(xm56,ry)
foreach sd {t b} sg {1 -1} {
    set yp [pady xm56 $sd]
    set yo [expr {$y56 + $sg * ($ry56 + 0.8)}]
    cut1 [gx xm56 1] $yp
    wire m2 0.32 [gx xm56 1] $yp [gx xm56 1] $yo
    wire m2 0.32 [gx xm56 1] $yo $xj56 $yo
}
wire m2 0.32 $xj56 [expr {$y56 - $ry56 - 0.8}] $xj56 [expr {$y56 + $ry56 + 0.8}]
via $xj56 [expr {$y56 - 1.5}] 2 3
wire m3 0.5 1.0 [expr {$y56 - 1.5}] $xj56 [expr {$y56 - 1.5}]
pin vb_p m3 0 [expr {$y56 - 1.75}] 1 [expr {$y56 - 1.25}]

# dummy fingers 0 and 21 on the outer vdd strips
tie_dummy xm56 0 0 0.115 0.115
tie_dummy xm56 21 22 0.115 0.115
ringtap xm56 l 1.0 1.0
ringtap xm56 r 1.0 1.0
cut1 [expr {$xc - $rx56}] $y56
cut1 [expr {$xc + $rx56}] $y56
set yqa [expr {($y56 - $hw56 + 0.3 + $y56 - 1.6) / 2.0}]
set yqb [expr {($y56 + 1.6 + $y56 + $hw56 - 0.3) / 2.0}]

# SWITCHING QUAD
# M7 (a) and M8 (b) on qs_p, M9 (a) and M10 (b) on qs_n, each pair ABBAABBA
# between two dummy fingers on its source.
# The n device mirrors the p device with the LO sides swapped, so the a
# drains are if_p and the b drains if_n in both.
set yq 205.0
set ownq {a b b a a b b a}
foreach side {p n} sg {-1 1} {
    set x0 [expr {$xc + $sg * 9}]
    set d xq$side
    mos $d pfet_01v8_lvt $x0 $yq 5 0.35 18
    set sq(s) {0 18}; set sq(a) {}; set sq(b) {}
    for {set k 1} {$k <= 17} {incr k} {
        if {$k % 2} { lappend sq(s) $k } else { lappend sq([lindex $ownq [expr {($k - 2) / 2}]]) $k }
    }
    set rq $dev($d,rx)
    sdbus $d $sq(a) [expr {$yq + 1.2}] [expr {$yq + 2.2}]
    sdbus $d $sq(s) [expr {$yq - 0.5}] [expr {$yq + 0.5}]
    sdbus $d $sq(b) [expr {$yq - 2.2}] [expr {$yq - 1.2}]
    ringtap $d l 0.8 0.8
    ringtap $d r 0.8 0.8

    # gate stubs to m2 bars, a inner and b outer; a joins on the outer side
    array set lq {a 4.3 b 5.3}
    set gq(a) {}; set gq(b) {}
    for {set j 1} {$j <= 16} {incr j} {
        set o [lindex $ownq [expr {($j - 1) / 2}]]
        set x [gx $d $j]
        foreach sd {b t} s2 {-1 1} {
            set yb [expr {$yq + $s2 * $lq($o)}]
            rect m1 [expr {$x - 0.155}] [pady $d $sd] [expr {$x + 0.155}] $yb
            cut1 $x $yb
        }
        lappend gq($o) $x
    }
    set xo [expr {$x0 + $sg * ($rq + 1.0)}]
    set xn [expr {$x0 - $sg * ($rq + 1.0)}]
    foreach s2 {-1 1} {
        set ya [expr {$yq + $s2 * $lq(a)}]
        set yb [expr {$yq + $s2 * $lq(b)}]
        if {$sg < 0} {
            rect m2 [expr {$xo - 0.2}] [expr {$ya - 0.2}] [expr {[tcl::mathfunc::max {*}$gq(a)] + 0.16}] [expr {$ya + 0.2}]
            rect m2 [expr {[tcl::mathfunc::min {*}$gq(b)] - 0.16}] [expr {$yb - 0.2}] [expr {$xn + 0.2}] [expr {$yb + 0.2}]
        } else {
            rect m2 [expr {[tcl::mathfunc::min {*}$gq(a)] - 0.16}] [expr {$ya - 0.2}] [expr {$xo + 0.2}] [expr {$ya + 0.2}]
            rect m2 [expr {$xn - 0.2}] [expr {$yb - 0.2}] [expr {[tcl::mathfunc::max {*}$gq(b)] + 0.16}] [expr {$yb + 0.2}]
        }
    }
    # end dummies on the outer source strips
    tie_dummy $d 0 0 0.115 0.155
    tie_dummy $d 17 18 0.115 0.155
    set qx($side,o) $xo
    set qx($side,n) $xn

    # sources down to the M5/M6 drains, ring vdd down to the M5/M6 sources
    via $x0 $yq 2 4
    if {$side eq "n"} {
        wire m4 0.6 $x0 $yq $x0 $yqb
        via $x0 $yqb 2 4
    } else {
        wire m4 0.6 $x0 $yq $x0 197
        wire m4 0.6 $x0 197 [expr {$xc - 15.2}] 197
        wire m4 0.6 [expr {$xc - 15.2}] 197 [expr {$xc - 15.2}] $yqa
        wire m4 0.6 [expr {$xc - 15.2}] $yqa [expr {$xc - 12.6}] $yqa
        via [expr {$xc - 12.6}] $yqa 2 4
    }
    set xv [expr {$x0 - $sg * ($rq + 0.35)}]
    via $xv $yq 1 4
    wire m4 0.6 $xv $yq $xv $y56
    via $xv $y56 2 4

    # drains: if_p on m4 above, if_n on m5
    set xa [expr {$x0 + $sg * 3.5}]
    via $xa [expr {$yq + 1.7}] 2 4
    wire m4 0.6 $xa [expr {$yq + 1.7}] $xa [expr {$yq + 10}]
    set xb [expr {$x0 - $sg * 3.5}]
    via $xb [expr {$yq - 1.7}] 2 5
    wire m5 1.6 $xb [expr {$yq - 1.7}] $xb [expr {$yq + 13}]
}
# gate verticals: a on the outer side, b on the inner side
wire m2 0.4 $qx(p,o) [expr {$yq - $lq(a)}] $qx(p,o) 218
wire m2 0.4 $qx(p,n) 198 $qx(p,n) [expr {$yq + $lq(b)}]
wire m2 0.4 $qx(n,o) 198 $qx(n,o) 218
wire m2 0.4 $qx(n,n) [expr {$yq - $lq(b)}] $qx(n,n) 212
wire m3 0.5 $qx(p,o) 212 $qx(n,n) 212
via $qx(p,o) 212 2 3
via $qx(n,n) 212 2 3
wire m3 0.5 $qx(n,o) 198 $qx(p,n) 198
via $qx(n,o) 198 2 3
via $qx(p,n) 198 2 3

# Cc top plates into the M5/M6 drain buses
wire m4 1.0 [expr {$xc - 11}] 178 [expr {$xc - 11}] $yqa
via [expr {$xc - 11}] $yqa 2 4
wire m4 1.0 [expr {$xc + 11}] 178 [expr {$xc + 11}] 183
wire m4 1.0 [expr {$xc + 11}] 183 [expr {$xc + 15.2}] 183
wire m4 1.0 [expr {$xc + 15.2}] 183 [expr {$xc + 15.2}] $yqb
wire m4 1.0 [expr {$xc + 15.2}] $yqb [expr {$xc + 12.6}] $yqb
rect m2 [expr {$xc + 9}] [expr {$y56 + 1.6}] [expr {$xc + 12.9}] [expr {$y56 + $hw56 - 0.3}]
rect m2 [expr {$xc - 12.9}] [expr {$y56 - $hw56 + 0.3}] [expr {$xc - 11.5}] [expr {$y56 - 1.6}]
via [expr {$xc + 12.6}] $yqb 2 4

# IF outputs
wire m4 0.6 [expr {$xc - 12.5}] [expr {$yq + 10}] [expr {$xc + 12.5}] [expr {$yq + 10}]
wire m4 0.6 [expr {$xc - 4}] [expr {$yq + 10}] [expr {$xc - 4}] 225.5
pin if_p m4 [expr {$xc - 4.3}] 225.5 [expr {$xc - 3.7}] 226
wire m5 1.6 [expr {$xc - 5.5}] [expr {$yq + 13}] [expr {$xc + 5.5}] [expr {$yq + 13}]
wire m5 1.6 [expr {$xc + 4}] [expr {$yq + 13}] [expr {$xc + 4}] 225.2
pin if_n m5 [expr {$xc + 3.2}] 224.4 [expr {$xc + 4.8}] 226

# LO COUPLING
# Both units of a side flipped or unflipped alike, top plates (gq) on m5
foreach sg {-1 1} s {p n} {
    set f [expr {$sg < 0}]
    cap xclo_${s}1 [expr {$xc + $sg * 36}] 212 22 $f
    cap xclo_${s}2 [expr {$xc + $sg * 62}] 212 22 $f
    res xrlo_$s [expr {$xc + $sg * 19}] 207 20
    set xo $qx($s,o)
    via $xo 218 2 5
    via [expr {$xc + $sg * 19}] [rpad xrlo_$s t] 1 5
    wire m5 2.0 $xo 218 [lindex [ctop xclo_${s}2] 0] 218
    via [lindex [ctop xclo_${s}1] 0] 218 4 5
    via [lindex [ctop xclo_${s}2] 0] 218 4 5
    rect m3 [expr {$xc + $sg * 50.2}] 210 [expr {$xc + $sg * 47.8}] 214
    set xp [expr {$xc + $sg * 62}]
    rect m3 [expr {$xp - 1}] 223 [expr {$xp + 1}] 226
    via [expr {$xc + $sg * 19}] [rpad xrlo_$s b] 1 3
}
pin lo_p m3 [expr {$xc - 63}] 225.5 [expr {$xc - 61}] 226
pin lo_n m3 [expr {$xc + 61}] 225.5 [expr {$xc + 63}] 226
wire m3 0.5 [expr {$xc - 19}] 196 [expr {$xe2 - 0.5}] 196
pin vb_lo m3 [expr {$xe2 - 0.5}] 195.75 $xe2 196.25

# SUPPLIES AND DC PINS
wire m2 0.32 11 76 87.8 76
wire m2 0.32 7.6 107 81.5 107
wire m4 1.6 7.6 107 7.6 190
via 7.6 107 2 4
via 7.6 190 4 5
wire m2 0.32 [expr {$xc + 27.2}] 107 215 107
via 215 107 2 4
wire m4 1.0 215 107 215 $y56
via 215 $y56 3 4
wire m3 0.5 215 $y56 [expr {$xc + $rx56}] $y56
via [expr {$xc + $rx56}] $y56 2 3

# pd: the two power-down switches
nf1 xmpd_gm nfet_01v8 5 104 1 0.15
wire m2 0.32 0.5 70 86 70
pin pd m2 0 69.6 0.5 70.4
wire m2 0.32 86 70 86 [pady xmpd_m t]
cut1 86 [pady xmpd_m t]
rect m1 84 [expr {[pady xmpd_m t] - 0.115}] 86 [expr {[pady xmpd_m t] + 0.115}]
rect m1 4.855 [pady xmpd_gm t] 5.145 105.6
cut1 5 105.6
wire m2 0.32 5 105.6 9 105.6
wire m2 0.32 9 70 9 105.6
cut1 [sx xmpd_gm 0] 104
via [sx xmpd_gm 0] 104 2 3
wire m3 0.5 [sx xmpd_gm 0] 104 [sx xmpd_gm 0] 109
rect m1 [sx xmpd_gm 1] 103.8 6.6 104.2
cut1 6.45 104
via 6.45 104 2 4
rect m4 5.5 103.4 6.8 104.6
pin pdb m2 0 65.8 1.5 66.2

# GATE FINGERS
# make rc adds the in-finger poly resistance, which extraction stops short of.
set gates [open build/layout/rxfe_core.gates w]
puts $gates "device gate finger_w_um l_um fingers ends"
puts $gates "xm1 g1 $dev(xm1,w) $dev(xm1,l) $dev(xm1,nf) 2"
puts $gates "xm3 g3 $dev(xm34,w) $dev(xm34,l) 28 2"
puts $gates "xm4 g4 $dev(xm34,w) $dev(xm34,l) 28 2"
foreach name {xm7 xm8 xm9 xm10} gate {gq_p gq_n gq_n gq_p} row {xqp xqp xqn xqn} {
    puts $gates "$name $gate $dev($row,w) $dev($row,l) 8 2"
}
close $gates

gds write build/layout/rxfe_core.gds
quit -noprompt

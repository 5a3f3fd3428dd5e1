# twisq_squarer core from the kit's device generators, run from the project root by make layout

drc off
snap internal
set outdir build/layout
file mkdir $outdir
cd $outdir
load twisq_squarer -force
box 0 0 0 0

# geometry helpers, all values in um on the 5 nm grid

proc g {v} { return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# via1 with pads, 0.26 contact plus the directional enclosure
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# metal2 stub from y1 to a bus at y2, with a via2 on the bus
proc stub {x y1 y2} {
    rect metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via2 $x $y2
}

# a device cell from a generator, and an instance of it centred at (x, y)
proc device {args} {
    return [magic::gencell_makecell {*}$args]
}
proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [g $x] [g $y]
}

# Every terminal leaves its device on a metal2 stub and lands on a metal3 bus in the channel
# between two rows. Each bus ends on the metal4 trunk of its net, right of the rows.
# bus bookkeeping: every metal3 bus records its net, so trunks know their extent
set trunk_x [dict create]
set taps [dict create]
proc bus {net y x1 x2} {
    global taps
    rect metal3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    dict lappend taps $net [list $x1 $x2 $y]
}

# unit transform: local (x, y) of a unit at (cx, cy), turned by 180 degrees when s = -1
proc lx {cx s x} { return [expr {$cx + $s * $x}] }
proc ly {cy s y} { return [expr {$cy + $s * $y}] }
proc lrect {layer cx cy s x1 y1 x2 y2} {
    rect $layer [lx $cx $s $x1] [ly $cy $s $y1] [lx $cx $s $x2] [ly $cy $s $y2]
}

# ---------------------------------------------------------------------------
# single-finger MOS unit: drain on the left stripe, source on the right one, gate
# contact bar on the channel side. dx is the stripe centre, gy the gate bar's lower edge (gbar
# above the diffusion), ring the inner edge of the guard ring, all in local coordinates.
# kind: active (drain and gate to the buses at busy), dummy (every terminal on the source)

proc mos_unit {cx cy s L W gbar kind busy sbusy} {
    set dx [expr {$L / 2.0 + 0.145}]
    set ring [expr {$L / 2.0 + 0.63}]
    set h [expr {$W / 2.0}]
    set gy [expr {$h + $gbar}]

    # source stripe to the guard ring in local interconnect (body on source)
    lrect locali $cx $cy $s [expr {$dx - 0.085}] [expr {-$h}] [expr {$ring + 0.17}] $h
    # source out on the far side
    lrect metal1 $cx $cy $s [expr {$dx - 0.115}] [expr {-$h}] [expr {$dx + 0.4}] [expr {-$h + 0.9}]
    set sx [lx $cx $s [expr {$dx + 0.14}]]
    set sy [ly $cy $s [expr {-$h + 0.45}]]
    via1 $sx $sy
    stub $sx $sy $sbusy

    if {$kind eq "dummy"} {
        lrect locali $cx $cy $s [expr {-$ring - 0.17}] [expr {-$h}] [expr {-$dx + 0.085}] $h
        lrect metal1 $cx $cy $s [expr {$dx + 0.115}] [expr {$h - 0.5}] [expr {$dx - 0.6}] [expr {$gy + 0.23}]
        return
    }

    # drain out on the channel side
    lrect metal1 $cx $cy $s [expr {-$dx - 0.4}] [expr {$h - 0.9}] [expr {-$dx + 0.115}] $h
    set dxx [lx $cx $s [expr {-$dx - 0.14}]]
    set dyy [ly $cy $s [expr {$h - 0.45}]]
    via1 $dxx $dyy
    stub $dxx $dyy [lindex $busy 0]

    # gate out on the channel side, 2.5 um left of centre
    lrect metal1 $cx $cy $s -2.7 $gy -2.3 [expr {$gy + 0.8}]
    set gxx [lx $cx $s -2.5]
    set gyy [ly $cy $s [expr {$gy + 0.45}]]
    via1 $gxx $gyy
    stub $gxx $gyy [lindex $busy 1]
}

# ---------------------------------------------------------------------------
# compensation capacitors: two arrays of 4 x 4 MIM units, 30 x 30 um, bottom plates on
# one metal3 plate (VSS), top plates joined in metal4 by column and by a bar above each array

set cap [device sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set cpx 33.0
set cpy 32.0
foreach arr {1 2} {
    set c0 [expr {($arr - 1) * 4}]
    for {set i 0} {$i < 4} {incr i} {
        set cx [expr {16.0 + ($c0 + $i) * $cpx}]
        for {set j 0} {$j < 4} {incr j} {
            set cy [expr {16.0 + $j * $cpy}]
            place $cap $cx $cy
            if {$j < 3} {
                rect metal4 [expr {$cx - 10}] [expr {$cy + 14.805}] [expr {$cx + 8}] [expr {$cy + $cpy - 14.805}]
            }
        }
        set cy3 [expr {16.0 + 3 * $cpy}]
        rect metal4 [expr {$cx - 10}] [expr {$cy3 + 14.805}] [expr {$cx + 8}] [expr {$cy3 + 17.7}]
    }
    set xa [expr {16.0 + $c0 * $cpx - 10}]
    set xb [expr {16.0 + ($c0 + 3) * $cpx + 8}]
    set capbar($arr) [list $xa $xb [expr {16.0 + 3 * $cpy + 17.2}]]
    rect metal4 $xa [expr {16.0 + 3 * $cpy + 16.7}] $xb [expr {16.0 + 3 * $cpy + 17.7}]
}
set plate_x2 [expr {16.0 + 7 * $cpx + 15.93}]
rect metal3 0.07 0.8 $plate_x2 127.2

# ---------------------------------------------------------------------------
# input quads: M1 (A) and M2 (B) of the first half, M3 (C) and M4 (D) of the second,
# ABCD DCBA over DCBA ABCD with a dummy at each end of both rows

set nunit [device sky130::sky130_fd_pr__nfet_01v8 w 27 l 12 nf 1 guard 1]
set npitch 14.85
set nx0 7.0
set vss_n1 138.5
set ncy1 [expr {$vss_n1 + 1.2 + 14.495}]
set nch0 [expr {$ncy1 + 14.495 + 1.5}]
set nnets {XP XD1 XD2 XN Y1 OUTP OUTN Y2}
set i 0
foreach net $nnets { set nbus($net) [expr {$nch0 + $i * 1.2}]; incr i }
set ncy2 [expr {$nch0 + 7 * 1.2 + 1.5 + 14.495}]
set vss_n2 [expr {$ncy2 + 14.495 + 1.2}]

# one row of units: d is a dummy on the body bus, a letter a unit wired by its {drain gate} entry
proc unit_row {unit x0 pitch cy s bodybus order netsname busname size} {
    upvar 1 $netsname nets $busname bus
    lassign $size l w gap
    set k 0
    foreach u $order {
        set cx [expr {$x0 + $k * $pitch}]
        if {$s > 0} { place $unit $cx $cy } else { place $unit $cx $cy 180 }
        if {$u eq "d"} {
            mos_unit $cx $cy $s $l $w $gap dummy {} $bodybus
        } else {
            lassign $nets($u) dnet gnet
            mos_unit $cx $cy $s $l $w $gap active [list $bus($dnet) $bus($gnet)] $bodybus
        }
        incr k
    }
}

array set quad {
    A {Y1 XP} B {OUTP XD1} C {OUTN XD2} D {Y2 XN}
}
unit_row $nunit $nx0 $npitch $ncy1 1 $vss_n1 {d A B C D D C B A d} quad nbus {12 27 0.16}
unit_row $nunit $nx0 $npitch $ncy2 -1 $vss_n2 {d D C B A A B C D d} quad nbus {12 27 0.16}
set nright [expr {$nx0 + 9 * $npitch + 6.925}]

# ---------------------------------------------------------------------------
# FVF pairs: M5 (A) and M6 (B) of the first half in one row, M8 and M9 of the second in
# the row above, turned over, ABBA BAAB with dummies; each unit in its own well, tied to X

set punit [device sky130::sky130_fd_pr__pfet_01v8 w 48 l 11.3 nf 1 guard 1]
set ppitch 14.66
set px0 7.0
set x1bus [expr {$vss_n2 + 4.0}]
set pcy1 [expr {$x1bus + 1.2 + 25.095}]
set pch0 [expr {$pcy1 + 25.095 + 1.5}]
set pnets {YP YN Y1 OUTP Y2 OUTN}
set i 0
foreach net $pnets { set pbus($net) [expr {$pch0 + $i * 1.2}]; incr i }
set pcy2 [expr {$pch0 + 5 * 1.2 + 1.5 + 25.095}]
set x2bus [expr {$pcy2 + 25.095 + 1.2}]

array set fvf1 {A {Y1 YP} B {OUTP YN}}
array set fvf2 {A {Y2 YP} B {OUTN YN}}
unit_row $punit $px0 $ppitch $pcy1 1 $x1bus {d A B B A B A A B d} fvf1 pbus {11.3 48 0.205}
unit_row $punit $px0 $ppitch $pcy2 -1 $x2bus {d A B B A B A A B d} fvf2 pbus {11.3 48 0.205}

# ---------------------------------------------------------------------------
# spine: one metal4 trunk a net

set spine0 152.0
set nets {VSS XP XD1 XD2 XN Y1 OUTP OUTN Y2 YP YN X1 X2 VDD VC YZ1 YZ2}
set i 0
foreach net $nets { dict set trunk_x $net [expr {$spine0 + $i * 2.0}]; incr i }
set spine1 [expr {$spine0 + ([llength $nets] - 1) * 2.0}]

# channel and supply buses of the rows, from their first tap to the trunk
foreach net $nnets { bus $net $nbus($net) 0.5 [dict get $trunk_x $net] }
foreach net $pnets { bus $net $pbus($net) 0.5 [dict get $trunk_x $net] }
bus VSS $vss_n1 0.07 [dict get $trunk_x VSS]
bus VSS $vss_n2 0.5 [dict get $trunk_x VSS]
bus X1 $x1bus 0.5 [dict get $trunk_x X1]
bus X2 $x2bus 0.5 [dict get $trunk_x X2]

# capacitor plate to the lower VSS bus
rect metal3 0.07 127.2 1.07 $vss_n1

# ---------------------------------------------------------------------------
# right-hand devices: shunt devices M7 and M10 with their Miller capacitors, resistors. Their
# leads run left to the trunks in metal3, each at a height of its own.

set rx0 [expr {$spine1 + 6.0}]

# shunt device: 24 fingers of 20 um at L = 0.5 (4 x 120 um); sources on even stripes
set shunt [device sky130::sky130_fd_pr__pfet_01v8 w 20 l 0.5 nf 24 guard 1]
proc shunt_dev {cx cy} {
    global shunt
    place $shunt $cx $cy
    # outer source stripes to the ring (body on VDD)
    rect locali [expr {$cx - 10.135}] [expr {$cy - 10}] [expr {$cx - 9.395}] [expr {$cy + 10}]
    rect locali [expr {$cx + 9.395}] [expr {$cy - 10}] [expr {$cx + 10.135}] [expr {$cy + 10}]
    # gate bar joining the 24 top gate contacts
    rect metal1 [expr {$cx - 9.315}] [expr {$cy + 10.205}] [expr {$cx + 9.315}] [expr {$cy + 10.435}]
    set dbus [expr {$cy + 11.095 + 1.5}]
    set gbus [expr {$dbus + 1.2}]
    set sbus [expr {$cy - 11.095 - 1.5}]
    for {set k 0} {$k <= 24} {incr k} {
        set x [expr {$cx - 9.48 + $k * 0.79}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$x - 0.16}] [expr {$cy - 10}] [expr {$x + 0.16}] [expr {$cy - 9.4}]
            via1 $x [expr {$cy - 9.7}]
            stub $x [expr {$cy - 9.7}] $sbus
            if {$k % 8 == 4} {
                rect metal1 [expr {$x - 0.16}] [expr {$cy + 10.205}] [expr {$x + 0.16}] [expr {$cy + 10.9}]
                via1 $x [expr {$cy + 10.6}]
                stub $x [expr {$cy + 10.6}] $gbus
            }
        } else {
            rect metal1 [expr {$x - 0.16}] [expr {$cy + 9.4}] [expr {$x + 0.16}] [expr {$cy + 10}]
            via1 $x [expr {$cy + 9.7}]
            stub $x [expr {$cy + 9.7}] $dbus
        }
    }
    return [list $dbus $gbus $sbus]
}
# Miller capacitors CM of both halves, Y to X across each shunt device, right of it: 22 x 22 um MIM,
# 1.6 um below the X bus (capm.11). Its bottom plate rises to metal4 at its right edge and is
# strapped up to the X bus, and the top plate is strapped in metal4 to the Y bus.
set cma 22.0
set cm [device sky130::sky130_fd_pr__cap_mim_m3_1 w $cma l $cma]
proc miller_cap {x dbus gbus} {
    global cm cma
    set y [expr {$dbus - 1.9 - $cma / 2}]
    place $cm $x $y
    set xb [expr {$x + $cma / 2 + 0.67}]
    rect metal4 [expr {$xb - 0.24}] [expr {$y + $cma / 2}] [expr {$xb + 0.24}] [expr {$dbus + 0.3}]
    via3 $xb $dbus
    via3 $x $gbus
    rect metal4 [expr {$x - 0.5}] [expr {$y + $cma / 2 - 2.0}] [expr {$x + 0.5}] [expr {$gbus + 0.3}]
    return $xb
}
set m7x [expr {$rx0 + 10.5}]
set cmx [expr {$m7x + 31.0}]
lassign [shunt_dev $m7x $pcy1] d g s
set xb [miller_cap $cmx $d $g]
bus X1 $d [dict get $trunk_x X1] [expr {$xb + 0.3}]
bus Y1 $g [dict get $trunk_x Y1] [expr {$cmx + 0.5}]
bus VDD $s [dict get $trunk_x VDD] [expr {$m7x + 9.6}]
lassign [shunt_dev $m7x $pcy2] d g s
set xb [miller_cap $cmx $d $g]
bus X2 $d [dict get $trunk_x X2] [expr {$xb + 0.3}]
bus Y2 $g [dict get $trunk_x Y2] [expr {$cmx + 0.5}]
bus VDD $s [dict get $trunk_x VDD] [expr {$m7x + 9.6}]

# resistors, side by side, each end on a lead of its own
set rl [device sky130::sky130_fd_pr__res_high_po_1p41 l 29 guard 0]
set rxr [device sky130::sky130_fd_pr__res_high_po_0p69 l 12 guard 0]
set rz [device sky130::sky130_fd_pr__res_high_po_1p41 l 2.75 guard 0]
set rcy [expr {($ncy1 + $ncy2) / 2.0}]
set rlead0 [expr {$rcy + 20.0}]
set rlead1 [expr {$rcy - 20.0}]
set k 0
foreach {cell pad top bot} [list \
        $rxr 7.0 XP XD1  $rxr 7.0 XN XD2 \
        $rl 15.5 OUTP VC  $rl 15.5 OUTN VC \
        $rz 2.4 Y1 YZ1  $rz 2.4 Y2 YZ2] {
    set x [expr {$rx0 + 1.0 + $k * 4.0}]
    place $cell $x $rcy
    set yt [expr {$rlead0 + $k * 1.2}]
    set yb [expr {$rlead1 - $k * 1.2}]
    via1 $x [expr {$rcy + $pad}]
    stub $x [expr {$rcy + $pad}] $yt
    via1 $x [expr {$rcy - $pad}]
    stub $x [expr {$rcy - $pad}] $yb
    bus $top $yt [dict get $trunk_x $top] [expr {$x + 0.25}]
    bus $bot $yb [dict get $trunk_x $bot] [expr {$x + 0.25}]
    incr k
}

# capacitor top plates: a metal4 riser from each bar, then metal3 to the trunk
set ylink(1) 132.0
set ylink(2) 133.5
foreach arr {1 2} {
    lassign $capbar($arr) xa xb yb
    set net YZ$arr
    set xr [expr {$xb - 1.0}]
    rect metal4 [expr {$xr - 0.5}] $yb [expr {$xr + 0.5}] [expr {$ylink($arr) + 0.3}]
    via3 $xr $ylink($arr)
    if {$arr == 1} {
        bus $net $ylink($arr) $xr [dict get $trunk_x $net]
    } else {
        bus $net $ylink($arr) [dict get $trunk_x $net] $xr
    }
}

# ---------------------------------------------------------------------------
# trunks: each spans its buses, with a via3 on every bus, and the ports are labelled
# at their top ends

set ytop [expr {$x2bus + 3.0}]
set ports {VDD VSS XP XN YP YN VC OUTP OUTN}
foreach net $nets {
    set x [dict get $trunk_x $net]
    set ys {}
    foreach t [dict get $taps $net] {
        lassign $t x1 x2 y
        if {($x1 <= $x + 0.01 && $x2 >= $x - 0.01) || ($x2 <= $x + 0.01 && $x1 >= $x - 0.01)} {
            lappend ys $y
        }
    }
    set ys [lsort -real $ys]
    set y1 [lindex $ys 0]
    set y2 [lindex $ys end]
    if {[lsearch $ports $net] >= 0} { set y2 $ytop }
    rect metal4 [expr {$x - 0.4}] [expr {$y1 - 0.3}] [expr {$x + 0.4}] [expr {$y2 + 0.3}]
    foreach y $ys { via3 $x $y }
}
set i 1
foreach net $ports {
    set x [dict get $trunk_x $net]
    box [g [expr {$x - 0.4}]] [g [expr {$ytop - 0.4}]] [g [expr {$x + 0.4}]] [g [expr {$ytop + 0.3}]]
    label $net c metal4
    port make $i
    incr i
}

# ---------------------------------------------------------------------------

select top cell
puts "twisq_squarer bbox [box values]"
drc on
drc check
drc catchup
set errs [drc list count total]
puts "magic drc: $errs"
save twisq_squarer
catch {cellname delete (UNNAMED)}
writeall force
gds write twisq_squarer.gds
quit -noprompt

# mixer_core layout

drc off
snap internal
set outdir build/layout
file mkdir $outdir
load mixer_core -silent

# drawing helpers
source layout/draw.tcl

# Place a kit device with its centre at (cx, cy); flip mirrors it left to right.
# The stripe, finger and ring offsets used below are those the kit's generator draws for each size.
proc place {inst device cx cy flip args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $inst {*}$args
    select cell $inst
    if {$flip} { sideways }
    set b [box values]
    set unit [cif scale out]
    set x0 [expr {([lindex $b 2] + [lindex $b 0]) / 2.0}]
    set y0 [expr {([lindex $b 3] + [lindex $b 1]) / 2.0}]
    move [expr {round($cx / $unit - $x0)}]i [expr {round($cy / $unit - $y0)}]i
    select clear
}

# row heights
set yB 0.0
set yG(1) 13.5
set yG(2) 28.5
set yQ 43.5
set yT 60.0
set yL 76.0
set spine 12.0

# transconductor gate tracks, alternating g_n and g_p outward from each row
foreach row {1 2} {
    set gate($row,bottom,g_n) [expr {$yG($row) - 7.1}]
    set gate($row,bottom,g_p) [expr {$yG($row) - 6.3}]
    set gate($row,top,g_n) [expr {$yG($row) + 6.3}]
    set gate($row,top,g_p) [expr {$yG($row) + 7.1}]
}

# bleeders: pfet pairs ABBA with a dummy finger at each end
place bl sky130_fd_pr__pfet_01v8 0 $yB 0 w 10 l 0.5 nf 10 viagl 100 viagr 100
proc bl_stripe {k} { return [expr {-3.95 + 0.79 * $k}] }
proc bl_finger {i} { return [expr {-3.555 + 0.79 * $i}] }

# tie sources, dummies and well to vdd
hwire metal2 [expr {$yB - 3.0}] -$spine $spine 0.4
foreach k {0 1 3 5 7 9 10} { via via1 [bl_stripe $k] [expr {$yB - 3.0}] }
foreach x {-4.52 4.52} { via via1 $x [expr {$yB - 3.0}] }
foreach i {0 9} {
    set x [bl_finger $i]
    rect locali [expr {$x - 0.085}] [expr {$yB - 5.8}] [expr {$x + 0.085}] [expr {$yB - 5.3}]
}

# drains to cs_p and cs_n
hwire metal2 $yB -3.2 [bl_stripe 8] 0.4
foreach k {2 8} { via via1 [bl_stripe $k] $yB }
hwire metal2 [expr {$yB + 3.0}] [bl_stripe 4] 3.2 0.4
foreach k {4 6} { via via1 [bl_stripe $k] [expr {$yB + 3.0}] }

# gates to vb_bleed
rect metal1 [expr {[bl_finger 1] - 0.23}] [expr {$yB + 5.205}] [expr {[bl_finger 8] + 0.23}] [expr {$yB + 5.5}]
via via1 [bl_finger 1] [expr {$yB + 5.32}]
hwire metal2 [expr {$yB + 5.32}] [bl_finger 1] -8.0 0.3

# transconductor: two rows of single, paired and single fingers (A BB AA B), the upper row mirrored, so
# both sides share one centroid, with a dummy device against the ring at each end of a row
foreach row {1 2} {
    set yc $yG($row)
    set sign [expr {$row == 1 ? 1 : -1}]
    place gm$row sky130_fd_pr__nfet_01v8 0 $yc [expr {$row == 2}] w 10 l 0.15 nf 6 viagl 100 viagr 100
    set stripe {}
    set finger {}
    for {set k 0} {$k <= 6} {incr k} { lappend stripe [expr {$sign * (-1.44 + 0.48 * $k)}] }
    for {set i 0} {$i < 6} {incr i} { lappend finger [expr {$sign * (-1.2 + 0.48 * $i)}] }

    # sources and ring to vss
    hwire metal2 [expr {$yc - 3.0}] -2.01 2.01 0.4
    foreach x {-2.01 2.01} { via via1 $x [expr {$yc - 3.0}] }
    foreach k {1 3 5} { via via1 [lindex $stripe $k] [expr {$yc - 3.0}] }

    # drains out to the common-source risers
    foreach {net y stripes riser} [list g_p $yc {0 4} -3.2 g_n [expr {$yc + 3.0}] {2 6} 3.2] {
        set xs {}
        foreach k $stripes { via via1 [lindex $stripe $k] $y ; lappend xs [lindex $stripe $k] }
        hwire metal2 $y [tcl::mathfunc::min $riser {*}$xs] [tcl::mathfunc::max $riser {*}$xs] 0.4
    }

    # gates to the tracks above and below the row
    foreach {i net} {0 g_p 1 g_n 2 g_n 3 g_p 4 g_p 5 g_n} {
        set x [lindex $finger $i]
        set side [expr {$i % 2 ? "top" : "bottom"}]
        set y $gate($row,$side,$net)
        vwire metal1 $x [expr {$yc + ($i % 2 ? 5.275 : -5.275)}] $y 0.26
        via via1 $x $y
        lappend span($net) $x
    }

    # end dummies, every terminal on the shared ring
    foreach side {-1 1} {
        set xd [expr {$side * 2.8}]
        place gmdummy$row$side sky130_fd_pr__nfet_01v8 $xd $yc 0 w 10 l 0.15 nf 1 viagl 100 viagr 100
        foreach dx {-0.22 0.22} {
            set xs [expr {$xd + $dx}]
            rect locali $xs [expr {$yc - 0.1}] [expr {$xs + ($dx < 0 ? -0.57 : 0.57)}] [expr {$yc + 0.1}]
        }
        foreach end {-1 1} {
            rect metal1 [expr {$xd - 0.145}] [expr {$yc + $end * 5.16}] [expr {$xd + 0.145}] [expr {$yc + $end * 5.46}]
            rect locali [expr {$xd - 0.085}] [expr {$yc + $end * 5.3}] [expr {$xd + 0.085}] [expr {$yc + $end * 5.8}]
        }
    }
}

# gate tracks, joined outside the rows: g_p on the left, g_n on the right
foreach key [array names gate] {
    set net [lindex [split $key ,] 2]
    if {$net eq "g_p"} {
        hwire metal2 $gate($key) -4.0 [tcl::mathfunc::max {*}$span(g_p)] 0.34
    } else {
        hwire metal2 $gate($key) [tcl::mathfunc::min {*}$span(g_n)] 4.0 0.34
    }
}
vwire metal2 -4.0 $gate(1,bottom,g_p) $gate(2,top,g_p) 0.34
vwire metal2 4.0 $gate(1,bottom,g_n) $gate(2,top,g_n) 0.34
hwire metal2 $yG(1) -4.0 -5.2 0.34
hwire metal2 $yG(1) 4.0 5.2 0.34

# quad: two cross-coupled pairs, the cs_n pair mirrored
place qp sky130_fd_pr__nfet_01v8 -1.9 $yQ 0 w 10 l 0.15 nf 4
place qn sky130_fd_pr__nfet_01v8 1.9 $yQ 1 w 10 l 0.15 nf 4

# sources to the common-source nodes
foreach sign {-1 1} {
    foreach k {0 2 4} { via via1 [expr {$sign * (2.86 - 0.48 * $k)}] [expr {$yQ - 3.0}] }
    hwire metal2 [expr {$yQ - 3.0}] [expr {$sign * 3.2}] [expr {$sign * 0.94}] 0.4
}

# drains to out_p and out_n
via via1 -2.38 [expr {$yQ + 1.0}]
via via1 1.42 [expr {$yQ + 1.0}]
hwire metal2 [expr {$yQ + 1.0}] -2.38 1.42 0.4
via via1 -1.42 [expr {$yQ + 3.0}]
via via1 2.38 [expr {$yQ + 3.0}]
hwire metal2 [expr {$yQ + 3.0}] -1.42 2.38 0.4

# LO gates: lo_p joined on the left, lo_n on the right
set lo(lo_p,top) [expr {$yQ + 7.1}]
set lo(lo_n,top) [expr {$yQ + 6.3}]
set lo(lo_p,bottom) [expr {$yQ - 6.3}]
set lo(lo_n,bottom) [expr {$yQ - 7.1}]
foreach sign {-1 1} {
    foreach {x net side} {2.62 lo_p bottom 2.14 lo_p top 1.66 lo_n bottom 1.18 lo_n top} {
        set xs [expr {$sign * $x}]
        if {$side eq "top"} {
            vwire metal1 $xs [expr {$yQ + 5.275}] $lo($net,top) 0.26
        } else {
            vwire metal1 $xs [expr {$yQ - 5.275}] $lo($net,bottom) 0.26
        }
        via via1 $xs $lo($net,$side)
    }
}
hwire metal2 $lo(lo_p,top) -4.0 2.14 0.34
hwire metal2 $lo(lo_p,bottom) -4.0 2.62 0.34
hwire metal2 $lo(lo_n,top) -1.18 4.0 0.34
hwire metal2 $lo(lo_n,bottom) -1.66 4.0 0.34
vwire metal2 -4.0 $lo(lo_p,bottom) $lo(lo_p,top) 0.34
vwire metal2 4.0 $lo(lo_n,bottom) $lo(lo_n,top) 0.34
hwire metal2 $yQ -4.0 -5.5 0.34
hwire metal2 $yQ 4.0 5.5 0.34

# common-source risers from the bleeders through the transconductor to the quad
foreach x {-3.2 3.2} dy {0.0 3.0} {
    vwire metal3 $x [expr {$yB + $dy}] [expr {$yQ - 3.0}] 0.4
    foreach y [list [expr {$yB + $dy}] [expr {$yG(1) + $dy}] [expr {$yG(2) + $dy}] [expr {$yQ - 3.0}]] { via via2 $x $y }
}

# tap switches: n2 fingers outside, n0 fingers inside, the N side mirrored
place tp sky130_fd_pr__pfet_01v8 -5.5 $yT 0 w 10 l 0.15 nf 12 viagt 100
place tn sky130_fd_pr__pfet_01v8 5.5 $yT 1 w 10 l 0.15 nf 12 viagt 100
foreach sign {-1 1} side {p n} {
    set stripe {}
    set finger {}
    for {set k 0} {$k <= 12} {incr k} { lappend stripe [expr {$sign * (8.38 - 0.48 * $k)}] }
    for {set i 0} {$i < 12} {incr i} { lappend finger [expr {$sign * (8.14 - 0.48 * $i)}] }

    # quad output on the even stripes
    foreach k {0 2 4 6 8 10 12} { via via1 [lindex $stripe $k] [expr {$yT - 2.5}] }
    hwire metal2 [expr {$yT - 2.5}] [lindex $stripe 0] [expr {$sign * 2.0}] 0.4

    # ladder nodes on the odd stripes
    foreach k {1 3 5 7 9 11} { via via1 [lindex $stripe $k] [expr {$yT + 2.5}] }
    hwire metal2 [expr {$yT + 2.5}] [lindex $stripe 1] [lindex $stripe 5] 0.4
    hwire metal2 [expr {$yT + 2.5}] [lindex $stripe 7] [lindex $stripe 11] 0.4

    # gate bars, gl on fingers 0 to 5 and gh on 6 to 11
    foreach {first last} {0 4 1 5 6 10 7 11} {
        set y [expr {$first % 2 ? $yT + 5.32 : $yT - 5.32}]
        set x1 [lindex $finger $first]
        set x2 [lindex $finger $last]
        set toward [expr {$y > $yT ? -1 : 1}]
        rect metal1 [expr {min($x1, $x2) - 0.245}] [expr {$y + $toward * 0.115}] [expr {max($x1, $x2) + 0.245}] [expr {$y - $toward * 0.18}]
    }
    foreach {i y join} [list 0 [expr {$yT - 5.32}] 10.0 1 [expr {$yT + 5.32}] 10.0 \
                              10 [expr {$yT - 5.32}] 0.9 11 [expr {$yT + 5.32}] 0.9] {
        via via1 [lindex $finger $i] $y
        hwire metal2 $y [lindex $finger $i] [expr {$sign * $join}] 0.3
    }
    vwire metal2 [expr {$sign * 10.0}] [expr {$yT + 5.32}] [expr {$yT - 7.0}] 0.3
    drop4 [expr {$sign * 10.0}] [expr {$yT - 7.0}]

    # n-well ring to the ladder's vdd track
    vwire metal1 [expr {$sign * 6.66}] [expr {$yT + 5.95}] [expr {$yL - 6.0}] 0.4
    via via1 [expr {$sign * 6.66}] [expr {$yL - 6.0}]
}
vwire metal2 -0.9 [expr {$yT + 5.32}] [expr {$yT - 7.8}] 0.3
vwire metal2 0.9 [expr {$yT + 5.32}] [expr {$yT - 6.4}] 0.3
hwire metal2 [expr {$yT - 6.4}] -0.9 0.9 0.3
drop4 -0.9 [expr {$yT - 7.8}]

# quad outputs up to the tap switches
vwire metal3 -2.0 [expr {$yQ + 1.0}] [expr {$yT - 2.5}] 0.4
via via2 -2.0 [expr {$yQ + 1.0}]
via via2 -2.0 [expr {$yT - 2.5}]
vwire metal3 2.0 [expr {$yQ + 3.0}] [expr {$yT - 2.5}] 0.4
via via2 2.0 [expr {$yQ + 3.0}]
via via2 2.0 [expr {$yT - 2.5}]

# tap drivers, tap_high on the left and tap_low on the right
foreach sign {-1 1} input {tap_high tap_low} drop {-7.8 -7.0} {
    set xd [expr {$sign * 16.0}]
    place dn$input sky130_fd_pr__nfet_01v8 $xd [expr {$yT - 3.0}] [expr {$sign > 0}] w 2 l 0.15 nf 1 viagl 100
    place up$input sky130_fd_pr__pfet_01v8 $xd [expr {$yT + 1.5}] [expr {$sign > 0}] w 0.5 l 1 nf 1 viagr 100

    # sources to the rings
    rect locali [expr {$xd + $sign * 0.87}] [expr {$yT - 3.1}] [expr {$xd + $sign * 0.22}] [expr {$yT - 2.9}]
    rect locali [expr {$xd + $sign * 1.25}] [expr {$yT + 1.415}] [expr {$xd + $sign * 0.645}] [expr {$yT + 1.585}]
    via via1 [expr {$xd - $sign * 1.215}] [expr {$yT + 2.2}]
    hwire metal2 [expr {$yT + 2.2}] [expr {$xd - $sign * 1.215}] [expr {$sign * $spine}] 0.3
    via via2 [expr {$sign * $spine}] [expr {$yT + 2.2}]

    # pull-down ring to the transconductor's vss strap through metal4
    via via1 [expr {$xd + $sign * 0.79}] [expr {$yT - 3.0}]
    hwire metal2 [expr {$yT - 3.0}] [expr {$xd + $sign * 0.79}] [expr {$sign * 18.0}] 0.3
    via via2 [expr {$sign * 18.0}] [expr {$yT - 3.0}]
    vwire metal3 [expr {$sign * 18.0}] [expr {$yG(1) - 2.4}] [expr {$yT - 3.0}] 0.4
    via via3 [expr {$sign * 18.0}] [expr {$yG(1) - 2.4}]
    drop4 [expr {$sign * 1.5}] [expr {$yG(1) - 3.0}]
    hwire metal4 [expr {$yG(1) - 2.4}] [expr {$sign * 1.5}] [expr {$sign * 18.0}] 0.4
    vwire metal3 [expr {$sign * 1.5}] [expr {$yG(1) - 3.0}] [expr {$yG(2) - 3.0}] 0.4
    via via2 [expr {$sign * 1.5}] [expr {$yG(2) - 3.0}]

    # unused bottom gate pad, grown to the minimum metal1 area
    rect metal1 [expr {$xd - 0.145}] [expr {$yT - 4.46}] [expr {$xd + 0.145}] [expr {$yT - 4.16}]

    # input
    vwire metal1 $xd [expr {$yT - 1.70}] [expr {$yT + 0.93}] 0.29
    hwire metal1 [expr {$yT - 0.4}] $xd [expr {$xd + $sign * 1.6}] 0.3
    via via1 [expr {$xd + $sign * 1.6}] [expr {$yT - 0.4}]
    hwire metal2 [expr {$yT - 0.4}] [expr {$xd + $sign * 1.6}] [expr {$xd + $sign * 2.6}] 0.3

    # output
    via via1 [expr {$xd - $sign * 0.22}] [expr {$yT - 3.5}]
    via via1 [expr {$xd - $sign * 0.645}] [expr {$yT + 1.5}]
    rect metal2 [expr {$xd - $sign * 0.06}] [expr {$yT + $drop - 0.15}] [expr {$xd - $sign * 0.805}] [expr {$yT + 1.66}]
    drop4 [expr {$xd - $sign * 0.4}] [expr {$yT + $drop}]
}
hwire metal4 [expr {$yT - 7.2}] -15.6 -0.9 0.4
hwire metal4 [expr {$yT - 6.4}] -10.0 15.6 0.4

# vdd spines from the ladder down to the bleeders
foreach x [list -$spine $spine] {
    vwire metal3 $x [expr {$yB - 3.0}] [expr {$yL - 6.0}] 0.4
    via via2 $x [expr {$yB - 3.0}]
    via via2 $x [expr {$yL - 6.0}]
}

# ladders: 24 units in one row, P and N interleaved, two dummies at each end
place lad sky130_fd_pr__res_high_po_2p85 0 $yL 0 l 4.92 nx 24 n_guard 1 viagl 100 viagr 100
proc slot {s} { return [expr {-38.295 + 3.33 * $s}] }

# unit roles along each side: near (tap side) and far terminal nets of rtb rta r12 r2a r2b r01 r0a r0b r1a r1b
set roles {{vdd rt} {n2 rt} {n2 n1} {n2 r2} {vdd r2} {n0 n1} {n0 r0} {vdd r0} {r1 n1} {r1 vdd}}
set track(near,vdd) [expr {$yL - 6.0}]
set track(far,vdd) [expr {$yL + 6.0}]
foreach net {n2 n0 r1} { set track(near,${net}_p) [expr {$yL - 7.0}] ; set track(near,${net}_n) [expr {$yL - 8.0}] }
foreach net {rt r2 r0} { set track(far,${net}_p) [expr {$yL + 7.0}] ; set track(far,${net}_n) [expr {$yL + 8.0}] }
set track(far,n1_p) [expr {$yL + 9.0}]
set track(far,n1_n) [expr {$yL + 10.0}]

set units {}
foreach s {0 1 22 23} { lappend units $s vdd vdd }
for {set k 0} {$k < 10} {incr k} {
    lassign [lindex $roles $k] near far
    foreach s [list [expr {2 + 2 * $k}] [expr {21 - 2 * $k}]] side {p n} {
        set near_net [expr {$near eq "vdd" ? "vdd" : "${near}_$side"}]
        set far_net [expr {$far eq "vdd" ? "vdd" : "${far}_$side"}]
        lappend units $s $near_net $far_net
    }
}

# stubs from each unit's terminals to its tracks
foreach {s near_net far_net} $units {
    set x [slot $s]
    set y $track(near,$near_net)
    vwire metal1 $x [expr {$yL - 2.6}] $y 0.6
    via via1 $x $y
    lappend reach(near,$near_net) $x
    set y $track(far,$far_net)
    vwire metal1 $x [expr {$yL + 2.6}] $y 0.6
    via via1 $x $y
    lappend reach(far,$far_net) $x
}

# tracks, the n0 and n2 segments stretched over the tap risers
lappend reach(near,n2_p) -7.42
lappend reach(near,n0_p) -4.54
lappend reach(near,n2_n) 7.42
lappend reach(near,n0_n) 4.54
set reach(near,vdd) {-40.33 40.33}
set reach(far,vdd) {-40.33 40.33}
foreach key [array names reach] {
    set y $track($key)
    hwire metal2 $y [tcl::mathfunc::min {*}$reach($key)] [tcl::mathfunc::max {*}$reach($key)] 0.5
}

# well ring to both vdd tracks
foreach x {-40.33 40.33} {
    vwire metal1 $x $track(near,vdd) $track(far,vdd) 0.3
    via via1 $x $track(near,vdd)
    via via1 $x $track(far,vdd)
}

# tap switch drains up to the ladder nodes
foreach x {-7.42 -4.54} { vwire metal3 $x [expr {$yT + 2.5}] $track(near,n0_p) 0.4 ; via via2 $x [expr {$yT + 2.5}] ; via via2 $x $track(near,n0_p) }
foreach x {7.42 4.54} { vwire metal3 $x [expr {$yT + 2.5}] $track(near,n0_n) 0.4 ; via via2 $x [expr {$yT + 2.5}] ; via via2 $x $track(near,n0_n) }

# ports, in the schematic's order
pin g_p 1 metal2 -5.0 $yG(1)
pin g_n 2 metal2 5.0 $yG(1)
pin lo_p 3 metal2 -5.3 $yQ
pin lo_n 4 metal2 5.3 $yQ
pin tap_high 5 metal2 -18.4 [expr {$yT - 0.4}]
pin tap_low 6 metal2 18.4 [expr {$yT - 0.4}]
pin n0_p 7 metal2 0 $track(near,n0_p)
pin n0_n 8 metal2 0 $track(near,n0_n)
pin vb_bleed 9 metal2 -7.8 [expr {$yB + 5.32}]
pin vdd 10 metal2 0 $track(near,vdd)
pin vss 11 metal2 -0.48 [expr {$yG(1) - 3.0}]

# write the views
select top cell
puts "mixer_core: bounding box [box values]"
gds write $outdir/mixer_core.gds
cd $outdir
foreach old [glob -nocomplain *.mag] { file delete $old }
cellname delete (UNNAMED)
writeall force
quit -noprompt

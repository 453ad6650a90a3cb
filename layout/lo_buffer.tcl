# lo_buffer layout

drc off
snap internal
set outdir build/layout
file mkdir $outdir
load lo_buffer -silent

# device sizes: width per finger and fingers, l 0.15 unless given
set size(cc) {w 15.9 l 15.9}
# Two segments in the kit's snake, so both heads sit beside stage 1. Magic extracts the snake as one
# resistor 0.27 um longer than its two segments (21.47 um here), but segments of 10.615 um came out
# at 21.735 um, so check the extracted l after any change.
set size(rf) {l 10.6 nx 2 snake 1}
set size(clamp) {w 10 l 0.15 nf 4}
set size(n1) {w 5 l 0.15 nf 4}
set size(p1) {w 12.5 l 0.15 nf 4}
set size(head) {w 25 l 0.18 nf 20}
set size(foot) {w 15 l 0.15 nf 6}
set size(invn) {w 2 l 0.15 nf 1}
set size(invp) {w 4 l 0.15 nf 1}

# Inverter stages after stage 1, the last one drives out: nfet {w nf} and pfet {w nf}. Each finger is
# drawn as a device of its own, so every gate is contacted on the side that faces the other row.
set stages {
    {{2 1} {5.35 1}}
    {{2 1} {5.35 1}}
    {{2 1} {5.35 1}}
    {{4.5 1} {15.5 1}}
    {{6 2} {21.5 2}}
}

# drawing helpers
source layout/draw.tcl

# Place a kit device with its centre at (cx, cy), after the listed flips (sideways, upsidedown).
proc place {inst device cx cy flips args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $inst {*}$args
    select cell $inst
    foreach flip $flips { $flip }
    set b [box values]
    set unit [cif scale out]
    set x0 [expr {([lindex $b 2] + [lindex $b 0]) / 2.0}]
    set y0 [expr {([lindex $b 3] + [lindex $b 1]) / 2.0}]
    move [expr {round($cx / $unit - $x0)}]i [expr {round($cy / $unit - $y0)}]i
    select clear
}

# Chain coordinates: u runs outward from the centre line, and x = side * u. The left chain is drawn as
# the kit generates its cells and the right one mirrored, so a cell's left edge is always its outer edge.
set side -1
set suffix ""
proc ux {u} { return [expr {$::side * $u}] }
proc mirror {} { return [expr {$::side > 0 ? "sideways" : ""}] }

# FET geometry as the kit's generator draws it: 0.48 um finger pitch (0.44 um between the two contacts
# of a single finger), rings 0.51 um outside the diffusion, gate contacts beyond the ends of each finger
proc half_diff {nf} { return [expr {$nf == 1 ? 0.365 : 0.24 * $nf + 0.145}] }
proc half_width {type nf} { return [expr {[half_diff $nf] + ($type eq "n" ? 0.635 : 0.69)}] }
proc half_height {type w} { return [expr {$w / 2.0 + ($type eq "n" ? 0.995 : 1.095)}] }

# Place a FET of the size table, or of the size given, and remember where its fingers are.
proc fet {name type u y {dims {}} args} {
    if {$dims eq {}} { set dims $::size($name) }
    if {![dict exists $dims l]} { dict set dims l 0.15 }
    place $name$::suffix sky130_fd_pr__${type}fet_01v8 [ux $u] $y [mirror] {*}$dims {*}$args
    set ::fet($name) [dict create type $type u $u y $y w [dict get $dims w] nf [dict get $dims nf]]
}

proc fet_get {name key} { return [dict get $::fet($name) $key] }

# source and drain stripes k = 0 .. nf, outermost first
proc stripe {name k} {
    set nf [fet_get $name nf]
    set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
    return [expr {[fet_get $name u] + ($nf / 2.0 - $k) * $pitch}]
}

proc finger {name i} { return [expr {[fet_get $name u] + (([fet_get $name nf] - 1) / 2.0 - $i) * 0.48}] }

# gate contact row above (end 1) or below (end -1) the fingers
proc pad {name end} {
    set offset [expr {[fet_get $name type] eq "n" ? 0.275 : 0.32}]
    return [expr {[fet_get $name y] + $end * ([fet_get $name w] / 2.0 + $offset)}]
}

# ring centre line, where the generator puts metal1 when asked for ring vias
proc ring {name end} { return [expr {[fet_get $name u] + $end * ([half_diff [fet_get $name nf]] + 0.425)}] }

# gate strap position just outside the outer (end 1) or inner (end -1) stripe
proc strap {name end} { return [expr {[fet_get $name u] + $end * ([half_diff [fet_get $name nf]] + 0.3)}] }

# sources (first 0) or drains (first 1): every other stripe
proc stripes {name first} {
    set ks {}
    for {set k $first} {$k <= [fet_get $name nf]} {incr k 2} { lappend ks $k }
    return $ks
}

proc contacts {name ks y} {
    foreach k $ks { via via1 [ux [stripe $name $k]] $y }
}

# innermost of the given stripes
proc inner_stripe {name ks} {
    return [tcl::mathfunc::min {*}[lmap k $ks { stripe $name $k }]]
}

# Join the gate contacts at each end with a metal1 bar that runs on to the strap at u.
proc gate_bars {name u {ends {-1 1}}} {
    set nf [fet_get $name nf]
    foreach end $ends {
        set us [list $u]
        for {set i 0} {$i < $nf} {incr i} {
            if {$nf == 1 || ($i % 2 == 0) == ($end < 0)} { lappend us [finger $name $i] }
        }
        set y [pad $name $end]
        set low [expr {[tcl::mathfunc::min {*}$us] - 0.145}]
        set high [expr {[tcl::mathfunc::max {*}$us] + 0.145}]
        rect metal1 [ux $low] [expr {$y - $end * 0.115}] [ux $high] [expr {$y + $end * 0.18}]
    }
}

# Grow an unused gate contact to the minimum metal1 area.
proc grow_pad {name end} {
    set u [fet_get $name u]
    set y [pad $name $end]
    rect metal1 [ux [expr {$u - 0.145}]] [expr {$y - $end * 0.115}] [ux [expr {$u + 0.145}]] [expr {$y + $end * 0.185}]
}

# Via onto a gate contact, set outward from it so that its pad clears the stripes.
proc gate_via {name end} {
    via via1 [ux [fet_get $name u]] [expr {[pad $name $end] + $end * 0.1}]
}

proc size_of {name key} { return [dict get $::size($name) $key] }
proc fet_width {type name} { return [half_width $type [size_of $name nf]] }
proc fet_height {type name} { return [half_height $type [size_of $name w]] }

# Contact a resistor head from y1 to y2. The kit's snake leaves its heads without metal.
proc head_contact {u y1 y2} {
    rect metal1 [expr {$u - 0.5}] $y1 [expr {$u + 0.5}] $y2
    rect mcon [expr {$u - 0.4}] [expr {$y1 + 0.06}] [expr {$u + 0.4}] [expr {$y2 - 0.06}]
}

# capacitor plate and resistor snake, from the kit's generator
set cap_half_width [expr {[size_of cc w] / 2.0 + 0.93}]
set cap_half_height [expr {[size_of cc l] / 2.0 + 0.2}]
set res_half_width [expr {1.48 + ([size_of rf nx] - 1) * 0.945}]
set res_half_height [expr {[size_of rf l] / 2.0 + 2.115}]
set res_head [expr {[size_of rf l] / 2.0 + 0.26}]
set res_finger [expr {([size_of rf nx] - 1) * 0.945}]
set gap 0.3

# Later stages in columns outward of stage 1, one device per finger, nfet and pfet fingers sharing
# their centres. Columns keep the table's order, so each drain runs outward to the next gate.
set finger_half [expr {max([half_width n 1], [half_width p 1])}]
set finger_pitch [expr {2.0 * $finger_half + $gap}]
set nmax 0
set pmax 0
foreach stage $stages {
    lassign $stage nspec pspec
    set nmax [expr {max($nmax, [lindex $nspec 0])}]
    set pmax [expr {max($pmax, [lindex $pspec 0])}]
}

# rows: nfets hang below the middle line and pfets stand on it, so their gates face each other
set depth [expr {max(2.0 * [fet_height n foot], 2.0 * [fet_height n clamp], 2.0 * [fet_height n n1], \
    2.0 * [half_height n $nmax], 2.0 * $res_half_height)}]
set y_mid [expr {0.3 + $depth + $gap}]
set ndiff [expr {$y_mid - $gap - 0.995}]
set pdiff [expr {$y_mid + $gap + 1.095}]
proc nrow {w} { return [expr {$::ndiff - $w / 2.0}] }
proc prow {w} { return [expr {$::pdiff + $w / 2.0}] }

# columns: enable inverter on the centre line, then header (pfets) or foot, clamp and resistor (nfets),
# stage 1 where both rows agree, later stages beyond
set centre_p [fet_width p invp]
set centre_n [fet_width n invn]
set u_head [expr {$centre_p + $gap + [fet_width p head]}]
set u_foot [expr {$centre_n + $gap + [fet_width n foot]}]
set strap1 [expr {max([half_diff [size_of n1 nf]], [half_diff [size_of p1 nf]]) + 0.3}]
set inner1 [expr {max([fet_width n n1], [fet_width p p1], $strap1 + 0.3)}]
set u_1 [expr {max($u_head + [fet_width p head] + $gap + $inner1, \
    $u_foot + [fet_width n foot] + 3.0 * $gap + 2.0 * [fet_width n clamp] + 2.0 * $res_half_width + $inner1)}]
set u_res [expr {$u_1 - $inner1 - $gap - $res_half_width}]
set u_clamp [expr {$u_res - $res_half_width - $gap - [fet_width n clamp]}]
set u_edge1 [expr {$u_1 + max([fet_width n n1], [fet_width p p1])}]
set columns {}
set u [expr {$u_edge1 + $gap + $finger_half}]
foreach stage $stages {
    lassign $stage nspec pspec
    lappend columns $u
    set count [expr {max([lindex $nspec 1], [lindex $pspec 1])}]
    set u [expr {$u + $count * $finger_pitch}]
}
set u_out [expr {$u - $finger_pitch + $finger_half + $gap}]

# Metal2 tracks in the nfet row, from the diffusion top down. They are fixed offsets from the row
# edges, so the foot needs at least 3.5 um per finger, n1 and the clamp 3 um, every other FET 2 um.
set y_ndrain [expr {$ndiff - 0.35}]
set y_gate [expr {$ndiff - 1.0}]
set y_vss [expr {$ndiff - 1.65}]
set y_return [expr {$ndiff - 2.3}]
set y_enb_clamp [expr {$ndiff - 2.95}]
set y_en [expr {$ndiff - 3.6}]

# metal2 tracks in the pfet row, from the diffusion bottom up
set y_pdrain [expr {$pdiff + 0.35}]
set y_vdd [expr {$pdiff + 1.0}]
set y_supply [expr {$pdiff + 1.65}]
set y_enb [expr {$pdiff + 2.3}]

# resistor heads at the top of the snake, drawn upside down
set y_res [expr {$y_mid - $gap - $res_half_height}]
set y_heads [expr {$y_res + $res_head}]

# capacitor above the header, its bottom plate reached from the top of stage 1's gate strap
set u_strap1 [expr {$u_1 - $strap1}]
set top1 [expr {$pdiff + max([size_of head w], [size_of p1 w], [size_of invp w]) + 1.095}]
set y_cap [expr {$top1 + 0.5 + $cap_half_height}]
# The capacitor's plate reaches over the stage-1 gate strap, but the two capacitors keep 2 um apart at
# the centre line.
set u_cap [expr {max($u_strap1 + 0.7 - $cap_half_width, $cap_half_width + 1.0)}]

proc chain {chain_side chain_suffix in out in_index out_index} {
    global size stages columns finger_half finger_pitch gap y_mid ndiff pdiff y_res y_heads res_finger \
        res_half_width u_head u_foot u_1 u_res u_clamp u_edge1 u_out u_strap1 y_cap u_cap \
        cap_half_height y_ndrain y_gate y_vss y_return y_enb_clamp y_en y_pdrain y_vdd y_supply y_enb
    set ::side $chain_side
    set ::suffix $chain_suffix
    puts "lo_buffer: drawing chain $chain_suffix"

    # coupling capacitor and bias resistor
    place cc$chain_suffix sky130_fd_pr__cap_mim_m3_1 [ux $u_cap] $y_cap [mirror] {*}$size(cc)
    place rf$chain_suffix sky130_fd_pr__res_high_po_1p41 [ux $u_res] $y_res [list {*}[mirror] upsidedown] \
        {*}$size(rf) viagl 100
    set u_gate_head [expr {$u_res - $res_finger}]
    set u_stage1_head [expr {$u_res + $res_finger}]

    # stage 1 with its clamp, header and foot
    fet foot n $u_foot [nrow [size_of foot w]] {} viagl 100
    fet clamp n $u_clamp [nrow [size_of clamp w]] {} viagl 100
    fet n1 n $u_1 [nrow [size_of n1 w]] {} viagl 100
    fet head p $u_head [prow [size_of head w]] {} viagl 100
    fet p1 p $u_1 [prow [size_of p1 w]] {} viagl 100

    # foot, clamp and resistor ring to vss
    contacts foot [stripes foot 0] $y_vss
    contacts clamp [stripes clamp 0] $y_vss
    foreach u [list [ring foot 1] [ring clamp 1] [ring n1 1] [expr {$u_res + $res_half_width - 0.21}]] {
        via via1 [ux $u] $y_vss
    }

    # foot drains to stage 1's source
    contacts foot [stripes foot 1] $y_return
    contacts n1 [stripes n1 0] $y_return
    hwire metal2 $y_return [ux [inner_stripe foot [stripes foot 1]]] [ux [stripe n1 0]] 0.3

    # header sources and well to vdd, drains to stage 1's source
    contacts head [stripes head 0] $y_vdd
    foreach u [list [ring head 1] [ring p1 1]] { via via1 [ux $u] $y_vdd }
    contacts head [stripes head 1] $y_supply
    contacts p1 [stripes p1 0] $y_supply
    hwire metal2 $y_supply [ux [inner_stripe head [stripes head 1]]] [ux [stripe p1 0]] 0.3

    # enable gates, strapped on the inner side
    foreach {name y} [list head $y_enb foot $y_en clamp $y_enb_clamp] {
        set u [strap $name -1]
        gate_bars $name $u
        vwire metal1 [ux $u] [pad $name -1] [pad $name 1] 0.26
        via via1 [ux $u] $y
    }

    # gate node: stage 1 gates on one strap, clamp drains, resistor head, capacitor bottom plate
    gate_bars n1 $u_strap1
    gate_bars p1 $u_strap1
    set y_top [expr {[pad p1 1] + 0.3}]
    vwire metal1 [ux $u_strap1] [pad n1 -1] $y_top 0.14
    contacts clamp [stripes clamp 1] $y_gate
    via via1 [ux $u_strap1] $y_gate
    hwire metal2 $y_gate [ux [inner_stripe clamp [stripes clamp 1]]] [ux $u_strap1] 0.2
    head_contact [ux $u_gate_head] [expr {$y_heads - 0.95}] [expr {$y_heads + 0.95}]
    via via1 [ux $u_gate_head] $y_gate
    via via1 [ux $u_strap1] $y_top
    vwire metal2 [ux $u_strap1] $y_top [expr {$y_top + 0.6}] 0.2
    via via2 [ux $u_strap1] [expr {$y_top + 0.6}]
    set y_plate [expr {$y_cap - $cap_half_height}]
    rect metal3 [ux [expr {$u_strap1 - 0.2}]] [expr {$y_top + 0.4}] [ux [expr {$u_strap1 + 0.2}]] [expr {$y_plate + 0.3}]

    # input on a patch of the capacitor's top plate
    set x [ux [expr {$u_cap + 0.73}]]
    rect metal4 [expr {$x - 0.5}] [expr {$y_cap - 0.5}] [expr {$x + 0.5}] [expr {$y_cap + 0.5}]
    pin $in $in_index metal4 $x $y_cap

    # stage 1 drains and the resistor's other head, out to the first later stage
    set u_next [expr {[lindex $columns 0] - 0.665}]
    contacts n1 [stripes n1 1] $y_ndrain
    contacts p1 [stripes p1 1] $y_pdrain
    head_contact [ux $u_stage1_head] [expr {$y_heads - 0.95}] [expr {$y_heads + 0.95}]
    via via1 [ux $u_stage1_head] $y_ndrain
    hwire metal2 $y_ndrain [ux $u_stage1_head] [ux $u_next] 0.2
    hwire metal2 $y_pdrain [ux [inner_stripe p1 [stripes p1 1]]] [ux $u_next] 0.2

    # Draw the later stages one device per finger, gates joined on the facing side and strapped inside
    # the column. Only the outermost finger's ring gets metal, because the gate bar crosses the others.
    set last [expr {[llength $stages] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        lassign [lindex $stages $k] nspec pspec
        set n [expr {$k + 2}]
        set u0 [lindex $columns $k]
        set u_strap [expr {$u0 - 0.665}]
        set u_next [expr {$k < $last ? [lindex $columns [expr {$k + 1}]] - 0.665 : $u_out}]
        set width [expr {$k < $last ? 0.2 : 0.3}]
        foreach {type spec y_drain y_source far} [list n $nspec $y_ndrain $y_vss -1 p $pspec $y_pdrain $y_vdd 1] {
            lassign $spec w nf
            set dims [dict create w $w nf 1]
            set y [expr {$type eq "n" ? [nrow $w] : [prow $w]}]
            for {set j 0} {$j < $nf} {incr j} {
                set name $type${n}_$j
                set outer [expr {$j == $nf - 1}]
                fet $name $type [expr {$u0 + $j * $finger_pitch}] $y $dims viagl [expr {$outer ? 100 : 0}]
                gate_bars $name $u_strap [expr {-$far}]
                grow_pad $name $far
                contacts $name {0} $y_drain
                contacts $name {1} $y_source
                if {$outer} { via via1 [ux [ring $name 1]] $y_source }
            }
            hwire metal2 $y_drain [ux [stripe ${type}${n}_0 0]] [ux $u_next] $width
        }
        vwire metal1 [ux $u_strap] $y_ndrain $y_pdrain 0.14
        foreach y [list $y_ndrain $y_pdrain] { via via1 [ux $u_strap] $y }
    }

    # last stage drains to out
    vwire metal2 [ux $u_out] $y_ndrain $y_pdrain 0.3
    pin $out $out_index metal2 [ux $u_out] $y_mid

    # rails along both rows
    set u_end [expr {$u_out - $gap - $finger_half + [half_diff 1] + 0.425}]
    hwire metal2 $y_vss 0 [ux $u_end] 0.3
    hwire metal2 $y_vdd 0 [ux $u_end] 0.3

    # one well over the pfet row
    rect nwell 0 [expr {$y_mid + 0.3}] [ux [expr {$u_edge1 + 0.3}]] $::top1
    rect nwell [ux $u_edge1] [expr {$y_mid + 0.3}] [ux [expr {$u_end + 0.51}]] [expr {$pdiff + $::pmax + 1.095}]
}

chain -1 _p in_p out_p 1 3
chain 1 _n in_n out_n 2 4

# enable inverter on the centre line
puts "lo_buffer: drawing the enable inverter"
set side -1
set suffix ""
fet invn n 0 [nrow [size_of invn w]] {} viagl 100 viagr 100
fet invp p 0 [prow [size_of invp w]] {} viagl 100 viagr 100

# sources and rings to the rails
foreach {name y} [list invn $y_vss invp $y_vdd] {
    foreach x {-0.22 -0.79 0.79} { via via1 $x $y }
}

# en to both gates and the feet
vwire metal1 0 [pad invn 1] [pad invp -1] 0.14
gate_via invn -1
set y_en_pad [expr {[pad invn -1] - 0.1}]
hwire metal2 $y_en_pad -0.55 0 0.3
via via2 -0.55 $y_en_pad
set en_strap [strap foot -1]
hwire metal2 $y_en -$en_strap $en_strap 0.3
via via2 -0.55 $y_en
vwire metal3 -0.55 0.3 $y_en_pad 0.4
grow_pad invp 1

# en_b from both drains to the headers and clamps
via via1 0.22 $y_ndrain
hwire metal2 $y_ndrain 0.22 0.55 0.3
via via1 0.22 $y_pdrain
hwire metal2 $y_pdrain 0.22 0.55 0.3
set head_strap [strap head -1]
hwire metal2 $y_enb -$head_strap $head_strap 0.3
set clamp_strap [strap clamp -1]
hwire metal2 $y_enb_clamp -$clamp_strap $clamp_strap 0.3
foreach y [list $y_enb_clamp $y_ndrain $y_pdrain $y_enb] { via via2 0.55 $y }
vwire metal3 0.55 $y_enb_clamp $y_enb 0.4

# ports, in the schematic's order (in and out are labelled by each chain)
pin en 5 metal3 -0.55 0.5
pin vdd 6 metal2 0 $y_vdd
pin vss 7 metal2 0 $y_vss

# write the views
select top cell
puts "lo_buffer: bounding box [box values]"
gds write $outdir/lo_buffer.gds
cd $outdir
cellname delete (UNNAMED)
writeall force
quit -noprompt

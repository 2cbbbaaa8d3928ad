# Magic script of the ring cell; run from the project root with the kit's magicrc

# Floorplan, left to right: the gate slice (stage 1), stage 2, stage 3, then the dummies.
# In every slice the starve pfet sits at the top under VDD and the starve nfet at the bottom
# over VSS, both on the stage's virtual rails, and the logic rows face a channel of metal2
# lines in the middle. Each stage drives its ring node down one metal1 vertical across the
# whole channel and takes its input from the channel as well, so every node has the same
# vertical length. The three ring tracks run the full cell width, each between two VSS
# shields, so P1, P2 and P3 see the same wire and the same neighbours, and no select or
# enable line couples into them.

set out build/layout
file mkdir $out
cellname rename (UNNAMED) ring
snap internal

# 5 nm grid
proc grid {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# mirror about the middle of the current device when its gate bar lies below it
proc mrect {layer x1 y1 x2 y2} {
    global flip
    if {$flip ne ""} {
        set y1 [expr {[lindex $flip 0] - $y1}]
        set y2 [expr {[lindex $flip 0] - $y2}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

proc mcon {x y} { rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }

# via1 where a metal1 vertical crosses a metal2 line
proc via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc vertical {x y1 y2} { rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2 }

# One multi-finger transistor. Strips alternate a, b, a, ... from the left. A strips reach away
# from the gate bar in locali (reach: from the diffusion edge to the far side of their bus);
# b strips go through an mcon and metal1 over the bar to a metal1 bus, or join the a strips
# (b li). The bar carries one poly contact at its left or right end, with a metal1 pad.
# tie 1 runs the pad's locali alongside the device into the a bus (gate to the a net).
proc fet {type x y w l nf bar pin args} {
    global flip
    set opt [dict merge {reach 0.45 b m1 tie 0} $args]
    set reach [dict get $opt reach]
    set flip [expr {$bar eq "s" ? [list [expr {2 * $y + $w}]] : ""}]
    set diff [expr {[string index $type 0] eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$diff eq "ndiff" ? "ndc" : "pdc"}]
    set pitch [expr {0.28 + $l}]
    set x2 [expr {$x + $nf * $pitch + 0.28}]
    set top [expr {$y + $w}]
    set bar1 [expr {$top + 0.19}]
    set bar2 [expr {$bar1 + 0.27}]

    # diffusion, channels, poly
    mrect $diff $x $y $x2 $top
    for {set k 0} {$k < $nf} {incr k} {
        set g [expr {$x + $k * $pitch + 0.28}]
        mrect $type $g $y [expr {$g + $l}] $top
        mrect poly $g [expr {$y - 0.13}] [expr {$g + $l}] $y
        mrect poly $g $top [expr {$g + $l}] $bar1
    }
    if {$pin eq "r"} {
        set cx [expr {$x2 + 0.325}]
        mrect poly [expr {$x + 0.28}] $bar1 [expr {$cx + 0.165}] $bar2
    } else {
        set cx [expr {$x - 0.325}]
        mrect poly [expr {$cx - 0.165}] $bar1 [expr {$x2 - 0.28}] $bar2
    }

    # strips
    set a {}
    set b {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + $k * $pitch + 0.14}]
        if {$k % 2 == 0 || [dict get $opt b] eq "li"} {
            lappend a $sx
            mrect locali [expr {$sx - 0.085}] [expr {$y - $reach}] [expr {$sx + 0.085}] [expr {$top + 0.02}]
        } else {
            lappend b $sx
            mrect locali [expr {$sx - 0.085}] [expr {$y - 0.02}] [expr {$sx + 0.085}] [expr {$top + 0.02}]
        }
        mrect $contact [expr {$sx - 0.085}] [expr {$y + 0.06}] [expr {$sx + 0.085}] [expr {$top - 0.06}]
    }
    mrect locali [expr {[lindex $a 0] - 0.085}] [expr {$y - $reach}] [expr {[lindex $a end] + 0.085}] [expr {$y - 0.2}]
    set middle [expr {$y + $w / 2.0}]
    foreach sx $b {
        mrect metal1 [expr {$sx - 0.115}] [expr {$middle - 0.145}] [expr {$sx + 0.115}] [expr {$bar2 + 0.5}]
        mrect mcon [expr {$sx - 0.085}] [expr {$middle - 0.085}] [expr {$sx + 0.085}] [expr {$middle + 0.085}]
    }
    if {[llength $b]} {
        mrect metal1 [expr {[lindex $b 0] - 0.115}] [expr {$bar2 + 0.2}] [expr {[lindex $b end] + 0.115}] [expr {$bar2 + 0.5}]
    }

    # gate contact and pad
    mrect locali [expr {$cx - 0.165}] [expr {$bar1 + 0.04}] [expr {$cx + 0.165}] [expr {$bar1 + 0.23}]
    mrect pc [expr {$cx - 0.085}] [expr {$bar1 + 0.05}] [expr {$cx + 0.085}] [expr {$bar1 + 0.22}]
    if {[dict get $opt tie]} {
        mrect locali [expr {$cx - 0.165}] [expr {$y - $reach}] [expr {$cx + 0.165}] [expr {$bar1 + 0.23}]
        mrect locali [expr {[lindex $a 0] - 0.085}] [expr {$y - $reach}] [expr {$cx + 0.165}] [expr {$y - 0.2}]
    } else {
        mrect metal1 [expr {$cx - 0.16}] [expr {$bar1 - 0.05}] [expr {$cx + 0.16}] [expr {$bar1 + 0.32}]
        mrect mcon [expr {$cx - 0.085}] [expr {$bar1 + 0.05}] [expr {$cx + 0.085}] [expr {$bar1 + 0.22}]
    }

    # places in real coordinates for the wiring
    set side [expr {$flip eq "" ? 1 : -1}]
    set edge [expr {$flip eq "" ? $top : $y}]
    set far [expr {$flip eq "" ? $y : $top}]
    set flip ""
    return [dict create a $a b $b x2 $x2 pin $cx \
        pad [expr {$edge + $side * 0.325}] \
        bus [expr {$edge + $side * 0.81}] \
        abus [expr {$far - $side * 0.325}]]
}

# Rows. The logic rows face the channel with their gate bars, so that ring nodes and inputs
# meet it straight away. The pin pads of both logic rows lie at the same distance from the
# middle of the channel, so a line there reaches a p and an n gate with equal length.
set row_n 4.3
set w_n 2.0
set row_p 16.6
set w_p 4.0
set starve_n 0.8
# the starve pfet's drain bus lies over the logic pfets' source bus, where an mcon joins them
set starve_p [expr {$row_p + 5.11}]
set tap_n 0.0
set tap_p [expr {$starve_p + 4.3}]
set li_n 0.1
set li_p [expr {$tap_p + 0.415}]
set pad_n [expr {$row_n + $w_n + 0.325}]
set pad_p [expr {$row_p - 0.325}]

# channel lines from the bottom; SELB and SEL straddle the middle, every ring track has a
# shield on both sides
set names {EN VSS P1 VSS P2 VSS SELB SEL VSS P3 VSS INJ}
set pitch_line 0.7
set first_line 7.6
foreach name $names {
    if {$name ne "VSS"} { set line($name) [expr {$first_line + [lsearch $names $name] * $pitch_line}] }
}
set shields {}
for {set k 0} {$k < [llength $names]} {incr k} {
    if {[lindex $names $k] eq "VSS"} { lappend shields [expr {$first_line + $k * $pitch_line}] }
}

# Gate slice. The two branches are mirrored about xc: the select devices next to Y (XPSA,
# XPSI on top, XNS1, XNB below) sit at the centre line with their select pins, the data devices
# (XPA, XPI; XNA, XNI) outside them, so P1 leaves by two mirrored verticals and both branches
# load it alike. SEL and SELB each feed one p gate and one n gate at mirrored places, from
# lines that straddle the middle of the channel, so the two select lines are the same length.
# XPT, the injection pull-up's second select device, sits outermost and adds to SEL only.
set xc 6.9
set gate_pa  [fet pfet [expr {$xc - 3.94}] $row_p $w_p 0.15 3 s r]
set gate_psa [fet pfet [expr {$xc - 1.765}] $row_p $w_p 0.15 2 s r]
set gate_psi [fet pfet [expr {$xc + 0.625}] $row_p $w_p 0.15 2 s l]
set gate_pi  [fet pfet [expr {$xc + 2.37}] $row_p $w_p 0.15 3 s l]
set gate_pt  [fet pfet [expr {$xc + 4.24}] $row_p $w_p 0.15 3 s r]
set gate_na  [fet nfetlvt [expr {$xc - 5.5}] $row_n $w_n 0.15 4 n r]
set gate_ns1 [fet nfetlvt [expr {$xc - 2.3}] $row_n $w_n 0.15 4 n l]
set gate_nb  [fet nfetlvt [expr {$xc + 0.3}] $row_n $w_n 0.15 4 n r]
set gate_ni  [fet nfetlvt [expr {$xc + 3.5}] $row_n $w_n 0.15 4 n l]

# the starve pair, centred; their bars carry VSP and VSN to the lines along them
set gate_ps [fet pfetlvt [expr {$xc - 3.92}] $starve_p 4.0 0.35 12 s r reach 0.715]
set gate_ns [fet nfetlvt [expr {$xc - 2.46}] $starve_n 2.0 0.3 8 n r reach 0.7]
set bus_p [dict get $gate_ps bus]
set bus_n [dict get $gate_ns bus]
set abus_p [dict get $gate_pa abus]
set abus_n [dict get $gate_na abus]

# ua, ui, ma, mb: shared locali buses; ut: shared metal1 bus
rect locali [lindex [dict get $gate_pa a] end] [expr {$abus_p - 0.125}] [lindex [dict get $gate_psa a] 0] [expr {$abus_p + 0.125}]
rect locali [lindex [dict get $gate_psi a] end] [expr {$abus_p - 0.125}] [lindex [dict get $gate_pi a] 0] [expr {$abus_p + 0.125}]
rect metal1 [lindex [dict get $gate_pi b] end] [expr {[dict get $gate_pi bus] - 0.15}] [lindex [dict get $gate_pt b] 0] [expr {[dict get $gate_pi bus] + 0.15}]
rect locali [lindex [dict get $gate_na a] end] [expr {$abus_n - 0.125}] [lindex [dict get $gate_ns1 a] 0] [expr {$abus_n + 0.125}]
rect locali [lindex [dict get $gate_nb a] end] [expr {$abus_n - 0.125}] [lindex [dict get $gate_ni a] 0] [expr {$abus_n + 0.125}]

# top: XPT's sources onto the starve drain bus, XPA's through a vertical at its outer end
set bus_pl [dict get $gate_pa bus]
set bus_nl [dict get $gate_na bus]
rect metal1 [expr {$xc - 4.6}] [expr {$bus_p - 0.15}] [expr {$xc + 5.4}] [expr {$bus_p + 0.15}]
foreach x [dict get $gate_pt a] { mcon $x $abus_p }
rect metal1 [expr {$xc - 4.6}] [expr {$bus_pl - 0.15}] [lindex [dict get $gate_pa b] 0] [expr {$bus_pl + 0.15}]
vertical [expr {$xc - 4.44}] [expr {$bus_pl - 0.15}] [expr {$bus_p + 0.15}]

# bot: XNA's drains down to the starve drain bus; XNI's sources up to the first shield
rect metal1 [expr {$xc - 6.16}] [expr {$bus_n - 0.15}] [lindex [dict get $gate_ns b] 0] [expr {$bus_n + 0.15}]
rect metal1 [expr {$xc - 6.16}] [expr {$bus_nl - 0.15}] [lindex [dict get $gate_na b] 0] [expr {$bus_nl + 0.15}]
vertical [expr {$xc - 6.0}] [expr {$bus_n - 0.15}] [expr {$bus_nl + 0.15}]
rect metal1 [lindex [dict get $gate_ni b] end] [expr {$bus_nl - 0.15}] [expr {$xc + 6.16}] [expr {$bus_nl + 0.15}]
vertical [expr {$xc + 6.0}] [expr {$bus_nl - 0.15}] [expr {[lindex $shields 0] + 0.16}]
via [expr {$xc + 6.0}] [lindex $shields 0]

# P1 out of both branches
foreach x [list [expr {$xc - 1.195}] [expr {$xc + 1.195}]] {
    vertical $x [expr {$bus_nl - 0.15}] [expr {$bus_pl + 0.15}]
    via $x $line(P1)
}

# gate pins to their lines
proc down {fet name} {
    global line pad_p
    set x [dict get $fet pin]
    vertical $x [expr {$line($name) - 0.16}] $pad_p
    via $x $line($name)
}
proc up {fet name} {
    global line pad_n
    set x [dict get $fet pin]
    vertical $x $pad_n [expr {$line($name) + 0.16}]
    via $x $line($name)
}
down $gate_pa P3
up $gate_na P3
down $gate_psa SELB
up $gate_nb SELB
down $gate_psi SEL
down $gate_pt SEL
up $gate_ns1 SEL
down $gate_pi INJ
up $gate_ni INJ

# Stage slices. XPA sits over XNA so that one strip of XPA carries the output across the
# channel; their A pins line up, and so do the EN pins of XPE and XNE.
proc stage {s in out} {
    global row_p w_p row_n w_n starve_p starve_n pad_p pad_n line
    set ps [fet pfetlvt [expr {$s + 0.5}] $starve_p 4.0 0.35 12 s r reach 0.715]
    set ns [fet nfetlvt [expr {$s + 1.0}] $starve_n 2.0 0.3 8 n r reach 0.7]
    set pe [fet pfet [expr {$s + 5.42}] $row_p 0.42 0.15 1 s l reach 4.03]
    set pa [fet pfet [expr {$s + 6.43}] $row_p $w_p 0.15 3 s r]
    set ne [fet nfetlvt [expr {$s + 1.05}] $row_n $w_n 0.15 8 n r]
    set na [fet nfetlvt [expr {$s + 6.0}] $row_n $w_n 0.15 4 n r]
    set abus_p [dict get $pa abus]
    set abus_n [dict get $na abus]
    set bus_p [dict get $ps bus]
    set bus_n [dict get $ns bus]
    set bus_pl [dict get $pa bus]
    set bus_nl [dict get $na bus]

    # top
    rect locali [lindex [dict get $pe a] 0] [expr {$abus_p - 0.125}] [lindex [dict get $pa a] 0] [expr {$abus_p + 0.125}]
    foreach x [concat [dict get $pe a] [dict get $pa a]] { mcon $x $abus_p }

    # Y
    rect metal1 [lindex [dict get $pe b] 0] [expr {$bus_pl - 0.15}] [lindex [dict get $pa b] 0] [expr {$bus_pl + 0.15}]
    set x [lindex [dict get $pa b] 0]
    vertical $x [expr {$bus_nl - 0.15}] [expr {$bus_pl + 0.15}]
    via $x $line($out)

    # mid, bot
    rect locali [lindex [dict get $ne a] end] [expr {$abus_n - 0.125}] [lindex [dict get $na a] 0] [expr {$abus_n + 0.125}]
    rect metal1 [expr {$s + 0.39}] [expr {$bus_n - 0.15}] [lindex [dict get $ns b] 0] [expr {$bus_n + 0.15}]
    rect metal1 [expr {$s + 0.39}] [expr {$bus_nl - 0.15}] [lindex [dict get $ne b] 0] [expr {$bus_nl + 0.15}]
    vertical [expr {$s + 0.55}] [expr {$bus_n - 0.15}] [expr {$bus_nl + 0.15}]

    # A and EN
    foreach {x name} [list [dict get $pa pin] $in [dict get $pe pin] EN] {
        vertical $x $pad_n $pad_p
        via $x $line($name)
    }
    return $ps
}
set slice 9.4
set s2 [expr {$xc + 6.7}]
set s3 [expr {$s2 + $slice}]
set dummies [expr {$s3 + $slice}]
stage $s2 P1 P2
stage $s3 P2 P3

# Dummies. The drain dummies come first, next to the last stage, because their nfets are low
# Vt like the stages' and the input dummies' are not. Each dummy reaches its track across the
# whole channel, which stands for the wire from P1 to its taps outside the cell.
set reach_p [expr {$li_p - $row_p}]
set reach_n [expr {$row_n + $w_n - $li_n}]
foreach {x name} [list [expr {$dummies + 0.5}] P2 [expr {$dummies + 2.7}] P3] {
    set p [fet pfet $x $row_p 3.58 0.15 1 s r reach [expr {$reach_p - 3.58}] tie 1]
    set n [fet nfetlvt $x [expr {$row_n + $w_n - 4.0}] 4.0 0.15 2 n r reach [expr {$reach_n - 4.0}] tie 1]
    set x [lindex [dict get $p b] 0]
    vertical $x [expr {[dict get $n bus] - 0.15}] [expr {[dict get $p bus] + 0.15}]
    via $x $line($name)
}
set k 0
foreach name {P2 P2 P2 P3 P3} {
    set x [expr {$dummies + 5.0 + 1.45 * $k}]
    set p [fet pfet $x $row_p 1.0 0.15 1 s r reach [expr {$reach_p - 1.0}] b li]
    set n [fet nfet $x [expr {$row_n + $w_n - 0.65}] 0.65 0.15 1 n r reach [expr {$reach_n - 0.65}] b li]
    vertical [dict get $p pin] $pad_n $pad_p
    via [dict get $p pin] $line($name)
    incr k
}
set width [expr {$dummies + 12.7}]

# rails, taps and well
rect psd 0.2 $tap_n [expr {$width - 0.2}] [expr {$tap_n + 0.5}]
rect locali 0.2 [expr {$tap_n + 0.085}] [expr {$width - 0.2}] [expr {$tap_n + 0.415}]
rect psc 0.3 [expr {$tap_n + 0.165}] [expr {$width - 0.3}] [expr {$tap_n + 0.335}]
rect metal1 0 $tap_n $width [expr {$tap_n + 0.5}]
rect mcon 0.3 [expr {$tap_n + 0.165}] [expr {$width - 0.3}] [expr {$tap_n + 0.335}]
rect nwell 0 [expr {$row_p - 0.4}] $width [expr {$tap_p + 0.7}]
rect nsd 0.2 $tap_p [expr {$width - 0.2}] [expr {$tap_p + 0.5}]
rect locali 0.2 [expr {$tap_p + 0.085}] [expr {$width - 0.2}] [expr {$tap_p + 0.415}]
rect nsc 0.3 [expr {$tap_p + 0.165}] [expr {$width - 0.3}] [expr {$tap_p + 0.335}]
rect metal1 0 $tap_p $width [expr {$tap_p + 0.5}]
rect mcon 0.3 [expr {$tap_p + 0.165}] [expr {$width - 0.3}] [expr {$tap_p + 0.335}]

# Channel lines; the shields are tied to VSS by a metal1 spine at each end. SEL, SELB and INJ
# serve the gate slice only, so they stop at its edge, both selects at the same length. Run the
# whole width, they carried 12 to 13 fF each.
set gate_end [expr {$xc + 6.5}]
foreach name $names k [lsort -integer [lrange [lsearch -all $names *] 0 end]] {
    set y [expr {$first_line + $k * $pitch_line}]
    set end [expr {$name in {SEL SELB INJ} ? $gate_end : $width}]
    rect metal2 0 [expr {$y - 0.15}] $end [expr {$y + 0.15}]
}
foreach x [list 0.2 [expr {$width - 0.3}]] {
    vertical $x $tap_n [expr {[lindex $shields end] + 0.16}]
    foreach y $shields { via $x $y }
}

# starve gate lines along the bars
set line(VSP) [dict get $gate_ps pad]
set line(VSN) [dict get $gate_ns pad]
foreach name {VSP VSN} {
    rect metal2 0.05 [expr {$line($name) - 0.185}] [expr {$dummies - 0.3}] [expr {$line($name) + 0.185}]
}
foreach s [list [expr {$xc - 3.92 - 0.5}] $s2 $s3] {
    via [expr {$s + 0.5 + 7.84 + 0.325}] $line(VSP)
}
via [dict get $gate_ns pin] $line(VSN)
foreach s [list $s2 $s3] { via [expr {$s + 6.245}] $line(VSN) }

# ports, in the schematic's order
set index 0
foreach name {VDD VSS VSN VSP SEL SELB INJ EN P1 P2 P3} {
    switch $name {
        VDD { box values 0 [grid $tap_p] [grid 1.0] [grid [expr {$tap_p + 0.5}]]; set layer metal1 }
        VSS { box values 0 [grid $tap_n] [grid 1.0] [grid [expr {$tap_n + 0.5}]]; set layer metal1 }
        default {
            set y $line($name)
            box values [grid 0.05] [grid [expr {$y - 0.15}]] [grid 0.6] [grid [expr {$y + 0.15}]]
            set layer metal2
        }
    }
    label $name c $layer
    port make [incr index]
}

select top cell
cd $out
save ring
gds write ring.gds
puts "ring: [format %.2f $width] x [format %.2f [expr {$tap_p + 0.7}]] um"
drc catchup
drc check
puts "magic drc: [drc listall count total]"
quit -noprompt

set out [file normalize build/layout]
set schematic [file join $out core_schematic.spice]
set strap_pitch 0.6
set strap_width 0.32
set spine_pitch 0.8
set lead_width 0.6
set well_gap 6.0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# via1 with the wider metal1 enclosure that the kit's deck asks for on two adjacent edges
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via {kind x y} {
    set half [dict get {via2 0.14 via3 0.16} $kind]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

proc place {master x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $master 0 child 0 0
    select clear
}

proc extent {cell} {
    load $cell -silent
    select top cell
    set values {}
    foreach value [box values] {
        lappend values [expr {$value * [cif scale out]}]
    }
    select clear
    return $values
}

# schematic
proc read_netlist {file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set ports {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line {;}] 0]]
        if {[lindex $words 0] eq ".subckt"} {
            set ports [lrange $words 2 end]
        } elseif {[string match {[xX]*} [lindex $words 0]]} {
            set index [lsearch -glob $words sky130_fd_pr__*]
            if {$index < 2} {
                error "$file: no kit device in \"$line\""
            }
            set device [dict create model [string range [lindex $words $index] 14 end] \
                nodes [lrange $words 1 [expr {$index - 1}]]]
            foreach word [lrange $words [expr {$index + 1}] end] {
                lassign [split $word =] key value
                dict set device $key $value
            }
            dict set devices [lindex $words 0] $device
        }
    }
    if {$ports eq ""} {
        error "$file has no .subckt line"
    }
    return [list $ports $devices]
}

# unit device, centred on the cell origin
# the kit generator centres its bounding box, so a transistor's gate sits above the origin by half
# the difference of the poly overhangs below (contact) and above (plain extension), on the 5 nm grid
proc unit {model w l} {
    set name [string map {. p} ${model}_w${w}_l${l}]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
            [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 viasrc 100 viadrn 100 viagate 100]]
    }
    set rules $sky130::ruleset
    # the pfet generator keeps its poly contact 0.32 from the gate
    set gate_to_polycont [expr {[string match pfet* $model] ? 0.32 : [dict get $rules gate_to_polycont]}]
    set contact [dict get $rules contact_size]
    set lift [expr {0.005 * round(($gate_to_polycont + $contact / 2.0 + [dict get $rules poly_surround] \
        - [dict get $rules gate_extension]) / 2.0 / 0.005)}]
    set gate [expr {-$w / 2.0 - $gate_to_polycont}]
    return [dict create master $name lift $lift \
        half [expr {$l / 2.0 + [dict get $rules diff_extension]}] \
        sd [expr {$l / 2.0 + [dict get $rules gate_to_diffcont]}] \
        low [expr {-$w / 2.0}] high [expr {$w / 2.0}] gate $gate \
        top [expr {$w / 2.0 + [dict get $rules gate_extension]}] \
        bottom [expr {$gate - $contact / 2.0 - [dict get $rules poly_surround]}]]
}

# row of devices of one kind in a ring of substrate ties, or of n-well ties in an n-well, or of
# p-well ties in an isolated p-well (deep n-well in an n-well ring tied to vdd)
# sequence: schematic device names, each entry one finger of equal width (w times m over the entries,
# on the 5 nm grid), ~ puts the source on the left, dummy at either end
# source and drain nets get a metal2 strap above the row and gate nets one below, except a net of
# exactly two facing terminals of two devices, which is joined in metal1
# a net of apart and the nets it is kept from are stacked lowest first in the order of their last
# taps, with vss straps on either side of it and on top; when the sequence keeps the taps of each of
# them together, no riser of one crosses the strap of another
# returns the pieces of metal that the spines reach, {net layer y x}, in the row's coordinates, a vss
# shield with the nets beside it as a fifth element, and keeps each unit as {name x pitch} in positions
# under the cell
proc row {cell sequence} {
    global devices uses placed strap_pitch strap_width fingers positions isolated apart

    # units
    set units {}
    foreach entry $sequence {
        if {$entry eq "dummy"} {
            lappend units {}
            continue
        }
        set name [string trimleft $entry ~]
        set device [dict get $devices $name]
        set model [dict get $device model]
        lassign [dict get $device nodes] left gate right body
        if {[string index $entry 0] eq "~"} {
            lassign [list $right $left] left right
        }
        set multiplier [expr {[dict exists $device m] ? [dict get $device m] : 1}]
        set w [format %g [expr {0.005 * round([dict get $device w] * $multiplier \
            / double([dict get $fingers $name]) / 0.005)}]]
        lappend units [dict create name $name model $model left $left gate $gate right $right body $body \
            geometry [unit $model $w [dict get $device l]]]
        dict incr placed $name
    }
    set count [llength $units]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $units $i] ne ""} continue
        if {$i != 0 && $i != $count - 1} {
            error "$cell: dummy $i is not at an end of the row"
        }
        set neighbour [lindex $units [expr {$i == 0 ? 1 : $i - 1}]]
        lset units $i [dict create name dummy model [dict get $neighbour model] \
            geometry [dict get $neighbour geometry]]
    }
    set model [dict get [lindex $units 0] model]
    set well [string match pfet* $model]
    set tie [expr {$well ? "vdd" : "vss"}]

    # a row may have a well of its own, tied to the body of its devices, and an nmos row whose
    # body is not vss is placed in an isolated p-well
    foreach unit $units {
        if {[dict exists $unit body]} {
            set tie [dict get $unit body]
            break
        }
    }
    dict set isolated $cell [expr {!$well && $tie ne "vss"}]
    foreach unit $units {
        if {[dict get $unit model] ne $model} {
            error "$cell mixes $model and [dict get $unit model]"
        }
        if {[dict exists $unit body] && [dict get $unit body] ne $tie} {
            error "[dict get $unit name] has its body on [dict get $unit body], not $tie"
        }
    }

    # placement
    load $cell -silent
    set x 0
    set upper 0
    set lower 0
    for {set i 0} {$i < $count} {incr i} {
        set unit [lindex $units $i]
        set geometry [dict get $unit geometry]
        if {$i > 0} {
            set x [expr {$x + [dict get [lindex $units [expr {$i - 1}]] geometry half] + 0.32 \
                + [dict get $geometry half]}]
        }
        lset units $i [dict replace $unit x $x]
        dict lappend positions $cell [list [dict get $unit name] $x [expr {2 * [dict get $geometry half] + 0.32}]]
        set y [expr {-[dict get $geometry lift]}]
        box values [um $x] [um $y] [um $x] [um $y]
        getcell [dict get $geometry master] 0 child 0 0
        identify [dict get $unit name]_$i
        select clear
        set upper [expr {max($upper, [dict get $geometry top])}]
        set lower [expr {min($lower, [dict get $geometry bottom])}]
    }

    # ties
    set first [lindex $units 0]
    set last [lindex $units end]
    set left [expr {[dict get $first x] - [dict get $first geometry half] - 0.6}]
    set right [expr {[dict get $last x] + [dict get $last geometry half] + 0.6}]
    set ring_top [expr {$upper + 0.55}]
    set ring_bottom [expr {$lower - 0.55}]
    box values [um $left] [um $ring_bottom] [um $right] [um $ring_top]
    if {$well} {
        tech unlock *
        sky130::guard_ring_draw nsc nsd
        tech revert
        rect nwell [expr {$left - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$right + 0.4}] [expr {$ring_top + 0.4}]
    } else {
        sky130::subconn_guard_draw
    }
    set pieces {}
    foreach x [list $left $right] {
        box values [um [expr {$x - 0.085}]] [um [expr {$ring_bottom + 0.3}]] \
            [um [expr {$x + 0.085}]] [um [expr {$ring_top - 0.3}]]
        sky130::mcon_draw vert
        via1 $x 0
        lappend pieces [list $tie metal2 0 [expr {$x - 0.16}]]
    }

    # deep n-well with its n-well ring
    # the ring reaches 0.4 beyond the deep n-well and 1.03 into it, which leaves about 0.6 to the
    # p-well ties. It is tied on its left side only and 0.6 above the p-well ties, because their
    # leads cross it at 0.
    if {[dict get $isolated $cell]} {
        set x0 [expr {$left - 1.7}]
        set y0 [expr {$ring_bottom - 1.7}]
        set x1 [expr {$right + 1.7}]
        set y1 [expr {$ring_top + 1.7}]
        tech unlock *
        rect dnwell $x0 $y0 $x1 $y1
        rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x0 + 1.03}] [expr {$y1 + 0.4}]
        rect nwell [expr {$x1 - 1.03}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
        rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y0 + 1.03}]
        rect nwell [expr {$x0 - 0.4}] [expr {$y1 - 1.03}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
        box values [um [expr {$x0 + 0.315}]] [um [expr {$y0 + 0.315}]] [um [expr {$x1 - 0.315}]] [um [expr {$y1 - 0.315}]]
        sky130::guard_ring_draw nsc nsd
        tech revert
        set x [expr {$x0 + 0.315}]
        box values [um [expr {$x - 0.085}]] [um [expr {$y0 + 0.615}]] [um [expr {$x + 0.085}]] [um [expr {$y1 - 0.615}]]
        sky130::mcon_draw vert
        via1 $x 0.6
        lappend pieces [list vdd metal2 0.6 [expr {$x - 0.16}]]
    }

    # terminals, dummies tied to the ring
    set terminals {}
    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        set unit [lindex $units $i]
        set geometry [dict get $unit geometry]
        set x [dict get $unit x]
        set sd [dict get $geometry sd]
        if {[dict get $unit name] eq "dummy"} {
            set y0 [expr {[dict get $geometry gate] - 0.115}]
            set y1 [dict get $geometry high]
            if {$i == 0} {
                rect metal1 [expr {$left - 0.115}] $y0 [expr {$x + $sd + 0.13}] $y1
            } else {
                rect metal1 [expr {$x - $sd - 0.13}] $y0 [expr {$right + 0.115}] $y1
            }
            continue
        }
        lappend terminals [list [dict get $unit left] [expr {$x - $sd}] $i left] \
            [list [dict get $unit right] [expr {$x + $sd}] $i right]
        lappend gates [list [dict get $unit gate] $x $i]
    }

    # neighbours joined in metal1
    set joined {}
    foreach net [lsort -unique [lmap terminal $terminals {lindex $terminal 0}]] {
        set taps [lsearch -all -inline -index 0 -exact $terminals $net]
        if {[llength $taps] != 2 || [dict get $uses $net] != 2} continue
        lassign $taps a b
        if {[lindex $a 3] eq "right" && [lindex $b 3] eq "left" && [lindex $b 2] == [lindex $a 2] + 1
                && [dict get [lindex $units [lindex $a 2]] name] ne [dict get [lindex $units [lindex $b 2]] name]} {
            set geometry [dict get [lindex $units [lindex $a 2]] geometry]
            rect metal1 [expr {[lindex $a 1] - 0.13}] [dict get $geometry low] [expr {[lindex $b 1] + 0.13}] \
                [dict get $geometry high]
            lappend joined $net
        }
    }

    # straps, source and drain nets above, gate nets below
    set up {}
    foreach terminal $terminals {
        set net [lindex $terminal 0]
        if {$net ni $joined && $net ni $up} {
            lappend up $net
        }
    }

    # nets kept apart
    foreach {net others} $apart {
        set near [lmap other $others {if {$other in $up} {set other} else continue}]
        if {$net ni $up || ![llength $near]} continue
        set last {}
        foreach name [concat $net $near] {
            dict set last $name [tcl::mathfunc::max {*}[lmap terminal \
                [lsearch -all -inline -index 0 -exact $terminals $name] {lindex $terminal 1}]]
        }
        set stack {}
        foreach {name position} [lsort -real -stride 2 -index 1 $last] {
            if {$name eq $net && [llength $stack]} {
                lappend stack shield
            }
            lappend stack $name
            if {$name eq $net} {
                lappend stack shield
            }
        }
        if {[lindex $stack end] ne "shield"} {
            lappend stack shield
        }
        set up [concat $stack [lmap name $up {if {$name in $stack} continue else {set name}}]]
    }
    set down {}
    foreach gate $gates {
        if {[lindex $gate 0] ni $down} {
            lappend down [lindex $gate 0]
        }
    }
    foreach {nets taps from y0 step} [list $up $terminals low [expr {$ring_top + 0.5}] $strap_pitch \
            $down $gates gate [expr {$ring_bottom - 0.5}] [expr {-$strap_pitch}]] {
        set k 0
        foreach net $nets {
            set y [expr {$y0 + $k * $step}]
            if {$net eq "shield"} {
                rect metal2 $left [expr {$y - $strap_width / 2.0}] $right [expr {$y + $strap_width / 2.0}]
                lappend pieces [list vss metal2 $y $left [lsearch -all -inline -not -exact $nets shield]]
                incr k
                continue
            }
            set xs {}
            foreach tap [lsearch -all -inline -index 0 -exact $taps $net] {
                lassign $tap - x i
                set end [dict get [lindex $units $i] geometry $from]
                rect metal1 [expr {$x - 0.13}] [expr {min($end, $y)}] [expr {$x + 0.13}] [expr {max($end, $y)}]
                via1 $x $y
                lappend xs $x
            }
            set xs [lsort -real $xs]

            # pads of one net too close for the metal1 spacing are merged, as on a device with
            # both terminals on one net
            foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
                if {$xb - $xa < 0.46} {
                    rect metal1 [expr {$xa - 0.16}] [expr {$y - 0.16}] [expr {$xb + 0.16}] [expr {$y + 0.16}]
                }
            }
            set x0 [expr {[lindex $xs 0] - 0.6}]
            set x1 [expr {[lindex $xs end] + 0.4}]
            rect metal2 $x0 [expr {$y - $strap_width / 2.0}] $x1 [expr {$y + $strap_width / 2.0}]
            lappend pieces [list $net metal2 $y $x0]
            incr k
        }
    }
    return $pieces
}

# mim capacitor, both plates on metal4 at the generator's contacts
# the kit generator centres its bounding box, which moves the capacitor left of the cell origin by half
# of the bottom plate's reach to its contact (end spacing 1.2, half contact 0.16, surround 0.1)
# returns the left edges of the top plate's metal4 and of the bottom plate's metal3
proc mim {w l} {
    set name [string map {. p} mim_w${w}_l${l}]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w $w l $l]]
    }
    set centre [expr {-(1.2 + 0.16 + 0.1) / 2.0}]
    return [dict create master $name top [expr {$centre - $w / 2.0 + 0.195}] \
        bottom [expr {$centre - $w / 2.0 - 0.2}]]
}

# capacitor with both plates led out to the left on metal4, the bottom plate through a metal3 tab
# both leads leave near the lower edge, so that a capacitor further left may sit higher up, unless
# lead gives the height of the top plate's lead
proc capacitor {name left base {lead {}}} {
    global devices placed capacitors
    set device [dict get $devices $name]
    lassign [dict get $device nodes] top bottom
    set l [dict get $device l]
    set cap [mim [dict get $device w] $l]
    lassign [extent [dict get $cap master]] x0 y0 x1 y1
    set x [expr {$left - [dict get $cap bottom] + 2.0}]
    set y [expr {$base - $y0}]
    load core -silent
    place [dict get $cap master] $x $y
    lappend capacitors [list $name $left $base [expr {$x + $x1}] [expr {$y + $y1}]]
    dict incr placed $name

    set tab [expr {$lead eq "" ? $y - $l / 2.0 + 2.0 : $lead - 4.0}]
    rect metal3 $left [expr {$tab - 0.5}] [expr {$left + 2.1}] [expr {$tab + 0.5}]
    via via3 [expr {$left + 0.4}] $tab
    return [list [list $top metal4 [expr {$tab + 4.0}] [expr {$x + [dict get $cap top]}] $name] \
        [list $bottom metal4 $tab [expr {$left + 0.24}] $name]]
}

proc prefixed {prefix sequence} {
    lmap entry $sequence {
        if {$entry eq "dummy"} {set entry} else {regsub {^(~?)} $entry "\\1$prefix"}
    }
}

# feedback divider, one row with a dummy at each end
proc divider {prefix} {
    set units {dummy}
    foreach bit {4 3 2 1 0} {
        lappend units ~xd${bit}b ~xd${bit}a xo${bit}a xo${bit}b
        if {$bit > 0} {
            lappend units xs$bit
        }
    }
    lappend units xta xtb dummy
    return [prefixed $prefix $units]
}

# capacitors stacked upward from base, left edges at left, with the lead heights of some in leads;
# returns the right edge of the column
proc column {names left base {leads {}}} {
    global pieces capacitors
    set right $left
    foreach name $names {
        lappend pieces {*}[capacitor $name $left $base [expr {[dict exists $leads $name] ? [dict get $leads $name] : ""}]]
        lassign [lindex $capacitors end] - - - x1 y1
        set base [expr {$y1 + 4.4}]
        set right [expr {max($right, $x1)}]
    }
    return $right
}

# common-centroid rows, one a line of the pattern with a dummy at each end
# each letter stands for a device name prefix, numbered in order of appearance
proc interleave {groups pattern} {
    set count {}
    set rows {}
    foreach line $pattern {
        set sequence {dummy}
        foreach letter $line {
            dict incr count $letter
            lappend sequence [dict get $groups $letter][dict get $count $letter]
        }
        lappend sequence dummy
        lappend rows $sequence
    }
    return $rows
}

if {[catch {
    drc off
    file mkdir $out
    lassign [read_netlist $schematic] ports devices

    # terminals of each net in the schematic, bodies left out
    set uses {}
    dict for {name device} $devices {
        set nodes [dict get $device nodes]
        foreach node [lrange $nodes 0 [expr {[string match *fet* [dict get $device model]] ? 2 : 1}]] {
            dict incr uses $node
        }
    }
    set placed {}
    set capacitors {}
    set positions {}
    set isolated {}

    # memory devices of A2 and B2, six fingers each over two rows
    set groups {A xm_xda B xm_xdb}
    lassign [interleave $groups {{A B B A A B} {B A A B B A}}] lower upper

    # rows, bottom to top
    set pair [concat {*}[lrepeat 8 {xm1 xm2 xm2 xm1}]]
    set rows [list \
        ladder [divider xfb_] \
        memory_lower $lower \
        memory_upper $upper \
        switches {xsfba xsfbb xsfbc xsfbd xm_xza xm_xzb xti_xn
            xm_xna_xna xm_xna_xnb xm_xnb_xna xm_xnb_xnb xm_xia_xn xm_xib_xn
            xm_xng_xna xm_xng_xnb xm_xig_xn xm_xsrn} \
        hold {xm_xdbn ~xm_xsbn xm_xsan xm_xdan} \
        gates {xti_xp ~xm_xna_xpa ~xm_xna_xpb ~xm_xnb_xpa ~xm_xnb_xpb xm_xia_xp xm_xib_xp
            ~xm_xng_xpa ~xm_xng_xpb xm_xig_xp} \
        transmission {xm_xdbp ~xm_xsbp xm_xsap xm_xdap} \
        park xm_xsrp \
        sinks [concat [prefixed xm_xg_ {xmdn xmcp xm3 xm4 xm4 xm3 xm3 xm4 xm4 xm3 xpa xp1 xp2}] \
            [prefixed xm_xfa_ {xmd xmk}] [prefixed xm_xfb_ {xmd xmk}]] \
        shifts [concat [prefixed xm_xg_ {xmdc xn3 xn4 xn5 xn6 xp7 xp8}] xm_xfa_xml xm_xfb_xml] \
        cascodes {xm_xg_xm5 xm_xg_xm6 xm_xfa_xms xm_xfa_xms xm_xfb_xms xm_xfb_xms} \
        follower_a {xm_xfa_xmp xm_xfa_xmf xm_xfa_xmf} \
        follower_b {xm_xfb_xmf xm_xfb_xmf xm_xfb_xmp} \
        bias [concat [prefixed xm_xg_ {xmb xmbn xmbc xmdp xna xn1 xn2 xn7 xn8 xp3 xp4 xp5 xp6}] \
            [prefixed xm_xfa_ {xmb xmbd}] [prefixed xm_xfb_ {xmb xmbd}]] \
        sources [prefixed xm_xg_ [concat xmt xmt $pair xmt xmt]] \
        mirror [prefixed xm_xg_ {xm7 xm8 xm8 xm7 xm9 xm10 xm10 xm9}]]

    # spines in the channel left of the rows, from the right
    # the hold nodes and the transconductor's output run apart, each between static code
    # lines, because the output's swing coupled into the held node is a state-dependent error
    set tracks {vss vdd sum vg va2 vb2 vxb fbk ib zero phi1 phi1e phi2 tst tstb
        on0 ha2 on1 on2 hb2 on3 on4 xm_out off0 off1 off2 off3 off4 ofb
        xm_tan xm_tap xm_tbn xm_tbp xm_gap xm_gapn xm_vbn xm_vcn xm_vcp xm_xg_f1 xm_xg_f2 xm_rest
        xm_xfa_x xm_xfb_x xm_xg_s7 xm_xg_s8 xm_xg_tail xm_xg_gn xm_xg_gp xm_xg_na xm_xg_nb xm_xg_nc
        xm_xg_tn xm_xg_pa xm_xg_pb xm_xg_pc xm_xg_tp xm_xfa_g xm_xfa_nb xm_xfb_g xm_xfb_nb}

    # the transconductor's output is kept from the hold nodes
    set apart {xm_out {ha2 hb2}}

    # fingers of every device over all rows
    set fingers {}
    foreach {cell sequence} $rows {
        foreach entry $sequence {
            if {$entry ne "dummy"} {
                dict incr fingers [string trimleft $entry ~]
            }
        }
    }

    set local {}
    foreach {cell sequence} $rows {
        dict set local $cell [row core_$cell $sequence]
    }
    set pieces {}
    set origins {}
    set y 0
    set width 0
    set beside 0
    foreach {cell sequence} $rows {
        # rows beside a deep n-well stand further off, because it must keep 6.3 from another deep
        # n-well and 4.5 from any other n-well
        if {$y > 0 && ($beside || [dict get $isolated core_$cell])} {
            set y [expr {$y + $well_gap - 1.5}]
        }
        lassign [extent core_$cell] x0 y0 x1 y1
        load core -silent
        place core_$cell [expr {-$x0}] [expr {$y - $y0}]
        dict set origins core_$cell [list [expr {-$x0}] [expr {$y - $y0}]]
        foreach piece [dict get $local $cell] {
            lassign $piece net layer py px owner
            lappend pieces [list $net $layer [expr {$py + $y - $y0}] [expr {$px - $x0}] $owner]
        }
        if {$cell eq "ladder"} {
            set base [expr {$y + $y1 - $y0 + 4.0}]
        } else {
            set width [expr {max($width, $x1 - $x0)}]
        }
        set y [expr {$y + $y1 - $y0 + 1.5}]
        set beside [dict get $isolated core_$cell]
    }

    # centroids of the matched groups
    foreach group [list [dict values $groups]] {
        set centres {}
        foreach prefix $group {
            set xs {}
            set ys {}
            dict for {cell list} $positions {
                lassign [dict get $origins $cell] ox oy
                foreach spot $list {
                    lassign $spot name x step
                    if {[regexp "^${prefix}\\d+\$" $name]} {
                        lappend xs [expr {$ox + $x}]
                        lappend ys $oy
                        set pitch $step
                    }
                }
            }
            set centre [list [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}] \
                [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]]
            puts [format "centroid of %s: %d fingers at x %.3f um, y %.3f um" $prefix [llength $xs] {*}$centre]
            lappend centres $centre
        }
        lassign $centres a b
        set distance [expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1])}]
        if {$distance > $pitch} {
            error [format "the centroids of %s are %.3f um apart, more than the finger pitch of %.3f um" \
                [join $group " and "] $distance $pitch]
        }
    }

    # capacitors right of the rows above the ladder
    # the hold capacitors are stacked in the outer column, and the compensation capacitors are raised
    # so that their leads run clear of the memory array
    # the lower hold capacitor is led out level with the cascodes, inside the span of its spine,
    # because a lead at its lower edge would carry the spine down past the straps of the switches
    set right [column {xm_xfa_xcx xm_xfb_xcx} [expr {$width + 4.0}] [expr {$base + 20.0}]]
    column {xm_xchb xm_xcha} [expr {$right + 6.0}] $base \
        [dict create xm_xchb [lindex [dict get $origins core_cascodes] 1]]
    dict for {name device} $devices {
        if {![dict exists $placed $name]} {
            error "$name of the schematic is not placed"
        }
    }

    foreach piece $pieces {
        set net [lindex $piece 0]
        if {[lsearch -exact $tracks $net] < 0 && [llength [lsearch -all -index 0 -exact $pieces $net]] > 1} {
            error "net $net needs a spine and has no track"
        }
    }
    foreach net $ports {
        if {[lsearch -exact $tracks $net] < 0 || [lsearch -index 0 -exact $pieces $net] < 0} {
            error "port $net is not drawn"
        }
    }

    # spine positions
    set spines {}
    set spans {}
    set k 0
    foreach net $tracks {
        set ys [lsort -real [lmap piece [lsearch -all -inline -index 0 -exact $pieces $net] {lindex $piece 2}]]
        if {[llength $ys] < 2 && $net ni $ports} continue
        dict set spines $net [expr {-2.0 - $k * $spine_pitch}]
        dict set spans $net [list [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}]]
        incr k
    }

    # a static code line is drawn over the whole length of its neighbours, because a line cut short
    # leaves the spines on either side of it facing each other
    set order [dict keys $spines]
    set reach $spans
    foreach net [lsearch -all -inline -regexp $order {^o(n|ff)\d$}] {
        set index [lsearch -exact $order $net]
        lassign [dict get $spans $net] y0 y1
        foreach neighbour [lrange $order [expr {max(0, $index - 1)}] [expr {$index + 1}]] {
            lassign [dict get $spans $neighbour] low high
            set y0 [expr {min($y0, $low)}]
            set y1 [expr {max($y1, $high)}]
        }
        dict set reach $net [list $y0 $y1]
    }

    # spines, with a shield strap reaching as far left as the straps beside it
    load core -silent
    dict for {net xs} $spines {
        set list [lsearch -all -inline -index 0 -exact $pieces $net]
        set port [lsearch -exact $ports $net]
        set ys {}
        foreach piece $list {
            lassign $piece - layer y x owner
            if {$layer eq "metal2"} {
                set start $xs
                foreach other $owner {
                    if {[dict exists $spines $other]} {
                        set start [expr {min($start, [dict get $spines $other])}]
                    }
                }
                rect metal2 [expr {$start - 0.2}] [expr {$y - $strap_width / 2.0}] [expr {$x + 0.3}] [expr {$y + $strap_width / 2.0}]
                via via2 $xs $y
            } else {
                foreach capacitor $capacitors {
                    lassign $capacitor name cx0 cy0 cx1 cy1
                    if {$name ne $owner && $cx0 < $x && $y > $cy0 - 1.0 && $y < $cy1 + 1.0} {
                        error "the lead of $net from $owner crosses $name"
                    }
                }
                rect metal4 [expr {$xs - 0.3}] [expr {$y - $lead_width / 2.0}] [expr {$x + 0.3}] [expr {$y + $lead_width / 2.0}]
                via via3 $xs $y
            }
            lappend ys $y
        }
        set ys [lsort -real $ys]
        lassign [dict get $reach $net] y0 y1
        rect metal3 [expr {$xs - 0.2}] $y0 [expr {$xs + 0.2}] $y1
        if {$port >= 0} {
            box values [um [expr {$xs - 0.2}]] [um [expr {[lindex $ys 0] - 0.3}]] \
                [um [expr {$xs + 0.2}]] [um [expr {[lindex $ys 0] + 0.1}]]
            label $net c metal3
            port make [expr {$port + 1}]
        }
    }

    load core -silent
    gds write [file join $out core]
} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0

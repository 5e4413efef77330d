set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build]

drc off
units internal
set grid [magic::u2i 1.0]

# rules and pitches in um
set finger_max 4.5
set track_pitch 0.7
set track_width 0.2
set rail_height 0.8
set first_riser 1.0
set riser_to_contact 0.55
set contact_to_riser 0.6
set right_margin 0.6
set band_gap 0.8
set line_gap 2.0
set pad 0.145

proc u {value} {
    global grid
    return [expr {int(round($value * $grid))}]
}

proc um {value} {
    global grid
    return [expr {double($value) / $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via {level x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    box values [u [expr {$x - $half}]] [u [expr {$y - $half}]] \
        [u [expr {$x + $half}]] [u [expr {$y + $half}]]
    if {$level == 1} {
        sg13g2::via1_draw horz
    } else {
        sg13g2::via${level}_draw
    }
}

proc pin {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

# netlisted leaves

proc spice_um {value} {
    if {![regexp -nocase {^([-+0-9.e]+?)(u|n|p|)$} $value -> number suffix]} {
        error "cannot read the size $value"
    }
    switch -nocase -- $suffix {
        u {return [expr {double($number)}]}
        n {return [expr {$number * 1e-3}]}
        p {return [expr {$number * 1e-6}]}
        default {return [expr {$number * 1e6}]}
    }
}

proc read_leaf {name} {
    global build
    set file [open [file join $build $name.spice]]
    set text [read $file]
    close $file
    set devices {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x?m} [lindex $fields 0]] && [llength $fields] >= 6} {
            lassign $fields instance drain gate source bulk model
            if {![regexp {^sg13_lv_([np])mos$} $model -> type]} {
                error "$name: $instance is a $model"
            }
            set params [dict create m 1 ng 1]
            foreach field [lrange $fields 6 end] {
                lassign [split $field =] key value
                dict set params [string tolower $key] $value
            }
            for {set copy 0} {$copy < [dict get $params m]} {incr copy} {
                lappend devices [dict create name $instance type $type \
                    d $drain g $gate s $source ng [dict get $params ng] \
                    w [spice_um [dict get $params w]] l [spice_um [dict get $params l]]]
            }
        }
    }
    if {$devices == {}} {error "$name: no transistors in $build/$name.spice"}
    return $devices
}

# the schematic's finger count where it gives one, else the fewest fingers under
# finger_max whose width falls on the 10 nm grid

proc fingers {device} {
    global finger_max
    set width [dict get $device w]
    if {[dict get $device ng] > 1} {
        set count [dict get $device ng]
        return [list $count [expr {round($width * 100.0 / $count) / 100.0}]]
    }
    set first [expr {max(1, int(ceil($width / $finger_max - 1e-9)))}]
    for {set count $first} {$count <= $first + 2} {incr count} {
        set steps [expr {$width * 100.0 / $count}]
        if {abs($steps - round($steps)) < 1e-6} {
            return [list $count [expr {round($steps) / 100.0}]]
        }
    }
    return [list $first [expr {round($width * 100.0 / $first) / 100.0}]]
}

# device cells from the kit generator, measured by their port labels

proc label_point {name} {
    findlabel $name
    lassign [box values] x y
    return [list [um $x] [um $y]]
}

proc via_end {type side width} {
    if {$width < 0.8} {return 100}
    if {($type eq "p") == ($side eq "rail")} {return -25}
    return +25
}

# outer and inner contacts of wide fingers get vias on a quarter of their length, at
# the end towards their own wire (band or rail), so that neighbouring straps stay short
proc make_device {type width length count outer inner} {
    global device_cache
    set key [list $type $width $length $count $outer $inner]
    if {[info exists device_cache($key)]} {return $device_cache($key)}
    if {$type eq "p"} {
        set gates {topc 0 botc 1}
    } else {
        set gates {topc 1 botc 0}
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_${type}mos w $width l $length nf $count \
        guard 0 {*}$gates viadrn [via_end $type $outer $width] viasrc [via_end $type $inner $width] \
        viagate 0 conn_gates 1 doports 1]
    load $cell
    if {$count == 1} {
        lassign [label_point D] drain_x drain_y
        lassign [label_point S] source_x source_y
    } else {
        lassign [label_point D0] drain_x drain_y
        lassign [label_point S1] source_x source_y
    }
    lassign [label_point G] gate_x gate_y
    set geometry [dict create cell $cell first_x $drain_x contact_y $drain_y \
        gate_y $gate_y pitch [expr {$source_x - $drain_x}]]
    set device_cache($key) $geometry
    return $geometry
}

# placement and net plan of one leaf

proc weight {net signals} {
    if {$net in {vdd vss}} {return 0}
    if {$net in $signals} {return 2}
    return 1
}

proc ends {device flip signals} {
    set outer [dict get $device d]
    set inner [dict get $device s]
    if {[weight $outer $signals] > [weight $inner $signals]} {
        lassign [list $inner $outer] outer inner
    }
    if {$flip} {lassign [list $inner $outer] outer inner}
    return [list $outer $inner]
}

proc permutations {items} {
    if {[llength $items] <= 1} {return [list $items]}
    set result {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -exact -not $items $item]] {
            lappend result [list $item {*}$rest]
        }
    }
    return $result
}

# gate and contact nets of a row along x, for a device order and finger flips
proc sketch_row {row order flips signals} {
    global first_riser riser_to_contact contact_to_riser
    set riser $first_riser
    set links {}
    foreach index $order flip $flips {
        set device [lindex $row $index]
        lassign [ends $device $flip $signals] outer inner
        lassign [fingers $device] count
        set pitch [expr {[dict get $device l] + 0.38}]
        lappend links [list $riser [dict get $device g]]
        set first [expr {$riser + $riser_to_contact}]
        for {set k 0} {$k <= $count} {incr k} {
            lappend links [list [expr {$first + $k * $pitch}] [expr {$k % 2 ? $inner : $outer}]]
        }
        set riser [expr {$first + $count * $pitch + $contact_to_riser}]
    }
    return [list $links $riser]
}

# wire length of a row, with the nets that leave the cell or cross to the other band
# held to their edge or to the other band's span, weighted by how much their load matters
proc row_cost {links end type roles ports feedback other} {
    set spans [spans_of $links $type]
    set io_left [dict get $roles io_left]
    set io_right [dict get $roles io_right]
    if {$type eq "p" && $io_left ne "" && [dict exists $spans $io_left] && [dict exists $spans $io_right]} {
        if {[lindex [dict get $spans $io_left] 1] + 1.2 > [lindex [dict get $spans $io_right] 0]} {
            return 1e9
        }
    }
    set cost 0.0
    dict for {net span} $spans {
        lassign $span low high
        if {$net in [concat $io_left [dict get $roles edge_left]]} {set low 0}
        if {$net in [concat $io_right [dict get $roles edge_right]]} {set high $end}
        if {[dict exists $other $net]} {
            lassign [dict get $other $net] other_low other_high
            set low [expr {min($low, $other_high)}]
            set high [expr {max($high, $other_low)}]
        }
        set factor [expr {$net in $ports ? 1 : ($net in $feedback ? 3 : 2)}]
        set cost [expr {$cost + $factor * ($high - $low)}]
    }
    return $cost
}

proc spans_of {links type} {
    set rail [expr {$type eq "p" ? "vdd" : "vss"}]
    set spans [dict create]
    foreach link $links {
        lassign $link x net
        if {$net eq $rail} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    return $spans
}

# exhaustive search over orders and flips of odd finger counts, each row in turn
proc arrange {rows roles signals} {
    set ports [concat {*}[dict values $roles]]
    set feedback {}
    foreach type {p n} {
        foreach device [dict get $rows $type] {
            set gate [dict get $device g]
            if {$gate ni $ports} {lappend feedback $gate}
        }
    }
    set best [dict create]
    set spans [dict create p {} n {}]
    foreach type {p n p n} {
        set other [dict get $spans [expr {$type eq "p" ? "n" : "p"}]]
        set row [dict get $rows $type]
        set indices {}
        set odd {}
        for {set k 0} {$k < [llength $row]} {incr k} {
            lappend indices $k
            lassign [fingers [lindex $row $k]] count
            if {$count % 2} {lappend odd $k}
        }
        if {[llength $row] > 6} {
            set orders [list $indices]
            set odd {}
        } else {
            set orders [permutations $indices]
        }
        set lowest ""
        foreach order $orders {
            for {set mask 0} {$mask < (1 << [llength $odd])} {incr mask} {
                set flips [lrepeat [llength $row] 0]
                for {set bit 0} {$bit < [llength $odd]} {incr bit} {
                    if {$mask & (1 << $bit)} {
                        set position [lsearch -exact $order [lindex $odd $bit]]
                        lset flips $position 1
                    }
                }
                lassign [sketch_row $row $order $flips $signals] links end
                set cost [row_cost $links $end $type $roles $ports $feedback $other]
                if {$lowest eq "" || $cost < $lowest} {
                    set lowest $cost
                    dict set best $type [list $order $flips]
                    dict set spans $type [spans_of $links $type]
                }
            }
        }
        if {$lowest >= 1e9} {error "no order of the $type row keeps the shared track apart"}
    }
    return $best
}

proc plan_leaf {name devices roles} {
    global first_riser riser_to_contact contact_to_riser right_margin
    global pad

    # nets that drive gates or leave the cell go on the inner contacts of a finger row
    set signals [concat {*}[dict values $roles]]
    foreach device $devices {lappend signals [dict get $device g]}
    set rows [dict create p {} n {}]
    foreach device $devices {dict lappend rows [dict get $device type] $device}
    set arrangement [arrange $rows $roles $signals]
    set placed {}
    set row_end 0
    foreach type {p n} {
        set riser $first_riser
        lassign [dict get $arrangement $type] order flips
        foreach index $order flip $flips {
            set device [lindex [dict get $rows $type] $index]
            lassign [fingers $device] count width
            set first [expr {$riser + $riser_to_contact}]
            lassign [ends $device $flip $signals] outer inner
            set rail [expr {$type eq "p" ? "vdd" : "vss"}]
            set geometry [make_device $type $width [dict get $device l] $count \
                [expr {$outer eq $rail ? "rail" : "band"}] [expr {$inner eq $rail ? "rail" : "band"}]]
            set dummy_geometry [make_device $type $width [dict get $device l] $count rail rail]
            set contacts {}
            for {set k 0} {$k <= $count} {incr k} {
                set net [expr {$k % 2 ? $inner : $outer}]
                lappend contacts [list [expr {$first + $k * [dict get $geometry pitch]}] $net]
            }
            set last [lindex $contacts end 0]
            dict set device riser $riser
            dict set device contacts $contacts
            dict set device fingers $count
            dict set device finger_w $width
            dict set device geometry $geometry
            dict set device dummy_geometry $dummy_geometry
            dict set device gate_end [expr {$last - [dict get $geometry pitch] / 2.0}]
            lappend placed $device
            set riser [expr {$last + $contact_to_riser}]
            set row_end [expr {max($row_end, $last + 0.15)}]
        }
    }
    set width [expr {ceil(($row_end + $right_margin) * 100.0) / 100.0}]

    # connections of every net in each band, power to its own rail
    set links [dict create p {} n {}]
    foreach device $placed {
        set type [dict get $device type]
        set rail [expr {$type eq "p" ? "vdd" : "vss"}]
        set terminals [list [list [dict get $device riser] [dict get $device g]]]
        foreach contact [dict get $device contacts] {lappend terminals $contact}
        foreach terminal $terminals {
            lassign $terminal x net
            if {$net eq $rail} continue
            set points {}
            if {[dict exists $links $type $net]} {set points [dict get $links $type $net]}
            dict set links $type $net [lappend points $x]
        }
    }
    foreach net [concat [dict get $roles io_left] [dict get $roles io_right] \
            [dict get $roles edge_left] [dict get $roles edge_right]] {
        if {![dict exists [dict get $links p] $net]} {dict set links p $net {}}
    }

    # vertical metal4 between the bands, and from a band to the far rail
    set rail_points [dict create p {} n {}]
    foreach device $placed {
        set type [dict get $device type]
        set rail [expr {$type eq "p" ? "vdd" : "vss"}]
        foreach contact [dict get $device contacts] {
            if {[lindex $contact 1] eq $rail} {dict lappend rail_points $type [lindex $contact 0]}
        }
        if {[dict get $device g] eq $rail} {dict lappend rail_points $type [dict get $device riser]}
    }
    set needs {}
    foreach net [dict keys [dict get $links p]] {
        if {$net ne "vss" && [dict exists [dict get $links n] $net]} {
            lappend needs [list $net [concat [dict get $links p $net] [dict get $links n $net]] {}]
        }
    }
    if {[dict exists [dict get $links p] vss]} {
        lappend needs [list vss [dict get $links p vss] [dict get $rail_points n]]
    }
    if {[dict exists [dict get $links n] vdd]} {
        lappend needs [list vdd [dict get $links n vdd] [dict get $rail_points p]]
    }
    set columns [dict create]
    set taken {}
    foreach need $needs {
        lassign $need net points avoid
        set points [lsort -real $points]
        set candidates {}
        for {set k 1} {$k < [llength $points]} {incr k} {
            lappend candidates [expr {([lindex $points $k-1] + [lindex $points $k]) / 2.0}]
        }
        foreach x $points {
            foreach step {0.35 0.7 1.05 1.4} {
                lappend candidates [expr {$x + $step}] [expr {$x - $step}]
            }
        }
        set chosen ""
        foreach x $candidates {
            set x [expr {round($x * 100.0) / 100.0}]
            if {$x < 0.7 || $x > $width - 0.7} continue
            set clear 1
            foreach other $taken {
                if {abs($other - $x) < 0.5} {set clear 0}
            }
            foreach point $points {
                if {abs($point - $x) < 0.3} {set clear 0}
            }
            foreach point $avoid {
                if {abs($point - $x) < 0.6} {set clear 0}
            }
            if {$clear} {set chosen $x; break}
        }
        if {$chosen eq ""} {error "$name: no room for the metal4 of $net"}
        dict set columns $net $chosen
        lappend taken $chosen
    }

    # tracks: the shared in/out track first, then edge nets, then the rest
    set tracks [dict create p {} n {}]
    foreach type {p n} {
        set spans [dict create]
        dict for {net points} [dict get $links $type] {
            if {[dict exists $columns $net]} {lappend points [dict get $columns $net]}
            set low [expr {[tcl::mathfunc::min {*}$points] - $pad}]
            set high [expr {[tcl::mathfunc::max {*}$points] + $pad}]
            if {$high - $low < 0.8} {
                set middle [expr {($low + $high) / 2.0}]
                set low [expr {$middle - 0.4}]
                set high [expr {$middle + 0.4}]
            }
            if {$type eq "p"} {
                if {$net in [concat [dict get $roles io_left] [dict get $roles edge_left]]} {set low 0}
                if {$net in [concat [dict get $roles io_right] [dict get $roles edge_right]]} {set high $width}
            }
            dict set spans $net [list $low $high]
        }
        set order {}
        set left [dict get $roles io_left]
        set right [dict get $roles io_right]
        if {$left ne "" && [dict exists $spans $left] && [dict exists $spans $right]
                && [lindex [dict get $spans $left] 1] + 0.21 <= [lindex [dict get $spans $right] 0]} {
            lappend order [list $left $right]
        } elseif {$type eq "p" && $left ne ""} {
            error "$name: the spans of $left and $right overlap on the shared track"
        }
        foreach net [concat [dict get $roles edge_left] [dict get $roles edge_right]] {
            if {$type eq "p"} {lappend order [list $net]}
        }
        foreach net [dict keys $spans] {
            if {[lsearch -exact [concat {*}$order] $net] < 0} {lappend order [list $net]}
        }
        set index 0
        foreach group $order {
            foreach net $group {
                dict set tracks $type $net [list $index {*}[dict get $spans $net]]
            }
            incr index
        }
        dict set counts $type $index
    }
    return [dict create name $name devices $placed width $width columns $columns \
        tracks $tracks counts $counts roles $roles]
}

# common vertical frame of every leaf

proc make_frame {plans} {
    global track_pitch rail_height band_gap
    set reach [dict create p 0 n 0]
    set counts [dict create p 1 n 1]
    foreach plan $plans {
        foreach device [dict get $plan devices] {
            set type [dict get $device type]
            set geometry [dict get $device geometry]
            set half [expr {max([dict get $device finger_w], 0.3) / 2.0}]
            set distance [expr {abs([dict get $geometry gate_y] - [dict get $geometry contact_y]) + $half}]
            dict set reach $type [expr {max([dict get $reach $type], $distance)}]
        }
        foreach type {p n} {
            dict set counts $type [expr {max([dict get $counts $type], [dict get $plan counts $type])}]
        }
    }
    set bottom_rail [expr {$rail_height / 2.0}]
    set n_gate [expr {$rail_height + 0.6 + [dict get $reach n]}]
    set n_track0 [expr {$n_gate + 0.6}]
    set p_track0 [expr {$n_track0 + ([dict get $counts n] + [dict get $counts p] - 2) * $track_pitch + $band_gap}]
    set p_gate [expr {$p_track0 + 0.6}]
    set top_rail [expr {$p_gate + [dict get $reach p] + 0.6 + $rail_height / 2.0}]
    set height [expr {$top_rail + $rail_height / 2.0}]
    return [dict create bottom_rail $bottom_rail top_rail $top_rail height $height \
        gate_p $p_gate gate_n $n_gate track0_p $p_track0 track0_n $n_track0 \
        well_bottom [expr {$p_gate - 0.3}]]
}

proc track_y {frame type index} {
    global track_pitch
    if {$type eq "p"} {
        return [expr {[dict get $frame track0_p] - $index * $track_pitch}]
    }
    return [expr {[dict get $frame track0_n] + $index * $track_pitch}]
}

# drawing of one leaf; a dummy ties every terminal to its own rail

proc draw_leaf {plan frame cellname {dummy 0}} {
    global track_width rail_height track_pitch band_gap
    load $cellname

    # the nmos half moves up against the pmos band, so that the wires between the bands stay short
    set lowest_p [track_y $frame p [expr {[dict get $plan counts p] - 1}]]
    set n_track0 [expr {$lowest_p - $band_gap - ([dict get $plan counts n] - 1) * $track_pitch}]
    dict set frame track0_n $n_track0
    dict set frame gate_n [expr {$n_track0 - 0.6}]
    set width [dict get $plan width]
    set height [dict get $frame height]
    set top [dict get $frame top_rail]
    set bottom [dict get $frame bottom_rail]

    # rails, ties and well
    hwire metal1 0 $width $top $rail_height
    hwire metal1 0 $width $bottom $rail_height
    hwire nsd 0 $width $top 0.3
    hwire psd 0 $width $bottom 0.3
    hwire nsc 0.3 [expr {$width - 0.3}] $top 0.16
    hwire psc 0.3 [expr {$width - 0.3}] $bottom 0.16
    rect nwell 0 [dict get $frame well_bottom] $width $height

    foreach device [dict get $plan devices] {
        set type [dict get $device type]
        set geometry [dict get $device [expr {$dummy ? "dummy_geometry" : "geometry"}]]
        set gate_y [dict get $frame gate_$type]
        set shift_x [expr {[lindex [dict get $device contacts] 0 0] - [dict get $geometry first_x]}]
        set shift_y [expr {$gate_y - [dict get $geometry gate_y]}]
        set contact_y [expr {[dict get $geometry contact_y] + $shift_y}]
        box values 0 0 0 0
        getcell [dict get $geometry cell] child 0 0 parent [u $shift_x] [u $shift_y]

        set rail [expr {$type eq "p" ? $top : $bottom}]
        set to_rail [expr {$type eq "p" ? 1 : -1}]
        set rail_net [expr {$type eq "p" ? "vdd" : "vss"}]
        set terminals {}
        foreach contact [dict get $device contacts] {
            lassign $contact x net
            if {$dummy} {set net $rail_net}
            set toward [expr {$net eq $rail_net ? $to_rail : -$to_rail}]
            set start [expr {[dict get $device finger_w] > 0.8 ?
                $contact_y + $toward * ([dict get $device finger_w] / 2.0 - 0.4) : $contact_y}]
            lappend terminals [list $x $start $net]
        }
        set riser [dict get $device riser]
        lappend terminals [list $riser $gate_y [expr {$dummy ? $rail_net : [dict get $device g]}]]

        # gate strip to the riser
        hwire metal1 [expr {$riser - 0.15}] [dict get $device gate_end] $gate_y 0.16
        via 1 $riser $gate_y

        # narrow fingers leave too little metal1 on a contact, so it grows away from the gate
        if {[dict get $device finger_w] < 0.45} {
            set away [expr {$type eq "p" ? 1 : -1}]
            foreach contact [dict get $device contacts] {
                set x [lindex $contact 0]
                rect metal1 [expr {$x - 0.15}] [expr {$contact_y - $away * 0.105}] \
                    [expr {$x + 0.15}] [expr {$contact_y + $away * 0.205}]
            }
        }

        foreach terminal $terminals {
            lassign $terminal x y net
            if {$net eq $rail_net} {
                vwire metal2 $x $y $rail 0.2
                via 1 $x $rail
            } else {
                set target [track_y $frame $type [lindex [dict get $plan tracks $type $net] 0]]
                vwire metal2 $x $y $target 0.2
                via 2 $x $target
            }
        }
    }
    if {$dummy} return

    foreach type {p n} {
        dict for {net track} [dict get $plan tracks $type] {
            lassign $track index low high
            hwire metal3 $low $high [track_y $frame $type $index] $track_width
        }
    }
    dict for {net x} [dict get $plan columns] {
        if {$net eq "vss"} {
            set upper [track_y $frame p [lindex [dict get $plan tracks p vss] 0]]
            set lower $bottom
        } elseif {$net eq "vdd"} {
            set upper $top
            set lower [track_y $frame n [lindex [dict get $plan tracks n vdd] 0]]
        } else {
            set upper [track_y $frame p [lindex [dict get $plan tracks p $net] 0]]
            set lower [track_y $frame n [lindex [dict get $plan tracks n $net] 0]]
        }
        vwire metal4 $x $lower $upper 0.2
        via 3 $x $upper
        via 3 $x $lower
        if {$net in {vss vdd}} {
            set rail [expr {$net eq "vss" ? $lower : $upper}]
            via 2 $x $rail
            via 1 $x $rail
            foreach layer {metal2 metal3} {
                rect $layer [expr {$x - 0.2}] [expr {$rail - 0.2}] [expr {$x + 0.2}] [expr {$rail + 0.2}]
            }
        }
    }
}

# leaves

set roles(ps_cell) [dict create io_left in io_right out edge_left {} edge_right {}]
set roles(loop_or) [dict create io_left b io_right out edge_left a edge_right {}]
set roles(loop_and) [dict create io_left a io_right out edge_left {} edge_right b]

foreach leaf {ps_cell loop_or loop_and} {
    set plan($leaf) [plan_leaf $leaf [read_leaf $leaf] $roles($leaf)]
}
set frame [make_frame [list $plan(ps_cell) $plan(loop_or) $plan(loop_and)]]
draw_leaf $plan(ps_cell) $frame ps_cell
draw_leaf $plan(ps_cell) $frame ps_dummy 1
draw_leaf $plan(loop_or) $frame loop_or
draw_leaf $plan(loop_and) $frame loop_and

# core: line A above line B, every cell in the same orientation

load tdc_core
set cell_w [dict get $plan(ps_cell) width]
set or_w [dict get $plan(loop_or) width]
set and_w [dict get $plan(loop_and) width]
set height [dict get $frame height]
set line_a [expr {$height + $line_gap}]
set io_a [expr {$line_a + [track_y $frame p 0]}]
set io_b [track_y $frame p 0]
set upper_gap [expr {$height + 1.3}]
set lower_gap [expr {$height + 0.7}]

proc place {cell name x y} {
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent [u $x] [u $y]]
    select cell $instance
    identify $name
}

place loop_or xentry [expr {-$or_w}] $line_a
for {set k 1} {$k <= 8} {incr k} {
    place ps_cell xa$k [expr {($k - 1) * $cell_w}] $line_a
    place ps_cell xb$k [expr {($k - 1) * $cell_w}] 0
}
place ps_dummy xdummy_a [expr {8 * $cell_w}] $line_a
place ps_dummy xdummy_b [expr {-$cell_w}] 0
place loop_and xclose [expr {8 * $cell_w}] 0
select clear

# metal4 down from y_from at x_from, metal3 across the gap, metal4 to y_to at x_to
proc jog {x_from y_from x_to y_to gap} {
    via 3 $x_from $y_from
    vwire metal4 $x_from $gap $y_from 0.2
    via 3 $x_from $gap
    hwire metal3 $x_from $x_to $gap 0.2
    via 3 $x_to $gap
    vwire metal4 $x_to $y_to $gap 0.2
    via 3 $x_to $y_to
}

# tap8 from the end of line A to the start of line B
set turn_a [expr {8 * $cell_w - 0.2}]
set turn_b 0.2
jog $turn_a $io_a $turn_b $io_b $upper_gap

# return from loop_and to loop_or
set end_b [expr {8 * $cell_w + $and_w}]
set return_b [expr {$end_b + 0.5}]
set return_a [expr {-$or_w - 0.7}]
hwire metal3 [expr {$end_b - 0.3}] [expr {$return_b + 0.145}] $io_b 0.2
jog $return_b $io_b $return_a $io_a $lower_gap
hwire metal3 [expr {$return_a - 0.145}] [expr {-$or_w + 0.3}] $io_a 0.2

# well past the ties at the line ends
set well_low [dict get $frame well_bottom]
foreach {line start end} [list $line_a [expr {-$or_w}] [expr {9 * $cell_w}] \
        0 [expr {-$cell_w}] [expr {8 * $cell_w + $and_w}]] {
    rect nwell [expr {$start - 0.5}] [expr {$line + $well_low}] [expr {$end + 0.5}] [expr {$line + $height}]
}

# supply columns at the left end
set left_end [expr {min(-$cell_w, $return_a) - 1.0}]
set vss_x [expr {$left_end - 0.5}]
set vdd_x [expr {$left_end - 2.0}]
set top [dict get $frame top_rail]
set bottom [dict get $frame bottom_rail]
foreach {line start} [list $line_a [expr {-$or_w}] 0 [expr {-$cell_w}]] {
    hwire metal1 [expr {$vdd_x - 0.5}] $start [expr {$line + $top}] $rail_height
    hwire metal1 [expr {$vss_x - 0.5}] $start [expr {$line + $bottom}] $rail_height
    via 1 $vdd_x [expr {$line + $top}] 0.6
    via 1 $vss_x [expr {$line + $bottom}] 0.6
}
vwire metal2 $vdd_x [expr {$top - 0.4}] [expr {$line_a + $top + 0.4}] 1.0
vwire metal2 $vss_x [expr {$bottom - 0.4}] [expr {$line_a + $bottom + 0.4}] 1.0

# ports
set pulse_y [expr {$line_a + [track_y $frame p 1]}]
set run_y [expr {[track_y $frame p 1]}]
hwire metal3 [expr {-$or_w - 0.3}] [expr {-$or_w + 0.3}] $pulse_y 0.2
hwire metal3 [expr {$end_b - 0.3}] [expr {$end_b + 0.3}] $run_y 0.2
pin pulse metal3 [expr {-$or_w - 0.2}] $pulse_y
pin run metal3 [expr {$end_b + 0.2}] $run_y
hwire metal3 -0.3 0.3 $io_a 0.2
pin head metal3 0 $io_a
for {set k 1} {$k <= 16} {incr k} {
    set x [expr {(($k - 1) % 8 + 1) * $cell_w}]
    set y [expr {$k <= 8 ? $io_a : $io_b}]
    hwire metal3 [expr {$x - 0.3}] [expr {$x + 0.3}] $y 0.2
    pin tap$k metal3 $x $y
}
pin vdd metal2 $vdd_x [expr {$height + 1.0}]
pin vss metal2 $vss_x [expr {$height + 1.0}]

select top cell
puts "tdc_core: [um [box width]] x [um [box height]] um"
gds write [file join $build tdc_core.gds]
quit -noprompt

# Ring core layout

# Devices: name, type, finger width, length, fingers, row, slot, flip, drain, gate, source
# Slots are grid positions in the ring and restorer rows, and order in the mirror rows.
# The b half of every stage and the dummy are flipped, so each pair is drawn as mirror images.
set devices {
    xinj         n 2.0   0.13 1 ring_n 0 0 p1     inj      vss
    xinj_dummy   n 2.0   0.13 1 ring_n 1 1 n1     vss      vss

    xmp1a        p 1.2   0.13 1 ring_p 2 0 n1     n4       vdd
    xlp1a        p 0.6   0.13 1 ring_p 3 0 n1     p1       vdd
    xlp1b        p 0.6   0.13 1 ring_p 4 1 p1     n1       vdd
    xmp1b        p 1.2   0.13 1 ring_p 5 1 p1     p4       vdd
    xmn1a        n 0.6   0.13 1 ring_n 2 0 n1     n4       rail_1
    xln1a        n 0.3   0.13 1 ring_n 3 0 n1     p1       rail_1
    xln1b        n 0.3   0.13 1 ring_n 4 1 p1     n1       rail_1
    xmn1b        n 0.6   0.13 1 ring_n 5 1 p1     p4       rail_1

    xmp2a        p 1.2   0.13 1 ring_p 6 0 n2     p1       vdd
    xlp2a        p 0.6   0.13 1 ring_p 7 0 n2     p2       vdd
    xlp2b        p 0.6   0.13 1 ring_p 8 1 p2     n2       vdd
    xmp2b        p 1.2   0.13 1 ring_p 9 1 p2     n1       vdd
    xmn2a        n 0.6   0.13 1 ring_n 6 0 n2     p1       rail_n
    xln2a        n 0.3   0.13 1 ring_n 7 0 n2     p2       rail_n
    xln2b        n 0.3   0.13 1 ring_n 8 1 p2     n2       rail_n
    xmn2b        n 0.6   0.13 1 ring_n 9 1 p2     n1       rail_n

    xmp3a        p 1.2   0.13 1 ring_p 10 0 n3    p2       vdd
    xlp3a        p 0.6   0.13 1 ring_p 11 0 n3    p3       vdd
    xlp3b        p 0.6   0.13 1 ring_p 12 1 p3    n3       vdd
    xmp3b        p 1.2   0.13 1 ring_p 13 1 p3    n2       vdd
    xmn3a        n 0.6   0.13 1 ring_n 10 0 n3    p2       rail_n
    xln3a        n 0.3   0.13 1 ring_n 11 0 n3    p3       rail_n
    xln3b        n 0.3   0.13 1 ring_n 12 1 p3    n3       rail_n
    xmn3b        n 0.6   0.13 1 ring_n 13 1 p3    n2       rail_n

    xmp4a        p 1.2   0.13 1 ring_p 14 0 n4    p3       vdd
    xlp4a        p 0.6   0.13 1 ring_p 15 0 n4    p4       vdd
    xlp4b        p 0.6   0.13 1 ring_p 16 1 p4    n4       vdd
    xmp4b        p 1.2   0.13 1 ring_p 17 1 p4    n3       vdd
    xmn4a        n 0.6   0.13 1 ring_n 14 0 n4    p3       rail_n
    xln4a        n 0.3   0.13 1 ring_n 15 0 n4    p4       rail_n
    xln4b        n 0.3   0.13 1 ring_n 16 1 p4    n4       rail_n
    xmn4b        n 0.6   0.13 1 ring_n 17 1 p4    n3       rail_n

    xsink1       n 0.625 2.5  3 sink_n 0 0 rail_1 itune    vss
    xsink        n 0.625 2.5  9 sink_n 1 0 rail_n itune    vss
    xmaster      n 0.625 2.5  8 master_n 0 0 itune itune   vss
    xbias        n 0.625 2.5  4 master_n 1 0 vbp   itune   vss

    xbias_master p 1.0   1.0  1 rest_p 8 0 vbp    vbp      vdd
}

# Restorers: prefix, slot of the first device, diode-side input, output-side input, output
set restorers {
    t2  0  n2 p2 tap2
    t2b 4  p2 n2 tap2_b
    t4  9  n4 p4 tap4
    t4b 13 p4 n4 tap4_b
}
foreach {prefix base diode_in mid_in output} $restorers {
    lappend devices \
        x${prefix}_tail p 1.0 1.0  1 rest_p $base 0 ${prefix}_tail vbp vdd \
        x${prefix}_pd   p 0.5 0.13 1 rest_p [expr {$base + 1}] 0 ${prefix}_diode $diode_in ${prefix}_tail \
        x${prefix}_pout p 0.5 0.13 1 rest_p [expr {$base + 2}] 0 ${prefix}_mid $mid_in ${prefix}_tail \
        x${prefix}_ip   p 1.0 0.13 1 rest_p [expr {$base + 3}] 0 $output ${prefix}_mid vdd \
        x${prefix}_nd   n 0.5 0.26 1 rest_n [expr {$base + 1}] 0 ${prefix}_diode ${prefix}_diode vss \
        x${prefix}_nout n 0.5 0.26 1 rest_n [expr {$base + 2}] 0 ${prefix}_mid ${prefix}_diode vss \
        x${prefix}_in   n 0.5 0.13 1 rest_n [expr {$base + 3}] 0 $output ${prefix}_mid vss
}

# Rows: name, type, gate side (1 up, -1 down), slot pitch (0 packs by width), left edge, style
# The ring sits to the right of the restorers' left edge, so stages 2 and 4 lie
# under the restorers that sense them. In a paired row the gates and drains face
# the other row of the pair and the sources run on Metal1 to rails outside.
set rows {
    master_n n  1 0   2.0 channel
    sink_n   n -1 0   2.0 channel
    ring_n   n  1 1.3 5.0 paired
    ring_p   p -1 1.3 5.0 paired
    rest_p   p -1 2.0 2.0 channel
    rest_n   n  1 2.0 2.0 channel
}

# Bands from bottom to top
# The two halves of every ring inverter face one channel with their gates and
# drains, and the restorers face the ring across their own gate channel.
# Where two rows share a channel, pins of different nets must never meet at one
# x. The ring and restorer slots ensure it, but the sinks' channel, which also
# takes the ring's rails, must be checked again after a size change.
set bands {
    channel master_n_diffusion
    row     master_n
    channel mirror_gate
    row     sink_n
    channel sink_n_diffusion
    row     ring_n
    channel ring_gate
    row     ring_p
    channel rest_p_gate
    row     rest_p
    channel rest_diffusion
    row     rest_n
    channel rest_n_gate
}
set channel_of_row {
    master_n {mirror_gate master_n_diffusion}
    sink_n {mirror_gate sink_n_diffusion}
    ring_n {ring_gate sink_n_diffusion}
    ring_p {ring_gate rest_p_gate}
    rest_p {rest_p_gate rest_diffusion}
    rest_n {rest_n_gate rest_diffusion}
}

set ports {itune inj vbp p1 n1 p2 n2 p3 n3 p4 n4 tap2 tap2_b tap4 tap4_b vdd vss}

# Wiring grid in um
set track_pitch 0.75
set column_pitch 1.0
set wire 0.2
set pad 0.3
set cut 0.2
set margin 0.6

# Keep the generated cells beside the top cell
set here [pwd]
units microns

proc pad_via {x y lower upper via lower_dir upper_dir} {
    global pad cut
    foreach layer [list $lower $upper] dir [list $lower_dir $upper_dir] {
        set width [expr {$layer eq "metal1" ? 0.26 : $cut}]
        if {$dir eq "v"} {
            set hx [expr {$width / 2.0}]
            set hy [expr {$pad / 2.0}]
        } else {
            set hx [expr {$pad / 2.0}]
            set hy [expr {$width / 2.0}]
        }
        box [expr {$x - $hx}]um [expr {$y - $hy}]um [expr {$x + $hx}]um [expr {$y + $hy}]um
        paint $layer
    }
    set c [expr {$cut / 2.0}]
    box [expr {$x - $c}]um [expr {$y - $c}]um [expr {$x + $c}]um [expr {$y + $c}]um
    paint $via
}

proc segment {layer x1 y1 x2 y2} {
    global wire
    set h [expr {($layer eq "metal1" ? 0.26 : $wire) / 2.0}]
    set left [expr {min($x1, $x2) - $h}]
    set right [expr {max($x1, $x2) + $h}]
    set bottom [expr {min($y1, $y2) - $h}]
    set top [expr {max($y1, $y2) + $h}]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Generate one cell per distinct device and read its labels
# The gate contact sits 0.06 to 0.1 um further out than the kit's default,
# because the default leaves the gate pad's Metal1 0.135 um from the contact
# strips of a 0.3 um device.
proc device_cell {type w l nf gate_up style} {
    global here cell_labels cell_box
    set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    if {$style eq "paired"} {
        set vias {viasrc 0 viadrn 100 viagate 0 gate_to_polycont 0.32}
    } else {
        set vias {viasrc 0 viadrn 0 viagate 100 gate_to_polycont 0.28}
    }
    set name [magic::gencell_makecell $generator w $w l $l nf $nf guard 0 \
        topc $gate_up botc [expr {1 - $gate_up}] {*}$vias]
    if {[info exists cell_labels($name)]} {
        return $name
    }
    load $name
    save $here/$name
    select top cell
    set cell_box($name) [box values]
    set labels {}
    set file [open $here/$name.mag]
    foreach line [split [read $file] "\n"] {
        if {[lindex $line 0] eq "rlabel"} {
            lappend labels [lindex $line 7] [expr {[lindex $line 2] * 0.005}] [expr {[lindex $line 3] * 0.005}]
        }
    }
    close $file
    set cell_labels($name) $labels
    return $name
}

# Collect pins as net, x, y, direction (1 up, -1 down), kind and layer
proc device_pins {cell x y flip gate_dir drain gate source style} {
    global cell_labels
    set sign [expr {$flip ? -1 : 1}]
    set pins {}
    set diffusion {}
    foreach {label lx ly} $cell_labels($cell) {
        set px [expr {$x + $sign * $lx}]
        set py [expr {$y + $ly}]
        switch -glob $label {
            G* {
                if {$style eq "paired"} {
                    lappend pins [list $gate [expr {$px + $sign * 0.3}] $py $gate_dir jog metal1 $px]
                } else {
                    lappend pins [list $gate $px $py $gate_dir gate metal2]
                }
            }
            D* - S* { lappend diffusion [list $lx $px $py $label] }
        }
    }
    set diffusion [lsort -real -index 0 $diffusion]

    # Add the last drain of an even finger count, which the generator leaves unlabelled
    if {[llength $diffusion] > 1} {
        set first [lindex $diffusion 0]
        set step [expr {[lindex $diffusion 1 0] - [lindex $first 0]}]
        set last [lindex $diffusion end]
        if {[string match S* [lindex $last 3]] && [lindex $first 3] eq "D0"} {
            set lx [expr {[lindex $last 0] + $step}]
            lappend diffusion [list $lx [expr {$x + $sign * $lx}] [lindex $last 2] D]
        }
    }
    foreach entry $diffusion {
        lassign $entry lx px py label
        set is_drain [string match D* $label]
        set net [expr {$is_drain ? $drain : $source}]
        if {$style ne "paired"} {
            lappend pins [list $net $px $py [expr {-$gate_dir}] diffusion metal1]
        } elseif {$is_drain} {
            lappend pins [list $net $px $py $gate_dir drain metal2]
        } else {
            lappend pins [list $net $px $py [expr {-$gate_dir}] source metal1]
        }
    }
    return $pins
}

# Place the devices in each row
foreach {row type gate_dir pitch row_left style} $rows {
    set gate_up [expr {$gate_dir > 0}]
    set members {}
    foreach {name dtype w l nf drow slot flip drain gate source} $devices {
        if {$drow eq $row} {
            lappend members [list $slot $name $dtype $w $l $nf $flip $drain $gate $source]
        }
    }
    set members [lsort -integer -index 0 $members]

    set placed {}
    set half_height 0.0
    set x $row_left
    set right $row_left
    foreach member $members {
        lassign $member slot name dtype w l nf flip drain gate source
        set cell [device_cell $dtype $w $l $nf $gate_up $style]
        lassign $cell_box($cell) llx lly urx ury
        set half_height [expr {max($half_height, -$lly, $ury)}]
        if {$pitch > 0} {
            set cx [expr {$row_left + $pitch * ($slot + 0.5)}]
        } else {
            set cx [expr {$x - $llx}]
            set x [expr {$cx + $urx + 1.0}]
        }
        set right [expr {max($right, $cx + $urx)}]
        lappend placed [list $name $cell $cx $flip $drain $gate $source]
    }

    # Align the gate edges of a paired row, so short devices reach the channel too
    set aligned {}
    foreach entry $placed {
        lassign $cell_box([lindex $entry 1]) llx lly urx ury
        set dy 0.0
        if {$style eq "paired"} {
            set dy [expr {$gate_dir > 0 ? $half_height - $ury : -$half_height - $lly}]
        }
        lappend aligned [concat $entry $dy]
    }
    set placed $aligned
    dict set row_info $row [list $type $gate_dir $half_height $right $placed $row_left $style]
}

# Gather the pins of every channel, with one tap pin a row
set rails {}
set source_pins {}
set row_outer {}
foreach {row type gate_dir pitch row_left style} $rows {
    lassign [dict get $row_info $row] type gate_dir half_height right placed
    lassign [dict get $channel_of_row $row] gate_channel diffusion_channel
    dict lappend channel_pins $gate_channel
    dict lappend channel_pins $diffusion_channel
    set tap_net [expr {$type eq "p" ? "vdd" : "vss"}]
    set rail_spans {}
    foreach entry $placed {
        lassign $entry name cell cx flip drain gate source dy
        foreach pin [device_pins $cell $cx $dy $flip $gate_dir $drain $gate $source $style] {
            set pin [linsert $pin 6 $row]
            switch [lindex $pin 4] {
                gate - jog - drain { dict lappend channel_pins $gate_channel $pin }
                source {
                    dict lappend source_pins $row $pin
                    set net [lindex $pin 0]
                    if {$net ne $tap_net} {
                        dict lappend rail_spans $net [lindex $pin 1]
                    }
                }
                default { dict lappend channel_pins $diffusion_channel $pin }
            }
        }
    }
    dict lappend channel_pins $diffusion_channel [list $tap_net [expr {$row_left - 1.0}] 0.0 [expr {-$gate_dir}] tap metal1 $row]

    # Give the starved sources Metal1 rails of their own between the row and its tap
    dict for {net xs} $rail_spans {
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        dict set rails "$row $net" [list $left $right]
        set offset [expr {-$gate_dir * ($half_height + 0.35)}]
        dict lappend channel_pins $diffusion_channel [list $net [expr {$left + 0.15}] $offset [expr {-$gate_dir}] rail metal1 $row]
    }
    dict set row_outer $row [expr {$half_height + ([dict size $rail_spans] > 0 ? 1.4 : 0.7)}]
}

# Number the channels from the bottom
set index 0
foreach {kind name} $bands {
    if {$kind eq "channel"} {
        dict set channel_index $name $index
        incr index
    }
}

# Link the channels of a net with one Metal4 column, clear of the other columns
set net_channels {}
set net_x {}
dict for {name pins} $channel_pins {
    foreach pin $pins {
        set net [lindex $pin 0]
        dict lappend net_x "$name $net" [lindex $pin 1]
        if {![dict exists $net_channels $net] || [lsearch -exact [dict get $net_channels $net] $name] < 0} {
            dict lappend net_channels $net $name
        }
    }
}
set columns {}
set column_x {}
foreach net [lsort [dict keys $net_channels]] {
    set names [dict get $net_channels $net]
    if {[llength $names] < 2} {
        continue
    }
    set indices {}
    foreach name $names {
        lappend indices [dict get $channel_index $name]
    }
    set low [tcl::mathfunc::min {*}$indices]
    set high [tcl::mathfunc::max {*}$indices]

    # Aim for the part of the row that every channel's pins already span
    set common_low -1e9
    set common_high 1e9
    foreach name $names {
        set xs [dict get $net_x "$name $net"]
        set common_low [expr {max($common_low, [tcl::mathfunc::min {*}$xs])}]
        set common_high [expr {min($common_high, [tcl::mathfunc::max {*}$xs])}]
    }
    set centre [expr {round(($common_low + $common_high) / 2.0 / $column_pitch) * $column_pitch}]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$centre + (($step + 1) / 2) * ($step % 2 ? 1 : -1) * $column_pitch}]
        set free 1
        foreach {ox olow ohigh} $columns {
            if {abs($ox - $x) < $column_pitch - 1e-6 && $olow <= $high && $ohigh >= $low} {
                set free 0
                break
            }
        }
        if {$free} {
            break
        }
    }
    lappend columns $x $low $high
    dict set column_x $net $x
}

# Pack the tracks of each channel
# A net reached only from below must lie under every net reached from above
# whose span it overlaps, and the reverse, so pins of the two rows at one x
# never cross. Nets whose spans are 0.6 um apart share a track.
proc pack_tracks {pins column_x} {
    set spans {}
    foreach pin $pins {
        lassign $pin net px py direction
        dict lappend spans $net $px
        dict lappend sides $net $direction
    }
    set groups {{} {} {}}
    dict for {net xs} $spans {
        if {[dict exists $column_x $net]} {
            lappend xs [dict get $column_x $net]
        }
        set low [tcl::mathfunc::min {*}$xs]
        set high [expr {max([tcl::mathfunc::max {*}$xs], $low + 0.6)}]
        set directions [lsort -unique [dict get $sides $net]]
        if {$directions eq "1"} {
            set group 0
        } elseif {$directions eq "-1"} {
            set group 2
        } else {
            set group 1
        }
        lset groups $group [concat [lindex $groups $group] [list [list $net $low $high]]]
    }
    set assignment {}
    set placed {}
    set count 0
    for {set group 0} {$group < 3} {incr group} {
        foreach span [lsort -real -index 1 [lindex $groups $group]] {
            lassign $span net low high
            set floor 0
            foreach other $placed {
                lassign $other other_group track other_low other_high
                if {$other_group < $group && $other_low < $high + 0.6 && $low < $other_high + 0.6} {
                    set floor [expr {max($floor, $track + 1)}]
                }
            }
            for {set track $floor} {1} {incr track} {
                set free 1
                foreach other $placed {
                    lassign $other other_group other_track other_low other_high
                    if {$other_track == $track && $other_low < $high + 0.6 && $low < $other_high + 0.6} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    break
                }
            }
            lappend placed [list $group $track $low $high]
            dict set assignment $net $track
            set count [expr {max($count, $track + 1)}]
        }
    }
    return [list $count $assignment]
}

# Set the heights of the bands
load ring_core
set y 0.0
foreach {kind name} $bands {
    if {$kind eq "channel"} {
        lassign [pack_tracks [dict get $channel_pins $name] $column_x] count assignment
        set first [expr {$y + $margin}]
        dict for {net track} $assignment {
            dict set track_y "$name $net" [expr {$first + $track * $track_pitch}]
        }
        set y [expr {$first + max($count - 1, 0) * $track_pitch + $margin}]
    } else {
        lassign [dict get $row_info $name] type gate_dir half_height
        set outer [dict get $row_outer $name]
        if {$gate_dir < 0} {
            set centre [expr {$y + $half_height}]
            set tap [expr {$centre + $outer}]
            set y [expr {$tap + 0.5}]
        } else {
            set tap [expr {$y + 0.5}]
            set centre [expr {$tap + $outer}]
            set y [expr {$centre + $half_height}]
        }
        dict set row_y $name $centre
        dict set tap_y $name $tap
    }
}

# Place the device instances
dict for {row info} $row_info {
    lassign $info type gate_dir half_height right placed
    set centre [dict get $row_y $row]
    foreach entry $placed {
        lassign $entry name cell cx flip drain gate source dy
        set cy [expr {$centre + $dy}]
        box 0 0 0 0
        if {$flip} {
            getcell $cell h child 0 0 parent $cx $cy
        } else {
            getcell $cell child 0 0 parent $cx $cy
        }
        identify $name
    }
}
select clear

# Draw the taps, with an n-well over every PMOS row
dict for {row info} $row_info {
    lassign $info type gate_dir half_height right placed row_left style
    set tap_left [expr {$row_left - 1.5}]
    set tap_right [expr {$right + 0.5}]
    set tap [dict get $tap_y $row]
    set centre [dict get $row_y $row]
    set diffusion [expr {$type eq "p" ? "nsd" : "psd"}]
    set contact [expr {$type eq "p" ? "nsc" : "psc"}]
    box ${tap_left}um [expr {$tap - 0.2}]um ${tap_right}um [expr {$tap + 0.2}]um
    paint $diffusion
    box [expr {$tap_left + 0.1}]um [expr {$tap - 0.08}]um [expr {$tap_right - 0.1}]um [expr {$tap + 0.08}]um
    paint $contact
    box [expr {$tap_left + 0.05}]um [expr {$tap - 0.13}]um [expr {$tap_right - 0.05}]um [expr {$tap + 0.13}]um
    paint metal1
    if {$type eq "p"} {
        set low [expr {min($tap, $centre - $half_height) - 0.5}]
        set high [expr {max($tap, $centre + $half_height) + 0.5}]
        box [expr {$tap_left - 0.4}]um ${low}um [expr {$tap_right + 0.4}]um ${high}um
        paint nwell
    }
}

# Run the sources of the paired rows to their rails and taps
dict for {key span} $rails {
    lassign $key row net
    lassign $span left right
    set y [expr {[dict get $row_y $row] - [lindex [dict get $row_info $row] 1] * ([lindex [dict get $row_info $row] 2] + 0.35)}]
    box ${left}um [expr {$y - 0.13}]um ${right}um [expr {$y + 0.13}]um
    paint metal1
}
dict for {row pins} $source_pins {
    lassign [dict get $row_info $row] type gate_dir half_height
    set centre [dict get $row_y $row]
    set tap_net [expr {$type eq "p" ? "vdd" : "vss"}]
    foreach pin $pins {
        lassign $pin net px py
        if {$net eq $tap_net} {
            set target [dict get $tap_y $row]
        } else {
            set target [expr {$centre - $gate_dir * ($half_height + 0.35)}]
        }
        segment metal1 $px [expr {$py + $centre}] $px $target
    }
}

# Wire every pin to its track
set track_span {}
dict for {name pins} $channel_pins {
    set span {}
    foreach pin $pins {
        lassign $pin net px py direction side layer row
        set centre [dict get $row_y $row]
        if {$side eq "tap"} {
            set py [dict get $tap_y $row]
        } else {
            set py [expr {$py + $centre}]
        }
        set ty [dict get $track_y "$name $net"]

        # Bring a paired gate down on Metal1 and step it aside to its via stack
        # The step clears the drain's Metal2 beside the gate, and the Metal2 stub
        # is long enough for the Metal2 minimum area.
        if {$side eq "jog"} {
            set gx [lindex $pin 7]
            segment metal1 $gx $py $gx $ty
            box [expr {min($gx, $px) - 0.13}]um [expr {$ty - 0.15}]um [expr {max($gx, $px) + 0.13}]um [expr {$ty + 0.15}]um
            paint metal1
            box [expr {$px - 0.1}]um [expr {$ty - 0.38}]um [expr {$px + 0.1}]um [expr {$ty + 0.38}]um
            paint metal2
            box [expr {$px - 0.1}]um [expr {$ty - 0.1}]um [expr {$px + 0.1}]um [expr {$ty + 0.1}]um
            paint via1
            pad_via $px $ty metal2 metal3 via2 v h
            dict lappend span $net $px
            continue
        }

        # Give a paired drain a short Metal1 stub outwards for the Metal1 minimum area
        if {$side eq "drain"} {
            segment metal1 $px $py $px [expr {$py - $direction * 0.25}]
        }

        # Run a drain or source out on Metal1 before the via
        # The generator's contact strips on narrow devices are under the Metal1
        # minimum area, and its Via1 pads there sit too close to the gate pad.
        if {$layer eq "metal1"} {
            if {$side eq "diffusion"} {
                set start $py
                set py [expr {$py + $direction * 0.5}]
                segment metal1 $px $start $px $py
            }
            pad_via $px $py metal1 metal2 via1 [expr {$side in {tap rail} ? "h" : "v"}] v
        }
        segment metal2 $px $py $px $ty
        pad_via $px $ty metal2 metal3 via2 v h
        dict lappend span $net $px
    }

    # Run each track from its first to its last pin or column
    dict for {net xs} $span {
        if {[dict exists $column_x $net]} {
            lappend xs [dict get $column_x $net]
        }
        set ty [dict get $track_y "$name $net"]
        set left [tcl::mathfunc::min {*}$xs]
        set right [expr {max([tcl::mathfunc::max {*}$xs], $left + 0.6)}]
        segment metal3 $left $ty $right $ty
        dict set track_span "$name $net" [list $left $ty]
    }
}

# Draw the columns between the tracks of each net
dict for {net x} $column_x {
    set ys {}
    dict for {key value} $track_y {
        if {[lindex $key 1] eq $net} {
            lappend ys $value
            pad_via $x $value metal3 metal4 via3 h v
        }
    }
    segment metal4 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}

# Label the ports on their first track
set index 1
foreach port $ports {
    set found 0
    dict for {key value} $track_span {
        if {[lindex $key 1] eq $port} {
            lassign $value x y
            box ${x}um ${y}um ${x}um ${y}um
            label $port c metal3
            port make $index
            incr index
            set found 1
            break
        }
    }
    if {!$found} {
        puts "error: port $port has no track"
        exit 1
    }
}

# Check and write
select top cell
set size [box size]
puts "progress: ring_core is [lindex $size 0] um by [lindex $size 1] um"
drc catchup
drc check
drc catchup
puts "progress: Magic DRC reports [drc list count total]"
save ring_core
gds write ring_core.gds
puts "progress: wrote $here/ring_core.gds"
quit -noprompt

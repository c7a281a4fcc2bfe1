# Ring core layout

# Devices: name, type, finger width, length, fingers, row, slot, flip, drain, gate, source
# Slots are grid positions in the ring and restorer rows, and order in the bias row.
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

    xsink1       n 0.625 2.5  3 bias_n 0 0 rail_1 itune    vss
    xsink        n 0.625 2.5  9 bias_n 1 0 rail_n itune    vss
    xmaster      n 0.625 2.5  8 bias_n 2 0 itune  itune    vss
    xbias        n 0.625 2.5  4 bias_n 3 0 vbp    itune    vss

    xbias_master p 1.0   1.0  1 rest_p 8 0 vbp    vbp      vdd
}

# Restorers: prefix, slot of the first device, diode-side input, output-side input, output
set restorers {
    t4  0  n4 p4 tap4
    t4b 4  p4 n4 tap4_b
    t2  9  n2 p2 tap2
    t2b 13 p2 n2 tap2_b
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

# Rows from bottom to top: name, type, slot pitch (0 packs by width)
set rows {
    bias_n n 0
    ring_n n 1.6
    ring_p p 1.6
    rest_n n 2.2
    rest_p p 2.2
}

set ports {itune inj vbp p1 n1 p2 n2 p3 n3 p4 n4 tap2 tap2_b tap4 tap4_b vdd vss}

# Wiring grid in um
set track_pitch 0.5
set column_pitch 0.5
set wire 0.2
set pad 0.3
set cut 0.2
set margin 0.8
set row_left 2.0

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
proc device_cell {type w l nf gate_up} {
    global here cell_labels cell_box
    set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    set name [magic::gencell_makecell $generator w $w l $l nf $nf guard 0 \
        topc $gate_up botc [expr {1 - $gate_up}] viasrc 0 viadrn 0 \
        gate_to_polycont 0.28]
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

# Collect pins as net, x, y, direction (+1 up, -1 down), side and layer
proc device_pins {name cell x y flip gate_dir drain gate source} {
    global cell_labels
    set sign [expr {$flip ? -1 : 1}]
    set pins {}
    set diffusion {}
    foreach {label lx ly} $cell_labels($cell) {
        set px [expr {$x + $sign * $lx}]
        set py [expr {$y + $ly}]
        switch -glob $label {
            G* { lappend pins [list $gate $px $py $gate_dir gate metal2] }
            D* - S* { lappend diffusion [list $lx $px $py $label] }
        }
    }
    set diffusion [lsort -real -index 0 $diffusion]

    # Fill in the last drain of an even finger count, which the generator leaves unlabelled
    if {[llength $diffusion] > 1} {
        set first [lindex $diffusion 0]
        set second [lindex $diffusion 1]
        set step [expr {[lindex $second 0] - [lindex $first 0]}]
        set last [lindex $diffusion end]
        set lx [expr {[lindex $last 0] + $step}]
        if {[string match S* [lindex $last 3]] && [string match D0 [lindex $first 3]]} {
            lappend diffusion [list $lx [expr {$x + $sign * $lx}] [lindex $last 2] D]
        }
    }
    foreach entry $diffusion {
        lassign $entry lx px py label
        set net [expr {[string match D* $label] ? $drain : $source}]
        lappend pins [list $net $px $py [expr {-$gate_dir}] diffusion metal1]
    }
    return $pins
}

# Place the devices row by row
set bands {}
set all_pins {}
set block_right 0.0
foreach {row type pitch} $rows {
    set gate_up [expr {$type eq "p"}]
    set gate_dir [expr {$gate_up ? 1 : -1}]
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
    foreach member $members {
        lassign $member slot name dtype w l nf flip drain gate source
        set cell [device_cell $dtype $w $l $nf $gate_up]
        lassign $cell_box($cell) llx lly urx ury
        set half_height [expr {max($half_height, -$lly, $ury)}]
        if {$pitch > 0} {
            set cx [expr {$row_left + $pitch * $slot - $llx}]
        } else {
            set cx [expr {$x - $llx}]
            set x [expr {$cx + $urx + 1.0}]
        }
        lappend placed [list $name $cell $cx $flip $drain $gate $source $llx $urx]
    }
    dict set row_info $row [list $type $gate_dir $half_height $placed]
}

# Stack the bands: gate channel, row, tap, diffusion channel, in the order the row faces
proc channel_tracks {pins} {
    set nets {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {[lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    return $nets
}

set stack {}
foreach {row type pitch} $rows {
    lassign [dict get $row_info $row] type gate_dir half_height placed
    set gate_pins {}
    set diffusion_pins {}
    foreach entry $placed {
        lassign $entry name cell cx flip drain gate source
        foreach pin [device_pins $name $cell $cx 0.0 $flip $gate_dir $drain $gate $source] {
            if {[lindex $pin 4] eq "gate"} {
                lappend gate_pins $pin
            } else {
                lappend diffusion_pins $pin
            }
        }
    }
    set tap_pin [list [expr {$type eq "p" ? "vdd" : "vss"}] [expr {$row_left - 1.0}] 0.0 [expr {-$gate_dir}] tap metal1]
    lappend diffusion_pins $tap_pin
    set gate_channel [list channel ${row}_gate $gate_pins]
    set row_band [list row $row $half_height]
    set diffusion_channel [list channel ${row}_diffusion $diffusion_pins]
    if {$gate_dir < 0} {
        lappend stack $gate_channel $row_band $diffusion_channel
    } else {
        lappend stack $diffusion_channel $row_band $gate_channel
    }
}

# Give every net of a channel its own track, in order of first appearance
set channel_index 0
foreach band $stack {
    lassign $band kind name content
    if {$kind eq "channel"} {
        set tracks [channel_tracks $content]
        dict set channels $name [list $channel_index $tracks $content]
        incr channel_index
    }
}

# Link the channels of a net with one Metal4 column, kept clear of other columns
set columns {}
dict for {name info} $channels {
    lassign $info index tracks pins
    foreach net $tracks {
        dict lappend net_channels $net $index
        foreach pin $pins {
            if {[lindex $pin 0] eq $net} {
                dict lappend net_x $net [lindex $pin 1]
            }
        }
    }
}
dict for {net indices} $net_channels {
    if {[llength $indices] < 2} {
        continue
    }
    set low [tcl::mathfunc::min {*}$indices]
    set high [tcl::mathfunc::max {*}$indices]
    set xs [dict get $net_x $net]
    set centre [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 / $column_pitch) * $column_pitch}]
    for {set step 0} {$step < 400} {incr step} {
        set offset [expr {(($step + 1) / 2) * ($step % 2 ? 1 : -1) * $column_pitch}]
        set x [expr {$centre + $offset}]
        set free 1
        foreach {other ox olow ohigh} $columns {
            if {abs($ox - $x) < $column_pitch - 1e-6 && $olow <= $high && $ohigh >= $low} {
                set free 0
                break
            }
        }
        if {$free} {
            break
        }
    }
    lappend columns $net $x $low $high
    dict set column_x $net $x
}

# Set the heights: tracks, then the rows with their taps
load ring_core
set y 0.0
set track_y {}
foreach band $stack {
    lassign $band kind name content
    if {$kind eq "channel"} {
        lassign [dict get $channels $name] index tracks pins
        set y [expr {$y + $margin}]
        foreach net $tracks {
            dict set track_y "$name $net" $y
            set y [expr {$y + $track_pitch}]
        }
        set y [expr {$y - $track_pitch + $margin}]
    } else {
        set half_height $content
        lassign [dict get $row_info $name] type gate_dir
        if {$gate_dir < 0} {
            set centre [expr {$y + $half_height}]
            set tap [expr {$centre + $half_height + 0.8}]
            set y [expr {$tap + 0.8}]
        } else {
            set tap [expr {$y + 0.4}]
            set centre [expr {$tap + 0.8 + $half_height}]
            set y [expr {$centre + $half_height}]
        }
        dict set row_y $name $centre
        dict set tap_y $name $tap
    }
}
set block_top [expr {$y + $margin}]

# Place the device instances
dict for {row info} $row_info {
    lassign $info type gate_dir half_height placed
    set centre [dict get $row_y $row]
    foreach entry $placed {
        lassign $entry name cell cx flip
        box 0 0 0 0
        if {$flip} {
            getcell $cell h child 0 0 parent $cx $centre
        } else {
            getcell $cell child 0 0 parent $cx $centre
        }
        identify $name
        set block_right [expr {max($block_right, $cx + 1.5)}]
    }
}
select clear

# Draw the taps, with an n-well over every PMOS row
set tap_left [expr {$row_left - 1.5}]
dict for {row info} $row_info {
    lassign $info type gate_dir half_height
    set tap [dict get $tap_y $row]
    set centre [dict get $row_y $row]
    set diffusion [expr {$type eq "p" ? "nsd" : "psd"}]
    set contact [expr {$type eq "p" ? "nsc" : "psc"}]
    box ${tap_left}um [expr {$tap - 0.2}]um ${block_right}um [expr {$tap + 0.2}]um
    paint $diffusion
    box [expr {$tap_left + 0.1}]um [expr {$tap - 0.08}]um [expr {$block_right - 0.1}]um [expr {$tap + 0.08}]um
    paint $contact
    box [expr {$tap_left + 0.05}]um [expr {$tap - 0.13}]um [expr {$block_right - 0.05}]um [expr {$tap + 0.13}]um
    paint metal1
    if {$type eq "p"} {
        set low [expr {min($tap, $centre - $half_height) - 0.5}]
        set high [expr {max($tap, $centre + $half_height) + 0.5}]
        box [expr {$tap_left - 0.4}]um ${low}um [expr {$block_right + 0.4}]um ${high}um
        paint nwell
    }
}

# Wire every pin to its track
dict for {name info} $channels {
    lassign $info index tracks pins
    set row [regsub {_(gate|diffusion)$} $name {}]
    set centre [dict get $row_y $row]
    set span {}
    foreach pin $pins {
        lassign $pin net px py direction side layer
        if {$side eq "tap"} {
            set py [expr {[dict get $tap_y $row] - $centre}]
        }
        set py [expr {$py + $centre}]
        set ty [dict get $track_y "$name $net"]

        # Run a drain or source out on Metal1 before the via
        # The generator's contact strips on narrow devices are under the Metal1
        # minimum area, and its Via1 pads there sit too close to the gate pad.
        if {$layer eq "metal1"} {
            if {$side eq "diffusion"} {
                set start $py
                set py [expr {$py + $direction * 0.5}]
                segment metal1 $px $start $px $py
            }
            pad_via $px $py metal1 metal2 via1 [expr {$side eq "tap" ? "h" : "v"}] v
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
        set right [tcl::mathfunc::max {*}$xs]
        if {$right - $left < 0.6} {
            set right [expr {$left + 0.6}]
        }
        segment metal3 $left $ty $right $ty
        dict set track_span "$name $net" [list [tcl::mathfunc::min {*}$xs] $ty]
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
set errors [drc list count total]
puts "progress: Magic DRC reports $errors"
save ring_core
gds write ring_core.gds
puts "progress: wrote $here/ring_core.gds"
quit -noprompt

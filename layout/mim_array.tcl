namespace eval mim {
    # KIT UNIT, measured from its capm centre
    variable size 3.9
    variable plate_half 2.15             ;# m3 bottom plate
    variable top_half 1.755              ;# m4 over the capm contact, up and down
    # The kit's Magic deck keeps capm on a plane of its own above metal5, so
    # it doesn't shield the top plate's m4 from the bottom plate's m3: every
    # um2 of m4 over a unit extracts as 84 aF, and every um of its edge as
    # up to 71 aF, in parallel with the unit. A contact strip at 15% coverage
    # (0.525 um of the 3.5 um) at one edge of the plate cuts that from 1.67 to
    # 0.57 to 0.76 fF a unit (one unit extracted alone), and the strip stays
    # at the edge away from the bottom plate's own via and its m4.
    variable coverage 15
    variable top_edge 1.5                ;# centre of the contact strip, from the capm centre
    variable strip_offset 3.35           ;# m4 strip over the bottom-plate via3
    variable strip_half 0.24
    variable reach 3.61                  ;# m3 under that strip
    variable tap_offset 2.45             ;# our own via3 on the bottom plate
    variable tap_height 1.7

    # ARRAY PITCHES
    variable pitch_x 7.0
    variable track_width 0.4
    variable track_pitch 0.8
    variable via_half 0.16
    variable stub_width 0.4
    variable spine_clear 1.0
    variable spine_length 1.2           ;# met4.4a area for a spine of one track

    # Other m3 must stay 1.34 um from a capm (capm.11 in Magic, capm.2b_a in
    # the KLayout deck), so the channel tracks keep 1.2 um from every plate.
    variable plate_clear 1.2

    # FRONT-END ARRAY
    # R Cref, A C2a, B C2b, T Ctrim, L balance, D dummy. Top row first.
    # B sits at the point mirror of every A, so C2a and C2b share their
    # second moments too.
    variable array_map {
        ALBBRDDLA
        RALLBALBL
        DTBDLRATD
        LALBALLBR
        BLDRDAALB
    }
    # Tracks are listed from the bottom of a channel and spines from the
    # outside in. A vss spine between two nets' spines keeps their long
    # parallel run from coupling them.
    variable array_plan {
        nets {
            R {pix crefdrv}
            A {pix c2a}
            B {sumb c2b}
            T {pix ctrimdrv}
            L {sumb vss}
            D {vss vss}
        }
        top_tracks {vss pix vss sumb vss}
        bottom_tracks {c2a crefdrv ctrimdrv vss c2b}
        left_spines {sumb vss pix}
        right_spines {c2a crefdrv ctrimdrv vss c2b}
        top_pitch 1.6
        spine_pitch 1.6
    }

    # OUTPUT LOAD
    # N and P load one output to vss, X and Y sit between the outputs, one
    # each way round.
    variable load_plan {
        nets {
            N {outn vss}
            P {outp vss}
            X {outp outn}
            Y {outn outp}
            D {vss vss}
        }
        top_tracks {outn vss outp}
        bottom_tracks {outp vss outn}
        left_spines {outn vss outp}
        right_spines {outp vss outn}
        top_pitch 0.8
        spine_pitch 1.6
    }

    # {key x y} of every unit that draw placed, capm centres in um
    variable placed {}
}

proc mim::um {value} {
    return [format %.3fum $value]
}

proc mim::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc mim::via {x y} {
    variable via_half
    rect via3 [expr {$x - $via_half}] [expr {$y - $via_half}] \
        [expr {$x + $via_half}] [expr {$y + $via_half}]
}

# A unit with its top-plate contact strip at the east edge (side e) or at
# the west edge (side w) of the plate
proc mim::unit_cell {side} {
    variable size
    variable coverage
    variable units
    if {[info exists units($side)]} {
        return $units($side)
    }
    # The kit's generator keeps the contact at its west edge for a coverage
    # with a plus sign and at its east edge for a minus sign.
    set sign [dict get {e - w +} $side]
    set parent [cellname list self]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $size l $size nx 1 ny 1 ccov $sign$coverage]

    # The generator's pushstack and popstack leave no edit cell in batch
    # mode, so the parent is loaded again.
    load $parent
    set units($side) $name
    return $name
}

proc mim::ring {core} {
    set width [string length [lindex $core 0]]
    set edge [string repeat D [expr {$width + 2}]]
    set rows [list $edge]
    foreach row $core {
        if {[string length $row] != $width} {
            error "MIM map row $row is not $width units wide"
        }
        lappend rows D${row}D
    }
    lappend rows $edge
    return $rows
}

proc mim::channel_tracks {channel rows top_tracks bottom_tracks} {
    if {$channel == 0 || $channel == $rows} {
        return {vss}
    }
    if {$channel % 2} {
        return $top_tracks
    }
    return $bottom_tracks
}

proc mim::nearest_track {tracks centres net y} {
    set best -1
    foreach name $tracks centre $centres index [lsearch -all $tracks *] {
        if {$name ne $net} continue
        if {$best < 0 || abs($centre - $y) < abs([lindex $centres $best] - $y)} {
            set best $index
        }
    }
    if {$best < 0} {
        error "no $net track in channel {$tracks}"
    }
    return $best
}

# Draws a ringed array of MIM units with its lower left corner at x0 y0 (um)
# into the edit cell, and returns its pins as {net x0 y0 x1 y1} on m4.
proc mim::draw {x0 y0 core plan} {
    variable plate_half
    variable top_half
    variable strip_offset
    variable strip_half
    variable reach
    variable pitch_x
    variable track_width
    variable track_pitch
    variable tap_offset
    variable tap_height
    variable stub_width
    variable top_edge
    variable spine_clear
    variable spine_length
    variable plate_clear

    variable placed
    set placed {}
    dict with plan {}
    set map [ring $core]
    set rows [llength $map]
    set columns [string length [lindex $map 0]]

    # SPINES
    set spine_x [dict create]
    set x $x0
    foreach net $left_spines {
        dict lappend spine_x $net [expr {$x + $track_width / 2}]
        set x [expr {$x + $spine_pitch}]
    }
    set first_centre [expr {$x - $spine_pitch + $track_width + $spine_clear + $plate_half}]
    set last_centre [expr {$first_centre + ($columns - 1) * $pitch_x}]
    set x [expr {$last_centre + $reach + $spine_clear}]
    foreach net [lreverse $right_spines] {
        dict lappend spine_x $net [expr {$x + $track_width / 2}]
        set x [expr {$x + $spine_pitch}]
    }

    # CHANNELS AND ROWS
    # Channel j lies under row j, counted from the bottom. Odd channels carry
    # the top-plate nets and even ones the bottom-plate nets, so the summing
    # nodes never run beside a switched line. Every inner channel is as tall
    # as the tallest, to keep the rows evenly spaced for the centroids, and
    # spreads its tracks over that height.
    set spans {}
    foreach tracks [list $top_tracks $bottom_tracks] pitch [list $top_pitch $track_pitch] {
        lappend spans [expr {([llength $tracks] - 1) * $pitch + $track_width}]
    }
    set channel_span [tcl::mathfunc::max {*}$spans]
    set y $y0
    set channel_tracks {}
    set channel_centres {}
    set row_centres {}
    for {set j 0} {$j <= $rows} {incr j} {
        set tracks [channel_tracks $j $rows $top_tracks $bottom_tracks]
        set pitch $track_pitch
        if {$j > 0 && $j < $rows && [llength $tracks] > 1} {
            set pitch [expr {($channel_span - $track_width) / ([llength $tracks] - 1)}]
        }
        set y_track [expr {$j == 0 ? $y : $y + $plate_clear}]
        set centres {}
        foreach net $tracks {
            lappend centres [expr {$y_track + $track_width / 2}]
            set y_track [expr {$y_track + $pitch}]
        }
        lappend channel_tracks $tracks
        lappend channel_centres $centres
        if {$j == 0 || $j == $rows} {
            set y [expr {$y_track - $pitch + $track_width}]
        } else {
            set y [expr {$y + $plate_clear + $channel_span}]
        }
        if {$j < $rows} {
            set y [expr {$y + $plate_clear}]
            lappend row_centres [expr {$y + $plate_half}]
            set y [expr {$y + 2 * $plate_half}]
        }
    }

    # UNITS AND STUBS
    # The rows on either side of a channel reach it at different places on
    # the unit (left or right of the top plate, the kit's strip or our own
    # via3 on the bottom plate), so their stubs never meet.
    set vias [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set line [lindex $map [expr {$rows - 1 - $row}]]
        set yc [lindex $row_centres $row]
        if {$row % 2} {
            set top_channel $row
            set bottom_channel [expr {$row + 1}]
        } else {
            set top_channel [expr {$row + 1}]
            set bottom_channel $row
        }
        for {set column 0} {$column < $columns} {incr column} {
            set key [string index $line $column]
            if {![dict exists $nets $key]} {
                error "unknown MIM unit $key in row $line"
            }
            lassign [dict get $nets $key] top_net bottom_net
            set xc [expr {$first_centre + $column * $pitch_x}]

            # A unit whose top plate leaves upwards takes its bottom plate
            # from the kit's strip on the east, and one whose top plate
            # leaves downwards from our own via3 on the east: the top
            # plate's contact stays at the other edge, away from that via.
            # (the generator moves the box, so the cell is made first)
            set unit [unit_cell [expr {$top_channel > $row ? "e" : "w"}]]
            box values [um [expr {$xc - $plate_half}]] [um [expr {$yc - $plate_half}]] \
                [um [expr {$xc - $plate_half}]] [um [expr {$yc - $plate_half}]]
            set instance [getcell $unit]
            lappend placed [list $key $xc $yc]
            select cell $instance
            flatten -doinplace $instance
            select clear

            if {$top_channel > $row} {
                set stubs [list $top_net $top_channel [expr {$xc + $top_edge}] \
                    [expr {$stub_width / 2}] [expr {$yc + $top_half - 0.3}]]
            } else {
                set stubs [list $top_net $top_channel [expr {$xc - $top_edge}] \
                    [expr {$stub_width / 2}] [expr {$yc - $top_half + 0.3}]]
            }
            if {$bottom_channel == $row} {
                lappend stubs $bottom_net $bottom_channel [expr {$xc + $strip_offset}] \
                    $strip_half [expr {$yc - $top_half + 0.3}]
            } else {
                set xt [expr {$xc + $tap_offset}]
                set yt [expr {$yc + $tap_height}]
                via $xt $yt
                lappend stubs $bottom_net $bottom_channel $xt \
                    [expr {$stub_width / 2}] [expr {$yt - $stub_width / 2}]
            }
            foreach {net channel xs half inside} $stubs {
                set tracks [lindex $channel_tracks $channel]
                set centres [lindex $channel_centres $channel]
                set index [nearest_track $tracks $centres $net $yc]
                set yt [lindex $centres $index]
                set far [expr {$yt > $yc ? $yt + $track_width / 2 : $yt - $track_width / 2}]
                rect m4 [expr {$xs - $half}] [expr {min($inside, $far)}] \
                    [expr {$xs + $half}] [expr {max($inside, $far)}]
                via $xs $yt
                dict lappend vias "$channel $index" $xs
            }
        }
    }

    # TRACKS
    set spine_y [dict create]
    for {set j 0} {$j <= $rows} {incr j} {
        set index 0
        foreach net [lindex $channel_tracks $j] yt [lindex $channel_centres $j] {
            set xs {}
            if {[dict exists $vias "$j $index"]} {
                set xs [dict get $vias "$j $index"]
            }
            if {[llength $xs] || $net eq "vss"} {
                foreach spine [dict get $spine_x $net] {
                    lappend xs $spine
                    via $spine $yt
                    dict lappend spine_y $spine $yt
                }
                set half [expr {$track_width / 2}]
                rect m3 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$yt - $half}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$yt + $half}]
            }
            incr index
        }
    }

    # SPINES AND PINS
    set pins {}
    dict for {net spines} $spine_x {
        foreach spine $spines {
            set ys [dict get $spine_y $spine]
            set half [expr {$track_width / 2}]
            set top [expr {[tcl::mathfunc::max {*}$ys] + $half}]
            set bottom [expr {min([tcl::mathfunc::min {*}$ys] - $half, $top - $spine_length)}]
            rect m4 [expr {$spine - $half}] $bottom [expr {$spine + $half}] $top
            set pin [list $net [expr {$spine - $half}] $bottom \
                [expr {$spine + $half}] [expr {$bottom + $track_width}]]
            box values {*}[lmap value [lrange $pin 1 end] {um $value}]
            label $net c m4
            lappend pins $pin
        }
    }
    select clear
    return $pins
}

# Cref, C2a, C2b, Ctrim and balance units of the front end, common centroid
proc draw_mim_array {x0 y0} {
    return [mim::draw $x0 $y0 $mim::array_map $mim::array_plan]
}

# Output load of 48 units in 6 rows of 8. The lower three rows are the
# point mirror of the upper three, so every kind of unit has its centroid at
# the centre.
proc draw_mim_load {x0 y0} {
    set kinds {N X P Y}
    set upper {}
    for {set row 0} {$row < 3} {incr row} {
        set line ""
        for {set column 0} {$column < 8} {incr column} {
            append line [lindex $kinds [expr {($row + $column) % 4}]]
        }
        lappend upper $line
    }
    set core $upper
    foreach line [lreverse $upper] {
        lappend core [string reverse $line]
    }
    return [mim::draw $x0 $y0 $core $mim::load_plan]
}

source [file join [file dirname [info script]] switch_boot.tcl]

namespace eval ota {
    variable ox 0
    variable oy 0
    variable serial 0
    variable terminals {}               ;# {channel net x y kind}
    variable columns [dict create]      ;# net -> x of its metal4 column
    variable column_ys [dict create]    ;# net -> y of every via3 on it
    variable channel_nets [dict create] ;# channel -> nets in track order
    variable channel_base [dict create]

    variable track_pitch 0.74           ;# metal3 tracks 0.34 wide
    variable column_pitch 0.9           ;# metal4 columns 0.4 wide
    variable device_gap 1.4             ;# between generated cells, keeps wells of different bodies apart
    variable cap_size 3.7               ;# CMFB sense and refresh capacitors, about 30 fF

    variable nets {vdd vss ib inp inn cmref pa pab pb pbb outp outn sensep sensen vcmi
                   refreshp refreshn nb ncb pcb tail etail srcp srcn foldp foldn ctl cms rb rpt rnt}
    variable ports {vdd vss ib inp inn cmref pa pab pb pbb outp outn sensep sensen vcmi
                    refreshp refreshn}
}

proc ota::grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc ota::place_box {x1 y1 x2 y2} {
    variable ox
    variable oy
    box values [grid [expr {$ox + $x1}]]um [grid [expr {$oy + $y1}]]um \
        [grid [expr {$ox + $x2}]]um [grid [expr {$oy + $y2}]]um
}

proc ota::rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

proc ota::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Every generated cell gets a new name, because Magic keeps a flattened
# name in its table and the generator would then edit the wrong instance.
proc ota::generate {device x y args} {
    variable serial
    place_box $x $y $x $y
    set name ota_[incr serial]
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    flatten -doinplace $name
    select clear
}

# DEVICES
# Offsets are those of the kit's generator with a guard ring and the gate
# contacts below the diffusion: the first source or drain stripe is 0.57 um
# right of the placement point, the stripes repeat at L + 0.29 um, and the
# cell reaches 0.265 um left and 0.835 um right of the outer stripes.
proc ota::device {x y type w l sd gates body} {
    variable terminals
    set nf [llength $gates]
    if {[llength $sd] != $nf + 1} {
        error "ota: $nf fingers need [expr {$nf + 1}] source and drain nets"
    }
    switch $type {
        n    {set cell sky130_fd_pr__nfet_01v8;     set bottom 0.785}
        p    {set cell sky130_fd_pr__pfet_01v8;     set bottom 0.835}
        plvt {set cell sky130_fd_pr__pfet_01v8_lvt; set bottom 0.835}
    }
    set x0 [expr {$x + 0.265}]
    generate $cell $x0 $y w $w l $l nf $nf guard 1 topc 0 botc 1
    set pitch [expr {$l + 0.29}]
    set top [expr {$y + $bottom + $w}]
    set index 0
    foreach net $sd {
        set xs [expr {$x0 + 0.57 + $index * $pitch}]
        lappend terminals [list up $net $xs [expr {$top - 0.2}] m1]
        incr index
    }
    set index 0
    foreach net $gates {
        set xg [expr {$x0 + 0.57 + ($index + 0.5) * $pitch}]
        lappend terminals [list down $net $xg [expr {$y + ($type eq "n" ? 0.51 : 0.515)}] gate]
        incr index
    }
    # ring tied at its upper left corner
    lappend terminals [list up $body $x0 [expr {$top + 0.475}] ring]
    return [list [expr {$x0 + 0.57 + $nf * $pitch + 0.835}] [expr {$top + 0.74}]]
}

# Source, drain, gate lists of an ordinary device, source at both ends.
proc ota::fingers {nf drain source} {
    set sd [list $source]
    for {set i 0} {$i < $nf} {incr i} {
        lappend sd [expr {$i % 2 ? $source : $drain}]
    }
    return $sd
}

# A row of devices on one baseline. Each entry is
# {type W L nf drain gate source body}, or {pair ...} for the input pair.
proc ota::row {name x y entries} {
    variable device_gap
    variable terminals
    set height 0
    foreach entry $entries {
        if {[lindex $entry 0] eq "custom"} {
            lassign $entry - type w l sd gates body
        } else {
            lassign $entry type w_total l nf drain gate source body
            set w [expr {double($w_total) / $nf}]
            set sd [fingers $nf $drain $source]
            set gates [lrepeat $nf $gate]
        }
        lassign [device $x $y $type $w $l $sd $gates $body] right top
        set x [expr {$right + $device_gap}]
        set height [expr {max($height, $top - $y)}]
    }
    set result {}
    foreach terminal $terminals {
        lassign $terminal channel net tx ty kind
        if {$channel eq "up" || $channel eq "down"} {
            set channel ${name}_$channel
        }
        lappend result [list $channel $net $tx $ty $kind]
    }
    set terminals $result
    return [list $x $height]
}

# VIAS AND STUBS
# Magic draws a contact at the size of its metal enclosure.
proc ota::via1 {x y} {
    square via1 $x $y 0.13
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc ota::via1_gate {x y} {
    square via1 $x $y 0.13
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc ota::via2 {x y} {
    square via2 $x $y 0.14
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.185}] [expr {$x + 0.15}] [expr {$y + 0.185}]
}

# Rails of a switch are 0.42 um apart, so the metal2 enclosure goes along them.
proc ota::via2_rail {x y} {
    square via2 $x $y 0.14
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
}

proc ota::via3 {x y} {
    square via3 $x $y 0.16
    square m3 $x $y 0.17
}

# CHANNELS
proc ota::track_y {channel net} {
    variable channel_nets
    variable channel_base
    variable track_pitch
    set index [lsearch -exact [dict get $channel_nets $channel] $net]
    return [expr {[dict get $channel_base $channel] + 0.5 + $index * $track_pitch}]
}

proc ota::channel_height {channel} {
    variable channel_nets
    variable track_pitch
    if {![dict exists $channel_nets $channel]} {
        return 0.6
    }
    return [expr {0.6 + [llength [dict get $channel_nets $channel]] * $track_pitch}]
}

# Nets of a channel, in the order of the net list, from the terminals
# recorded so far.
proc ota::collect {channel} {
    variable terminals
    variable nets
    variable channel_nets
    set used {}
    foreach terminal $terminals {
        if {[lindex $terminal 0] eq $channel} {
            lappend used [lindex $terminal 1]
        }
    }
    set ordered {}
    foreach net $nets {
        if {$net in $used} {
            lappend ordered $net
        }
    }
    dict set channel_nets $channel $ordered
}

# Metal2 stub from every terminal to its track, and the tracks from the
# net's column to the last terminal.
proc ota::route {channel} {
    variable terminals
    variable columns
    variable column_ys
    set reach [dict create]
    foreach terminal $terminals {
        lassign $terminal name net x y kind
        if {$name ne $channel} {
            continue
        }
        set ty [track_y $channel $net]
        switch $kind {
            m1   {via1 $x $y; rect m2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] $ty}
            gate {via1_gate $x $y; rect m2 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] [expr {$y + 0.16}]}
            ring {
                square mcon $x $y 0.085
                via1 $x $y
                rect m2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] $ty
            }
            m4   {rect m4 [expr {$x - 0.2}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ty)}]}
        }
        if {$kind eq "m4"} {
            via3 $x $ty
        } else {
            via2 $x $ty
        }
        set far [expr {$x + 0.2}]
        if {![dict exists $reach $net] || [dict get $reach $net] < $far} {
            dict set reach $net $far
        }
    }
    dict for {net far} $reach {
        set ty [track_y $channel $net]
        set cx [dict get $columns $net]
        rect m3 [expr {$cx - 0.2}] [expr {$ty - 0.17}] $far [expr {$ty + 0.17}]
        via3 $cx $ty
        dict lappend column_ys $net $ty
    }
}

# CAPACITORS
# The generator brings the bottom plate up to a metal4 strip right of the
# plate. Both plates drop on metal4 to the channel below, whose metal3
# stays more than 1.34 um from the MIM layer (capm.11).
proc ota::capacitor {x y top bottom} {
    variable terminals
    variable cap_size
    generate sky130_fd_pr__cap_mim_m3_1 $x $y w $cap_size l $cap_size
    lappend terminals [list caps $top [expr {$x + 1.5}] [expr {$y + 0.6}] m4]
    lappend terminals [list caps $bottom [expr {$x + $cap_size + 1.6}] [expr {$y + 0.2}] m4]
    return [expr {$x + $cap_size + 1.86 + 1.2}]
}

# Draws the OTA with its lower left corner at (x, y) in um. Port labels go
# on the lower ends of the columns when label_ports is set.
proc ota::draw {x y {label_ports 1}} {
    variable ox
    variable oy
    variable terminals
    variable columns
    variable column_ys
    variable channel_nets
    variable channel_base
    variable column_pitch
    variable cap_size
    variable nets
    variable ports
    set ox $x
    set oy $y
    set terminals {}
    set columns [dict create]
    set column_ys [dict create]
    set channel_nets [dict create]
    set channel_base [dict create]

    set index 0
    foreach net $nets {
        dict set columns $net [expr {0.5 + $index * $column_pitch}]
        incr index
    }
    set left [expr {0.5 + $index * $column_pitch + 1.0}]

    # INPUT PAIR
    # Twelve fingers in the order A B B A A B B A A B B A (A = M9, B = M10):
    # the drains alternate between foldn and foldp around shared tail
    # sources, and both devices have their centroid at the middle stripe.
    set pair_sd {}
    set pair_gates {}
    foreach finger {A B B A A B B A A B B A} position {0 1 2 3 4 5 6 7 8 9 10 11} {
        if {$position % 2 == 0} {
            lappend pair_sd [expr {$finger eq "A" ? "foldn" : "foldp"}]
        } else {
            lappend pair_sd tail
        }
        lappend pair_gates [expr {$finger eq "A" ? "inp" : "inn"}]
    }
    lappend pair_sd foldn

    # MIRRORS
    # Each matched pair shares one diffusion, interdigitated A B B A about
    # its middle: M17 and M18, M11 and M12 around shared sources, M19 and
    # M20 with their drains at the ends.
    set sinks_pair [list custom n 3.225 2 {vss foldp vss foldn vss foldn vss foldp vss} [lrepeat 8 nb] vss]
    set sources_pair [list custom p 6.25 2 {vdd srcp vdd srcn vdd srcn vdd srcp vdd} [lrepeat 8 ib] vdd]
    set control_pair [list custom n 4.3 2 {foldp vss foldn vss foldp} [lrepeat 4 ctl] vss]

    # ROWS
    # The input pair has a dummy on either side with every terminal on
    # tail, which LVS drops as shorted. It stands first in its row, next to
    # the columns, to keep the summing nodes' gate tracks short. The CMFB's
    # devices (M21 to M25) come next to the columns too: wiring on cms and rb
    # divides the sense capacitors' signal.
    set dummy {plvt 5 1 1 tail tail tail tail}
    set rows [list \
        sinks [list \
            {n 0.5 0.15 1 rb pa cms vss} {n 0.5 0.15 1 rb pb vcmi vss} \
            {n 4.3 2 1 nb nb vss vss} {n 0.42 1.5 1 ncb ncb vss vss} {n 4.3 2 1 pcb nb vss vss} \
            {n 4.3 2 1 ctl ctl vss vss} $sinks_pair $control_pair \
            {n 5 0.5 1 outp ncb foldp vss} {n 5 0.5 1 outn ncb foldn vss}] \
        sources [list \
            {p 40 2 8 etail ib vdd vdd} \
            {p 20 2 4 ib ib vdd vdd} {p 10 2 2 nb ib vdd vdd} {p 10 2 2 ncb ib vdd vdd} \
            {p 0.8 1.5 1 pcb pcb vdd vdd} $sources_pair \
            {p 80 2 8 tail ib vdd vdd}] \
        cascodes [list \
            $dummy [list custom plvt 5 1 $pair_sd $pair_gates tail] $dummy \
            {plvt 8 0.5 1 vss cms etail vdd} {plvt 8 0.5 1 ctl vcmi etail vdd} \
            {p 30 0.5 6 outp pcb srcp vdd} {p 30 0.5 6 outn pcb srcn vdd}]]

    set base 0
    set right $left
    foreach {name entries} $rows {
        # measure the row first, to size its channels
        dict set channel_base ${name}_down $base
        set terminals {}
        foreach entry $entries {
            if {[lindex $entry 0] eq "custom"} {
                lassign $entry - type w l sd gates body
            } else {
                lassign $entry type w_total l nf drain gate source body
                set sd [fingers $nf $drain $source]
                set gates [lrepeat $nf $gate]
            }
            foreach net $sd {lappend terminals [list ${name}_up $net 0 0 m1]}
            foreach net $gates {lappend terminals [list ${name}_down $net 0 0 gate]}
            lappend terminals [list ${name}_up $body 0 0 ring]
        }
        collect ${name}_down
        collect ${name}_up
        set row_y [expr {$base + [channel_height ${name}_down] + 0.6}]

        set terminals {}
        lassign [row $name $left $row_y $entries] row_right height
        set right [expr {max($right, $row_right)}]
        dict set channel_base ${name}_up [expr {$row_y + $height + 0.6}]
        route ${name}_down
        route ${name}_up
        set base [expr {[dict get $channel_base ${name}_up] + [channel_height ${name}_up]}]
    }

    # CMFB CAPACITORS
    set terminals {}
    foreach {top bottom} {sensep cms sensen cms rpt rb rnt rb} {
        lappend terminals [list caps $top 0 0 m4] [list caps $bottom 0 0 m4]
    }
    collect caps
    dict set channel_base caps $base
    set cap_y [expr {$base + [channel_height caps] + 1.3}]
    set terminals {}
    set cx $left
    foreach {top bottom} {sensep cms sensen cms rpt rb rnt rb} {
        set cx [capacitor $cx $cap_y $top $bottom]
    }
    route caps
    set base [expr {$cap_y + $cap_size + 0.4 + 6.0}]

    # SWITCHES
    # Stacked at 11.1 um, the pitch that keeps their deep n-wells apart.
    # Each rail runs left on metal2 to its net's column.
    set width [expr {max($right, $left + 24.42)}]
    foreach {in en enb out} {refreshp pa pab rpt  refreshn pa pab rnt  cmref pb pbb rpt  cmref pb pbb rnt} {
        set placed [draw_switch_boot [expr {$ox + $left}] [expr {$oy + $base}] 0]
        foreach {rail ry} [dict get $placed rails] {
            set net [dict get [dict create vdd vdd vss vss in $in en $en enb $enb out $out] $rail]
            set ry [expr {$ry - $oy}]
            set cx [dict get $columns $net]
            rect m2 [expr {$cx - 0.2}] [expr {$ry - 0.13}] [expr {$left + 0.3}] [expr {$ry + 0.13}]
            via2_rail $cx $ry
            square m3 $cx $ry 0.25
            via3 $cx $ry
            dict lappend column_ys $net $ry
        }
        set base [expr {$base + 11.1}]
    }
    set height [expr {$base - 11.1 + 6.3}]

    # COLUMNS AND PORTS
    set index 1
    dict for {net ys} $column_ys {
        set cx [dict get $columns $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [expr {max([tcl::mathfunc::max {*}$ys], $low + 0.4)}]
        rect m4 [expr {$cx - 0.2}] [expr {$low - 0.2}] [expr {$cx + 0.2}] [expr {$high + 0.2}]
        if {$label_ports && $net in $ports} {
            place_box [expr {$cx - 0.2}] [expr {$low - 0.2}] [expr {$cx + 0.2}] [expr {$low + 0.2}]
            label $net c metal4
            port make $index
            port $index class inout
            incr index
        }
    }
    return [dict create width [grid $width] height [grid $height]]
}

proc draw_ota {x y {label_ports 1}} {
    return [ota::draw $x $y $label_ports]
}

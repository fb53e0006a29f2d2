source [file join [file dirname [info script]] ota.tcl]
source [file join [file dirname [info script]] mim_array.tcl]

namespace eval frontend {
    variable ports {vdd vss ib pix vrefn trim_gain trim_offset vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db
                    pixdrv outp outn}

    # MAIN CHANNEL
    # Horizontal metal3 tracks under the blocks, bottom first; a dash is an
    # empty track. The summing nodes run at the top, next to the OTA and the
    # MIM array, each between vss tracks one empty track away, and the clock
    # lines at the bottom behind another vss track.
    variable tracks {vss p2db p2d p2b p2 p1db p1d p1b p1 vss pixdrv vrefn trim_gain trim_offset vcm
                     ctrimdrv crefdrv c2b c2a vss vdd ib vcmi outn vss outp vss - sumb - vss - pix - vss}
    variable track_pitch 0.8
    variable track_width 0.4
    # The balance units' edges put more wiring on sumb than on pix. The pix
    # track runs this far left of its last drop to even the two summing
    # nodes again, because their imbalance turns into a common-mode step and
    # into nonlinearity at ff_hot.
    variable pix_balance 5
    variable device_region 21.0         ;# device row and its two channels, under the main channel
    variable column_pitch 0.9
    variable drops {}                   ;# {net x y} of every metal4 drop to the main channel

    # OTA columns, summing nodes first: they face the MIM array once the OTA
    # is mirrored. sumb takes the outer place, which has no neighbour,
    # because the balance units' edges already give it more capacitance than
    # pix. cms stands between the summing nodes, so its wiring couples to
    # them, in parallel with the sense capacitors, and hardly to the tail,
    # ctl or rb. The OTA's channel tracks follow this order, so vss comes
    # before the outputs to keep their tracks from running beside cms. The
    # outputs stand apart, with vcmi between them.
    variable ota_columns {sensen inn cms sensep inp vss vdd ib outp refreshn cmref outn refreshp pa pab pb pbb vcmi
                          nb ncb pcb tail etail srcp srcn foldp foldn ctl rb rpt rnt}

    # OTA ports and the front-end nets on them
    variable ota_nets {vdd vdd  vss vss  ib ib  inp pix  inn sumb  cmref vcmi  pa p1d  pab p1db  pb p2
                       pbb p2b  outp outp  outn outn  sensep pix  sensen sumb  vcmi vcmi
                       refreshp outn  refreshn outp}

    # DEVICES
    # {type W L nf drain gate source body}, as in the schematic
    variable devices {
        {n 1 0.15 1 outn p1 pix vss}
        {n 1 0.15 1 outp p1 sumb vss}
        {n 2 0.15 1 pixdrv p1d vrefn vss}
        {p 4 0.15 1 pixdrv p2db trim_gain vdd}
        {p 4 0.15 1 crefdrv p1db trim_gain vdd}
        {n 2 0.15 1 crefdrv p2d vrefn vss}
    }
    variable device_nets {sumb vss pix vdd outn outp pixdrv crefdrv vrefn trim_gain p1 p1d p1db p2d p2db}

    # SWITCHES
    # {in en enb out} from the bottom of the stack
    variable switches {
        {outn p2d p2db c2a}
        {vcm p1d p1db c2a}
        {vcm p1d p1db ctrimdrv}
        {trim_offset p2d p2db ctrimdrv}
        {vcm p1d p1db c2b}
        {outp p2d p2db c2b}
    }
    variable switch_nets {vdd vss vcm trim_offset outn outp p1d p1db p2d p2db c2a c2b ctrimdrv}
}

proc frontend::track_y {index} {
    variable channel_y
    variable track_pitch
    return [expr {$channel_y + 0.5 + $index * $track_pitch}]
}

# Flips everything in a box left to right about the middle of what it
# holds, and returns the sum of that extent's edges, which maps x to sum - x.
proc frontend::mirror {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area
    set scale [cif scale out]
    lassign [select bbox] left - right -
    sideways
    select clear
    return [expr {($left + $right) * $scale}]
}

proc frontend::drop {net x y} {
    variable drops
    if {$net ni $frontend::tracks || $net eq "-"} {
        error "frontend: no main-channel track for $net"
    }
    lappend drops [list $net $x $y]
}

# DEVICE ROW
# Drawn with the OTA's row and channel procs: gates drop to a channel below
# the row, sources, drains and ring ties rise to one above it, and every
# track runs left to its net's metal4 column.
proc frontend::device_row {x y} {
    variable devices
    variable device_nets
    variable column_pitch
    set ota::ox 0
    set ota::oy 0
    set ota::nets $device_nets
    set ota::columns [dict create]
    set ota::column_ys [dict create]
    set ota::channel_nets [dict create]
    set ota::channel_base [dict create]
    set index 0
    foreach net $device_nets {
        dict set ota::columns $net [expr {$x + 0.5 + $index * $column_pitch}]
        incr index
    }
    set left [expr {$x + 0.5 + $index * $column_pitch + 1.0}]

    dict set ota::channel_base devices_down $y
    set ota::terminals {}
    foreach entry $devices {
        lassign $entry type w l nf drain gate source body
        foreach net [ota::fingers $nf $drain $source] {
            lappend ota::terminals [list devices_up $net 0 0 m1]
        }
        lappend ota::terminals [list devices_down $gate 0 0 gate] [list devices_up $body 0 0 ring]
    }
    ota::collect devices_down
    ota::collect devices_up
    set row_y [expr {$y + [ota::channel_height devices_down] + 0.6}]
    set ota::terminals {}
    lassign [ota::row devices $left $row_y $devices] right height
    set up [expr {$row_y + $height + 0.6}]
    dict set ota::channel_base devices_up $up
    ota::route devices_down
    ota::route devices_up

    dict for {net ys} $ota::column_ys {
        drop $net [dict get $ota::columns $net] [tcl::mathfunc::min {*}$ys]
    }
    return [expr {$up + [ota::channel_height devices_up]}]
}

# SWITCH STACK
# Stacked at 11.1 um, the pitch that keeps their deep n-wells apart. Each
# rail runs left on metal2 to its net's column, as in the OTA.
proc frontend::switch_stack {x y} {
    variable switches
    variable switch_nets
    variable column_pitch
    set columns [dict create]
    set index 0
    foreach net $switch_nets {
        dict set columns $net [expr {$x + 0.5 + $index * $column_pitch}]
        incr index
    }
    set left [expr {$x + 0.5 + $index * $column_pitch + 1.0}]
    set ys [dict create]
    foreach switch $switches {
        lassign $switch in en enb out
        set nets [dict create vdd vdd vss vss in $in en $en enb $enb out $out]
        set placed [draw_switch_boot $left $y 0]
        foreach {rail ry} [dict get $placed rails] {
            set net [dict get $nets $rail]
            set cx [dict get $columns $net]
            ota::rect m2 [expr {$cx - 0.2}] [expr {$ry - 0.13}] [expr {$left + 0.3}] [expr {$ry + 0.13}]
            ota::via2_rail $cx $ry
            ota::square m3 $cx $ry 0.25
            ota::via3 $cx $ry
            dict lappend ys $net $ry
        }
        set y [expr {$y + 11.1}]
    }
    dict for {net rail_ys} $ys {
        drop $net [dict get $columns $net] [tcl::mathfunc::max {*}$rail_ys]
    }
    return [expr {$left + [dict get $placed width]}]
}

# DROPS AND TRACKS
# Every drop is a metal4 wire from its pin to its net's tracks (vss has
# several), with a via3 on each. Two drops must not touch.
proc frontend::wire {} {
    variable tracks
    variable drops
    variable ports
    variable track_width
    set spans {}
    set reach [dict create]
    foreach drop $drops {
        lassign $drop net x y
        set track_ys {}
        set index 0
        foreach name $tracks {
            if {$name eq $net} {
                set yt [track_y $index]
                lappend track_ys $yt
                ota::via3 $x $yt
                dict lappend reach $index $x
            }
            incr index
        }
        set low [expr {min($y, [tcl::mathfunc::min {*}$track_ys]) - 0.2}]
        set high [expr {max($y, [tcl::mathfunc::max {*}$track_ys]) + 0.2}]
        foreach span $spans {
            lassign $span other ox low2 high2
            if {abs($ox - $x) < 0.7 && $low < $high2 + 0.3 && $low2 < $high + 0.3 && $other ne $net} {
                error "frontend: drops of $net and $other meet at x = $x"
            }
        }
        lappend spans [list $net $x $low $high]
        ota::rect m4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    }

    set half [expr {$track_width / 2}]
    set left [dict create]
    set index 0
    foreach net $tracks {
        set xs {}
        if {[dict exists $reach $index]} {
            set xs [dict get $reach $index]
        } elseif {$net in $ports} {
            # p1b has no device in the front end, so its pin is a stub
            set xs [list $half [expr {4 * $half}]]
        } elseif {$net ne "-"} {
            error "frontend: track $index ($net) reaches nothing"
        }
        if {[llength $xs]} {
            set yt [track_y $index]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
            if {$net eq "pix"} {
                set x1 [expr {$x1 - $frontend::pix_balance}]
            }
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + $half, $x1 + 1.0)}]   ;# met3.6 area
            ota::rect m3 $x1 [expr {$yt - $half}] $x2 [expr {$yt + $half}]
            if {![dict exists $left $net]} {
                dict set left $net [list $x1 $yt]
            }
        }
        incr index
    }

    # PORTS
    # Each port is labelled at the left end of its lowest track. The tracks
    # stop at their last drop, to keep the summing nodes short.
    set number 1
    foreach net $ports {
        lassign [dict get $left $net] x1 yt
        ota::rect m3 $x1 [expr {$yt - $half}] [expr {$x1 + 2 * $half}] [expr {$yt + $half}]
        label $net c metal3
        port make $number
        port $number class inout
        incr number
    }
}

# Draws the front end with its lower left corner at (x, y) in um.
proc frontend::draw {x y} {
    variable tracks
    variable channel_y
    variable device_region
    variable ota_nets
    variable ota_columns
    variable drops
    set drops {}
    set channel_y [expr {$y + $device_region}]
    set blocks_y [expr {[track_y [llength $tracks]] + 1.5}]

    # OTA
    # Mirrored, so that its column field and ports face the MIM array and
    # the summing nodes stay short.
    if {[lsort $ota_columns] ne [lsort $ota::nets]} {
        error "frontend: the OTA's column order lacks a net or has one too many"
    }
    set ota::nets $ota_columns
    draw_ota $x $blocks_y 0
    set ota_right [expr {$x + 129.03}]
    set sum [mirror [expr {$x - 5}] [expr {$blocks_y - 1}] [expr {$ota_right + 5}] [expr {$blocks_y + 125}]]
    foreach {port net} $ota_nets {
        set low [tcl::mathfunc::min {*}[dict get $ota::column_ys $port]]
        drop $net [expr {$sum - $x - [dict get $ota::columns $port]}] [expr {$blocks_y + $low}]
    }

    # DEVICES
    # Mirrored too, so that the columns of s1a and s1b sit under the OTA's.
    set first [llength $drops]
    set device_x [expr {$x + 70.0}]
    set top [device_row $device_x $y]
    if {$top > $channel_y - 1.0} {
        error "frontend: the device row reaches $top um, into the main channel"
    }
    set sum [mirror [expr {$device_x - 0.5}] [expr {$y - 0.5}] [expr {$device_x + 50}] [expr {$channel_y - 0.5}]]
    set drops [concat [lrange $drops 0 $first-1] [lmap drop [lrange $drops $first end] {
        lassign $drop net dx dy
        list $net [expr {$sum - $dx}] $dy
    }]]

    # MIM ARRAY AND OUTPUT LOAD
    set array_x [expr {$ota_right + 2.0}]
    foreach pin [draw_mim_array $array_x $blocks_y] {
        lassign $pin net x0 y0 x1 y1
        drop $net [expr {($x0 + $x1) / 2}] [expr {$y0 + 0.2}]
    }
    set stack_right [switch_stack [expr {$array_x + 90.0}] $blocks_y]
    set load_x [expr {$stack_right + 2.0}]
    foreach pin [draw_mim_load $load_x $blocks_y] {
        lassign $pin net x0 y0 x1 y1
        drop $net [expr {($x0 + $x1) / 2}] [expr {$y0 + 0.2}]
    }

    wire
    select top cell
    lassign [box values] x0 y0 x1 y1
    set scale [cif scale out]
    return [dict create width [ota::grid [expr {($x1 - $x0) * $scale}]] \
        height [ota::grid [expr {($y1 - $y0) * $scale}]]]
}

proc draw_frontend {x y} {
    return [frontend::draw $x $y]
}

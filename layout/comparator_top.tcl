# ==============================================================================
# comparator_top.tcl  Layout of comparator_top from kit generators
# ==============================================================================

set root     [pwd]
set out_dir  [file join $root build layout]
set cell_dir [file join $out_dir cells]
file mkdir $cell_dir
addpath $cell_dir
snap internal
drc off

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

# Coordinates are in um and snap to the 5 nm grid.
proc grid {value} {
    return [expr {round([expr $value] * 200.0) / 200.0}]
}

# The box is set in internal units (5 nm), which keeps Magic quiet.
proc rect {layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [expr {round([grid $value] * 200.0)}]
    }
    lassign $corners x1 y1 x2 y2
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc cut {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Rules and pitches
# ------------------------------------------------------------------------------

set via1_size   0.26
set via2_size   0.28
set via3_size   0.32
set stub_width  0.28
set track_width 0.40
set track_pitch 0.70
set trunk_width 0.40
set trunk_pitch 0.80
set device_gap  0.45
set lvt_gap     0.90
set well_gap    1.40

# ------------------------------------------------------------------------------
# Generated cells
# ------------------------------------------------------------------------------

# The kit's generators give no pin list, so each new cell is saved once and
# its contact cuts are read back from the .mag file to find strips and pads.
# Coordinates there are in 5 nm units (magscale 1 2).
proc read_layers {path} {
    set layers [dict create]
    set layer ""
    set file [open $path]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                                            [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    return $layers
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

array set cell_geometry {}

proc make_cell {model args} {
    global cell_dir cell_geometry
    set name [magic::gencell_makecell sky130::$model {*}$args]
    if {![info exists cell_geometry($name)]} {
        magic::pushstack $name
        save [file join $cell_dir $name]
        magic::popstack
        set cell_geometry($name) [read_layers [file join $cell_dir $name.mag]]
    }
    return $name
}

# MOS geometry: strips {x ylow yhigh}, top and bottom pads {x y}, outline.
proc mos_geometry {name} {
    global cell_geometry
    set layers $cell_geometry($name)
    set strips {}
    set pads {}
    foreach r [dict get $layers viali] {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0}]
        if {$y2 - $y1 > 0.2} {
            lappend strips [list $xc [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
        } else {
            lappend pads [list $xc $yc]
        }
    }
    set strips [lsort -real -index 0 $strips]
    set middle [expr {([lindex $strips 0 1] + [lindex $strips 0 2]) / 2.0}]
    set top {}
    set bottom {}
    foreach p $pads {
        if {[lindex $p 1] > $middle} {lappend top $p} else {lappend bottom $p}
    }
    set all {}
    dict for {layer rects} $layers {
        if {$layer ni {checkpaint nwell pwell}} {lappend all {*}$rects}
    }
    return [dict create strips $strips top [lsort -real -index 0 $top] \
                bottom [lsort -real -index 0 $bottom] outline [bounds $all]]
}

# ------------------------------------------------------------------------------
# Rows of devices
# ------------------------------------------------------------------------------

# Each row is a cell of its own and feeds the routing channel above it.
# A gate whose net has a bus drops along its gate column to that bus
# through a via1. A pin is {x y net kind}. Kind m1 gets a via1 and a
# metal2 stub up to its track, kind m4 is a metal4 drop that lands on its
# track with a via3. Kind strap is a metal4 strap along the track to
# x = y, and kind plate only stretches the track.
set row_pins {}

proc add_pin {x y net kind} {
    global row_pins
    lappend row_pins [list [grid $x] [grid $y] $net $kind]
}

# Row items:
#   mos NAME MODEL W L NF GATE NETS   (NETS: one net per strip, left to right)
#   mos ... NETS flip                 (mirrored in x)
#   ptap / ntap                       (substrate or well tap)
#   ptap axis                         (tap on the axis of symmetry)
#   join NET first|last               (gates on NET share one bar and one pin)
#   join end                          (end of the shared bar)
proc place_row {items} {
    global device_gap lvt_gap well_gap buses device_pins
    set row_top 0.0
    set axis 0.0
    set x 0.0
    set previous ""
    set previous_model ""
    set row_bottom $row_top
    set wells {}
    set well_start ""
    set last_right 0.0
    set join_net ""
    set bus_x [dict create]

    foreach item $items {
        set kind [lindex $item 0]

        # A bank of gate capacitors gets one metal1 bar along its gate pads
        # and a single pin at the end facing the core, so its net leaves no
        # track across the bank.
        if {$kind eq "join"} {
            lassign $item kind net end
            if {$net ne "end"} {
                set join_net $net
                set join_end $end
                set join_x1 1e9
                set join_x2 -1e9
                set join_pins {}
            } else {
                rect metal1 $join_x1 $row_top-0.33 $join_x2 $row_top-0.07
                set gx [expr {$join_end eq "first" ? [lindex $join_pins 0] : [lindex $join_pins end]}]
                add_pin $gx [expr {$row_top - 0.2}] $join_net m1
                set join_net ""
            }
            continue
        }

        # well type of this item
        if {$kind eq "ntap" || ($kind eq "mos" && [string match *pfet* [lindex $item 2]])} {
            set flavour p
        } else {
            set flavour n
        }
        if {$previous ne "" && $previous ne $flavour} {
            set x [expr {$x + $well_gap}]
        }
        if {$flavour eq "p" && $well_start eq ""} {
            set well_start [expr {$x - 0.3}]
        }
        if {$flavour eq "n" && $well_start ne ""} {
            lappend wells [list $well_start [expr {$last_right + 0.3}]]
            set well_start ""
        }
        set previous $flavour

        if {$kind eq "ptap" || $kind eq "ntap"} {
            set xc [grid [expr {$x + 0.6}]]
            set yb [expr {$row_top - 1.1}]
            if {$kind eq "ptap"} {
                rect psd $xc-0.25 $yb $xc+0.25 $yb+0.9
                rect psc $xc-0.085 $yb+0.12 $xc+0.085 $yb+0.78
            } else {
                rect nsd $xc-0.25 $yb $xc+0.25 $yb+0.9
                rect nsc $xc-0.085 $yb+0.12 $xc+0.085 $yb+0.78
            }
            rect locali $xc-0.085 $yb+0.04 $xc+0.085 $yb+0.86
            set tap_top [expr {$join_net eq "" ? 0.8 : 0.63}]
            rect mcon $xc-0.085 $yb+0.16 $xc+0.085 $yb+$tap_top-0.06
            rect metal1 $xc-0.13 $yb+0.1 $xc+0.13 $yb+$tap_top
            add_pin $xc [expr {$yb + min(0.45, $tap_top - 0.26)}] [expr {$kind eq "ptap" ? "vss" : "vdd"}] m1
            if {[lindex $item 1] eq "axis"} {
                set axis $xc
            }
            set row_bottom [expr {min($row_bottom, $yb - 0.1)}]
            set last_right [expr {$xc + 0.25}]
            set x $last_right
            set previous_model $kind
            continue
        }

        lassign $item kind name model w l nf gate nets flip
        set flip [expr {$flip eq "flip"}]
        set interleaved [expr {$nf > 1 && $l < 0.26}]
        set cell [make_cell $model w $w l $l nf $nf guard 0 topc 1 \
                      botc $interleaved full_metal 1]
        set geometry [mos_geometry $cell]
        lassign [dict get $geometry outline] ox1 oy1 ox2 oy2
        set strips [dict get $geometry strips]
        set top [dict get $geometry top]
        set bottom [dict get $geometry bottom]
        if {[llength $strips] != $nf + 1 || [llength $nets] != $nf + 1} {
            error "$name: [llength $strips] strips for [llength $nets] nets"
        }

        # A flipped device mirrors in x, so its gate column is on the left.
        if {$flip} {
            set mirrored {}
            foreach strip $strips {
                lassign $strip sx ylow yhigh
                lappend mirrored [list [expr {-$sx}] $ylow $yhigh]
            }
            set strips [lsort -real -index 0 $mirrored]
            foreach list {top bottom} {
                set mirrored {}
                foreach pad [set $list] {
                    lappend mirrored [list [expr {-[lindex $pad 0]}] [lindex $pad 1]]
                }
                set $list [lsort -real -index 0 $mirrored]
            }
            lassign [list [expr {-$ox2}] [expr {-$ox1}]] ox1 ox2
        }
        set first [lindex $strips 0 0]
        set last [lindex $strips end 0]
        if {$flip} {
            set gate_column [expr {$first - 0.48}]
            set c_x [expr {$last + 0.48}]
            set left [expr {min($ox1, $gate_column - 0.18)}]
            set right [expr {$interleaved ? max($ox2, $c_x + 0.115) : $ox2}]
        } else {
            set gate_column [expr {$last + 0.48}]
            set c_x [expr {$first - 0.48}]
            set left [expr {$interleaved ? min($ox1, $c_x - 0.115) : $ox1}]
            set right [expr {max($ox2, $gate_column + 0.18)}]
        }

        # A tap keeps 0.35 um on both sides, which makes the two halves of a
        # row exact mirror images.
        if {[string match *tap $previous_model]} {
            set gap 0.35
        } elseif {[string match *lvt* $model] != [string match *lvt* $previous_model]} {
            # The wide gap is needed only where an lvt device meets a standard one.
            set gap $lvt_gap
        } else {
            set gap $device_gap
        }
        set x0 [grid [expr {$x - $left + ($x > 0 ? $gap : 0)}]]
        set pad_y [lindex $top 0 1]
        set y0 [grid [expr {$row_top - 0.2 - $pad_y}]]

        box 0 0 0 0
        if {$flip} {
            getcell $cell h child 0 0 parent ${x0}um ${y0}um
        } else {
            getcell $cell child 0 0 parent ${x0}um ${y0}um
        }
        identify $name

        # source and drain strips, on a bus or on a pin to the channel
        set pins_x {}
        foreach strip $strips net $nets {
            lassign $strip sx ylow yhigh
            set via_y [expr {max(($ylow + $yhigh) / 2.0, $yhigh - 0.2)}]
            if {[dict exists $buses $net]} {
                set via_y [expr {$row_top + [dict get $buses $net] - $y0}]
                if {$via_y < $ylow + 0.25 || $via_y > $yhigh - 0.25} {
                    error "$name: the $net bus misses its strip"
                }
                cut via1 [expr {$x0 + $sx}] [expr {$y0 + $via_y}] 0.26
                dict lappend bus_x $net [expr {$x0 + $sx}]
            } else {
                add_pin [expr {$x0 + $sx}] [expr {$y0 + $via_y}] $net m1
            }
            rect metal1 $x0+$sx-0.13 $y0+$via_y-0.19 $x0+$sx+0.13 $y0+$via_y+0.19
            lappend pins_x [expr {$x0 + $sx}]
        }

        # gate bars, joined around the diffusion when contacts alternate
        set bar_low [expr {$y0 + $pad_y - 0.13}]
        set bar_high [expr {$y0 + $pad_y + 0.13}]
        set bar_x1 [expr {$x0 + [lindex $top 0 0] - 0.145}]
        set bar_x2 [expr {$x0 + [lindex $top end 0] + 0.145}]
        if {$interleaved} {
            set bottom_y [expr {$y0 + [lindex $bottom 0 1]}]
            set pads_x1 [expr {$x0 + [lindex $bottom 0 0] - 0.145}]
            set pads_x2 [expr {$x0 + [lindex $bottom end 0] + 0.145}]
            set cx [expr {$x0 + $c_x}]
            set bar_x1 [expr {min($bar_x1, $cx - 0.115)}]
            set bar_x2 [expr {max($bar_x2, $cx + 0.115)}]
            rect metal1 [expr {min($pads_x1, $cx - 0.115)}] $bottom_y-0.115 \
                        [expr {max($pads_x2, $cx + 0.115)}] $bottom_y+0.115
            rect metal1 $cx-0.115 $bottom_y-0.115 $cx+0.115 $bar_high
        }
        set gx [expr {$x0 + $gate_column}]
        set bar_x1 [expr {min($bar_x1, $gx - 0.18)}]
        set bar_x2 [expr {max($bar_x2, $gx + 0.18)}]
        rect metal1 $bar_x1 $bar_low $bar_x2 $bar_high
        if {[dict exists $buses $gate]} {
            set bus_y [expr {$row_top + [dict get $buses $gate]}]
            rect metal1 $gx-0.13 $bus_y-0.19 $gx+0.13 $bar_high
            cut via1 $gx $bus_y 0.26
            dict lappend bus_x $gate $gx
        } elseif {$gate eq $join_net} {
            set join_x1 [expr {min($join_x1, $bar_x1)}]
            set join_x2 [expr {max($join_x2, $bar_x2)}]
            lappend join_pins $gx
        } else {
            add_pin $gx [expr {$y0 + $pad_y}] $gate m1
        }
        lappend pins_x $gx
        set device_pins($name) [lsort -real $pins_x]

        set row_bottom [expr {min($row_bottom, $y0 + $oy1)}]
        set last_right [expr {$x0 + $right}]
        set x $last_right
        set previous_model $model
    }
    if {$well_start ne ""} {
        lappend wells [list $well_start [expr {$last_right + 0.3}]]
    }

    # buses below the pins
    set spans [dict create]
    dict for {net xs} $bus_x {
        set y [expr {$row_top + [dict get $buses $net]}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        rect metal2 $x1 $y-0.16 $x2 $y+0.16
        dict set spans $net [list $x1 $x2]
    }

    # one n-well for each run of pfets and n-taps
    foreach well $wells {
        lassign $well wx1 wx2
        rect nwell $wx1 $row_bottom-0.3 $wx2 $row_top+0.1
    }
    return [list $row_bottom $last_right $axis $spans]
}

# save under the build folder without renaming the cell
proc save_cell {cell} {
    global out_dir
    set here [pwd]
    cd $out_dir
    save $cell
    cd $here
}

proc draw_row {cell items} {
    global row_pins out_dir
    set row_pins {}
    load $cell -silent
    lassign [place_row $items] bottom right axis spans
    save_cell $cell
    return [list $bottom $right $axis $row_pins $spans]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt  sky130_fd_pr__nfet_01v8_lvt

proc alternate {nf even odd} {
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? $odd : $even}]
    }
    return $nets
}

# Items of the right half are mirrored, with their nets listed left to right.
proc mirror {items} {
    set result {}
    foreach item [lreverse $items] {
        if {[lindex $item 0] eq "mos"} {
            lset item 7 [lreverse [lindex $item 7]]
            lappend item flip
        }
        lappend result $item
    }
    return $result
}

# trim bank of one side: bit b has 2^b fingers of 0.42 um, with taps
# close enough for the latch-up rule
proc trim_bank {side node line} {
    global nfet
    set items {}
    foreach b {5 4 3 2 1 0} {
        set nf [expr {1 << $b}]
        lappend items [list mos xc${side}$b $nfet 0.42 0.15 $nf $node \
                           [alternate $nf ${line}$b ${line}$b]]
        if {$b in {5 4 2}} {
            lappend items ptap
        }
    }
    return $items
}

# trim line drivers: bits 4 and 5 are drawn as two fingers
proc drivers {stage input output type} {
    global nfet pfet
    set items {}
    foreach b {5 4 3 2 1 0} {
        set w [lindex {0.42 0.42 0.84 1.68 3.36 6.72} $b]
        set nf [expr {$b >= 4 ? 2 : 1}]
        set w [expr {$w / $nf}]
        set model [expr {$type eq "p" ? $pfet : $nfet}]
        set rail [expr {$type eq "p" ? "vdd" : "vss"}]
        lappend items [list mos x${stage}$b$type $model $w 0.15 $nf ${input}$b \
                           [alternate $nf $rail ${output}$b]]
    }
    return $items
}

# Half of the core, listed from the trim bank towards the axis
proc core_half {side} {
    global nfet pfet lvt
    set p        [expr {$side eq "p"}]
    set half     [expr {$p ? "a" : "b"}]
    set index    [expr {$p ? 1 : 2}]
    set d        [expr {$p ? "dip" : "din"}]
    set o        [expr {$p ? "outp" : "outn"}]
    set r        [expr {$p ? "vrp" : "vrn"}]
    set v        [expr {$p ? "vbp" : "vbn"}]
    set inverter [expr {$p ? "xni" : "xnn"}]
    return [list \
        {ntap} \
        [list mos xrd$side     $pfet 1    0.15 1 ck    [list vdd $d]] \
        [list mos xro$side     $pfet 0.5  0.15 1 ck    [list vdd $o]] \
        [list mos xmpp_$half   $pfet 0.5  0.15 1 outn  {vdd outp}] \
        [list mos xmpn_$half   $pfet 0.5  0.15 1 outp  {vdd outn}] \
        [list mos xrs$side     $pfet 2    0.15 1 ck    [list vdd $r]] \
        [list mos ${inverter}p $pfet 1    0.15 1 $r    [list vdd ${r}b]] \
        [list mos xtp$side     $pfet 4    0.15 1 rngb  [list $v $r]] \
        {ptap} \
        [list mos ${inverter}n $nfet 0.5  0.15 1 $r    [list vss ${r}b]] \
        [list mos xpd$side     $nfet 0.42 0.15 1 rngb  [list vss $v]] \
        [list mos xms$side     $nfet 4    0.15 1 ck    [list vss ts$side]] \
        [list mos xtn$side     $nfet 2    0.15 1 rng   [list $v $r]] \
        [list mos xdum_t$index $lvt  4    0.3  1 vss   {vss vss}] \
        [list mos xmtn_$half   $lvt  4    0.3  2 vtail {tsn vrn tsn}] \
        [list mos xmtp_$half   $lvt  4    0.3  2 vtail {tsp vrp tsp}] \
        [list mos xmlp_$half   $nfet 0.5  0.15 1 outn  {dip outp}] \
        [list mos xmln_$half   $nfet 0.5  0.15 1 outp  {din outn}] \
        [list mos xmdp_$half   $lvt  1.75 0.3  1 vinp  {vrpb vrpb}] \
        [list mos xmdn_$half   $lvt  1.75 0.3  1 vinn  {vrnb vrnb}] \
        [list mos xdum_i$index $lvt  2    0.3  1 vss   {vss vss}] \
        [list mos xmip_$half   $lvt  2    0.3  2 vinp  {vrp dip vrp}] \
        [list mos xmin_$half   $lvt  2    0.3  2 vinn  {vrn din vrn}]]
}

# row A: trim banks and core, each pair of the core ABBA about the axis
set row_a [concat \
    {{ptap} {join dip last}} \
    [trim_bank p dip trimb] \
    {{join end} {ptap}} \
    [core_half p] \
    {{ptap axis}} \
    [mirror [core_half n]] \
    {{ptap} {join din first}} \
    [mirror [trim_bank n din trimd]] \
    {{join end} {ptap}}]

# row B: trim line drivers and the rng inverter
set row_b [concat \
    {{ntap}} \
    [drivers dp trim trimb p] \
    {{ntap}} \
    {{ptap}} \
    [drivers dp trim trimb n] \
    {{ptap axis}} \
    [mirror [drivers dn trimb trimd n]] \
    {{ptap}} \
    {{ntap}} \
    [mirror [drivers dn trimb trimd p]] \
    [list [list mos xip $pfet 0.84 0.15 1 rng {vdd rngb}]] \
    {{ntap}} \
    [list [list mos xin $nfet 0.42 0.15 1 rng {vss rngb}]] \
    {{ptap}}]

# ------------------------------------------------------------------------------
# Reference and decoupling capacitors
# ------------------------------------------------------------------------------

# Under channel A, left to right: range B plate on vbp, vrp plate,
# vrn plate, range B plate on vbn. The level decoupling capacitor stands
# left of the rows. Every bottom plate is on vss.
set capacitors {
    {xcbp vbp 3.90}
    {xcap vrp 3.89}
    {xcan vrn 2}
    {xcbn vbn 2}
}
set decap {xcdec vtail 22}

proc cap_geometry {name} {
    global cell_geometry
    set layers $cell_geometry($name)
    return [dict create \
        plate  [bounds [dict get $layers metal3]] \
        top    [bounds [dict get $layers mimcapcontact]] \
        bottom [bounds [dict get $layers via3]]]
}

# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

# Source nodes and tail nodes run on metal2 buses under the pins of row A,
# at these heights below the row top, and never enter the channel.
set buses_a [dict create vrp -1.2 vrn -2.2 tsp -3.2 tsn -4.1]
set buses $buses_a
lassign [draw_row comparator_top_row_a $row_a] bottom_a right_a axis_a pins_a spans_a
set buses [dict create]
lassign [draw_row comparator_top_row_b $row_b] bottom_b right_b axis_b pins_b

set cap_cells {}
foreach cap $capacitors {
    lassign $cap name net side
    set cell [make_cell sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    lappend cap_cells [list $name $net $cell [cap_geometry $cell]]
}

# Both rows and the reference capacitors are centred on one vertical axis.
load comparator_top -silent
set axis [grid [expr {max($axis_a, $axis_b)}]]
set offset_a [grid [expr {$axis - $axis_a}]]
set offset_b [grid [expr {$axis - $axis_b}]]

# Each source-node bus ends in a via stack just beyond its outer strip,
# and a metal4 strap joins the stack to the top plate of its capacitor.
# The plate keeps the 1.34 um that Magic asks between a MIM cap and
# unrelated metal3. Left plates are mirrored, so every top plate faces
# the axis and every bottom-plate contact faces outwards.
set stacks [dict create]
lassign [dict get $spans_a vrp] x1 x2
dict set stacks vrp [grid [expr {$x1 + $offset_a - 0.45}]]
lassign [dict get $spans_a vrn] x1 x2
dict set stacks vrn [grid [expr {$x2 + $offset_a + 0.45}]]

set places [dict create]
lassign [dict get [lindex $cap_cells 1 3] plate] px1 py1 px2 py2
dict set places xcap [expr {[dict get $stacks vrp] - 1.45 + $px1}]
set left_edge [expr {[dict get $places xcap] - $px2 - 2.0}]
lassign [dict get [lindex $cap_cells 0 3] plate] px1 py1 px2 py2
dict set places xcbp [expr {$left_edge + $px1}]
lassign [dict get [lindex $cap_cells 2 3] plate] px1 py1 px2 py2
dict set places xcan [expr {[dict get $stacks vrn] + 1.45 - $px1}]
set right_edge [expr {[dict get $places xcan] + $px2 + 2.0}]
lassign [dict get [lindex $cap_cells 3 3] plate] px1 py1 px2 py2
dict set places xcbn [expr {$right_edge - $px1}]

# Plates hang 1 um below the top of row A, clear of its pins. Drops of the
# range B plates and of every bottom plate rise to channel A.
set cap_top -1.0
set cap_places {}
set drops {}
set contacts [dict create]
foreach cap $cap_cells {
    lassign $cap name net cell geometry
    lassign [dict get $geometry plate] px1 py1 px2 py2
    lassign [dict get $geometry top] tx1 ty1 tx2 ty2
    lassign [dict get $geometry bottom] bx1 by1 bx2 by2
    set sign [expr {$name in {xcap xcbp} ? -1 : 1}]
    set x0 [grid [dict get $places $name]]
    set y0 [grid [expr {$cap_top - $py2}]]
    set top_x [grid [expr {$x0 + $sign * ($tx1 + $tx2) / 2.0}]]
    set top_y [expr {$y0 + ($ty1 + $ty2) / 2.0}]
    if {$net in {vrp vrn}} {
        dict set contacts $net [list $top_x $top_y]
    } else {
        lappend drops [list $top_x $net $top_y]
    }
    lappend drops [list [grid [expr {$x0 + $sign * ($bx1 + $bx2) / 2.0}]] vss [expr {$y0 + ($by1 + $by2) / 2.0}]]
    lappend cap_places [list $name $cell $x0 $y0 [expr {$sign < 0 ? "h" : ""}]]
}

# The decoupling capacitor is mirrored so that its bottom-plate contact
# faces outwards. The vss track runs into its metal3 plate, and the vtail
# track ends on a metal4 strap to its top plate. Other metal3 and metal4
# keep 1.5 um from it.
set leftmost 1e9
foreach pin [concat $pins_a $pins_b] {
    set leftmost [expr {min($leftmost, [lindex $pin 0] + min($offset_a, $offset_b))}]
}
lassign $decap decap_name decap_net decap_side
set decap_cell [make_cell sky130_fd_pr__cap_mim_m3_1 w $decap_side l $decap_side]
set decap_geometry [cap_geometry $decap_cell]
set decap_plate [dict get $decap_geometry plate]
set decap_top [dict get $decap_geometry top]
set decap_edge [grid [expr {$leftmost - 2.4}]]
set decap_x [grid [expr {$decap_edge + [lindex $decap_plate 0]}]]
set decap_top_x [grid [expr {$decap_x - ([lindex $decap_top 0] + [lindex $decap_top 2]) / 2.0}]]
set keep_left [expr {$decap_edge + 2.6}]

# channel 0 lies above row A, channel 1 above row B
set channel_pins [list {} {}]
foreach pin $pins_a {
    lassign $pin x y net kind
    lset channel_pins 0 end+1 [list [expr {$x + $offset_a}] $y $net $kind]
}
foreach pin $pins_b {
    lassign $pin x y net kind
    lset channel_pins 1 end+1 [list [expr {$x + $offset_b}] $y $net $kind]
}
foreach drop $drops {
    lassign $drop x net y
    lset channel_pins 0 end+1 [list $x $y $net m4]
}
lset channel_pins 1 end+1 [list [grid [expr {$decap_edge + 1.6}]] $decap_top_x $decap_net strap]
lset channel_pins 1 end+1 [list [grid [expr {$decap_edge - 0.3}]] 0 vss plate]

# matched nets, each pair routed as mirror images about the axis
set pairs {
    {dip din} {outp outn} {vinp vinn} {vbp vbn} {vrpb vrnb}
    {trimb0 trimd0} {trimb1 trimd1} {trimb2 trimd2}
    {trimb3 trimd3} {trimb4 trimd4} {trimb5 trimd5}
}

# ------------------------------------------------------------------------------
# Trunks between channels
# ------------------------------------------------------------------------------

# A net with pins in both channels gets a metal4 trunk. Trunks keep their
# pitch and stay clear of the capacitor drops, and a pair's trunks mirror.
set net_x [dict create]
set net_channels [dict create]
foreach channel {0 1} {
    foreach pin [lindex $channel_pins $channel] {
        lassign $pin x y net kind
        dict lappend net_x $net $x
        if {![dict exists $net_channels $net] || $channel ni [dict get $net_channels $net]} {
            dict lappend net_channels $net $channel
        }
    }
}
# The metal4 jumpers of the pairs that swap tracks block the axis.
set blocked [list [expr {$axis - 0.8}] $axis [expr {$axis + 0.8}]]
foreach drop $drops {
    lappend blocked [lindex $drop 0]
}

proc is_free {x} {
    global blocked trunk_pitch keep_left
    if {$x < $keep_left} {
        return 0
    }
    foreach b $blocked {
        if {abs($x - $b) < $trunk_pitch - 0.001} {
            return 0
        }
    }
    return 1
}

proc mean_x {net} {
    global net_x
    set xs [dict get $net_x $net]
    return [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
}

set trunks {}
set paired {}
foreach pair $pairs {
    lassign $pair p n
    if {![dict exists $net_channels $p] || [llength [dict get $net_channels $p]] < 2} {
        continue
    }
    set mean_p [mean_x $p]
    set mean_n [mean_x $n]
    set want [expr {min(($mean_p + 2 * $axis - $mean_n) / 2.0, $axis - $trunk_pitch)}]
    for {set step 0} {1} {incr step} {
        set x [grid [expr {$want - 0.1 * $step}]]
        set mirror_x [grid [expr {2 * $axis - $x}]]
        if {[is_free $x] && [is_free $mirror_x]} {
            break
        }
    }
    lappend trunks [list $p $x] [list $n $mirror_x]
    lappend blocked $x $mirror_x
    lappend paired $p $n
}
dict for {net channels} $net_channels {
    if {[llength $channels] < 2 || $net in $paired} {
        continue
    }
    set want [mean_x $net]
    for {set step 0} {1} {incr step} {
        set offset [expr {($step % 2) ? ($step + 1) / 2 : -$step / 2}]
        set x [grid [expr {$want + 0.1 * $offset}]]
        if {[is_free $x]} {
            break
        }
    }
    lappend trunks [list $net $x]
    lappend blocked $x
}
foreach trunk $trunks {
    lassign $trunk net x
    foreach channel {0 1} {
        lset channel_pins $channel end+1 [list $x 0 $net trunk]
    }
}

# ------------------------------------------------------------------------------
# Track assignment
# ------------------------------------------------------------------------------

# Pairs take equal spans mirrored about the axis. A pair that spans the
# axis takes two new tracks and swaps them there, so each net sees the same
# neighbours as its partner. A pair whose nets lie on opposite sides of the
# axis shares the lowest track that is free on both sides. The other nets
# fill the lowest track where their span is free. A track is
# {index x1 x2 index_right}.
proc free_track {used intervals} {
    for {set t 0} {$t < [llength $used]} {incr t} {
        set free 1
        foreach want $intervals {
            lassign $want x1 x2
            foreach interval [lindex $used $t] {
                lassign $interval u1 u2
                if {$x1 < $u2 + 0.4 && $x2 > $u1 - 0.4} {
                    set free 0
                }
            }
        }
        if {$free} {
            return $t
        }
    }
    return [llength $used]
}

proc assign_tracks {pins} {
    global pairs axis
    set spans [dict create]
    foreach pin $pins {
        lassign $pin x y net kind
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set tracks [dict create]
    set used {}
    foreach pair $pairs {
        lassign $pair p n
        if {![dict exists $spans $p] || ![dict exists $spans $n]} {
            continue
        }
        lassign [dict get $spans $p] p1 p2
        lassign [dict get $spans $n] n1 n2
        set x1 [expr {min($p1, 2 * $axis - $n2) - 0.3}]
        set x2 [expr {max($p2, 2 * $axis - $n1) + 0.3}]
        set m1 [expr {2 * $axis - $x2}]
        set m2 [expr {2 * $axis - $x1}]
        dict unset spans $p
        dict unset spans $n
        if {$x1 < $axis - 1.5 && $x2 > $axis + 1.5} {
            set lower [llength $used]
            set upper [expr {$lower + 1}]
            dict set tracks $p [list $lower $x1 $x2 $upper]
            dict set tracks $n [list $upper $m1 $m2 $lower]
            lappend used [list [list $x1 $m2]] [list [list $m1 $x2]]
        } elseif {$x2 + 0.4 < $m1} {
            set t [free_track $used [list [list $x1 $x2] [list $m1 $m2]]]
            if {$t == [llength $used]} {
                lappend used {}
            }
            dict set tracks $p [list $t $x1 $x2 $t]
            dict set tracks $n [list $t $m1 $m2 $t]
            lset used $t end+1 [list $x1 $x2]
            lset used $t end+1 [list $m1 $m2]
        } else {
            foreach net [list $p $n] span [list [list $x1 $x2] [list $m1 $m2]] {
                set t [free_track $used [list $span]]
                if {$t == [llength $used]} {
                    lappend used {}
                }
                dict set tracks $net [list $t {*}$span $t]
                lset used $t end+1 $span
            }
        }
    }
    set order {}
    dict for {net span} $spans {
        lassign $span x1 x2
        set x1 [expr {$x1 - 0.3}]
        set x2 [expr {max($x2 + 0.3, $x1 + 0.9)}]
        lappend order [list $net $x1 $x2]
    }
    foreach item [lsort -real -index 1 $order] {
        lassign $item net x1 x2
        set t [free_track $used [list [list $x1 $x2]]]
        if {$t == [llength $used]} {
            lappend used {}
        }
        lset used $t end+1 [list $x1 $x2]
        dict set tracks $net [list $t $x1 $x2 $t]
    }
    return [list [llength $used] $tracks]
}

lassign [assign_tracks [lindex $channel_pins 0]] count_a tracks_a

lassign [assign_tracks [lindex $channel_pins 1]] count_b tracks_b

proc track_y {base index} {
    global track_pitch
    return [grid [expr {$base + 0.35 + $index * $track_pitch}]]
}

# track of a net at x, on either side of the axis
proc pin_track {track x} {
    global axis
    lassign $track index x1 x2 index_right
    return [expr {$x < $axis ? $index : $index_right}]
}

# vertical stack
set base_a 0.6
set top_a [expr {$base_a + $count_a * $track_pitch + 0.3}]
set row_b_top [expr {$top_a + 0.8 - $bottom_b}]
set base_b [expr {$row_b_top + 0.6}]
set top_b [expr {$base_b + $count_b * $track_pitch + 0.3}]

box 0 0 0 0
getcell comparator_top_row_a child 0 0 parent ${offset_a}um 0um
identify xrow_a
getcell comparator_top_row_b child 0 0 parent ${offset_b}um [grid $row_b_top]um
identify xrow_b

foreach place $cap_places {
    lassign $place name cell x0 y0 flip
    getcell $cell {*}$flip child 0 0 parent ${x0}um ${y0}um
    identify $name
}
set decap_y [grid [expr {$top_b - [lindex $decap_plate 3]}]]
getcell $decap_cell h child 0 0 parent ${decap_x}um ${decap_y}um
identify $decap_name
foreach net [list vss $decap_net] {
    set y [track_y $base_b [lindex [dict get $tracks_b $net] 0]]
    if {$y < $decap_y + [lindex $decap_top 1] + 0.5 || $y > $decap_y + [lindex $decap_top 3] - 0.5} {
        error "the $net track misses the plates of $decap_name"
    }
}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

proc route_channel {pins tracks base row_y} {
    global via1_size via2_size via3_size stub_width track_width trunk_width axis
    set half [expr {$track_width / 2.0}]
    dict for {net track} $tracks {
        lassign $track index x1 x2 index_right
        set y [track_y $base $index]
        if {$index == $index_right} {
            rect metal3 $x1+0.05 $y-$half $x2-0.05 $y+$half
            continue
        }

        # The net rising at the axis jumps over its partner's metal3 jog in
        # metal4.
        set y_right [track_y $base $index_right]
        if {$index < $index_right} {
            rect metal3 $x1+0.05 $y-$half $axis-0.6 $y+$half
            rect metal3 $axis+0.6 $y_right-$half $x2-0.05 $y_right+$half
            cut via3 [expr {$axis - 0.8}] $y $via3_size
            cut via3 [expr {$axis + 0.8}] $y_right $via3_size
            rect metal4 $axis-1.0 $y-$half $axis-0.6 $y_right+$half
            rect metal4 $axis-1.0 $y_right-$half $axis+1.0 $y_right+$half
        } else {
            rect metal3 $x1+0.05 $y-$half $axis+0.2 $y+$half
            rect metal3 $axis-0.2 $y_right-$half $x2-0.05 $y_right+$half
            rect metal3 $axis-0.2 $y_right-$half $axis+0.2 $y+$half
        }
    }
    foreach pin $pins {
        lassign $pin x y net kind
        set ty [track_y $base [pin_track [dict get $tracks $net] $x]]
        set half [expr {$stub_width / 2.0}]
        switch $kind {
            m1 {
                set y [expr {$y + $row_y}]
                cut via1 $x $y $via1_size
                rect metal2 $x-$half $y-0.18 $x+$half $ty+0.19
                cut via2 $x $ty $via2_size
            }
            m4 {
                cut via3 $x $ty $via3_size
                set half [expr {$trunk_width / 2.0}]
                rect metal4 $x-$half [expr {min($y, $ty - 0.26)}] $x+$half [expr {max($y, $ty + 0.26)}]
            }
            trunk {
                cut via3 $x $ty $via3_size
            }
            strap {
                cut via3 $x $ty $via3_size
                set half [expr {$trunk_width / 2.0}]
                rect metal4 [expr {min($x, $y) - $half}] $ty-$half [expr {max($x, $y) + $half}] $ty+$half
            }
        }
    }
}

route_channel [lindex $channel_pins 0] $tracks_a $base_a 0.0

# via stacks from the source-node buses to their top plates
dict for {net x} $stacks {
    set y [dict get $buses_a $net]
    lassign [dict get $spans_a $net] x1 x2
    rect metal2 [expr {min($x, $x1 + $offset_a) - 0.24}] $y-0.16 [expr {max($x, $x2 + $offset_a) + 0.24}] $y+0.16
    cut via2 $x $y $via2_size
    rect metal3 $x-0.2 $y-0.35 $x+0.2 $y+0.35
    cut via3 $x $y $via3_size
    lassign [dict get $contacts $net] cx cy
    set half [expr {$trunk_width / 2.0}]
    rect metal4 $x-$half [expr {min($y, $cy) - $half}] $x+$half [expr {max($y, $cy) + $half}]
    rect metal4 [expr {min($x, $cx) - $half}] $cy-$half [expr {max($x, $cx) + $half}] $cy+$half
}

route_channel [lindex $channel_pins 1] $tracks_b $base_b $row_b_top

foreach trunk $trunks {
    lassign $trunk net x
    set y1 [track_y $base_a [pin_track [dict get $tracks_a $net] $x]]
    set y2 [track_y $base_b [pin_track [dict get $tracks_b $net] $x]]
    set half [expr {$trunk_width / 2.0}]
    rect metal4 $x-$half $y1-0.26 $x+$half $y2+0.26
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set ports {vinp vinn ck outp outn rng trim0 trim1 trim2 trim3 trim4 trim5 vtail vdd vss}
set index 1
# Each port label sits near the left end of its track.
foreach port $ports {
    if {[dict exists $tracks_a $port]} {
        lassign [dict get $tracks_a $port] track x1 x2
        set y [track_y $base_a $track]
    } else {
        lassign [dict get $tracks_b $port] track x1 x2
        set y [track_y $base_b $track]
    }
    set xc [expr {$x1 + 0.45}]
    box [grid $xc-0.1]um [grid $y-0.1]um [grid $xc+0.1]um [grid $y+0.1]um
    label $port c metal3
    port make $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

save_cell comparator_top
gds write [file join $out_dir comparator_top.gds]
quit -noprompt

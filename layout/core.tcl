#------------------------------------------------------------------------------
# core.tcl   Magic drawing of the oscillator core
#------------------------------------------------------------------------------

#==============================================================================
# Device table
#==============================================================================
# Sizes are read from the netlists at run time. Each layout device names the
# subcircuit and instance that it draws, and the finger count of one drawn
# unit. A device is drawn as w/nf-wide fingers grouped into units of
# unit_fingers, so a change of w, l, nf or m in the netlist redraws itself.

set netlists {netlist/gain_chain.spice netlist/varactor.spice}

#    layout name  subcircuit    instance  unit_fingers
set device_table {
    stage1_n      gain_chain    xm1n      1
    stage1_p      gain_chain    xm1p      1
    stage1_rn     gain_chain    xr1n      -
    stage1_rp     gain_chain    xr1p      -
    stage1_cs0    gain_chain    xc1s0     -
    stage1_cs1    gain_chain    xc1s1     -
    stage1_c      gain_chain    xc1p      -
    stage1_rb     gain_chain    xr1b      -
    stage1_rf     gain_chain    xr1f      -
    stage2_n      gain_chain    xm2n      1
    stage2_p      gain_chain    xm2p      1
    stage2_rn     gain_chain    xr2n      -
    stage2_rp     gain_chain    xr2p      -
    stage2_c      gain_chain    xc2p      -
    stage2_rb     gain_chain    xr2b      -
    stage2_rg     gain_chain    xr2g      -
    stage2_cm0    gain_chain    xc2m0     -
    stage2_cm1    gain_chain    xc2m1     -
    phase_r       gain_chain    xr2f      -
    trim0_r       gain_chain    xr2t0     -
    trim0_n       gain_chain    xs2t0     1
    trim0_p       gain_chain    xs2p0     1
    trim0_in      gain_chain    xi2n0     1
    trim0_ip      gain_chain    xi2p0     1
    trim1_r       gain_chain    xr2t1     -
    trim1_n       gain_chain    xs2t1     1
    trim1_p       gain_chain    xs2p1     1
    trim1_in      gain_chain    xi2n1     1
    trim1_ip      gain_chain    xi2p1     1
    trim2_r       gain_chain    xr2t2     -
    trim2_n       gain_chain    xs2t2     1
    trim2_p       gain_chain    xs2p2     1
    trim2_in      gain_chain    xi2n2     1
    trim2_ip      gain_chain    xi2p2     1
    stage3_cn     gain_chain    xc3n      -
    stage3_cp     gain_chain    xc3p      -
    stage3_rf     gain_chain    xr3f      -
    stage3_rb     gain_chain    xr3b      -
    segment_n     gain_segment  xmn       1
    segment_rn    gain_segment  xrn       -
    segment_sn    gain_segment  xsn       1
    segment_p     gain_segment  xmp       1
    segment_rp    gain_segment  xrp       -
    segment_sp    gain_segment  xsp       1
    segment_in    gain_segment  xin_n     1
    segment_ip    gain_segment  xin_p     1
    bank_block    varactor      xblock_m3 -
    bank_block2   varactor      xblock_m4 -
    bank_gate_r   varactor      xgate     -
    bank_filt_c   varactor      xfilt     -
    bank_feed_r   varactor      xfeed     -
    bank          varactor      xbank     60
    bank_return   varactor      xreturn_m3 -
    bank_return2  varactor      xreturn_m4 -
    bank_tune_r   varactor      xtune     -
}

# Stage-3 segment order along a row. A device with an even finger count
# takes this order and its mirror in turn, so that every segment has its
# centroid at the row centre. Back-off turns seg7 off first, then seg6,
# seg5 and seg4, and each pair it removes sits at mirrored places.
set segment_order {7 0 5 2 3 4 1 6}

# Nets of the gain chain by stage. Wires of different stages keep apart,
# because a few femtofarads from a later stage back to an earlier one
# change the loop phase and take most of -Re(Zc).
set stage_of {
    xin 0  g1p 0  s1n 0  s1p 0
    n1  1  g2p 1  s2n 1  s2p 1
    n2  2  m2  2  g3n 2  g3p 2  t0 2  t1 2  t2 2
    xout 3
}
set stage_space 4

# Nets of one stage that still take no neighbouring tracks. Coupling from n2
# to m2 bypasses the phase resistor.
set kept_apart {{m2 n2}}

#==============================================================================
# Geometry rules
#==============================================================================
set grid           0.005
set stub_width     0.16
set track_width    0.4
set track_pitch    1.2
set tight_pitch    0.7
set trunk_width    0.4
set trunk_pitch    0.7
set trunk_estimate 15.0
set power_width    1.6
set row_gap        0.6
set device_gap     1.2

#==============================================================================
# Netlist reading
#==============================================================================
proc read_sizes {files} {
    set sizes [dict create]
    foreach file $files {
        set handle [open $file]
        set text [string map {"\n+" " "} [read $handle]]
        close $handle
        set subcircuit ""
        foreach line [split $text \n] {
            regsub {\$.*} $line {} line
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] == 0 || [string index $line 0] eq "*"} { continue }
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} { set subcircuit [lindex $words 1]; continue }
            if {$first eq ".ends"} { set subcircuit ""; continue }
            if {$subcircuit eq "" || [string index $first 0] ne "x"} { continue }
            set values [dict create nf 1 m 1]
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set values [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            dict set values model [lindex $nodes end]
            dict set values nodes [lrange $nodes 0 end-1]
            dict set sizes $subcircuit [lindex $words 0] $values
        }
    }
    return $sizes
}

set sizes [read_sizes $netlists]
foreach {name subcircuit instance unit_fingers} $device_table {
    set device($name) [dict get $sizes $subcircuit $instance]
    dict set device($name) unit_fingers $unit_fingers
}

#==============================================================================
# Paint primitives
#==============================================================================
proc to_grid {value} {
    return [expr {round($value / $::grid)}]
}

# With ::dry set, nothing is painted or placed, so that an item can be
# measured by drawing it once at the origin.
set dry 0

proc rect {layer x1 y1 x2 y2} {
    if {$::dry} { return }
    box values [to_grid $x1] [to_grid $y1] [to_grid $x2] [to_grid $y2]
    paint $layer
}

# Centred shapes are built in grid units from a snapped centre, so that a
# via never loses a grid step to rounding and drops its cut.
proc square {layer x y half_x half_y} {
    if {$::dry} { return }
    set cx [to_grid $x]
    set cy [to_grid $y]
    set hx [to_grid $half_x]
    set hy [to_grid $half_y]
    box values [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]
    paint $layer
}

# via1 pads are longer in y to give the one-sided enclosure
proc via1 {x y} {
    square m1 $x $y 0.13 0.19
    square m2 $x $y 0.13 0.19
    square via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.19 0.19
    square m3 $x $y 0.2 0.2
    square via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.2 0.2
    square m4 $x $y 0.2 0.2
    square via3 $x $y 0.16 0.16
}

#==============================================================================
# Kit device cells
#==============================================================================
# Each generated cell is saved and its contacts read back from the .mag
# file, which gives the terminal positions without knowing the generator.

proc cell_rects {cell} {
    set handle [open $cell.mag]
    set layer ""
    set rects {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects $layer [list [expr {$x1 * $::grid}] [expr {$y1 * $::grid}] \
                                       [expr {$x2 * $::grid}] [expr {$y2 * $::grid}]]
        }
    }
    close $handle
    return $rects
}

proc bounds {rects {layers {}}} {
    set box {1e9 1e9 -1e9 -1e9}
    foreach {layer rect} $rects {
        if {$layer eq "checkpaint" || ($layers ne {} && [lsearch $layers $layer] < 0)} { continue }
        lassign $rect x1 y1 x2 y2
        lassign $box a b c d
        set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    return $box
}

# the generator names a cell by a hash of its parameters, so each one is
# made once and reused
proc make_cell {model parameters} {
    set key [list $model $parameters]
    if {![info exists ::made($key)]} {
        set cell [magic::gencell_makecell sky130::$model {*}$parameters]
        load $cell
        save $cell
        set ::made($key) $cell
    }
    return $::made($key)
}

# one MOS unit: strips left to right, gate pads at the bottom
proc mos_cell {model w l fingers} {
    set cell [make_cell $model [list w $w l $l nf $fingers guard 0 topc 0 botc 1]]
    set rects [cell_rects $cell]
    set strips {}
    set gates {}
    foreach {layer rect} $rects {
        if {$layer ne "viali"} { continue }
        lassign $rect x1 y1 x2 y2
        if {$y2 - $y1 > 0.5 * $w} {
            lappend strips [list [expr {($x1 + $x2) / 2}] $y1 $y2]
        } else {
            lappend gates [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
    }
    set well [expr {[string match *pfet* $model] ? "p" : "n"}]
    set diffusion [bounds $rects {ndiff pdiff ndiffc pdiffc nmos pmos nmoslvt pmoslvt}]
    return [dict create cell $cell well $well strips [lsort -real -index 0 $strips] \
                gates [lsort -real -index 0 $gates] box [bounds $rects] \
                diffusion [list [lindex $diffusion 0] [lindex $diffusion 2]]]
}

# A width between the kit's fixed ones is drawn by a fixed-width generator
# with its width limit lifted. Magic extracts it as plain res_high_po.
proc resistor_cell {w l} {
    # The generator draws the body 0.16 um shorter than l, so l under
    # 0.51 um fails P+poly.1a. It is drawn as the netlist has it, for LVS.
    if {$l < 0.51} { puts "resistor w=$w l=$l is under the drawable length" }
    set model sky130_fd_pr__res_high_po_0p69
    set parameters [list w $w l $l guard 0 wmax $w]
    foreach {width suffix} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {abs($w - $width) < 0.005} {
            set model sky130_fd_pr__res_high_po_$suffix
            set parameters [list w $w l $l guard 0]
        }
    }
    set cell [make_cell $model $parameters]
    set rects [cell_rects $cell]
    set ends {}
    foreach {layer rect} $rects {
        if {$layer eq "viali"} { lappend ends $rect }
    }
    return [dict create cell $cell ends [lsort -real -index 1 $ends] box [bounds $rects]]
}

proc mim_cell {w l columns rows} {
    set cell [make_cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx $columns ny $rows]]
    set rects [cell_rects $cell]
    set plate 1e9
    set strip 1e9
    foreach {layer rect} $rects {
        if {$layer eq "mimcapcontact"} { set plate [expr {min($plate, [lindex $rect 1])}] }
        if {$layer eq "via3"} { set strip [expr {min($strip, [lindex $rect 1])}] }
    }
    return [dict create cell $cell rects $rects plate_bottom [list $plate $strip] \
                box [bounds $rects {metal3 metal4 mimcap}]]
}

#==============================================================================
# Rows and pins
#==============================================================================
# A row holds devices side by side. Every terminal ends in a pin at the
# bottom of the row, on metal2. The channel below the row gives each net a
# metal3 track, and every pin drops to its track on its own metal2 stub, so
# no two nets can meet. Nets used in more than one channel, and the ports,
# rise on metal4 trunks.

set pins {}

proc place {cell x y {orientation 0}} {
    if {$::dry} { return }
    box values [to_grid $x] [to_grid $y] [to_grid $x] [to_grid $y]
    getcell $cell child 0 0 parent [to_grid $x] [to_grid $y] $orientation
}

proc pin {net x y} {
    lappend ::pins [list $net $x $y]
}

# MOS units: nets is a list of {source drain gate} per unit. Units that all
# share one gate net share one gate bar, with a single gate stub at the left
# end, and stand at the diffusion space. Otherwise each unit gets its own bar
# and stub.
proc mos_row {info nets x y} {
    set strips [dict get $info strips]
    set gates [dict get $info gates]
    lassign [dict get $info box] bx1 by1 bx2 by2
    lassign [dict get $info diffusion] dx1 dx2
    set gate_y [lindex $gates 0 1]
    set first [lindex $strips 0 0]
    set last [lindex $strips end 0]
    set gate_x [expr {$first - 0.45}]
    set shared [expr {[llength [lsort -unique [lmap unit $nets {lindex $unit 2}]]] == 1}]
    if {$shared} {
        set pitch [expr {max($dx2 - $dx1 + 0.3, $last - $first + 0.46)}]
    } else {
        set pitch [expr {$last - $first + 0.45 + 0.26 + 0.25}]
    }

    # A drain (or else source) net common to every unit is strapped along
    # the top of strips longer than 1.5 um and dropped once at the right end,
    # away from the gate stub, so that its stubs do not run beside the others
    # down to the channel.
    set strapped -1
    set length [expr {[lindex $strips 0 2] - [lindex $strips 0 1]}]
    foreach side {1 0} {
        if {$strapped < 0 && $length > 1.5
                && [llength [lsort -unique [lmap unit $nets {lindex $unit $side}]]] == 1} {
            set strapped $side
        }
    }

    set origin_y [expr {$y + 0.75 + 0.17 - $gate_y}]
    set origin_x [expr {$x - $gate_x + 0.13}]
    set start_x $origin_x
    set pad_y [expr {$origin_y + $gate_y}]
    set strap_y [expr {$origin_y + [lindex $strips 0 2] - 0.19}]

    foreach unit $nets {
        lassign $unit source drain gate
        place [dict get $info cell] $origin_x $origin_y
        set index 0
        foreach strip $strips {
            lassign $strip strip_x strip_y1
            set net [expr {$index % 2 ? $drain : $source}]
            set px [expr {$origin_x + $strip_x}]
            if {$strapped == ($index % 2 ? 1 : 0)} {
                via1 $px $strap_y
            } else {
                set py [expr {$origin_y + $strip_y1 + 0.19}]
                via1 $px $py
                pin $net $px $py
            }
            incr index
        }
        set bar_x1 [expr {$origin_x + $gate_x}]
        set bar_x2 [expr {$origin_x + [lindex $gates end 0]}]
        if {!$shared || $origin_x == $start_x} {
            via1 $bar_x1 $pad_y
            pin $gate $bar_x1 $pad_y
        }
        if {!$shared} {
            rect m1 [expr {$bar_x1 - 0.13}] [expr {$pad_y - 0.115}] [expr {$bar_x2 + 0.1}] [expr {$pad_y + 0.115}]
        }
        set origin_x [expr {$origin_x + $pitch}]
    }
    if {$shared} {
        rect m1 [expr {$start_x + $gate_x - 0.13}] [expr {$pad_y - 0.115}] [expr {$bar_x2 + 0.1}] [expr {$pad_y + 0.115}]
    }
    set end [expr {$origin_x - $pitch + max($dx2, $last + 0.13) + 0.25}]
    if {$strapped >= 0} {
        set drop_x [expr {$end + 0.35}]
        set net [lindex $nets 0 $strapped]
        rect m2 [expr {$start_x + $first - 0.13}] [expr {$strap_y - 0.13}] [expr {$drop_x + 0.13}] [expr {$strap_y + 0.13}]
        rect m2 [expr {$drop_x - 0.08}] [expr {$pad_y - 0.3}] [expr {$drop_x + 0.08}] $strap_y
        square m2 $drop_x [expr {$pad_y - 0.3}] 0.13 0.19
        pin $net $drop_x [expr {$pad_y - 0.3}]
        set end [expr {$drop_x + 0.4}]
    }
    return [list $end [expr {$origin_y + $by2}]]
}

# Resistor laid on its side, so that both ends have their pins along the
# foot of the row. Which end takes which net does not matter.
proc resistor_place {info top bottom x y} {
    lassign [dict get $info box] bx1 by1 bx2 by2
    lassign [dict get $info ends] low high
    set origin_x [expr {$x - $by1 + 0.3}]
    set origin_y [expr {$y + 0.75 - $bx1}]
    place [dict get $info cell] $origin_x $origin_y 90
    foreach end [list $low $high] net [list $bottom $top] {
        lassign $end x1 y1 x2 y2
        set px [expr {$origin_x + ($y1 + $y2) / 2}]
        via1 $px $origin_y
        pin $net $px $origin_y
    }
    return [list [expr {$origin_x + $by2 + 0.3}] [expr {$origin_y + $bx2}]]
}

# MIM array: each column's lowest unit gets a metal4 tab from its top
# plate and one from its bottom-plate strip, and the tabs are joined below
proc mim_place {info top bottom x y} {
    lassign [dict get $info box] bx1 by1 bx2 by2
    set origin_x [expr {$x - $bx1 + 0.3}]
    set origin_y [expr {$y + 3.4 - $by1}]
    place [dict get $info cell] $origin_x $origin_y
    set plates {}
    set strips {}
    foreach {layer rect} [dict get $info rects] {
        lassign $rect x1 y1 x2 y2
        if {$layer eq "mimcapcontact" && abs($y1 - [lindex [dict get $info plate_bottom] 0]) < 0.01} {
            lappend plates [list [expr {$origin_x + ($x1 + $x2) / 2}] [expr {$origin_y + $y1}]]
        }
        if {$layer eq "via3" && abs($y1 - [lindex [dict get $info plate_bottom] 1]) < 0.01} {
            lappend strips [list [expr {$origin_x + ($x1 + $x2) / 2}] [expr {$origin_y + $y1}]]
        }
    }
    set edge [expr {$origin_y + $by1}]
    set bar_y [expr {$edge - 0.9}]
    set plate_y [expr {$edge - 2.4}]

    # bottom plates
    foreach strip $strips {
        lassign $strip sx sy
        rect m4 [expr {$sx - 0.24}] [expr {$bar_y - 0.25}] [expr {$sx + 0.24}] [expr {$sy + 0.2}]
        via3 $sx $bar_y
    }
    set xs [lsort -real -index 0 $strips]
    set first [lindex $xs 0 0]
    rect m3 [expr {$first - 0.25}] [expr {$bar_y - 0.25}] [expr {[lindex $xs end 0] + 0.25}] [expr {$bar_y + 0.25}]
    via2 $first $bar_y
    rect m2 [expr {$first - 0.08}] [expr {$y + 0.2}] [expr {$first + 0.08}] $bar_y
    pin $bottom $first [expr {$y + 0.3}]

    # top plates
    foreach plate $plates {
        lassign $plate px py
        rect m4 [expr {$px - 0.3}] [expr {$plate_y - 0.3}] [expr {$px + 0.3}] [expr {$py + 0.5}]
    }
    set xs [lsort -real -index 0 $plates]
    set first [lindex $xs 0 0]
    rect m4 [expr {$first - 0.3}] [expr {$plate_y - 0.3}] [expr {[lindex $xs end 0] + 0.3}] [expr {$plate_y + 0.3}]
    via3 $first $plate_y
    via2 $first $plate_y
    square m3 $first $plate_y 0.25 0.25
    rect m2 [expr {$first - 0.08}] [expr {$y + 0.2}] [expr {$first + 0.08}] $plate_y
    pin $top $first [expr {$y + 0.3}]

    # metal3 of other nets keeps 1.34 um from the capacitor (capm.11)
    return [list [expr {$origin_x + $bx2 + 0.3}] [expr {$origin_y + $by2 + 1.2}]]
}

# Stacked MIM array, drawn here because the kit has no stacked generator.
# Each unit is a capm of w by l on a shared metal3 plate and a capm2 of the
# same size on the shared metal4 plate, shifted 0.8 um to the right so that
# the capm contact strip at the left lies outside the capm2 (cap2m.8). The
# metal5 plates are one sheet, tied to the metal3 plate at the right end.
proc stack_cell {w l columns rows} {
    return [dict create w $w l $l columns $columns rows $rows \
                pitch_x [expr {$w + 0.9}] pitch_y [expr {$l + 0.9}]]
}

proc stack_place {info top bottom x y} {
    dict with info {}
    set ox [expr {$x + 0.5}]
    set oy [expr {$y + 2.6}]
    set right3 [expr {$ox + ($columns - 1) * $pitch_x + $w}]
    set right4 [expr {$right3 + 0.8}]
    set high [expr {$oy + ($rows - 1) * $pitch_y + $l}]

    # units
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set x1 [expr {$ox + $column * $pitch_x}]
            set y1 [expr {$oy + $row * $pitch_y}]
            rect mimcap $x1 $y1 [expr {$x1 + $w}] [expr {$y1 + $l}]
            rect mimcapcontact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x1 + 0.6}] [expr {$y1 + $l - 0.2}]
            rect mimcap2 [expr {$x1 + 0.8}] $y1 [expr {$x1 + 0.8 + $w}] [expr {$y1 + $l}]
            rect mimcap2contact [expr {$x1 + 1.0}] [expr {$y1 + 0.2}] [expr {$x1 + 0.6 + $w}] [expr {$y1 + $l - 0.2}]
        }
    }

    # plates
    rect m3 [expr {$ox - 0.14}] [expr {$oy - 0.14}] [expr {$right4 + 3.1}] [expr {$high + 0.14}]
    rect m4 [expr {$ox - 0.14}] [expr {$oy - 0.14}] [expr {$right4 + 0.14}] [expr {$high + 0.14}]
    rect m5 [expr {$ox + 0.88}] [expr {$oy + 0.08}] [expr {$right4 - 0.08}] [expr {$high - 0.08}]

    # metal5 to metal3 at the right, clear of the capm2 by the 1.34 um of cap2m.11
    set tie_y [expr {($oy + $high) / 2}]
    set tie_x [expr {$right4 + 2.2}]
    rect m4 [expr {$right4 + 1.4}] [expr {$tie_y - 1.6}] [expr {$right4 + 3.0}] [expr {$tie_y + 1.6}]
    rect m5 [expr {$right4 - 1.0}] [expr {$tie_y - 0.1}] [expr {$right4 + 3.1}] [expr {$tie_y + 1.5}]
    square via4 $tie_x [expr {$tie_y + 0.7}] 0.59 0.59
    via3 $tie_x [expr {$tie_y - 0.9}]

    # bottom pin from the metal3 plate
    set bx [expr {$ox + 1.0}]
    rect m3 [expr {$bx - 0.4}] [expr {$oy - 1.6}] [expr {$bx + 0.4}] $oy
    via2 $bx [expr {$oy - 1.2}]
    rect m2 [expr {$bx - 0.08}] [expr {$y + 0.2}] [expr {$bx + 0.08}] [expr {$oy - 1.2}]
    pin $bottom $bx [expr {$y + 0.3}]

    # top pin from the metal4 plate
    set tx [expr {$ox + 6.0}]
    set ty [expr {$oy - 1.8}]
    rect m4 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$tx + 0.3}] $oy
    via3 $tx $ty
    via2 $tx $ty
    square m3 $tx $ty 0.25 0.25
    rect m2 [expr {$tx - 0.08}] [expr {$y + 0.2}] [expr {$tx + 0.08}] $ty
    pin $top $tx [expr {$y + 0.3}]

    return [list [expr {$right4 + 4.6}] [expr {$high + 0.8}]]
}

#==============================================================================
# Taps
#==============================================================================
# A strip of substrate or well ties along the foot of a row, with its pin
# at the left end where no device has one.
proc tap_strip {kind net x1 x2 y} {
    set diffusion [expr {$kind eq "p" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "p" ? "nsc" : "psc"}]
    rect $diffusion $x1 $y $x2 [expr {$y + 0.41}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect li $x1 [expr {$y + 0.04}] $x2 [expr {$y + 0.37}]
    rect viali [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect m1 $x1 [expr {$y + 0.06}] $x2 [expr {$y + 0.35}]
    via1 [expr {$x1 + 0.3}] [expr {$y + 0.2}]
    pin $net [expr {$x1 + 0.3}] [expr {$y + 0.2}]
}

#==============================================================================
# Channels and trunks
#==============================================================================
proc channel {pins tracks trunk_x} {
    global stub_width track_width
    # stubs
    foreach item $pins {
        lassign $item net x y
        set track_y [dict get $tracks $net]
        rect m2 [expr {$x - $stub_width / 2}] $track_y [expr {$x + $stub_width / 2}] $y
        via2 $x $track_y
    }

    # tracks, joining every pin of a net and its trunk
    dict for {net track_y} $tracks {
        set xs {}
        foreach item $pins {
            if {[lindex $item 0] eq $net} { lappend xs [lindex $item 1] }
        }
        if {[dict exists $trunk_x $net]} {
            set tx [dict get $trunk_x $net]
            lappend xs $tx
            via3 $tx $track_y
        }
        set xs [lsort -real $xs]
        # 1 um at least, for the metal3 minimum area, grown on both sides so
        # that a track sharing the slot keeps its 0.3 um
        set grow [expr {max(0.25, (1.0 - [lindex $xs end] + [lindex $xs 0]) / 2)}]
        set x1 [expr {[lindex $xs 0] - $grow}]
        set x2 [expr {[lindex $xs end] + $grow}]
        rect m3 $x1 [expr {$track_y - $track_width / 2}] $x2 [expr {$track_y + $track_width / 2}]
    }

    # neighbouring pads of one net closer than the metal2 space are bridged,
    # where no stub of another net runs between them
    dict for {net track_y} $tracks {
        set crossing {}
        foreach item $pins {
            lassign $item other x
            if {[dict get $tracks $other] <= $track_y} { lappend crossing [list $x $other] }
        }
        set crossing [lsort -real -index 0 $crossing]
        for {set i 1} {$i < [llength $crossing]} {incr i} {
            lassign [lindex $crossing [expr {$i - 1}]] x1 net1
            lassign [lindex $crossing $i] x2 net2
            if {$net1 eq $net && $net2 eq $net && $x2 - $x1 < 0.6} {
                rect m2 $x1 [expr {$track_y - 0.19}] $x2 [expr {$track_y + 0.19}]
            }
        }
    }
}

#==============================================================================
# Row drawing
#==============================================================================
# Channels that carry an inner net of the gain chain keep the wide track
# pitch against coupling. The others, which hold only the pins, the bias and
# the varactor nets, are drawn at the tight pitch.
proc row_pitch {nets} {
    foreach net $nets {
        if {[dict exists $::stage_of $net] && $net ni {xin xout}} { return $::track_pitch }
    }
    return $::tight_pitch
}

# An item is {mos INFO UNIT_NETS BODY}, {res INFO TOP BOTTOM},
# {mim INFO TOP BOTTOM} or {cluster ITEMS}, which keeps its items side by
# side. A MOS item gets its own tap strip, with the pin at its left end, and
# a p item its own n-well.
proc item_nets {item} {
    switch [lindex $item 0] {
        cluster {
            set nets {}
            foreach part [lindex $item 1] { lappend nets {*}[item_nets $part] }
            return $nets
        }
        mos     { return [concat {*}[lindex $item 2] [lindex $item 3]] }
        res     -
        mim     -
        stack   { return [lrange $item 2 3] }
        default { return {} }
    }
}

proc draw_item {item x y} {
    lassign $item kind info
    switch $kind {
        cluster {
            set top $y
            foreach part $info {
                lassign [draw_item $part $x $y] end part_top
                set x [expr {$end + $::device_gap}]
                set top [expr {max($top, $part_top)}]
            }
            set result [list [expr {$x - $::device_gap}] $top]
        }
        mos {
            set result [mos_row $info [lindex $item 2] [expr {$x + 0.9}] $y]
            lassign $result end top
            tap_strip [dict get $info well] [lindex $item 3] $x $end $y
            if {[dict get $info well] eq "p"} {
                rect nwell [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$end + 0.2}] [expr {$top + 0.2}]
                set result [list [expr {$end + 1.0}] [expr {$top + 0.2}]]
            }
        }
        res { set result [resistor_place $info {*}[lrange $item 2 3] $x $y] }
        mim { set result [mim_place $info {*}[lrange $item 2 3] $x $y] }
        stack { set result [stack_place $info {*}[lrange $item 2 3] $x $y] }
    }
    return $result
}

proc measure {item} {
    set pins $::pins
    set ::dry 1
    set result [draw_item $item 0 0]
    set ::dry 0
    set ::pins $pins
    return $result
}

# Items go into rows of at most the given width, tallest first, each into
# the first row that has room for it, so that the items of one row are of
# much the same height.
proc pack {items width} {
    set sized {}
    foreach item $items {
        lappend sized [list {*}[measure $item] $item]
    }
    set rows {}
    set used {}
    foreach entry [lsort -real -decreasing -index 1 $sized] {
        lassign $entry item_width item_height item
        set index 0
        while {$index < [llength $rows] && [lindex $used $index] + $item_width > $width} {
            incr index
        }
        if {$index == [llength $rows]} {
            lappend rows {}
            lappend used 0
        }
        lset rows $index [concat [lindex $rows $index] [list $item]]
        lset used $index [expr {[lindex $used $index] + $item_width + $::device_gap}]
    }
    return $rows
}

proc draw_rows {rows ports} {
    global track_pitch row_gap device_gap trunk_pitch trunk_width power_width

    # Trunks serve the ports and the nets that reach more than one channel.
    set first [dict create]
    set last [dict create]
    set index 0
    foreach row $rows {
        foreach item $row {
            foreach net [item_nets $item] {
                if {![dict exists $first $net]} { dict set first $net $index }
                dict set last $net $index
            }
        }
        incr index
    }
    set trunk_x [dict create]
    set trunk_w [dict create]
    set x -1.5
    foreach net {vss vdd} {
        set x [expr {$x - $power_width / 2}]
        dict set trunk_x $net $x
        dict set trunk_w $net $power_width
        set x [expr {$x - $power_width / 2 - ($trunk_pitch - $trunk_width)}]
    }

    # pin positions of every net, from a dry pass over the rows
    set ::pins {}
    set ::dry 1
    set index 0
    set blocked {}
    foreach row $rows {
        set at 0.0
        foreach item $row {
            set end [lindex [draw_item $item $at 0] 0]
            if {[lindex $item 0] in {mim stack}} { lappend blocked [list $index [expr {$at - 1.0}] [expr {$end + 1.0}]] }
            set at [expr {$end + $device_gap}]
        }
        incr index
    }
    set ::dry 0
    set where [dict create]
    foreach item $::pins {
        dict lappend where [lindex $item 0] [lindex $item 1]
    }

    # A trunk stands over the rows, near the middle of its pins, where no
    # capacitor lies under it and no other trunk of overlapping rows stands.
    # A trunk that finds no place goes to the column left of the rows, where
    # nets whose rows do not overlap share a place.
    set columns {}
    set above {}
    set above_nets {}
    set order {}
    dict for {net row} $first {
        if {$net in {vss vdd}} { continue }
        if {[dict get $last $net] > $row || $net in $ports} { lappend order [list $net $row] }
    }
    foreach entry [lsort -integer -index 1 $order] {
        set net [lindex $entry 0]
        set low [dict get $first $net]
        set high [dict get $last $net]
        dict set trunk_w $net $trunk_width
        set xs [dict get $where $net]
        set mean [expr {([tcl::mathop::+ {*}$xs]) / [llength $xs]}]
        set home [expr {round($mean / $trunk_pitch)}]
        set placed 0
        for {set step 0} {$step < 400 && !$placed} {incr step} {
            set slot [expr {$home + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
            set tx [expr {$slot * $trunk_pitch}]
            if {$slot < 1} { continue }
            set free 1
            foreach other $above {
                lassign $other other_slot other_low other_high
                if {$other_slot == $slot && !($other_high < $low || $high < $other_low)} { set free 0 }
            }
            if {[dict exists $::stage_of $net]} {
                foreach other $above_nets {
                    lassign $other other_net other_slot other_low other_high
                    if {[dict get $::stage_of $other_net] != [dict get $::stage_of $net]
                            && abs($other_slot - $slot) < $::stage_space
                            && !($other_high < $low || $high < $other_low)} { set free 0 }
                }
            }
            foreach cap $blocked {
                lassign $cap row x1 x2
                if {$row >= $low && $row <= $high && $tx > $x1 && $tx < $x2} { set free 0 }
            }
            if {$free} {
                lappend above [list $slot $low $high]
                if {[dict exists $::stage_of $net]} { lappend above_nets [list $net $slot $low $high] }
                dict set trunk_x $net $tx
                set placed 1
            }
        }
        if {$placed} { continue }
        set column 0
        while {$column < [llength $columns] && [lindex $columns $column] >= $low} {
            incr column
        }
        if {$column == [llength $columns]} { lappend columns 0 }
        lset columns $column $high
        dict set trunk_x $net [expr {$x - $trunk_width / 2 - $column * $trunk_pitch}]
    }
    puts "trunk columns: [llength $columns]"
    set span [dict create]

    set y 0.0
    set right 0.0
    foreach row $rows {
        set nets {}
        foreach item $row { lappend nets {*}[item_nets $item] }
        set nets [lsort -unique $nets]

        # Tracks are shared, left-edge fashion, by nets whose pins do not
        # overlap in x. A trunk net's track runs out to its trunk.
        set ::pins {}
        set ::dry 1
        set x 0.0
        foreach item $row {
            set x [expr {[lindex [draw_item $item $x 0] 0] + $device_gap}]
        }
        set ::dry 0
        set reach [dict create]
        foreach item $::pins {
            lassign $item net px
            if {![dict exists $reach $net]} { dict set reach $net [list $px $px] }
            lassign [dict get $reach $net] lo hi
            dict set reach $net [list [expr {min($lo, $px)}] [expr {max($hi, $px)}]]
        }
        set order {}
        foreach net $nets {
            lassign [dict get $reach $net] lo hi
            if {[dict exists $trunk_x $net]} {
                set lo [expr {min($lo, [dict get $trunk_x $net])}]
                set hi [expr {max($hi, [dict get $trunk_x $net])}]
            }
            lappend order [list $net $lo $hi]
        }
        set count [dict create]
        foreach item $::pins { dict incr count [lindex $item 0] }
        set ranked {}
        foreach entry $order {
            lappend ranked [list {*}$entry [dict get $count [lindex $entry 0]]]
        }
        set ends {}
        set slot [dict create]
        set placed {}
        foreach entry [lsort -integer -decreasing -index 3 [lsort -real -index 1 $ranked]] {
            lassign $entry net lo hi
            for {set index 0} {1} {incr index} {
                set clash 0
                foreach other $placed {
                    lassign $other other_net other_index other_lo other_hi
                    set apart [expr {$other_hi + 1.2 < $lo || $hi + 1.2 < $other_lo}]
                    if {$other_index == $index && !$apart} { set clash 1 }
                    if {[dict exists $::stage_of $net] && [dict exists $::stage_of $other_net]
                            && [dict get $::stage_of $other_net] != [dict get $::stage_of $net]
                            && abs($other_index - $index) < 2 && !$apart} { set clash 1 }
                    if {[lsort [list $net $other_net]] in $::kept_apart
                            && abs($other_index - $index) < 2 && !$apart} { set clash 1 }
                }
                if {!$clash} { break }
            }
            while {$index >= [llength $ends]} { lappend ends 0 }
            dict set slot $net $index
            lappend placed [list $net $index $lo $hi]
        }
        set pitch [row_pitch $nets]
        set row_y [expr {$y + [llength $ends] * $pitch + $row_gap}]
        set tracks [dict create]
        foreach net $nets {
            set track_y [expr {$row_y - $row_gap - 0.2 - [dict get $slot $net] * $pitch}]
            dict set tracks $net $track_y
            if {[dict exists $trunk_x $net]} {
                dict lappend span $net $track_y
            }
        }

        set ::pins {}
        set x 0.0
        set top $row_y
        foreach item $row {
            lassign [draw_item $item $x $row_y] end item_top
            set x [expr {$end + $device_gap}]
            set top [expr {max($top, $item_top)}]
        }
        channel $::pins $tracks $trunk_x
        set right [expr {max($right, $x)}]
        puts "row [format %.1f $y] tracks [llength $ends] channel [format %.1f [expr {$row_y - $y}]] devices [format %.1f [expr {$top - $row_y}]] width [format %.1f $x] items [llength $row]"
        set y [expr {$top + $row_gap}]
    }

    # trunks and port labels
    dict for {net tx} $trunk_x {
        set ys [lsort -real [dict get $span $net]]
        set half [expr {[dict get $trunk_w $net] / 2}]
        set y1 [expr {[lindex $ys 0] - 0.3}]
        set y2 [expr {max([lindex $ys end] + 0.3, $y1 + 0.8)}]
        rect m4 [expr {$tx - $half}] $y1 [expr {$tx + $half}] $y2
        if {$net in $ports} {
            box values [to_grid [expr {$tx - $half}]] [to_grid $y1] [to_grid [expr {$tx + $half}]] [to_grid $y2]
            label $net c metal4
        }
    }
    return [list $right $y]
}

#==============================================================================
# Device groups
#==============================================================================
proc finger_width {name} {
    set values $::device($name)
    return [expr {double([dict get $values w]) / [dict get $values nf]}]
}

proc finger_count {name} {
    set values $::device($name)
    return [expr {[dict get $values nf] * [dict get $values m]}]
}

proc unit {name {fingers {}}} {
    set values $::device($name)
    if {$fingers eq {}} { set fingers [dict get $values unit_fingers] }
    return [mos_cell [dict get $values model] [finger_width $name] [dict get $values l] $fingers]
}

proc resistor {name} {
    set values $::device($name)
    return [resistor_cell [dict get $values w] [dict get $values l]]
}

# MIM array of the unit count of the netlist, in the largest number of
# columns up to the one asked for that the count fills
proc capacitor {name columns {stacked 0}} {
    set values $::device($name)
    set count [dict get $values m]
    set columns [expr {min($columns, $count)}]
    while {$count % $columns} { incr columns -1 }
    set rows [expr {$count / $columns}]
    if {$stacked} {
        return [stack_cell [dict get $values w] [dict get $values l] $columns $rows]
    }
    return [mim_cell [dict get $values w] [dict get $values l] $columns $rows]
}

# interleaved finger order: the segment order and its mirror, alternately
proc interleave {order fingers} {
    set sequence {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend sequence {*}[expr {$i % 2 ? [lreverse $order] : $order}]
    }
    return $sequence
}

#==============================================================================
# Floorplan
#==============================================================================
set root [pwd]
file delete -force build/layout
file mkdir build/layout
cd build/layout
drc off
snap internal
load core

set ports {vdd vss xin xout pbias vgate vtune seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 trim2 trim1 trim0}

# Stage 3
# The amplifying fingers take one finger of every segment in turn. The
# enable switches only carry the leg current, so each keeps its fingers
# together, which lets the switch nets of different segments share tracks.
proc grouped {order fingers} {
    set sequence {}
    foreach k $order {
        lappend sequence {*}[lrepeat $fingers $k]
    }
    return $sequence
}

foreach {name source drain gate order} {
    segment_n   sn   xout  g3n  interleave
    segment_p   sp   xout  g3p  interleave
    segment_sn  vss  swn   seg  grouped
    segment_sp  vdd  swp   enb  grouped
} {
    set nets {}
    foreach k [$order $segment_order [finger_count $name]] {
        set g [expr {$gate eq "seg" || $gate eq "enb" ? "$gate$k" : $gate}]
        set s [expr {$source in {vss vdd} ? $source : "$source$k"}]
        lappend nets [list $s [expr {$drain eq "xout" ? $drain : "$drain$k"}] $g]
    }
    set body [expr {[string match *_n $name] || [string match *_sn $name] ? "vss" : "vdd"}]
    set group($name) [list mos [unit $name] $nets $body]
}
set nets_in {}
set nets_ip {}
foreach k $segment_order {
    lappend nets_in [list vss enb$k seg$k]
    lappend nets_ip [list vdd enb$k seg$k]
}
set group(segment_in) [list mos [unit segment_in] $nets_in vss]
set group(segment_ip) [list mos [unit segment_ip] $nets_ip vdd]

set resistors_n {}
set resistors_p {}
foreach k $segment_order {
    lappend resistors_n [list res [resistor segment_rn] sn$k swn$k]
    lappend resistors_p [list res [resistor segment_rp] swp$k sp$k]
}

# Stages 1 and 2 are drawn each in one piece with one gate bar. Their
# fingers are not interleaved, because that lays the nets of two stages
# side by side.
set stages_n {}
set stages_p {}
foreach stage {1 2} {
    set previous [expr {$stage == 1 ? "xin" : "n1"}]
    set nets_n {}
    set nets_p {}
    for {set i 0} {$i < [finger_count stage${stage}_n]} {incr i} {
        lappend nets_n [list s${stage}n n$stage $previous]
    }
    for {set i 0} {$i < [finger_count stage${stage}_p]} {incr i} {
        lappend nets_p [list s${stage}p n$stage g${stage}p]
    }
    lappend stages_n [list mos [unit stage${stage}_n] $nets_n vss]
    lappend stages_p [list mos [unit stage${stage}_p] $nets_p vdd]
}

# Trim branches
# The switch fingers of the three bits share one row in a mirrored order,
# each bit with its centroid at the row centre, so that the binary ratio
# holds against a gradient. The nfet and pfet rows of the transmission
# gates use the same order.
proc centroid_order {counts} {
    set places {}
    foreach {bit count} $counts {
        set half [expr {$count / 2}]
        for {set i 0} {$i < $half} {incr i} {
            lappend places [list $bit [expr {($i + 0.5) / $half}]]
        }
    }
    set half [lmap place [lsort -real -index 1 [lsort -integer -decreasing -index 0 $places]] {lindex $place 0}]
    return [concat $half [lreverse $half]]
}

foreach {half gate body} {n trim vss p trimb vdd} {
    set counts {}
    foreach bit {0 1 2} { lappend counts $bit [finger_count trim${bit}_$half] }
    set nets {}
    foreach bit [centroid_order $counts] {
        lappend nets [list m2 t$bit $gate$bit]
    }
    set trim_switches($half) [list mos [unit trim0_$half] $nets $body]
    foreach bit {0 1 2} {
        if {[finger_width trim${bit}_$half] != [finger_width trim0_$half]
                || [dict get $device(trim${bit}_$half) l] != [dict get $device(trim0_$half) l]} {
            error "trim switch fingers of one row must be alike (trim${bit}_$half)"
        }
    }
}
set inverters_n {}
set inverters_p {}
foreach bit {0 1 2} {
    lappend inverters_n [list vss trimb$bit trim$bit]
    lappend inverters_p [list vdd trimb$bit trim$bit]
}

# Varactor banks
# Net names of the varactor subcircuit for the bank on one side
proc bank_net {net side} {
    if {$net eq "node"} { return x$side }
    if {$net in {vss vtune vgate}} { return $net }
    return ${net}_$side
}

proc bank_item {kind name side {columns 1} {stacked 0}} {
    set nodes [dict get $::device($name) nodes]
    set top [bank_net [lindex $nodes 0] $side]
    set bottom [bank_net [lindex $nodes 1] $side]
    if {$kind eq "res"} { return [list res [resistor $name] $top $bottom] }
    if {$stacked} { return [list stack [capacitor $name $columns 1] $top $bottom] }
    return [list mim [capacitor $name $columns] $top $bottom]
}

# The metal4 capacitor of a stacked pair is drawn over the metal3 one, so
# it must be of the same size and count, with its plates the other way round.
foreach {lower upper} {bank_block bank_block2 bank_return bank_return2} {
    foreach key {w l m} {
        if {[dict get $device($lower) $key] ne [dict get $device($upper) $key]} {
            error "$upper is stacked on $lower, so they must be equal ($key)"
        }
    }
    if {[dict get $device($upper) nodes] ne [lreverse [dict get $device($lower) nodes]]} {
        error "$upper must have the plates of $lower the other way round"
    }
    if {[dict get $device($upper) model] ne "sky130_fd_pr__cap_mim_m3_2"} {
        error "$upper must be a metal4 MIM capacitor"
    }
}

# varactor pfets, in units of unit_fingers
proc bank_units {side} {
    set total [finger_count bank]
    set per_unit [dict get $::device(bank) unit_fingers]
    set items {}
    for {set done 0} {$done < $total} {incr done $fingers} {
        set fingers [expr {min($per_unit, $total - $done)}]
        lappend items [list mos [unit bank $fingers] \
            [list [list return_$side return_$side gate_$side]] return_$side]
    }
    return $items
}

# Items are packed by group, bottom to top, so that the nets of a group
# stay in its own channels.
proc capacitor_group {columns} {
    set items {}
    foreach side {in out} {
        lappend items [bank_item mim bank_block $side $columns 1]
        lappend items [bank_item mim bank_return $side $columns 1]
    }
    return [list capacitors $items]
}

set bank_items {}
foreach side {in out} {
    lappend bank_items {*}[bank_units $side]
    foreach name {bank_gate_r bank_feed_r bank_tune_r} {
        lappend bank_items [bank_item res $name $side]
    }
    lappend bank_items [bank_item mim bank_filt_c $side]
}

set other_groups [list \
    banks $bank_items \
    stages [list \
        [list res [resistor stage1_rb] pbias g1p] \
        [list res [resistor stage2_rb] pbias g2p] \
        [list res [resistor stage3_rb] pbias g3p] \
        [list cluster [list \
            [list res [resistor trim0_r] n2 t0] \
            [list res [resistor trim1_r] n2 t1] \
            [list res [resistor trim2_r] n2 t2]]] \
        [list res [resistor phase_r] n2 m2] \
        [list res [resistor stage2_rg] m2 n1] \
        [list res [resistor stage1_rf] n1 xin] \
        [list res [resistor stage3_rf] xout g3n] \
        [list cluster [list \
            [list res [resistor stage1_rn] s1n vss] \
            [list res [resistor stage2_rn] s2n vss] \
            [list res [resistor stage1_rp] vdd s1p] \
            [list res [resistor stage2_rp] vdd s2p]]] \
        [list mim [capacitor stage1_c 1] xin g1p] \
        [list mim [capacitor stage2_c 1] vdd g2p] \
        [list mim [capacitor stage3_cn 1] n2 g3n] \
        [list mim [capacitor stage3_cp 1] n2 g3p] \
        [list mim [capacitor stage1_cs0 1] s1n vss] \
        [list mim [capacitor stage1_cs1 1] s1n vss] \
        [list mim [capacitor stage2_cm0 1] m2 vss] \
        [list mim [capacitor stage2_cm1 1] m2 vss] \
        {*}$stages_n \
        $trim_switches(n) \
        [list mos [unit trim0_in] $inverters_n vss] \
        {*}$stages_p \
        $trim_switches(p) \
        [list mos [unit trim0_ip] $inverters_p vdd]] \
    segments [list \
        [list cluster $resistors_n] \
        [list cluster $resistors_p] \
        $group(segment_n) $group(segment_p) \
        [list cluster [list $group(segment_sn) $group(segment_in)]] \
        [list cluster [list $group(segment_sp) $group(segment_ip)]]]]

proc pack_groups {groups width} {
    set rows {}
    foreach {name items} $groups {
        lappend rows {*}[pack $items $width]
    }
    return $rows
}

# Floorplan search: for each MIM array width and each row width between
# the widest item and three times the square root of the item area, the
# rows are packed and the core estimated with its trunk column. The
# smallest estimate is drawn.
proc estimate {rows} {
    global device_gap row_gap track_pitch trunk_estimate
    set height 0
    set used 0
    foreach row $rows {
        set tallest 0
        set row_width 0
        set nets {}
        foreach item $row {
            lassign [measure $item] item_width item_height
            set tallest [expr {max($tallest, $item_height)}]
            set row_width [expr {$row_width + $item_width + $device_gap}]
            lappend nets {*}[item_nets $item]
        }
        set used [expr {max($used, $row_width)}]
        set nets [lsort -unique $nets]
        set height [expr {$height + $tallest + 2 * $row_gap + [llength $nets] * [row_pitch $nets]}]
    }
    return [expr {($used + $trunk_estimate) * $height}]
}

set best 1e12
set units [dict get $device(bank_block) m]
for {set columns 1} {$columns <= $units} {incr columns} {
    if {$units % $columns} { continue }
    set groups [concat [capacitor_group $columns] $other_groups]
    set area 0
    set widest 0
    foreach {name items} $groups {
        foreach item $items {
            lassign [measure $item] item_width item_height
            set area [expr {$area + ($item_width + $device_gap) * $item_height}]
            set widest [expr {max($widest, $item_width)}]
        }
    }
    for {set step 0} {$step <= 40} {incr step} {
        set width [expr {$widest + $step * (3 * sqrt($area) - $widest) / 40}]
        set candidate [pack_groups $groups $width]
        set size [estimate $candidate]
        if {$size < $best} {
            set best $size
            set rows $candidate
        }
    }
}

load core
lassign [draw_rows $rows $ports] width height
select top cell
puts "core bounding box [box values] (internal units of $grid um)"
save core
gds write core.gds
cd $root
quit -noprompt

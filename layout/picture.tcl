#------------------------------------------------------------------------------
# picture.tcl   PNG of the drawn core for the documents
#------------------------------------------------------------------------------
lassign $argv folder top png
set width_px 300

#==============================================================================
# Layers
#==============================================================================
# Drawn bottom to top. A contact is shown in the colour of its upper metal.
set layers {
    nwell    {nwell}                                           {216 216 216}
    diff     {ndiff pdiff ndiffc pdiffc psubdiff nsubdiff
              psubdiffcont nsubdiffcont}                       {192 128 64}
    poly     {poly polycont ppolyres xpolyres}                 {96 176 64}
    metal1   {metal1 viali}                                    {32 128 255}
    metal2   {metal2 via1}                                     {64 192 192}
    metal3   {metal3 via2}                                     {160 96 255}
    mimcap   {mimcap}                                          {255 128 255}
    metal4   {metal4 via3 mimcapcontact}                       {64 64 255}
    mimcap2  {mimcap2}                                         {255 96 160}
    metal5   {metal5 via4 mimcap2contact}                      {255 160 64}
}
set colour_of {}
set index 1
foreach {name types colour} $layers {
    foreach type $types { dict set colour_of $type $index }
    incr index
}

#==============================================================================
# Flattened rectangles from the .mag files
#==============================================================================
proc read_cell {folder cell} {
    global cells
    if {[info exists cells($cell)]} { return }
    set channel [open [file join $folder $cell.mag]]
    set layer ""
    set rects {}
    set uses {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^use (\S+)} $line -> child]} {
            set current $child
        } elseif {[regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> a b c d e f]} {
            lappend uses $current [list $a $b $c $d $e $f]
            set layer ""
        }
    }
    close $channel
    set cells($cell) [list $rects $uses]
    foreach {child transform} $uses { read_cell $folder $child }
}

proc flatten {cell transform} {
    global cells
    lassign $transform a b c d e f
    lassign $cells($cell) rects uses
    set out {}
    foreach {layer rect} $rects {
        lassign $rect x1 y1 x2 y2
        set u1 [expr {$a * $x1 + $b * $y1 + $c}]
        set v1 [expr {$d * $x1 + $e * $y1 + $f}]
        set u2 [expr {$a * $x2 + $b * $y2 + $c}]
        set v2 [expr {$d * $x2 + $e * $y2 + $f}]
        lappend out $layer [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                                 [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
    }
    foreach {child inner} $uses {
        lassign $inner p q r s t w
        set combined [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] \
                           [expr {$a * $r + $b * $w + $c}] [expr {$d * $p + $e * $s}] \
                           [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $w + $f}]]
        lappend out {*}[flatten $child $combined]
    }
    return $out
}

read_cell $folder $top
set rects [flatten $top {1 0 0 0 1 0}]

#==============================================================================
# Raster
#==============================================================================
set box {1e12 1e12 -1e12 -1e12}
foreach {layer rect} $rects {
    if {![dict exists $colour_of $layer]} { continue }
    lassign $rect x1 y1 x2 y2
    lassign $box a b c d
    set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
}
lassign $box left bottom right top_edge
set scale [expr {double($width_px) / ($right - $left)}]
set height_px [expr {int(ceil(($top_edge - $bottom) * $scale))}]
set image [lrepeat $height_px [lrepeat $width_px 0]]

for {set index 1} {$index <= [llength $layers] / 3} {incr index} {
    foreach {layer rect} $rects {
        if {![dict exists $colour_of $layer] || [dict get $colour_of $layer] != $index} { continue }
        lassign $rect x1 y1 x2 y2
        set column1 [expr {int(($x1 - $left) * $scale)}]
        set column2 [expr {min($width_px - 1, max($column1, int(($x2 - $left) * $scale) - 1))}]
        # rows count from the top of the picture
        set row1 [expr {$height_px - 1 - min($height_px - 1, int(($y2 - $bottom) * $scale))}]
        set row2 [expr {$height_px - 1 - int(($y1 - $bottom) * $scale)}]
        set span [lrepeat [expr {$column2 - $column1 + 1}] $index]
        for {set row $row1} {$row <= $row2} {incr row} {
            lset image $row [lreplace [lindex $image $row] $column1 $column2 {*}$span]
        }
    }
}

#==============================================================================
# PNG writer
#==============================================================================
# Palette image, one byte a pixel, every scanline with filter type 0
proc chunk {type data} {
    return [binary format I [string length $data]]$type$data[binary format I [zlib crc32 $type$data]]
}

set palette [binary format ccc 255 255 255]
foreach {name types colour} $layers {
    append palette [binary format ccc {*}$colour]
}
set raw ""
foreach row $image {
    append raw [binary format c 0] [binary format c* $row]
}
set channel [open $png wb]
puts -nonewline $channel [binary format c8 {0x89 0x50 0x4e 0x47 0x0d 0x0a 0x1a 0x0a}]
puts -nonewline $channel [chunk IHDR [binary format IIccccc $width_px $height_px 8 3 0 0 0]]
puts -nonewline $channel [chunk PLTE $palette]
puts -nonewline $channel [chunk IDAT [zlib compress $raw 9]]
puts -nonewline $channel [chunk IEND ""]
close $channel
puts "wrote $png, $width_px x $height_px pixels"

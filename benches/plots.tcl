#------------------------------------------------------------------------------
# plots.tcl   datasheet plots from the runs of make records
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib records.tcl]
source [file join [file dirname [info script]] lib loop.tcl]

lassign $argv folder output
set corners {tt ss_hot ss_cold ff_hot ff_cold}
set data    [file join [file dirname $folder] plots]
file mkdir $data

proc slurp {file} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    return $text
}

proc write {file lines} {
    set fh [open $file w]
    puts $fh [join $lines \n]
    close $fh
}

proc run_file {bench corner vtune name} {
    global folder
    set run [expr {$bench eq "model" ? "${corner}_vtune_$vtune" : $corner}]
    set file [file join $folder $bench--$corner--$vtune spec $bench $run $name]
    if {![file exists $file]} {
        error "no $file; run make records first"
    }
    return $file
}

# gnuplot reads the script on its standard input
proc plot {name script} {
    global output
    set png [file join $output $name.png]
    exec gnuplot << "set terminal pngcairo size 720,440 font ',10'
set output '$png'
set grid
set termoption noenhanced
$script
"
    puts "plots: wrote $png"
}

set commit [lindex [regexp -inline -line {^commit (.+)$} \
    [slurp [file join $folder model--tt--0.9.log]]] 1]
if {$commit eq ""} {
    error "the tt record names no commit"
}
set source "make records, commit $commit"

#---- -Re(Zc) against amplitude --------------------------------------------------
# describing-function runs of the model fit, vtune at mid-range
set curves {}
set style 0
foreach corner $corners {
    incr style
    set file [run_file model $corner 0.9 model_tables.txt]
    lappend curves "'$file' skip 1 using (\$1*1e3):2 with linespoints lt $style\
        title '$corner, 8 segments'"
    lappend curves "'$file' skip 1 using (\$1*1e3):3 with linespoints lt $style dt 2\
        title '$corner, 7 segments'"
}
plot neg_re "set title \"-Re(Zc) against motional current, extracted core, code 4 ($source)\"
set xlabel 'motional current amplitude (mA peak)'
set ylabel '-Re(Zc) (ohm)'
set logscale y
set yrange \[1:200\]
set key top right
plot 12.89 with lines lc 'black' dt 3 title 'Rs', [join $curves {, }]"

#---- tuning curve ---------------------------------------------------------------
set curves {}
set style 0
foreach corner $corners {
    incr style
    set points [records::points [slurp [run_file tuning_curve $corner 0.9 run.log]] tuning_point]
    set file [file join $data tuning_$corner.dat]
    write $file [lmap point $points {join $point}]
    lappend curves "'$file' using 1:4 with linespoints lt $style title '$corner'"
}
plot tuning "set title \"Pull from mid-range, small signal, 8 segments, extracted core ($source)\"
set xlabel 'vtune (V)'
set ylabel 'pull (ppm)'
set key bottom left
plot [join $curves {, }]"

#---- loop gain at the smallest margin --------------------------------------------
set log [slurp [file join $folder stability--ss_cold--0.9.log]]
set worst [records::summary $log stability ss_cold]
set tag [format t%d_n%d_c%d [dict get $worst worst_vtune_end] \
    [dict get $worst worst_count] [dict get $worst worst_code]]
set loop [loop::read_loop_gain \
    [run_file stability ss_cold 0.9 loop_v_$tag.txt] \
    [run_file stability ss_cold 0.9 loop_i_$tag.txt] \
    {v(bres) v(bxin)} {i(vreturn) i(vinject)}]
set margin [loop::gain_margin [dict get $loop frequency] [dict get $loop gain]]
set rows {}
foreach frequency [dict get $loop frequency] gain [dict get $loop gain] {
    lappend rows [format "%.6e %.4f %.3f" $frequency \
        [expr {20 * log10([measure::cabs $gain])}] [expr {[measure::carg $gain] * 180 / acos(-1)}]]
}
set file [file join $data loop_gain.dat]
write $file $rows
set crossing [format %.4g [expr {[dict get $margin frequency] / 1e9}]]
plot loop_gain "set title \"Sustaining loop at ss_cold, [dict get $worst worst_count] segments,\
    code [dict get $worst worst_code], extracted core ($source)\"
set xlabel 'frequency (GHz)'
set ylabel '|T| (dB)'
set y2label 'phase of T (degrees)'
set logscale x
set ytics nomirror
set y2tics
set y2range \[-180:180\]
set key bottom left
set arrow from $crossing, graph 0 to $crossing, graph 1 nohead dt 3
set label sprintf('gain margin %.2f dB at %s GHz', [dict get $margin margin], '$crossing')\
    at graph 0.03, graph 0.93
plot '$file' using (\$1/1e9):2 with lines lt 1 title '|T|',\
    '' using (\$1/1e9):3 axes x1y2 with lines lt 2 title 'phase'"

#---- start-up envelope ----------------------------------------------------------
set curves {}
set style 0
foreach corner $corners {
    incr style
    set file [run_file model $corner 0.9 model_record.txt]
    lappend curves "'$file' skip 1 using (\$1*1e6):2 with lines lt $style title '$corner'"
}
foreach vtune {0.0 1.8} kind {3 4} {
    set file [run_file model tt $vtune model_record.txt]
    lappend curves "'$file' skip 1 using (\$1*1e6):2 with lines lt 1 dt $kind\
        title 'tt, vtune $vtune V'"
}
plot startup "set title \"Start-up from the thermal level with back-off, envelope model ($source)\"
set xlabel 'time from power-up (us), enable at 1 us'
set ylabel 'motional current amplitude (mA peak)'
set xrange \[0:60\]
set key bottom right
plot [join $curves {, }]"

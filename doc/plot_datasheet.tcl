# usage: tclsh doc/plot_datasheet.tcl SPEC DATASHEET RECORDS OUT
# SPEC: the spec folder of a signoff run of signoff/flutail.toml (build/signoff/flutail/spec)
# DATASHEET: the spec folder of make datasheet-runs (build/datasheet/spec)
# RECORDS: the folder of make records (build/records), with calibration.csv

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh doc/plot_datasheet.tcl SPEC DATASHEET RECORDS OUT"
    exit 1
}
lassign $argv spec datasheet records out

proc need {path} {
    if {![file readable $path] || [file size $path] == 0} {
        puts stderr "plot_datasheet: missing or empty $path"
        exit 1
    }
    return $path
}

proc plot {name commands} {
    global out
    set script [open "|gnuplot 2>@stderr" w]
    puts $script "set terminal pngcairo size 640,400 font 'sans,10'"
    puts $script "set output '[file join $out $name.png]'"
    puts $script "set grid"
    puts $script "set key top left"
    puts $script $commands
    close $script
}

set corners {tt ss_cold ff_hot}
set colours {tt "#1f77b4" ss_cold "#2ca02c" ff_hot "#d62728"}

# trip point against code
set lines {}
foreach corner $corners {
    set path [need [file join $spec trim $corner trim.txt]]
    lappend lines "'$path' using 1:2 with lines lw 2 lc rgb '[dict get $colours $corner]' title '$corner' noenhanced"
}
plot datasheet_trim "
set xlabel 'trim code'
set ylabel 'trip point (mV)'
set xrange \[0:127\]
plot [join $lines {, }]"

# tail current against input common mode
set lines {}
foreach corner {ss_cold ff_hot} {
    set path [need [file join $datasheet tail_cm $corner tail_cm.txt]]
    set colour [dict get $colours $corner]
    lappend lines "'$path' skip 1 using 1:2 with lines lw 2 lc rgb '$colour' title '$corner, replica loop' noenhanced"
    lappend lines "'$path' skip 1 using 1:3 with lines lw 2 dt 2 lc rgb '$colour' title '$corner, gate held at its 0.8 V value' noenhanced"
}
plot datasheet_tail "
set xlabel 'input common mode (V)'
set ylabel 'tail current (uA)'
set xrange \[0.4:1.0\]
set key bottom right
plot [join $lines {, }]"

# calibration from EN to RDY, transistors at tt
set path [need [file join $spec func tt calibration.txt]]
plot datasheet_calibration "
set xlabel 'time (us)'
set ylabel 'trim code'
set y2label 'cmp, EN, RDY (V)'
set ytics nomirror
set y2tics
set yrange \[0:127\]
set y2range \[-0.2:5\]
set xrange \[0:6.2\]
set key top right
plot '$path' skip 1 using (\$1*1e6):(\$2 > 0.5 ? \$5/\$2 : 0) axes x1y1 with lines lw 2 lc rgb '#1f77b4' title 'code', \\
     '' skip 1 using (\$1*1e6):4 axes x1y2 with lines lc rgb '#d62728' title 'cmp', \\
     '' skip 1 using (\$1*1e6):(\$2+1.5) axes x1y2 with lines lc rgb '#2ca02c' title 'EN (offset 1.5 V)', \\
     '' skip 1 using (\$1*1e6):(\$3+3) axes x1y2 with lines lc rgb '#9467bd' title 'RDY (offset 3 V)'"

# replica loop gain and phase
set lines {}
foreach corner $corners {
    set path [need [file join $spec loop ${corner}_vcm_0.8 loop.txt]]
    set colour [dict get $colours $corner]
    lappend lines "'$path' skip 1 using 1:2 axes x1y1 with lines lw 2 lc rgb '$colour' title '$corner gain' noenhanced"
    lappend lines "'$path' skip 1 using 1:3 axes x1y2 with lines lw 2 dt 2 lc rgb '$colour' title '$corner phase' noenhanced"
}
plot datasheet_loop "
set logscale x
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'loop gain (dB)'
set y2label 'phase (deg)'
set ytics nomirror
set y2tics
set key bottom left
plot [join $lines {, }]"

# offset before and after calibration, model records
set path [need [file join $records calibration.csv]]
set before "'$path' skip 1 using (strcol(1) eq 'tt' ? 0.25*floor(\$2/0.25)+0.125 : NaN):(1.0) smooth frequency with steps lw 2 lc rgb 'black' title 'drawn offsets'"
set after {}
foreach corner $corners {
    set colour [dict get $colours $corner]
    lappend after "'$path' skip 1 using (strcol(1) eq '$corner' ? 0.02*floor(\$4/0.02)+0.01 : NaN):(1.0) smooth frequency with steps lw 2 lc rgb '$colour' title '$corner' noenhanced"
}
plot datasheet_offset "
set terminal pngcairo size 800,360 font 'sans,10'
set output '[file join $out datasheet_offset.png]'
set datafile separator ','
set multiplot layout 1,2
set key top right
set ylabel 'cases of 1000'
set yrange \[0:*\]
set xlabel 'offset before calibration (mV), bins of 0.25 mV'
plot $before
set xlabel 'offset after calibration (mV), bins of 0.02 mV'
plot [join $after {, }]
unset multiplot"

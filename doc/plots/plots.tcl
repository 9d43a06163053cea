# plots.tcl: the datasheet's curves. Runs the four plot decks beside it through
# signoff sim (signoff/plots.toml: the sign-off configuration, so the core is
# its extraction) at one corner, then draws doc/plots/*.png with gnuplot.
#   tclsh doc/plots/plots.tcl [CORNER]      (make plots; needs make core-layout)
# Stops with an error, drawing nothing, when a deck fails or a file is missing.
set corner [expr {$argc ? [lindex $argv 0] : "tt_3v3_27"}]
set out build/plots
set png doc/plots

exec signoff sim signoff/plots.toml plot_ac plot_step plot_wake plot_thd \
    --corner $corner --samples 0 -j 4 --out $out >@stdout 2>@stderr
proc run_dir {bench} { return "$::out/spec/$bench/$::corner" }
proc need {path} {
    if {![file exists $path]} { error "plots: $path missing (its deck failed?)" }
    return $path
}
set ac2  [need [run_dir plot_ac]/ac2.dat]
set ac4  [need [run_dir plot_ac]/ac4.dat]
set step [need [run_dir plot_step]/step.dat]
set wake [need [run_dir plot_wake]/wake.dat]
set f [open [need [run_dir plot_thd]/run.log]]; set log [read $f]; close $f
set thd [file join $out thd_$corner.dat]
set h [open $thd w]
set n 0
foreach {- k lev} [regexp -all -inline -line {^harmonic (\d+): (\S+) dBc$} $log] {
    if {$k > 1} { puts $h "[expr {$k * 10}] $lev"; incr n }
}
close $h
if {$n != 8} { error "plots: $n harmonics read from the THD deck, 8 expected" }

set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set note "$corner, four cells extracted, $date"
set gp [open |[list gnuplot] w]
puts $gp "set terminal pngcairo size 640,400 font 'Sans,10' noenhanced
set grid
set key top right
set output '$png/ac.png'
set title 'Texor: VOUT/VSRC, gain +2 and +4 ($note)'
set logscale x
set format x '%.0s%cHz'
set xlabel 'frequency'
set ylabel 'gain (dB)'
set yrange \[-10:15\]
plot '$ac2' using 1:2 with lines lw 2 title 'gain +2', '$ac4' using 1:2 with lines lw 2 title 'gain +4'
unset logscale x
set format x '%g'
unset yrange
set output '$png/step.png'
set title 'Texor: 100 mV step at VINP, gain +2, rising edge ($note)'
set xrange \[290:360\]
set xlabel 'time (ns)'
set ylabel 'volts from VREF (mV)'
plot '$step' using (\$1*1e9):(\$2*1e3) with lines lw 2 title 'VOUT', '$step' using (\$1*1e9):(\$3*1e3) with lines title 'VSRC'
unset xrange
set output '$png/wake.png'
set title 'Texor: wake-up, PD falls at 0, VINP at VREF ($note)'
set xlabel 'time from PD falling (ns)'
set ylabel 'VOUT - VREF (mV)'
set y2label 'supply current (mA)'
set y2tics
set ytics nomirror
set xrange \[-50:400\]
plot '$wake' using (\$2*1e9):(\$3*1e3) with lines lw 2 title 'VOUT - VREF', '$wake' using (\$2*1e9):(\$4*1e3) axes x1y2 with lines title 'supply current'
unset y2tics
unset y2label
set ytics mirror
unset xrange
set output '$png/thd.png'
set title 'Texor: VOUT harmonics, 10 MHz, 0.4 Vpp, gain +2 ($note)'
set xlabel 'frequency (MHz)'
set ylabel 'level (dBc)'
set yrange \[-160:0\]
set xrange \[0:100\]
plot '$thd' using 1:(-160):(0):(\$2+160) with vectors nohead lw 12 title 'harmonics 2 to 9'
"
close $gp
foreach p {ac step wake thd} { puts "plots: $png/$p.png ([file size $png/$p.png] bytes)" }

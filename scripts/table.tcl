# Texor: one results table from the bench runs that `signoff sim` left.
#
#   tclsh scripts/table.tcl RUNDIR [MCDIR]
#
# RUNDIR is a `signoff sim --out` folder: RUNDIR/spec/BENCH/CORNER/run.log (and
# post.log, where a post script prints more figures).
# MCDIR, if given, holds the mismatch runs of the offset bench
# (MCDIR/spec/offset/CORNER_sample_N/run.log); their rms offset is added.
# A figure is a line "name = number" that a deck echoes (a measure's own line
# is padded and is not read). A figure missing from a run is printed as
# MISSING, and the script then exits 1 and names it with the run's log.

set corners_known {tt_3v3_27 ss_3v0_m40 ss_3v0_85 ff_3v6_m40 ff_3v6_85 ss_3v6_m40 ff_3v0_85 ss_3v0_m40_rclow ff_3v6_85_rchigh}

# bench figure label: the row benches first, then the review benches
set rows {
    ac     bw2_mhz        "-3 dB bandwidth, gain +2 (MHz)"
    ac     bw4_mhz        "-3 dB bandwidth, gain +4 (MHz)"
    ac     bw_ratio       "bandwidth ratio +4/+2"
    ac     gain2          "gain at 100 kHz, +2"
    ac     gain4          "gain at 100 kHz, +4"
    step   overshoot_pct  "step overshoot, gain +2 (%)"
    step   overshoot4_pct "step overshoot, gain +4 (%)"
    thd    thd_dbc        "THD 10 MHz 0.4 Vpp, gain +2 (dBc)"
    wake   wake_ns        "wake-up, PD to VOUT within 4 mV (ns)"
    ramp   settle_ns      "supply-ramp start-up (ns)"
    power  idd_ma         "supply current enabled (mA)"
    pdown  idd_ua         "supply current powered down, worst run (uA)"
    pdown  idd_clip2_ua   "powered down after a burst clipped high, +2 (uA)"
    pdown  idd_clip4_ua   "powered down after a burst clipped high, +4 (uA)"
    power  p_mw           "power enabled (mW)"
    offset vos_mv         "offset, input-referred, nominal (mV)"
    overdrive od_pos_ns   "overdrive recovery +4, clipped high (ns)"
    overdrive od_neg_ns   "overdrive recovery +4, clipped low (ns)"
    wake   nb_ns          "wake: NB within 1 % (ns)"
    wake   pb_ns          "wake: PB within 1 % (ns)"
    wake   x_ns           "wake: X within 2 mV (ns)"
    wake   z_ns           "wake: Z within 4 mV (ns)"
    wake   wake_ip_ns     "wake-up, VINP at VREF + 0.1 V (ns)"
    wake   wake_im_ns     "wake-up, VINP at VREF - 0.1 V (ns)"
    wake   wake_z_hi_ns   "wake-up from Z at VDD (ns)"
    wake   wake_z_lo_ns   "wake-up from Z at VSS (ns)"
    pdown  idd_z_hi_ua    "powered down from Z at VDD (uA)"
    pdown  idd_z_lo_ua    "powered down from Z at VSS (uA)"
    pdown  z_hi_v         "Z after 50 us, from VDD (V)"
    pdown  z_lo_v         "Z after 50 us, from VSS (V)"
    wake   wake_n_hi_ns   "wake-up from DRP, DRN, D1, T, PD1 at VDD (ns)"
    wake   wake_n_lo_ns   "wake-up from DRP, DRN, D1, T, PD1 at VSS (ns)"
    pdown  idd_n_hi_ua    "powered down from those nodes at VDD (uA)"
    pdown  idd_n_lo_ua    "powered down from those nodes at VSS (uA)"
    swing  min_margin_mv  "least Vds - Vdsat, signal path (mV)"
    zx     zx_dc_ohm      "|Zx| at 1 kHz (ohm)"
    zx     zx_10_ohm      "|Zx| at 10 MHz (ohm)"
    zx     zx_60_ohm      "|Zx| at 60 MHz (ohm)"
    zx     zx_100_ohm     "|Zx| at 100 MHz (ohm)"
    zx     zx_peak_ohm    "|Zx| peak to 1 GHz (ohm)"
    zx     lx_nh          "Zx inductance at 60 MHz (nH)"
    zx     loop_dc_db2    "shunt loop DC gain, +2 (dB)"
    zx     loop_ugf_mhz2  "shunt loop unity gain, +2 (MHz)"
    zx     loop_pm_deg2   "shunt loop phase margin, +2 (deg)"
    zx     loop_dc_db4    "shunt loop DC gain, +4 (dB)"
    zx     loop_ugf_mhz4  "shunt loop unity gain, +4 (MHz)"
    zx     loop_pm_deg4   "shunt loop phase margin, +4 (deg)"
    zx     ob_rout_ohm    "outbuf Rout at 1 kHz (ohm)"
    zx     ob_bw_mhz      "outbuf -3 dB (MHz)"
    gainsw gsw_glitch_mv  "GAIN4 edge: output glitch (mV)"
    gainsw gsw_settle_ns  "GAIN4 edge: settling to 4 mV (ns)"
    zmirror alpha_p       "Z mirror current gain, p side"
    zmirror alpha_n       "Z mirror current gain, n side"
    zmirror iz_q_ua       "Z current at the quiescent point (uA)"
    shuntpm loop_dc_db2   "in-amplifier shunt loop DC gain, +2 (dB)"
    shuntpm loop_ugf_mhz2 "in-amplifier shunt loop crossover, +2 (MHz)"
    shuntpm loop_pm_deg2  "in-amplifier shunt loop phase margin, +2 (deg)"
    shuntpm loop_dc_db4   "in-amplifier shunt loop DC gain, +4 (dB)"
    shuntpm loop_ugf_mhz4 "in-amplifier shunt loop crossover, +4 (MHz)"
    shuntpm loop_pm_deg4  "in-amplifier shunt loop phase margin, +4 (deg)"
    stress overshoot_pct2 "stress: overshoot, +2 (%)"
    stress overshoot_pct4 "stress: overshoot, +4 (%)"
    stress x_pp_mv2       "stress: X late peak-to-peak, +2 (mV)"
    stress x_pp_mv4       "stress: X late peak-to-peak, +4 (mV)"
}

proc figures {log} {
    set f [open $log]
    set text [read $f]
    close $f
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)$} $line -> name value]
            && [string is double -strict $value]} {
            dict set out $name $value
        }
    }
    return $out
}

# the locked bounds, by BENCH.FIGURE, for the limit column
proc limits {file} {
    set lim [dict create]
    if {![file exists $file]} { return $lim }
    set f [open $file]
    set text [read $f]
    close $f
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        set from [lindex $block 1]
        set rest [string range $text $from end]
        set next [string first {[[} [string range $rest 1 end]]
        if {$next >= 0} { set rest [string range $rest 0 $next] }
        if {![regexp {figure = "([^"]+)"} $rest -> fig]} { continue }
        set b ""
        if {[regexp {\nmin = ([-0-9.eE]+)} $rest -> v]} { append b ">= $v" }
        if {[regexp {\nmax = ([-0-9.eE]+)} $rest -> v]} { append b "<= $v" }
        if {[regexp {statistic = "mean"} $rest]} { set b "mean $b" }
        if {[regexp {stretch = true} $rest]} { set b "($b)" }
        if {[dict exists $lim $fig]} {
            dict set lim $fig "[dict get $lim $fig] [string trim $b]"
        } else {
            dict set lim $fig [string trim $b]
        }
    }
    return $lim
}

proc fmt {v} {
    if {$v eq ""} { return "" }
    if {![string is double -strict $v]} { return $v }
    set a [expr {abs($v)}]
    if {$a == 0} { return 0 }
    if {$a >= 1000} { return [format %.0f $v] }
    if {$a >= 0.01} { return [format %.4g $v] }
    return [format %.3g $v]
}

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh scripts/table.tcl RUNDIR \[MCDIR\]"
    exit 2
}
set rundir [lindex $argv 0]
set mcdir [lindex $argv 1]
if {![file isdirectory $rundir/spec]} {
    puts stderr "table: no runs in $rundir/spec"
    exit 1
}

# corners: those any bench was run at, in the specification's order
set corners {}
foreach c $corners_known {
    if {[llength [glob -nocomplain -type d $rundir/spec/*/$c]]} { lappend corners $c }
}
if {![llength $corners]} {
    puts stderr "table: no corner runs in $rundir/spec"
    exit 1
}

set lim [limits signoff/texor.limits.toml]
set missing {}
set table {}
lappend table [concat [list figure limit] $corners]

# figures of one bench at one corner (cached: each log read once)
proc fig_of {bench corner} {
    global rundir cache
    if {![info exists cache($bench,$corner)]} {
        # a deck's figures are in run.log, a post script's in post.log
        set cache($bench,$corner) ""
        foreach log [list $rundir/spec/$bench/$corner/run.log $rundir/spec/$bench/$corner/post.log] {
            if {[file exists $log]} {
                set cache($bench,$corner) [dict merge $cache($bench,$corner) [figures $log]]
            }
        }
    }
    return $cache($bench,$corner)
}

# one table row: a figure of a bench at every corner (MISSING where absent)
proc row_of {label limit bench name} {
    global corners rundir missing
    set row [list $label $limit]
    foreach c $corners {
        set figs [fig_of $bench $c]
        if {$figs ne "" && [dict exists $figs $name]} {
            lappend row [fmt [dict get $figs $name]]
        } else {
            lappend row MISSING
            lappend missing "$bench.$name at $c (see $rundir/spec/$bench/$c/run.log)"
        }
    }
    return $row
}

foreach {bench name label} $rows {
    lappend table [row_of $label [expr {[dict exists $lim $bench.$name] ? [dict get $lim $bench.$name] : ""}] $bench $name]
}

# the bias block bench (written apart): every figure it echoes
set bfigs {}
foreach c $corners {
    set figs [fig_of bias $c]
    if {$figs eq ""} {
        lappend missing "bias: no run at $c (see $rundir/spec/bias/$c/run.log)"
        continue
    }
    foreach n [dict keys $figs] {
        if {$n ni $bfigs} { lappend bfigs $n }
    }
}
foreach n $bfigs {
    lappend table [row_of "bias: $n" "" bias $n]
}

# offset over mismatch: rms of the samples' offsets (sqrt of mean vos_sq_mv2)
if {$mcdir ne ""} {
    set row [list "offset rms, 30 samples (mV)" "mean sq <= 64"]
    foreach c $corners {
        set logs [glob -nocomplain $mcdir/spec/offset/${c}_sample_*/run.log]
        set sum 0.0
        set n 0
        foreach log $logs {
            set figs [figures $log]
            if {[dict exists $figs vos_sq_mv2]} {
                set sum [expr {$sum + [dict get $figs vos_sq_mv2]}]
                incr n
            } else {
                lappend missing "offset.vos_sq_mv2 in $log"
            }
        }
        if {$n == 0} {
            lappend row MISSING
            lappend missing "offset: no mismatch samples at $c in $mcdir/spec/offset"
        } elseif {$n < [llength $logs]} {
            lappend row "[fmt [expr {sqrt($sum/$n)}]] ($n of [llength $logs])"
        } else {
            lappend row "[fmt [expr {sqrt($sum/$n)}]] ($n)"
        }
    }
    lappend table $row
}

# print, columns padded
set widths {}
foreach row $table {
    set i 0
    foreach cell $row {
        set w [string length $cell]
        if {$i >= [llength $widths]} {
            lappend widths $w
        } elseif {$w > [lindex $widths $i]} {
            lset widths $i $w
        }
        incr i
    }
}
set first 1
foreach row $table {
    set line ""
    set i 0
    foreach cell $row {
        set w [lindex $widths $i]
        if {$i < 2} {
            append line [format "%-*s  " $w $cell]
        } else {
            append line [format "%*s  " $w $cell]
        }
        incr i
    }
    puts [string trimright $line]
    if {$first} {
        set total 0
        foreach w $widths { incr total [expr {$w + 2}] }
        puts [string repeat - [expr {$total - 2}]]
        set first 0
    }
}

# the least-margin device, as the swing bench names it
foreach c $corners {
    set log $rundir/spec/swing/$c/post.log
    if {[file exists $log]} {
        set f [open $log]
        foreach line [split [read $f] \n] {
            if {[regexp {^swing: least margin at (.*)$} $line -> dev]} {
                puts "swing at $c: least margin at $dev"
            }
        }
        close $f
    }
}

if {[llength $missing]} {
    puts stderr "\ntable: [llength $missing] figure(s) missing:"
    foreach m $missing { puts stderr "  $m" }
    exit 1
}

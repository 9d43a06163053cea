# Texor READY sequencer: the kit's stock OpenROAD flow, and its figures.
#
#   tclsh flow/flow.tcl          (from anywhere; the flow bench of signoff)
#
# Runs rtl/seq.sv through $FLOW_HOME's Makefile (sky130hd, flow/config.mk)
# from scratch, then times the final layout one corner a session, each with
# that corner's Liberty alone and OpenRCX parasitics (slow: max rules, fast:
# min rules), and prints:
#   drc_violations, setup_slack_slow_ns, hold_slack_slow_ns,
#   setup_slack_fast_ns, hold_slack_fast_ns
# and, for information, flow_minutes, cells and cell_area_um2.
# A figure that could not be read is not printed, and the script exits 1.
# Work folder: $SIGNOFF_DIR when set, else build/flow-run.

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow-run]
}
set failed 0
proc fail {msg} {
    global failed
    puts stderr "flow: $msg"
    set failed 1
}
foreach var {FLOW_HOME PDK_ROOT} {
    if {![info exists env($var)]} {
        puts stderr "flow: $var is not set"
        exit 1
    }
}

# The flow, from scratch. Yosys's ABC hangs on a long TMPDIR: give it a short
# one of its own.
set home [file join $work flow]
file delete -force $home
file mkdir $home
set tmp /tmp/seq[pid]
file mkdir $tmp
set env(TMPDIR) $tmp
cd $work
set t0 [clock seconds]
set rc [catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$home NUM_CORES=3 >& [file join $work make.log]
} msg]
file delete -force $tmp
if {$rc} {
    puts stderr "flow: make failed (see [file join $work make.log]): [lindex [split $msg \n] 0]"
    exit 1
}
puts "flow_minutes = [format %.1f [expr {([clock seconds] - $t0) / 60.0}]]"

set results [file join $home results sky130hd seq base]
set logs    [file join $home logs sky130hd seq base]
set odb [file join $results 6_final.odb]
set sdc [file join $results 6_final.sdc]
foreach f [list $odb $sdc] {
    if {![file exists $f]} {
        puts stderr "flow: missing $f"
        exit 1
    }
}

# The rows are judged under a 5 % derate: the final SDC must still carry it.
set fh [open $sdc]
set text [read $fh]
close $fh
if {![regexp -line {^set_timing_derate .*-early 0\.95} $text]
    || ![regexp -line {^set_timing_derate .*-late 1\.05} $text]} {
    puts stderr "flow: no 5 % derate in $sdc"
    exit 1
}

# Read one metric from a stage's metrics JSON (a plain number); "" if absent.
proc metric {file key} {
    if {![file exists $file]} { return "" }
    set fh [open $file]
    set text [read $fh]
    close $fh
    if {[regexp "\"$key\"\\s*:\\s*(\[-+0-9.eE\]+)" $text -> value]
        && [string is double -strict $value]} {
        return $value
    }
    return ""
}

# Routing violations: the detailed router's count at the end of its route.
set drc [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
if {[string is integer -strict $drc]} {
    puts "drc_violations = $drc"
} else {
    fail "no detailedroute__route__drc_errors in 5_2_route.json"
}

# Timing: one session a corner, with only that corner's Liberty, the final
# SDC (clock propagated, 5 % derate) and parasitics extracted from the routed
# layout with the kit's OpenRCX rules.
set session {
read_liberty @LIB@
read_db @ODB@
read_sdc @SDC@
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file @RULES@
write_spef @SPEF@
read_spef @SPEF@
# A driver without parasitics counts only if its net reaches a load: the
# flow leaves unused outputs (a tie cell's other side, the tree's dummy
# load, an adder's spare sum) with no net or a net of one pin.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set report [sta::redirect_string_end]
set missing 0
set block [ord::get_db_block]
foreach line [split $report \n] {
    set name [string map {\\ {}} [string trim $line]]
    if {$name eq {} || [string match Found* $name]} { continue }
    set slash [string last / $name]
    if {$slash < 0} {
        set net [[$block findBTerm $name] getNet]
    } else {
        set inst [$block findInst [string range $name 0 $slash-1]]
        set net [[$inst findITerm [string range $name $slash+1 end]] getNet]
    }
    if {$net ne {NULL}
        && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
        puts "unannotated $name"
        incr missing
    }
}
puts "figure unannotated = $missing"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
foreach mm {max min} {
    puts "figure $mm = [sta::time_sta_ui [sta::worst_slack_cmd $mm]]"
}
# Logic cells (LEF class CORE: no well taps, fillers or decaps) and their area.
set cells 0
set area 0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq {CORE}} {
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
}
puts "figure cells = $cells"
puts "figure area = $area"
}
set libdir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rcxdir [file join $env(PDK_ROOT) sky130A libs.tech openlane]
foreach {corner lib rules} {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre
} {
    set script [file join $work sta_$corner.tcl]
    set fh [open $script w]
    puts -nonewline $fh [string map [list @LIB@ [file join $libdir $lib] \
        @ODB@ $odb @SDC@ $sdc @RULES@ [file join $rcxdir $rules] \
        @SPEF@ [file join $work seq_$corner.spef]] $session]
    close $fh
    set log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $log} msg]} {
        fail "openroad failed at the $corner corner (see $log)"
        continue
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    # Every net must carry extracted parasitics, or the slack is not routed.
    if {![regexp -line {^figure unannotated = (\d+)$} $text -> unannotated]
        || $unannotated != 0} {
        fail "parasitics not annotated on every net at the $corner corner (see $log)"
        continue
    }
    if {$corner eq {slow}
        && [regexp -line {^figure cells = (\d+)$} $text -> cells]
        && [regexp -line {^figure area = (\S+)$} $text -> area]
        && [string is double -strict $area]} {
        puts "cells = $cells"
        puts "cell_area_um2 = [format %.1f $area]"
    }
    foreach {mm name} {max setup min hold} {
        if {[regexp -line "^figure $mm = (\\S+)\$" $text -> slack]
            && [string is double -strict $slack] && abs($slack) < 1e6} {
            puts "${name}_slack_${corner}_ns = [format %.3f $slack]"
        } else {
            fail "no finite $name slack at the $corner corner (see $log)"
        }
    }
}
exit $failed

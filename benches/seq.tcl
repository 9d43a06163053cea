# seq.tcl: the sequencer's self-checking bench and reset test in Icarus
# (Texor specification, section 3, rows seq_bench and seq_reset), a command
# bench with no analog corner. Compiles rtl/seq.sv, the amplifier model
# model/texor.sv and the bench rtl/seq_tb.sv into the run folder and runs it on
# tests/cases/seq_model.params (the model at the specification's bounds).
# Prints the bench's failures and unknown_outputs; exits non-zero, printing no
# figure, when it does not compile, does not finish, or prints no figure line.
set root [pwd]
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/seq-run"}]
file mkdir $dir
cd $dir

proc fail {msg} { puts "seq: $msg; no figure"; exit 1 }

if {[catch {exec iverilog -g2012 -s seq_tb -o seq_tb.vvp \
        $root/rtl/seq.sv $root/model/texor.sv $root/rtl/seq_tb.sv 2>@1} out]} {
    puts $out
    fail "iverilog failed"
}
# the bench ends with $fatal (exit 1) when a check fails: its figures decide,
# and any other ending is a failed run
set rc 0
if {[catch {exec timeout 600 vvp -n seq_tb.vvp +params=$root/tests/cases/seq_model.params 2>@1} out opts]} {
    set rc [lindex [dict get $opts -errorcode] end]
}
set f [open seq_tb.log w]; puts $f $out; close $f
foreach line [split $out \n] {
    if {[regexp {^seq_tb: } $line]} { puts $line }
}
set figs {}
foreach name {failures unknown_outputs} {
    if {![regexp -line "^$name = (\\d+)\$" $out -> v]} { fail "no $name line (vvp exit $rc)" }
    dict set figs $name $v
}
if {$rc != 0 && [dict get $figs failures] == 0 && [dict get $figs unknown_outputs] == 0} {
    fail "vvp exit $rc with no failed check"
}
dict for {name v} $figs { puts "$name = $v" }

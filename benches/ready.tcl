# ready.tcl: READY against the amplifier's wake-up, transistors and sequencer in
# one transient (Texor specification, section 3, rows ready_after_wake and
# ready_latency, and its paragraphs "Alive" and "READY"; design review, R7, R10).
#
# A command bench. In $SIGNOFF_DIR it compiles rtl/seq.sv with Icarus, writes
# ready.sp (the whole amplifier texor from design/texor.spice on the cells of
# $SIGNOFF_NETLIST, core extracted, under $SIGNOFF_HEADER's corner; the
# sequencer through d_cosim), runs ngspice under timeout, reads the waveforms
# that the deck writes (ready.dat) and prints the figures.
#
# Fixture (specification, section 2): VDD; VREF = VDD/2, a B-source on the
# supply as in the ramp bench (it follows the ramp); a 50 ohm source at VREF
# into VINP; 2 pF || 5 kohm from VOUT to VREF; GAIN4 = 0. PD at VDD levels with
# 1 ns edges. Clock: 50 MHz, 0 to 1.8 V (the sequencer is a 1.8 V block), 0.5
# ns edges, rising through 0.9 V at 10 + 20 k ns, in windows around each
# release (below). The sequencer's pd
# is PD through an ideal divider to 1.8 V levels (a B-source, 1.8/VDD of PD), so
# it crosses the bridges' 0.9 V at PD's mid-edge. rst_n at 1.8 V levels starts
# high and falls at 2 ns (Icarus fires no always block on an edge at t = 0),
# and rises at the ramp's end. Bridges with 1 ps delays (the least), 0.9 V
# thresholds, READY out at 0 / 1.8 V with 100 ps edges and an unknown READY at
# 0.45 V, so that "0, not unknown" can be read off the analog node.
#
# Cases, in this order in one transient (the pulses' phase is the phase of
# their fall, as the specification's READY paragraph names it):
#  a  supply ramp: VDD 0 -> corner value in 10 us, PD = 0, rst_n low; release:
#     rst_n's rise at the ramp's end (10 us); enabled 2 us
#  b  PD high 1 us (fully powered down); PD's fall crosses 0.2 ns after a
#     rising clock edge; enabled 2 us
#  c  the same with PD's fall 0.2 ns before a rising edge
#  d  from the enabled, settled state: a 5 ns PD pulse whose fall crosses 0.2 ns
#     after a rising edge (the pulse straddles that edge); enabled 1.5 us
#  e  5 ns, its fall 0.2 ns before a rising edge (no rising edge inside the
#     pulse: the pulse a synchroniser alone would miss, review R10)
#  f, g  25 ns pulses, as d and e
#  h  15 ns, its fall 0.2 ns before a rising edge: the width of the longest
#     wake-up in a sweep of pulses from 5 to 700 ns on an earlier draft
#     (ss_3v0_m40). On the present design a sweep of that range (VOUT within
#     4 mV, the wake bench's fixture, `signoff sim` of a development deck,
#     ss_3v0_m40, 2026-12-25) reads 54.2 to 57.3 ns for pulses of 5 to 100 ns
#     and 61.4 ns at 400 and 700 ns, as after a full power-down
#  i, j  as b and c with VINP at VREF + 0.1 V (design review R29: off mid-rail
#     the wake-up is longer); VSRC steps 5 ns into i's power-down
#  k, l  as b and c with VINP at VREF - 0.1 V; VSRC steps 5 ns into k's
#  m  a burst that ends with the output clipped high (design review R30): from
#     the enabled state, VSRC steps to VREF + 0.5 V, holds 300 ns and returns to
#     VREF as PD rises (1 ns edges, together); powered down 2 us (the shortest
#     gap between bursts); PD's fall 0.2 ns before a rising edge
# Release of b to m: the start of PD's 1 ns fall (t0 of the wake bench).
#
# Figures, each from its case's release:
#  ready_X_ns  READY's rise through 0.9 V on the bridge output
#  wake_X_ns   the later of VOUT entering and staying within 4 mV of its final
#              value and the VDD supply current entering and staying within 2 %
#              of its final value; finals at the end of the case's enabled
#              interval; 0 if already inside at the release
#  margin_ns   (earliest ready_X_ns over a to m) - (largest wake_X_ns over a to
#              m): the conservative reading of row ready_after_wake (each case's
#              READY and wake-up from that case's own last release)
#  latest_ns   the latest ready_X_ns over b to m (row ready_latency)
# Alive (specification, "Alive"; review R7): the mean supply current over the
# last 200 ns of every case's enabled interval within +-25 % of the design value
# measured over the same 200 ns (benches/alive_ref.inc), and a 10 mV step at
# VSRC 50 ns after the last interval giving 20 mV +-5 % at VOUT 400 ns later.
# No figure of a run that is not alive (exit 0: the rows then fail as not
# measured).
# Checks: READY is 0 (below 0.1 V, so neither 1 nor unknown) while PD is high
# and from rst_n's assertion to 20 ns after its release, and stays at 1 (above
# 1.7 V) from its rise to the case's end.
# Exit non-zero with no figure on a failed compile or simulation, a missing or
# unreadable line of output, a failed measure, a READY that never rises or a
# failed check.
#
# Clock: it runs from CLKLEAD before each release (across every PD pulse) to
# CLKRUN after it, on the 20 ns grid of the first edge, and is held low
# elsewhere. Outside those windows the sequencer cannot move: PD or rst_n holds
# it cleared, or READY is up and its count has stopped. Each clock edge is a
# breakpoint that cuts the solver's step; the edges of the 10 us ramp, of the
# full power-downs and of the settled intervals took most of the time points
# (design note 39).
#
# Step control: a crossing reaches Icarus at the first accepted time point
# after it (tool notes), so a pacer source puts a time point every 50 ps from
# 1 ns before to 2 ns after each PD and rst_n edge (PD and the clock then cross
# in their true order 0.2 ns apart). Elsewhere the step is at most TMAX: the
# clock's edges cut it every 10 ns while the clock runs, the truncation error
# through the wake-ups, and the quiet stretches (the ramp, power-down, the
# settled intervals) need no finer one. The truncation error is judged at
# trtol = 1, as in the wake bench (ngspice's xtrtol, its default when an
# XSPICE device is present): at trtol = 7 and this ceiling, wake-ups off
# mid-rail read up to 16 ns long (design note 39). Against the former 1 ns
# ceiling with the clock running throughout, cases a to h agreed within 0.6 ns
# and the supply currents within 0.1 % (`signoff sim` of both, tt_3v3_27 and
# ss_3v0_m40, 2026-12-25).

set root [pwd]
set dir  $env(SIGNOFF_DIR)

proc fail {msg} {
    puts "ready: $msg; no figure"
    exit 1
}

# --- times (ns) ------------------------------------------------------------
set TMAX   10.0        ;# max solver step, ns (as the wake bench)
set PER    20.0        ;# clock period
set CLK0   10.0        ;# first rising 0.9 V crossing of the clock
set TRAMP  10000.0     ;# ramp end and rst_n release
set TPD    1000.0      ;# fully powered down
set TEN    2000.0      ;# enabled interval after a full power-down or the ramp
set TENP   1500.0      ;# enabled interval after a pulse
set PHASE  0.2         ;# PD's mid-fall from the rising clock edge
set CLKLEAD 100.0      ;# clock before each release: across every PD pulse
set CLKRUN 500.0       ;# clock after each release: READY by 300 ns, then held
set VOFF   0.1         ;# VINP - VREF of cases i to l
set VCLIP  0.5         ;# VINP - VREF before case m's power-down (output clipped high)
set TCLIP  300.0       ;# its length
set TGAP   2000.0      ;# case m's power-down: the shortest gap between bursts
set TIMEOUT 1080       ;# s: ngspice is stopped after 18 min (a hang, not a limit)

# first rising clock crossing at or after t
proc edge_after {t} {
    global PER CLK0
    return [expr {$CLK0 + $PER * ceil(($t - $CLK0) / $PER)}]
}

# cases: name, PD rise start, release (PD fall start or rst_n rise), end of the
# enabled interval (finals), VINP - VREF, start of the clip before PD's rise (""
# if none); PD's fall crosses 0.9 V (1.8 V levels) 0.5 ns into it
set cases {}
set rel_a $TRAMP
set end_a [expr {$rel_a + $TEN}]
lappend cases [list a {} $rel_a $end_a 0 {}]
set t $end_a
foreach {name width sign vin} [list b full 1 0 c full -1 0 d 5 1 0 e 5 -1 0 \
        f 25 1 0 g 25 -1 0 h 15 -1 0 i full 1 $VOFF j full -1 $VOFF \
        k full 1 -$VOFF l full -1 -$VOFF m clip -1 0] {
    set clip {}
    if {$width eq "full"} {
        set rise [expr {$t + 10.0}]
        set k [edge_after [expr {$rise + $TPD + 1.0}]]
        set rel [expr {$k + $sign * $PHASE - 0.5}]
        set end [expr {$rel + $TEN}]
    } elseif {$width eq "clip"} {
        set clip [expr {$t + 10.0}]
        set rise [expr {$clip + $TCLIP}]
        set k [edge_after [expr {$rise + $TGAP + 1.0}]]
        set rel [expr {$k + $sign * $PHASE - 0.5}]
        set end [expr {$rel + $TEN}]
    } else {
        set k [edge_after [expr {$t + 10.0 + $width + 1.0}]]
        set rel [expr {$k + $sign * $PHASE - 0.5}]
        set rise [expr {$rel - $width}]
        set end [expr {$rel + $TENP}]
    }
    lappend cases [list $name $rise $rel $end $vin $clip]
    set t $end
}
set tstep  [expr {$t + 50.0}]          ;# the alive step at VSRC
set tstepr [expr {$tstep + 400.0}]     ;# its reading
set tstop  [expr {$tstepr + 20.0}]

# --- the sequencer ---------------------------------------------------------
cd $dir
if {[catch {exec iverilog -g2012 -s seq -o seq.vvp [file join $root rtl seq.sv] 2>@1} msg]} {
    fail "iverilog failed: $msg"
}
if {![file exists seq.vvp]} { fail "iverilog wrote no seq.vvp" }

# --- the deck --------------------------------------------------------------
proc ns {t} { return [format %.4fn $t] }

# PD: VDD levels, 1 ns edges; rst_n: 1.8 V levels
set pd "0 0"
set pacer_at [list 2.0 $rel_a]
foreach c [lrange $cases 1 end] {
    lassign $c name rise rel end
    append pd " [ns $rise] 0 [ns [expr {$rise + 1}]] {vdd} [ns $rel] {vdd} [ns [expr {$rel + 1}]] 0"
    lappend pacer_at $rise $rel
}
# VSRC: VINP's offset steps 5 ns into a full power-down, only there; case m's
# clip steps while enabled and returns with PD's rise
set src "0 0"
set vnow 0
foreach c [lrange $cases 1 end] {
    lassign $c name rise rel end vin clip
    if {$clip ne ""} {
        append src " [ns $clip] $vnow [ns [expr {$clip + 1}]] $VCLIP"
        append src " [ns $rise] $VCLIP [ns [expr {$rise + 1}]] $vin"
        set vnow $vin
        continue
    }
    if {$vin == $vnow} continue
    if {$rel - $rise < $TPD} { fail "case $name: VINP may change only in a full power-down" }
    append src " [ns [expr {$rise + 5}]] $vnow [ns [expr {$rise + 6}]] $vin"
    set vnow $vin
}
append src " [ns $tstep] $vnow [ns [expr {$tstep + 1}]] [format %.4g [expr {$vnow + 0.01}]]"
# clock: 0.5 ns edges, rising through 0.9 V at CLK0 + k PER, in its windows
set clk "0 0"
set k0 -1
foreach c $cases {
    lassign $c name rise rel
    set ka [expr {max($k0 + 1, int(ceil(($rel - $CLKLEAD - $CLK0) / $PER)))}]
    set kb [expr {int(floor(($rel + $CLKRUN - $CLK0) / $PER))}]
    for {set k $ka} {$k <= $kb} {incr k} {
        set tk [expr {$CLK0 + $k * $PER}]
        append clk " [ns [expr {$tk - 0.25}]] 0 [ns [expr {$tk + 0.25}]] 1.8"
        append clk " [ns [expr {$tk + 9.75}]] 1.8 [ns [expr {$tk + 10.25}]] 0"
    }
    set k0 $kb
}
set rst "0 1.8 [ns 2.0] 1.8 [ns 3.0] 0 [ns $rel_a] 0 [ns [expr {$rel_a + 1}]] 1.8"
# pacer: a corner every 50 ps from 1 ns before to 2 ns after each edge start
set pacer "0 0"
foreach t0 $pacer_at {
    for {set i -20} {$i <= 40} {incr i} {
        append pacer " [ns [expr {$t0 + 0.05 * $i}]] [expr {$i % 2}]"
    }
}

set f [open ready.sp w]
puts $f "Texor: READY against wake-up, transistors and sequencer (benches/ready.tcl writes this deck)
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root design texor.spice]

* fixture (Texor specification, section 2), with the supply ramp of case a
VDD   vdd  0 PWL(0 0 [ns $TRAMP] {vdd})
BREF  vref 0 V = 'V(vdd)/2'
VSRC  src  vref PWL($src)
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 PWL($pd)
VG4   g4   0 DC 0
xdut vdd 0 vinp vref vout pd g4 texor
* alive reference after the amplifier: its devices then draw their mismatch after
* the amplifier's, whose samples stay those of a bench without it
.include [file join $root benches alive_ref.inc]

* the sequencer's side: clock, power-on reset, PD at 1.8 V levels (ideal divider)
VCLK  clk   0 PWL($clk)
VRST  rst_n 0 PWL($rst)
BPDS  pds   0 V = 'V(pd) * 1.8 / {vdd}'
.model a2d adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aa2d  \[clk rst_n pds\] \[dclk drst_n dpd\] a2d
.model seq d_cosim(simulation=\"ivlng\" sim_args=\[\"seq.vvp\"\] delay=1p)
aseq  \[dclk drst_n dpd\] \[dready\] seq
.model d2a dac_bridge(out_low=0 out_high=1.8 out_undef=0.45 t_rise=100p t_fall=100p)
ad2a  \[dready\] \[ready\] d2a
RRDY  ready 0 1meg

* pacer: time points near PD and rst_n edges (no load on the circuit)
VPACE pace 0 PWL($pacer)
RPACE pace 0 1k

.control
set num_threads=1
set xtrtol=1
save vout i(vdd) ready idd_design
tran 0.1n [ns $tstop] 0 [ns $TMAX]
set wr_singlescale
set wr_vecnames
wrdata ready.dat v(vout) i(vdd) v(ready) v(idd_design)
let npts = length(time)
let tend = time\[npts - 1\]
echo \"RDY npts \$&npts\"
echo \"RDY tend \$&tend\"
echo \"RDY done\"
.endc
.end"
close $f

# --- run -------------------------------------------------------------------
file delete -force ready.dat
set t0 [clock milliseconds]
set rc [catch {exec timeout $TIMEOUT ngspice -b ready.sp >& ready.log} msg opts]
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
if {$rc} {
    set code [lindex [dict get $opts -errorcode] end]
    fail "ngspice stopped (exit $code after $secs s, see ready.log)"
}
puts "ready: ngspice ran [format %.0f $secs] s"

# the deck's own lines
set f [open ready.log]; set log [read $f]; close $f
foreach pat {{[Tt]imestep too small} {simulation\(s\) aborted} {^Error} {\nError}} {
    if {[regexp $pat $log]} { fail "ngspice reported a failure (see ready.log)" }
}
array set rdy {}
foreach line [split $log \n] {
    if {![string match "RDY *" $line]} continue
    if {[regexp {^RDY done\s*$} $line]} { set rdy(done) 1; continue }
    if {![regexp {^RDY (\w+) (\S+)\s*$} $line -> k v] || ![string is double -strict $v]} {
        fail "unreadable line of the deck: $line"
    }
    set rdy($k) $v
}
foreach k {done npts tend} {
    if {![info exists rdy($k)]} { fail "the deck printed no $k" }
}
if {$rdy(tend) < 1e-9 * $tstop * (1 - 1e-9)} {
    fail "the transient stopped at $rdy(tend) s before its end"
}

# waveforms: time, VOUT, I(VDD), READY, design current; one number a field,
# all rows read
set f [open ready.dat]; set head [gets $f]; set data [read $f]; close $f
if {[llength $head] != 5} { fail "ready.dat: header '$head' is not five columns" }
set T {}; set VO {}; set ID {}; set RD {}; set DS {}
set n 0
foreach line [split $data \n] {
    if {[string trim $line] eq ""} continue
    set w [regexp -all -inline {\S+} $line]
    if {[llength $w] != 5} { fail "ready.dat: unreadable row '$line'" }
    foreach x $w {
        if {![string is double -strict $x]} { fail "ready.dat: unreadable row '$line'" }
    }
    lassign $w t vo i r d
    lappend T [expr {1e9 * $t}]; lappend VO $vo; lappend ID [expr {-$i}]; lappend RD $r
    lappend DS $d
    incr n
}
if {$n != int($rdy(npts))} { fail "ready.dat holds $n rows, the transient $rdy(npts)" }
puts "ready: $n time points, solver step at most $TMAX ns"

# --- measures --------------------------------------------------------------
# index of the first point at or after t (ns)
proc idx {t} {
    global T
    set lo 0; set hi [expr {[llength $T] - 1}]
    if {[lindex $T $hi] < $t} { return [expr {$hi + 1}] }
    while {$lo < $hi} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $T $mid] < $t} { set lo [expr {$mid + 1}] } else { set hi $mid }
    }
    return $lo
}
# a column's value at t, linear between points
proc at {col t} {
    global T
    upvar #0 $col y
    set i [idx $t]
    if {$i == 0} { return [lindex $y 0] }
    if {$i >= [llength $T]} { fail "no point at $t ns" }
    set t1 [lindex $T $i]; set t0 [lindex $T [expr {$i - 1}]]
    set y1 [lindex $y $i]; set y0 [lindex $y [expr {$i - 1}]]
    if {$t1 == $t0} { return $y1 }
    return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
}
# mean of a column over [ta, tb] (trapezoids on the points inside)
proc mean {col ta tb} {
    global T
    upvar #0 $col y
    set ts [list $ta]; set ys [list [at $col $ta]]
    for {set i [idx $ta]} {$i < [llength $T] && [lindex $T $i] < $tb} {incr i} {
        if {[lindex $T $i] > $ta} { lappend ts [lindex $T $i]; lappend ys [lindex $y $i] }
    }
    lappend ts $tb; lappend ys [at $col $tb]
    set s 0.0
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set s [expr {$s + 0.5 * ([lindex $ys $i] + [lindex $ys [expr {$i-1}]])
                     * ([lindex $ts $i] - [lindex $ts [expr {$i-1}]])}]
    }
    return [expr {$s / ($tb - $ta)}]
}
# time (ns from tr) after which a column stays within tol of fin up to tf: the
# last point outside the band, carried to the band's edge on the segment after
# it; 0 if inside throughout
proc settle {col tr tf fin tol} {
    global T
    upvar #0 $col y
    set last -1
    for {set i [idx $tr]} {$i < [llength $T] && [lindex $T $i] <= $tf} {incr i} {
        if {abs([lindex $y $i] - $fin) > $tol} { set last $i }
    }
    if {$last < 0} { return 0.0 }
    set j [expr {$last + 1}]
    if {$j >= [llength $T] || [lindex $T $j] > $tf} { fail "$col outside its band at the end of its interval" }
    set d0 [expr {[lindex $y $last] - $fin}]; set d1 [expr {[lindex $y $j] - $fin}]
    set edge [expr {$d0 > 0 ? $tol : -$tol}]
    set s [expr {($d0 - $edge) / ($d0 - $d1)}]
    set t0 [lindex $T $last]
    return [expr {$t0 + $s * ([lindex $T $j] - $t0) - $tr}]
}
# first rise of READY through 0.9 V in (ta, tb), interpolated; "" if none
proc rise {ta tb} {
    global T RD
    for {set i [expr {max([idx $ta], 1)}]} {$i < [llength $T] && [lindex $T $i] < $tb} {incr i} {
        set r0 [lindex $RD [expr {$i - 1}]]; set r1 [lindex $RD $i]
        if {$r0 < 0.9 && $r1 >= 0.9} {
            set t0 [lindex $T [expr {$i - 1}]]
            return [expr {$t0 + ([lindex $T $i] - $t0) * (0.9 - $r0) / ($r1 - $r0)}]
        }
    }
    return ""
}
# least and largest READY on the points in [ta, tb]; fails on an empty window
proc span {ta tb} {
    global T RD
    set lo 1e9; set hi -1e9; set k 0
    for {set i [idx $ta]} {$i < [llength $T] && [lindex $T $i] <= $tb} {incr i} {
        set r [lindex $RD $i]
        if {$r < $lo} { set lo $r }
        if {$r > $hi} { set hi $r }
        incr k
    }
    if {!$k} { fail "no time point in \[$ta, $tb\] ns" }
    return [list $lo $hi]
}

set alive 1
set nodesign 0
set ready_min 1e9; set wake_max -1e9; set latest -1e9
foreach c $cases ci [lrange $cases 1 end] {
    lassign $c name rise rel end
    # READY is 0 while PD is high (1 ns after it crosses) or rst_n is low
    if {$name eq "a"} {
        lassign [span 10.0 [expr {$rel + 20.0}]] lo hi
        set what "from rst_n's assertion to 20 ns after its release"
    } else {
        lassign [span [expr {$rise + 1.5}] $rel] lo hi
        set what "while PD is high"
    }
    if {$lo < -0.1 || $hi > 0.1} {
        fail "case $name: READY is not 0 $what (between [format %.3f $lo] and [format %.3f $hi] V)"
    }
    # READY's rise, and READY held at 1 to the case's end
    set tnext [expr {$ci eq "" ? 1e9 * $rdy(tend) : [lindex $ci 1]}]
    set tr [rise $rel $tnext]
    if {$tr eq ""} { fail "case $name: READY never rises" }
    lassign [span [expr {$tr + 1.0}] $tnext] lo hi
    if {$lo < 1.7} { fail "case $name: READY falls back after its rise (to [format %.3f $lo] V)" }
    # wake-up: VOUT within 4 mV, supply current within 2 %, of their finals at the end
    set vfin [at VO $end]; set ifin [at ID $end]
    set wv [settle VO $rel $end $vfin 4e-3]
    set wi [settle ID $rel $end $ifin [expr {0.02 * abs($ifin)}]]
    set wk [expr {max($wv, $wi)}]
    # alive: mean supply current over the interval's last 200 ns
    set imean [mean ID [expr {$end - 200.0}] $end]
    set idd_design [mean DS [expr {$end - 200.0}] $end]
    if {$idd_design <= 0} { set nodesign 1 }
    set dev [expr {$idd_design > 0 ? $imean / $idd_design - 1 : 1e9}]
    set ok [expr {abs($dev) <= 0.25}]
    if {!$ok} { set alive 0 }
    set rdy_ns [expr {$tr - $rel}]
    puts [format "ready: case %s released at %.2f ns, READY %.2f ns, VOUT %.1f ns, supply current %.1f ns, current %.4g A (%+.1f %% of design)%s" \
        $name $rel $rdy_ns $wv $wi $imean [expr {100 * $dev}] [expr {$ok ? "" : ", not alive"}]]
    set res($name) [list $rdy_ns $wk]
    if {$rdy_ns < $ready_min} { set ready_min $rdy_ns }
    if {$wk > $wake_max} { set wake_max $wk }
    if {$name ne "a" && $rdy_ns > $latest} { set latest $rdy_ns }
}
# alive: the 10 mV step after the last interval
set v0 [at VO $tstep]; set v1 [at VO $tstepr]
set dv [expr {$v1 - $v0}]
puts [format "ready: step at VSRC gives %.5f V at VOUT" $dv]
if {$nodesign} {
    puts "ready: no design supply current in a case (the NB copies carry none); not proved alive; no figure"
    exit 0
}
if {!$alive || $dv < 0.019 || $dv > 0.021} {
    puts "ready: not alive (a supply current outside +-25 % of design or the step not 20 mV +-5 %); no figure"
    exit 0
}
foreach c $cases {
    set name [lindex $c 0]
    lassign $res($name) r w
    puts [format "ready_%s_ns = %.2f" $name $r]
    puts [format "wake_%s_ns = %.2f" $name $w]
}
puts [format "margin_ns = %.2f" [expr {$ready_min - $wake_max}]]
puts [format "latest_ns = %.2f" $latest]

# extract.tcl: the model bench (Texor specification, section 3, row model_bw).
# Run by signoff as a command bench, once a corner, from the project's root:
#   command = "tclsh model/extract.tcl"
# In $SIGNOFF_DIR it writes small ngspice decks that include $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST (this corner's models and cells, the core extracted) and the
# top's own instances and route estimates, copied from design/texor.spice:
#   m_yx    the whole amplifier with its loop opened at Z (held at VREF) and at
#           Rf's output end (held at VREF): Y-X gain a(f), Zx(f) at X, the
#           offset at X, the Z current limits
#   m_z     the same, Z held only at DC (1 GH): Z node admittance Yz(f), and
#           the Z mirrors' gain alpha(f) with Z free
#   m_ob    the same, Z driven: outbuf's gain and output impedance, its offset
#           and output current limits
#   m_fb    fbnet alone: Rf, Rg1, Rg2 with its switch, its capacitance at X
#   m_wake  the whole amplifier woken from power-down (wake bench, main run):
#           supply currents, bias start-up, VOUT's settling, IDD's settling
#   m_ac    the locked ac bench (benches/ac.sp) on the same netlist: tr_bw2_mhz
# It writes the model's parameters to $SIGNOFF_DIR/texor.params (none is typed
# in: each comes from these runs, the bench conditions or a fit to a block run),
# compiles model/texor.sv with model/model_ac_tb.sv in Icarus, runs it, and
# prints the model's and the transistors' figures and bw_err_pct. The model's
# bandwidth comes from its equations and these block parameters only; no
# parameter is taken from the ac bench. Any failed run, measure or unread line
# ends the script with exit 1 before bw_err_pct is printed.

set root [pwd]
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($v)]} { puts "model: $v is not set (run me through signoff)"; exit 1 }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set t_start [clock milliseconds]

proc fail {msg} { puts "model: $msg; no bw_err_pct"; exit 1 }

# ------------------------------------------------------------------ bench conditions
# Texor specification, section 2: 50 ohm source, 2 pF || 5 kohm load to VREF.
set RS 50
set RL 5e3
set CL 2e-12
# fits: every dynamic figure over this band (Hz), s normalised to 2 pi FN
set FLO 1e6
set FHI 3e8
set FN 1e8
set PI 3.14159265358979

# ------------------------------------------------------------------ the top's lines
# The body of design/texor.spice (instances and route estimates), its nets renamed
# for a flat deck; per-instance overrides move one instance's port to another net.
set TOPNETS {VDD vdd VSS 0 VINP vinp VREF vref VOUT out PD pd GAIN4 g4
             X x DRP drp DRN drn Z z NB nb PB pb NC nc PC pc PDB pdb}
proc top_lines {keep override} {
    global root TOPNETS
    set f [open [file join $root design/texor.spice]]; set text [read $f]; close $f
    set in 0; set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+texor\s} $line]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {!$in || [regexp {^\s*(\*|$)} $line]} continue
        regsub {\s\$.*$} $line {} line
        set w [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $w 0]]
        if {$keep ne "all" && $name ni $keep} continue
        set map [dict create {*}$TOPNETS]
        if {[dict exists $override $name]} {
            dict for {k v} [dict get $override $name] { dict set map $k $v }
        }
        set new [list [lindex $w 0]]
        foreach tok [lrange $w 1 end] {
            set u [string toupper $tok]
            lappend new [expr {[dict exists $map $u] ? [dict get $map $u] : $tok}]
        }
        lappend out [join $new " "]
    }
    if {![llength $out]} { fail "no instances read from design/texor.spice" }
    return [join $out \n]
}

# ------------------------------------------------------------------ running ngspice
proc deck_head {title} {
    global env
    return "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
}
# writes NAME.sp, runs it, returns its log; fails on an error or a missing marker
proc spice {name text} {
    global dir
    set f [open [file join $dir $name.sp] w]; puts $f $text; close $f
    # runs in $dir (see the cd below); a non-zero exit is a failed run
    set rc [catch {exec ngspice -b $name.sp >& $name.log} msg]
    set f [open [file join $dir $name.log]]; set log [read $f]; close $f
    if {$rc} { fail "$name: ngspice failed ([string trim [lindex [split $msg \n] 0]]); see $name.log" }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small|singular matrix|no convergence} $line]} {
            fail "$name: $line"
        }
    }
    if {![string match "*model: $name done*" $log]} { fail "$name: did not reach its end" }
    return $log
}
# `model: NAME VALUE` lines that a deck echoes
proc echoed {log name} {
    if {![regexp "model: $name (\\S+)" $log -> v] || ![string is double -strict $v]} {
        fail "figure $name not in the log"
    }
    return $v
}
# wrdata with wr_singlescale: a scale column then NCOL value columns; every line numeric
proc readdat {file ncol} {
    global dir
    set f [open [file join $dir $file]]; set text [read $f]; close $f
    set rows {}
    foreach line [split [string trim $text] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != $ncol + 1} { fail "$file: unread line '$line'" }
        foreach x $w { if {![string is double -strict $x]} { fail "$file: unread line '$line'" } }
        lappend rows $w
    }
    if {[llength $rows] < 10} { fail "$file: too few lines" }
    return $rows
}

# ------------------------------------------------------------------ complex numbers {re im}
proc c+ {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc c- {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc c* {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}]
}
proc c/ {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br+$bi*$bi}]
    if {$d == 0} { fail "division by zero" }
    list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}]
}
proc cabs {a} { expr {hypot([lindex $a 0],[lindex $a 1])} }
proc cr {x} { list [expr {double($x)}] 0.0 }
proc csqrt {a} {
    lassign $a ar ai
    set m [expr {hypot($ar,$ai)}]
    set re [expr {sqrt(($m+$ar)/2.0)}]
    set im [expr {sqrt(($m-$ar)/2.0)}]
    if {$ai < 0} { set im [expr {-$im}] }
    list $re $im
}
# polynomial sum c_k x^k (c ascending, real) at complex x, and its derivative
proc cpoly {c x} {
    set y {0.0 0.0}
    foreach k [lreverse $c] { set y [c+ [c* $y $x] [cr $k]] }
    return $y
}
proc cdpoly {c x} {
    set d {}
    for {set k 1} {$k < [llength $c]} {incr k} { lappend d [expr {$k*[lindex $c $k]}] }
    cpoly $d $x
}

# ------------------------------------------------------------------ least squares
# solves the normal equations of rows {a_1 .. a_n y}
proc lsq {rows n} {
    for {set i 0} {$i < $n} {incr i} { for {set j 0} {$j <= $n} {incr j} { set M($i,$j) 0.0 } }
    foreach r $rows {
        for {set i 0} {$i < $n} {incr i} {
            set ai [lindex $r $i]
            for {set j 0} {$j <= $n} {incr j} { set M($i,$j) [expr {$M($i,$j)+$ai*[lindex $r $j]}] }
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        set p $i
        for {set r [expr {$i+1}]} {$r < $n} {incr r} { if {abs($M($r,$i)) > abs($M($p,$i))} { set p $r } }
        if {$M($p,$i) == 0} { fail "singular least-squares fit" }
        for {set j 0} {$j <= $n} {incr j} { set t $M($i,$j); set M($i,$j) $M($p,$j); set M($p,$j) $t }
        for {set r [expr {$i+1}]} {$r < $n} {incr r} {
            set q [expr {$M($r,$i)/$M($i,$i)}]
            for {set j $i} {$j <= $n} {incr j} { set M($r,$j) [expr {$M($r,$j)-$q*$M($i,$j)}] }
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} {
        set s $M($i,$n)
        for {set j [expr {$i+1}]} {$j < $n} {incr j} { set s [expr {$s-$M($i,$j)*[lindex $x $j]}] }
        lset x $i [expr {$s/$M($i,$i)}]
    }
    return $x
}

# Rational fit of a response X(f) (list of {f {re im}}) with X(0) = x0:
#   X = x0 (1 + b1 S + .. + bnb S^nb)/(1 + c1 S + .. + cnc S^nc), S = j f/FN,
# over FLO..FHI: linear least squares on X D - x0 N = 0, reweighted by 1/|D|
# (Sanathanan and Koerner) ten times. Returns {b c maxerr}, maxerr the largest
# relative misfit over the band.
proc ratfit {data x0 nb nc} {
    global FLO FHI FN
    set c [lrepeat $nc 0.0]
    for {set it 0} {$it < 10} {incr it} {
        set rows {}
        foreach p $data {
            lassign $p f x
            if {$f < $FLO || $f > $FHI} continue
            set S [list 0.0 [expr {$f/$FN}]]
            set r [c/ $x [cr $x0]]
            set wgt [expr {1.0/[cabs [cpoly [concat 1.0 $c] $S]]}]
            set re {}; set im {}
            set Sk {1.0 0.0}
            for {set k 1} {$k <= $nb} {incr k} {
                set Sk [c* $Sk $S]; lappend re [expr {-[lindex $Sk 0]*$wgt}]; lappend im [expr {-[lindex $Sk 1]*$wgt}]
            }
            set Sk {1.0 0.0}
            for {set k 1} {$k <= $nc} {incr k} {
                set Sk [c* $Sk $S]; set t [c* $r $Sk]
                lappend re [expr {[lindex $t 0]*$wgt}]; lappend im [expr {[lindex $t 1]*$wgt}]
            }
            set y [c- {1.0 0.0} $r]
            lappend re [expr {[lindex $y 0]*$wgt}]; lappend im [expr {[lindex $y 1]*$wgt}]
            lappend rows $re $im
        }
        set sol [lsq $rows [expr {$nb+$nc}]]
        set b [lrange $sol 0 [expr {$nb-1}]]
        set c [lrange $sol $nb end]
    }
    set err 0.0
    foreach p $data {
        lassign $p f x
        if {$f < $FLO || $f > $FHI} continue
        set S [list 0.0 [expr {$f/$FN}]]
        set m [c* [cr $x0] [c/ [cpoly [concat 1.0 $b] $S] [cpoly [concat 1.0 $c] $S]]]
        set e [expr {[cabs [c- $m $x]]/[cabs $x]}]
        if {$e > $err} { set err $e }
    }
    list $b $c $err
}
# roots of 1 + c1 S + c2 S^2 (+ c3 S^3): the cubic's real root by bisection, then the quadratic
proc roots {c} {
    set n [llength $c]
    if {$n == 2} {
        lassign $c c1 c2
        if {$c2 == 0} { fail "roots: no quadratic term" }
        set d [csqrt [cr [expr {$c1*$c1-4.0*$c2}]]]
        return [list [c/ [c- [cr [expr {-$c1}]] $d] [cr [expr {2.0*$c2}]]] \
                     [c/ [c+ [cr [expr {-$c1}]] $d] [cr [expr {2.0*$c2}]]]]
    }
    if {$n != 3} { fail "roots: degree $n" }
    lassign $c c1 c2 c3
    if {$c3 == 0} { fail "roots: no cubic term" }
    set co [list 1.0 $c1 $c2 $c3]
    set M [expr {1.0 + max(abs(1.0/$c3), abs($c1/$c3), abs($c2/$c3))}]
    set lo [expr {-$M}]; set hi $M
    set flo [lindex [cpoly $co [cr $lo]] 0]
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {0.5*($lo+$hi)}]
        set fm [lindex [cpoly $co [cr $mid]] 0]
        if {($fm < 0) == ($flo < 0)} { set lo $mid; set flo $fm } else { set hi $mid }
    }
    set r [expr {0.5*($lo+$hi)}]
    # 1 + c1 S + c2 S^2 + c3 S^3 = (S - r)(q0 + q1 S + q2 S^2)
    set q2 $c3
    set q1 [expr {$c2 + $r*$q2}]
    set q0 [expr {$c1 + $r*$q1}]
    set d [csqrt [cr [expr {$q1*$q1-4.0*$q2*$q0}]]]
    return [list [cr $r] [c/ [c- [cr [expr {-$q1}]] $d] [cr [expr {2.0*$q2}]]] \
                 [c/ [c+ [cr [expr {-$q1}]] $d] [cr [expr {2.0*$q2}]]]]
}
# poles and residues (1/ns) of x0 N(S)/D(S), S = s/(2 pi FN): r_k = x0 N(S_k)/D'(S_k) 2 pi FN
proc poleres {name x0 b c} {
    global FN PI
    set w [expr {2.0*$PI*$FN*1e-9}]
    set out {}
    foreach S [roots $c] {
        set r [c* [cr [expr {$x0*$w}]] [c/ [cpoly [concat 1.0 $b] $S] [cdpoly [concat 1.0 $c] $S]]]
        set p [c* $S [cr $w]]
        if {[lindex $p 0] >= 0} { fail "a fitted pole of $name lies in the right half-plane ($p /ns)" }
        lappend out [list $p $r]
    }
    return $out
}

cd $dir

# ------------------------------------------------------------------ m_yx: ccii_yx and ccii_z
set fixture "VDD vdd 0 {vdd}\nVREF vref 0 {vdd/2}\nVPD pd 0 0\nVG4 g4 0 0\nRL out vref $RL\nCL out vref $CL\n"
set log [spice m_yx "[deck_head {Texor model: Y-X gain, Zx and Z-mirror gain; loop opened at Z and at Rf's output end}]
.param asrc=1 ainj=0 rxh=1e12
$fixture
VSRC src vref DC 0 AC {asrc}
RS src vinp $RS
[top_lines all {xfb {VOUT ob X xf}}]
* X's current into fbnet; Rf's output end held at VREF; Z held at VREF (its current is Z's output)
VXS x xf 0
VOB ob vref 0
VZ z vref 0
IINJ 0 x DC 0 AC {ainj}
* X held at VREF for the current-limit sweep only
RXH x vref {rxh}
.control
set num_threads=1
set wr_singlescale
save vinp x vref i(vxs) i(vz)
op
let vos = v(x) - v(vinp)
let izq = i(vz)
let ix0 = i(vxs)
echo \"model: vos_yx \$&vos\"
echo \"model: izq \$&izq\"
echo \"model: ix0 \$&ix0\"
* run 1: Y driven; run 2: 1 A into X
ac dec 50 100k 3g
let vy = v(vinp) - v(vref)
let vx = v(x) - v(vref)
let ic = i(vxs)
set p1 = \$curplot
alterparam asrc=0
alterparam ainj=1
reset
ac dec 50 100k 3g
let vy = v(vinp) - v(vref)
let vx = v(x) - v(vref)
let ic = i(vxs) - 1
wrdata m_yx.dat {\$p1}.vy {\$p1}.vx {\$p1}.ic vy vx ic
* Z current limits: X held at VREF, Y swept +-0.5 V
alterparam ainj=0
alterparam rxh=1m
reset
dc VSRC -0.5 0.5 0.05
let izmax = vecmax(i(vz))
let izmin = vecmin(i(vz))
echo \"model: izmax \$&izmax\"
echo \"model: izmin \$&izmin\"
echo \"model: m_yx done\"
.endc
.end"]
set vos_yx [echoed $log vos_yx]
set izq [echoed $log izq]
set ix0 [echoed $log ix0]
set izmax [echoed $log izmax]
set izmin [echoed $log izmin]
set ya {}; set yzx {}
foreach w [readdat m_yx.dat 12] {
    set f [lindex $w 0]
    foreach {k i} {vy1 1 vx1 3 ic1 5 vy2 7 vx2 9 ic2 11} {
        set $k [list [lindex $w $i] [lindex $w [expr {$i+1}]]]
    }
    # vx = a vy - Zx ic, from the two runs
    set det [c- [c* $vy1 $ic2] [c* $ic1 $vy2]]
    set a  [c/ [c- [c* $vx1 $ic2] [c* $ic1 $vx2]] $det]
    set zx [c/ [c- [c* $vx1 $vy2] [c* $vy1 $vx2]] $det]
    lappend ya [list $f $a]; lappend yzx [list $f $zx]
}

# ------------------------------------------------------------------ m_z: the Z node
set log [spice m_z "[deck_head {Texor model: Z node admittance and the Z mirrors' gain, Z free; loop opened at Rf's output end}]
.param aiz=1 ainj=0
$fixture
VSRC src vref DC 0
RS src vinp $RS
[top_lines all {xfb {VOUT ob X xf}}]
VXS x xf 0
VOB ob vref 0
* Z held at VREF at DC only (1 GH); run 1: 1 A into Z; run 2: 1 A into X
LZ z vref 1e9
IZ 0 z DC 0 AC {aiz}
IINJ 0 x DC 0 AC {ainj}
.control
set num_threads=1
set wr_singlescale
save z vref i(vxs)
ac dec 50 100k 3g
let vz = v(z) - v(vref)
set p1 = \$curplot
alterparam aiz=0
alterparam ainj=1
reset
ac dec 50 100k 3g
let vz = v(z) - v(vref)
let ic = i(vxs) - 1
wrdata m_z.dat {\$p1}.vz vz ic
echo \"model: m_z done\"
.endc
.end"]
set yz {}; set yal {}
foreach w [readdat m_z.dat 6] {
    set f [lindex $w 0]
    set y [c/ {1.0 0.0} [lrange $w 1 2]]
    lappend yz [list $f $y]
    # the Z mirrors' gain with Z free: the current they put into the Z node, Yz vz, per X current
    lappend yal [list $f [c/ [c* $y [lrange $w 3 4]] [lrange $w 5 6]]]
}

# ------------------------------------------------------------------ m_ob: outbuf sweep
set log [spice m_ob "[deck_head {Texor model: outbuf gain, output impedance, offset and current limits}]
.param azin=1 aout=0 roh=1e12
$fixture
VSRC src vref DC 0
RS src vinp $RS
[top_lines all {xfb {VOUT ob}}]
VOB ob vref 0
* Z driven; 1 A into OUT in run 2; OUT held at VREF for the current-limit sweep
VZD z vref DC 0 AC {azin}
IOUT 0 out DC 0 AC {aout}
VOH out oh 0
ROH oh vref {roh}
.control
set num_threads=1
set wr_singlescale
save out vref i(voh)
op
let vos = v(out) - v(vref)
echo \"model: vos_ob \$&vos\"
ac dec 50 100k 3g
let vo = v(out) - v(vref)
set p1 = \$curplot
alterparam azin=0
alterparam aout=1
reset
ac dec 50 100k 3g
let vo = v(out) - v(vref)
wrdata m_ob.dat {\$p1}.vo vo
alterparam aout=0
alterparam roh=1m
reset
dc VZD -1 1 0.05
let iomax = vecmax(i(voh))
let iomin = vecmin(i(voh))
echo \"model: iomax \$&iomax\"
echo \"model: iomin \$&iomin\"
echo \"model: m_ob done\"
.endc
.end"]
set vos_ob [echoed $log vos_ob]
set iomax [echoed $log iomax]
set iomin [echoed $log iomin]
set og {}; set ozo {}
foreach w [readdat m_ob.dat 4] {
    set f [lindex $w 0]
    set vo1 [lrange $w 1 2]; set vo2 [lrange $w 3 4]
    set yl [list [expr {1.0/$RL}] [expr {2.0*$PI*$f*$CL}]]
    # run 2: vo2 = 1/(1/Zo + Yl); run 1: vo1 = g vz Zl/(Zo + Zl), vz = 1
    set zo [c/ {1.0 0.0} [c- [c/ {1.0 0.0} $vo2] $yl]]
    set g [c* $vo1 [c+ {1.0 0.0} [c* $zo $yl]]]
    lappend og [list $f $g]; lappend ozo [list $f $zo]
}

# ------------------------------------------------------------------ m_fb: fbnet
set log [spice m_fb "[deck_head {Texor model: fbnet resistors and its capacitance at X}]
.param g4=0
VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VG4 g4 0 {g4*vdd}
[top_lines {xfb} {xfb {VOUT o X xf}}]
VX xf vref DC 0 AC 1
VO o vref DC 0
.control
set num_threads=1
set wr_singlescale
save xf o i(vx) i(vo)
ac dec 10 100k 100meg
let yx = -i(vx)
let yo = i(vo)
set p1 = \$curplot
alterparam g4=1
reset
ac dec 10 100k 100meg
let yx = -i(vx)
wrdata m_fb.dat {\$p1}.yx {\$p1}.yo yx
echo \"model: m_fb done\"
.endc
.end"]
set rows [readdat m_fb.dat 6]
set w0 [lindex $rows 0]
if {abs([lindex $w0 0] - 1e5) > 1} { fail "m_fb.dat does not open at 100 kHz" }
set rth2 [expr {1.0/[lindex $w0 1]}]
set rf [expr {1.0/[lindex $w0 3]}]
set rth4 [expr {1.0/[lindex $w0 5]}]
set rg1 [expr {1.0/(1.0/$rth2 - 1.0/$rf)}]
set rg2 [expr {1.0/(1.0/$rth4 - 1.0/$rth2)}]
set cx2 ""; set cx4 ""
foreach w $rows {
    if {abs([lindex $w 0] - 1e7) < 1} {
        set cx2 [expr {[lindex $w 2]/(2.0*$PI*1e7)}]
        set cx4 [expr {[lindex $w 6]/(2.0*$PI*1e7)}]
    }
}
if {$cx2 eq ""} { fail "m_fb.dat has no 10 MHz point" }

# ------------------------------------------------------------------ m_wake: bias and wake
set t0 1e-6
set log [spice m_wake "[deck_head {Texor model: wake-up from power-down (wake bench, main run)}]
VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VSRC src vref PWL(0 0 [expr {$t0+2.05e-6}] 0 [expr {$t0+2.051e-6}] 10m)
RS src vinp $RS
RL out vref $RL
CL out vref $CL
VPD pd 0 PWL(0 {vdd} $t0 {vdd} [expr {$t0+1e-9}] 0)
VG4 g4 0 0
[top_lines all {}]
.control
set num_threads=1
set wr_singlescale
save out vref nb i(vdd)
tran 0.1n [expr {$t0+2.5e-6}] 0 0.5n
linearize
let idd = -i(vdd)
let dv = v(out) - v(vref)
wrdata m_wake.dat idd dv v(nb)
echo \"model: m_wake done\"
.endc
.end"]
set rows [readdat m_wake.dat 3]
set n 0; set s_pd 0.0; set s_en 0.0; set n_en 0
foreach w $rows {
    lassign $w t i dv nb
    if {$t >= 0.5e-6 && $t <= $t0} { set s_pd [expr {$s_pd+$i}]; incr n }
    if {$t >= $t0+1.8e-6 && $t <= $t0+2.0e-6} { set s_en [expr {$s_en+$i}]; incr n_en }
    if {abs($t - ($t0+2e-6)) < 0.05e-9} { set vfin $dv; set nbfin $nb }
    if {abs($t - ($t0+2.45e-6)) < 0.05e-9} { set vstep $dv }
}
if {!$n || !$n_en || ![info exists vfin] || ![info exists vstep]} { fail "m_wake: a window is empty" }
set idd_pd [expr {$s_pd/$n}]
set idd_en [expr {$s_en/$n_en}]
# alive (Texor specification, section 3): the 10 mV step gives 20 mV +-5 % at VOUT
set dstep [expr {$vstep - $vfin}]
if {$dstep < 0.019 || $dstep > 0.021 || $nbfin < 0.2} {
    fail "m_wake: amplifier not alive (10 mV step gives [format %.4f $dstep] V, NB [format %.3f $nbfin] V)"
}
# The supply current is judged on its mean over the last 1 ns (ten points of
# the 0.1 ns grid): the trapezoidal solver rings point to point at its 0.5 ns
# ceiling, +-2.4 % of the current at ss_3v0_m40, a period of two steps.
set t_nb10 ""; set t_nb1 0.0; set t_v 0.0; set t_i 0.0; set vsu 0.0; set iwin {}
foreach w $rows {
    lassign $w t i dv nb
    if {$t <= $t0 || $t > $t0+2e-6} continue
    lappend iwin $i
    if {[llength $iwin] > 10} { set iwin [lrange $iwin 1 end] }
    set imean [expr {[::tcl::mathop::+ {*}$iwin]/double([llength $iwin])}]
    if {$t_nb10 eq "" && $nb >= 0.1*$nbfin} { set t_nb10 [expr {$t-$t0}] }
    if {abs($nb-$nbfin) > 0.01*$nbfin} { set t_nb1 [expr {$t-$t0}] }
    if {abs($dv-$vfin) > 4e-3} { set t_v [expr {$t-$t0}] }
    if {abs($imean-$idd_en) > 0.02*$idd_en} { set t_i [expr {$t-$t0}] }
    if {abs($dv-$vfin) > abs($vsu)} { set vsu [expr {$dv-$vfin}] }
}
if {$t_nb10 eq ""} { fail "m_wake: NB never reached 10 % of its final value" }
set bias_delay [expr {$t_nb10*1e9}]
set bias_tau [expr {max($t_nb1*1e9 - $bias_delay, 0.1)/log(100.0)}]
set bias_ns [expr {$bias_delay + $bias_tau*log(100.0)}]
set loop_ns [expr {max($t_v*1e9 - $bias_ns, 0.0)}]
set idd_tau [expr {max($t_i*1e9 - $bias_delay, 0.1)/log(50.0)}]

# ------------------------------------------------------------------ m_ac: the transistors' ac bench
set f [open [file join $root benches/ac.sp]]; set actext [read $f]; close $f
set lines [split $actext \n]
set body [join [lrange $lines 1 end] \n]
if {![regsub {\.include design/texor\.spice} $body ".include [file join $root design/texor.spice]" body]} {
    fail "benches/ac.sp has no .include design/texor.spice"
}
regsub {\.end\s*$} [string trimright $body] {} body
regsub {\.endc} $body "echo \"model: m_ac done\"\n.endc" body
set log [spice m_ac "[deck_head [lindex $lines 0]]$body\n.end"]
foreach k {bw2_mhz bw4_mhz gain2 gain4} {
    if {![regexp -line "^$k = (\\S+)\\s*$" $log -> v] || ![string is double -strict $v]} {
        fail "m_ac: the ac bench printed no $k"
    }
    set tr($k) $v
}

# ------------------------------------------------------------------ parameters
proc at {data fr} {
    set best ""; set d 1e99
    foreach p $data { if {abs([lindex $p 0]-$fr) < $d} { set d [expr {abs([lindex $p 0]-$fr)}]; set best [lindex $p 1] } }
    return $best
}
proc lsl {data} {
    # L of Im(Z) = w L, least squares over the fit band
    global FLO FHI PI
    set num 0.0; set den 0.0
    foreach p $data {
        lassign $p f z
        if {$f < $FLO || $f > $FHI} continue
        set w [expr {2.0*$PI*$f}]
        set num [expr {$num + $w*[lindex $z 1]}]; set den [expr {$den + $w*$w}]
    }
    expr {$num/$den}
}
set a0 [lindex [at $ya 1e5] 0]
set al0 [lindex [at $yal 1e5] 0]
set g0 [lindex [at $og 1e5] 0]
set rx [lindex [at $yzx 1e5] 0]
set lx [lsl $yzx]
set rout [lindex [at $ozo 1e5] 0]
set lout [lsl $ozo]
set rz [expr {1.0/[lindex [at $yz 1e5] 0]}]
set zz {}
foreach p $yz { lappend zz [list [lindex $p 0] [c/ {1.0 0.0} [lindex $p 1]]] }
lassign [ratfit $zz $rz 0 1] - zc zerr
set cz [expr {[lindex $zc 0]/(2.0*$PI*$FN*$rz)}]
foreach {k v} [list a0 $a0 alpha0 $al0 ob_gain $g0 lx $lx cz $cz rz $rz rout $rout rf $rf rg1 $rg1 rg2 $rg2] {
    if {![string is double -strict $v] || $v <= 0} { fail "$k is $v, not a positive number" }
}
lassign [ratfit $ya $a0 2 3] yb yc yerr
lassign [ratfit $yal $al0 1 2] ab ac aerr
lassign [ratfit $og $g0 1 2] gb gc gerr
set pr(yx) [poleres a(s) $a0 $yb $yc]
set pr(al) [poleres alpha(s) $al0 $ab $ac]
set pr(ob) [poleres g_ob(s) $g0 $gb $gc]
# input-referred offset at gain +2 (Texor architecture, section 1). At m_yx's
# operating point X sits vos_yx from Y and drives ix0 into fbnet, and Z (held at
# VREF) takes izq: the mirrors give izq - alpha ix0 at no X current. Closed, Z
# sits where outbuf's offset (Thevenin vth) puts VOUT at VREF, vz0 = -vth/g, and
# draws vz0/Rz; the error current that balances Z returns through Rf + G Rx:
#   vos = vos_yx + (Rf + G Rx) (izq - alpha ix0 - vz0/Rz)/(alpha G)
set G2 [expr {1.0 + $rf/$rg1}]
set vz0 [expr {-$vos_ob*(1.0 + $rout/$RL)/$g0}]
set vos [expr {$vos_yx + ($rf + $G2*$rx)*($izq - $al0*$ix0 - $vz0/$rz)/($al0*$G2)}]

set pf [open [file join $dir texor.params] w]
puts $pf "# Generated by model/extract.tcl: Texor real-number model parameters, corner $corner (VDD $vdd V, $env(SIGNOFF_TEMP) C)"
puts $pf "# from this corner's block runs in this folder"
puts $pf "# (m_yx, m_z, m_ob, m_fb, m_wake); bench load from the Texor specification, section 2."
puts $pf "# Fitted responses x(s) = sum r_k/(s - p_k), poles and residues in 1/ns, fitted over"
puts $pf "# [expr {$FLO/1e6}] to [expr {$FHI/1e6}] MHz: a(s) from m_yx (largest misfit [format %.2f [expr {100*$yerr}]] %),"
puts $pf "# alpha(s) from m_z ([format %.2f [expr {100*$aerr}]] %), g(s) from m_ob ([format %.2f [expr {100*$gerr}]] %)."
set P {}
proc par {name value comment} {
    upvar pf pf P P
    puts $pf [format "%-14s %.9g   # %s" $name $value $comment]
    dict set P $name $value
}
par vdd $vdd "supply (corner)"
par vos_mv [expr {1e3*$vos}] "input-referred offset at gain +2, from the m_yx and m_ob operating points"
par yx_a0 $a0 "ccii_yx Y-X gain at 100 kHz (m_yx)"
set k 0
foreach p $pr(yx) {
    incr k; lassign $p pp rr
    par yx_p${k}_re [lindex $pp 0] "a(s) pole $k, real part"
    par yx_p${k}_im [lindex $pp 1] "a(s) pole $k, imaginary part"
    par yx_r${k}_re [lindex $rr 0] "a(s) residue $k"
    par yx_r${k}_im [lindex $rr 1] "a(s) residue $k"
}
par rx_ohm $rx "ccii_yx R_X: Re Zx at 100 kHz (m_yx)"
par lx_nh [expr {1e9*$lx}] "ccii_yx L_X: Im Zx = w L_X, least squares over the fit band (m_yx)"
par alpha0 $al0 "ccii_z current gain into the Z node per X current at 100 kHz, Z free (m_z)"
set k 0
foreach p $pr(al) {
    incr k; lassign $p pp rr
    par al_p${k}_re [lindex $pp 0] "alpha(s) pole $k"
    par al_p${k}_im [lindex $pp 1] "alpha(s) pole $k"
    par al_r${k}_re [lindex $rr 0] "alpha(s) residue $k"
    par al_r${k}_im [lindex $rr 1] "alpha(s) residue $k"
}
par izmax_p_ua [expr {1e6*$izmax}] "Z current limit sourced into Z (m_yx sweep, X held)"
par izmax_n_ua [expr {-1e6*$izmin}] "Z current limit sunk from Z (m_yx sweep, X held)"
par cz_pf [expr {1e12*$cz}] "Z node capacitance: Zz = Rz/(1 + s Rz Cz) fitted over the band (m_z)"
par rz_kohm [expr {1e-3*$rz}] "Z node resistance: 1/Re Yz at 100 kHz (m_z)"
par ob_gain $g0 "outbuf unloaded gain at 100 kHz (m_ob)"
set k 0
foreach p $pr(ob) {
    incr k; lassign $p pp rr
    par ob_p${k}_re [lindex $pp 0] "g(s) pole $k"
    par ob_p${k}_im [lindex $pp 1] "g(s) pole $k"
    par ob_r${k}_re [lindex $rr 0] "g(s) residue $k"
    par ob_r${k}_im [lindex $rr 1] "g(s) residue $k"
}
par rout_ohm $rout "outbuf Rout: Re Zout at 100 kHz (m_ob)"
par lout_nh [expr {1e9*$lout}] "outbuf inductive part of Zout, least squares over the fit band (m_ob)"
par iob_p_ua [expr {1e6*$iomax}] "outbuf output current limit, sourced (m_ob sweep, OUT held)"
par iob_n_ua [expr {-1e6*$iomin}] "outbuf output current limit, sunk (m_ob sweep, OUT held)"
par rf_ohm $rf "fbnet Rf (m_fb, 100 kHz)"
par rg1_ohm $rg1 "fbnet Rg1 (m_fb, 100 kHz, GAIN4 = 0)"
par rg2_ohm $rg2 "fbnet Rg2 with the switch's Ron (m_fb, 100 kHz, GAIN4 = 1)"
par cx2_ff [expr {1e15*$cx2}] "fbnet capacitance at X, GAIN4 = 0 (m_fb, 10 MHz)"
par cx4_ff [expr {1e15*$cx4}] "fbnet capacitance at X, GAIN4 = 1 (m_fb, 10 MHz)"
par cl_pf [expr {1e12*$CL}] "bench load capacitance (Texor specification, section 2)"
par rl_kohm [expr {1e-3*$RL}] "bench load resistance (Texor specification, section 2)"
par idd_en_ma [expr {1e3*$idd_en}] "supply current enabled, mean over t0 + 1.8 to 2 us (m_wake)"
par idd_pd_ua [expr {1e6*$idd_pd}] "supply current powered down, mean over 0.5 to 1 us (m_wake)"
par bias_delay_ns $bias_delay "bias start-up: PD falling to NB at 10 % of final (m_wake)"
par bias_tau_ns $bias_tau "bias start-up: time constant, NB within 1 % at delay + tau ln 100 (m_wake)"
par vsu_mv [expr {1e3*$vsu}] "largest VOUT excursion from its final value during wake-up (m_wake)"
par loop_ns $loop_ns "VOUT within 4 mV after the bias settled to 1 % (m_wake)"
par idd_tau_ns $idd_tau "IDD (1 ns mean) within 2 % of final at bias delay + tau ln 50 (m_wake)"
close $pf

# ------------------------------------------------------------------ the model in Icarus
set vvp [file join $dir model.vvp]
if {[catch {exec iverilog -g2012 -s model_ac_tb -o $vvp \
        [file join $root model/texor.sv] [file join $root model/model_ac_tb.sv] 2>@1} msg]} {
    fail "iverilog: $msg"
}
if {[catch {exec timeout 600 vvp -n $vvp +params=[file join $dir texor.params] 2>@1} out]} {
    fail "the model run failed: $out"
}
set f [open [file join $dir model.log] w]; puts $f $out; close $f
foreach line [split [string trim $out] \n] {
    if {[regexp {^(model_\w+) = (\S+)$} $line -> k v] && [string is double -strict $v]} {
        set mo($k) $v
    } elseif {![regexp {^model_ac_tb: } $line]} {
        fail "unread line from the model run: $line"
    }
}
foreach k {model_gain2 model_bw2_mhz model_gain4 model_bw4_mhz} {
    if {![info exists mo($k)]} { fail "the model run printed no $k" }
}

# ------------------------------------------------------------------ figures
set err [expr {abs($mo(model_bw2_mhz) - $tr(bw2_mhz))/$tr(bw2_mhz)*100.0}]
puts "model: corner $corner, parameters in [file join $dir texor.params]"
foreach {k v} [list rx_ohm $rx lx_nh [expr {1e9*$lx}] alpha [expr {$al0}] cz_pf [expr {1e12*$cz}] \
        rz_kohm [expr {1e-3*$rz}] ob_gain $g0 rout_ohm $rout rf_ohm $rf rg1_ohm $rg1 rg2_ohm $rg2 \
        yx_a0 $a0 vos_mv [expr {1e3*$vos}] idd_en_ma [expr {1e3*$idd_en}] idd_pd_ua [expr {1e6*$idd_pd}] \
        bias_ns $bias_ns loop_ns $loop_ns wake_ns [expr {1e9*$t_v}] idd_settle_ns [expr {1e9*$t_i}] \
        yx_fit_err_pct [expr {100*$yerr}] alpha_fit_err_pct [expr {100*$aerr}] ob_fit_err_pct [expr {100*$gerr}] \
        zz_fit_err_pct [expr {100*$zerr}]] {
    puts [format "%s = %.6g" $k $v]
}
foreach k {model_gain2 model_gain4 model_bw2_mhz model_bw4_mhz} { puts [format "%s = %.6g" $k $mo($k)] }
puts [format "tr_gain2 = %.6g" $tr(gain2)]
puts [format "tr_gain4 = %.6g" $tr(gain4)]
puts [format "tr_bw2_mhz = %.6g" $tr(bw2_mhz)]
puts [format "tr_bw4_mhz = %.6g" $tr(bw4_mhz)]
puts [format "model_run_s = %.1f" [expr {([clock milliseconds] - $t_start)/1000.0}]]
puts [format "bw_err_pct = %.4g" $err]

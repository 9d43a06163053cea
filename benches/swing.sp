Texor: signal-path headroom (Texor design review, findings R1 and R2)
* DC sweeps, gain +2, enabled:
*  1  VINP over VREF +-0.15 V in 5 mV steps: X over VREF +-0.15 V
*  2  VINP over VREF +-0.125 V with an extra 100 uA drawn from VOUT to VREF:
*     VOUT over VREF +-0.25 V, load current up to 150 uA out of VOUT (5 kohm + 100 uA)
*  3  the same with 100 uA pushed into VOUT: up to 150 uA into VOUT
* For each signal-path device, the margin Vds - Vdsat (magnitudes, from the
* device's own operating-point values) at every point of its sweeps;
* min_margin_mv is the least of them, and the line "swing: least margin at"
* names its device (dc1, dc2, dc3 are sweeps 1 to 3). Devices: ccii_yx xmxn xmxp xmln xmlp xmia xmib xm1 xm2 xm3
* xm4 xmt and the mirror cascodes xm3c xm4c; ccii_z xmfp xmcp xmzp xmzpc xmfn
* xmcn xmzn xmznc and the sensor sources xmsn xmsp; outbuf xmon xmop xmln xmlp
* xmia xmib. A device probe that cannot be read is an ngspice error (the run is
* void) and withholds min_margin_mv.
.include design/texor.spice

* fixture (Texor specification, section 2)
VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VSRC  src  vref DC 0
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 DC 0
VG4   g4   0 DC 0
xdut vdd 0 vinp vref vout pd g4 texor
* extra load current, drawn from VOUT into VREF when positive
IL    vout vref DC 0

.control
set num_threads=1
* ccii_yx devices are judged in all three sweeps; ccii_z and outbuf ones, which
* see Z and VOUT, only in sweeps 2 and 3 (sweep 1 takes VOUT to +-0.3 V, past
* the +-0.25 V the architecture asks of them)
set nyx = ( xyx.xmxn xyx.xmln xyx.xmib xyx.xm1 xyx.xm2 xyx.xmt )
set pyx = ( xyx.xmxp xyx.xmlp xyx.xmia xyx.xm3 xyx.xm4 xyx.xm3c xyx.xm4c )
set nout = ( xz.xmfn xz.xmcn xz.xmzn xz.xmznc xz.xmsn xob.xmon xob.xmln xob.xmib )
set pout = ( xz.xmfp xz.xmcp xz.xmzp xz.xmzpc xz.xmsp xob.xmop xob.xmlp xob.xmia )
set ndev = ( $nyx $nout )
set pdev = ( $pyx $pout )
save vout vinp xdut.x vref
foreach d $ndev
  save @m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
end
foreach d $pdev
  save @m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
end
dc vsrc -0.15 0.15 5m
set p1 = $curplot
let xr = vecmax(v(xdut.x) - v(vref))
let xf = vecmin(v(xdut.x) - v(vref))
echo "swing sweep 1: X - VREF from $&xf to $&xr V"
alter il dc = 100u
dc vsrc -0.125 0.125 5m
set p2 = $curplot
let orr = vecmax(v(vout) - v(vref))
let of = vecmin(v(vout) - v(vref))
echo "swing sweep 2: VOUT - VREF from $&of to $&orr V, 100 uA drawn"
alter il dc = -100u
dc vsrc -0.125 0.125 5m
set p3 = $curplot
let orr = vecmax(v(vout) - v(vref))
let of = vecmin(v(vout) - v(vref))
echo "swing sweep 3: VOUT - VREF from $&of to $&orr V, 100 uA pushed in"
set s_min = 1e9
set s_dev = none
set s_bad = 0
foreach d $nyx
  foreach p $p1 $p2 $p3
    setplot $p
    let mg = -1e99
    let mg = 1e3*vecmin(abs(@m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
    if mg = -1e99
      echo "swing: the probe of $d cannot be read"
      set s_bad = 1
    else
      echo "swing: $d in $p margin $&mg mV"
    end
    let cur = $s_min
    if mg gt -1e99 and mg lt cur
      set s_min = $&mg
      set s_dev = "$d in $p"
    end
  end
end
foreach d $pyx
  foreach p $p1 $p2 $p3
    setplot $p
    let mg = -1e99
    let mg = 1e3*vecmin(abs(@m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
    if mg = -1e99
      echo "swing: the probe of $d cannot be read"
      set s_bad = 1
    else
      echo "swing: $d in $p margin $&mg mV"
    end
    let cur = $s_min
    if mg gt -1e99 and mg lt cur
      set s_min = $&mg
      set s_dev = "$d in $p"
    end
  end
end
foreach d $nout
  foreach p $p2 $p3
    setplot $p
    let mg = -1e99
    let mg = 1e3*vecmin(abs(@m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
    if mg = -1e99
      echo "swing: the probe of $d cannot be read"
      set s_bad = 1
    else
      echo "swing: $d in $p margin $&mg mV"
    end
    let cur = $s_min
    if mg gt -1e99 and mg lt cur
      set s_min = $&mg
      set s_dev = "$d in $p"
    end
  end
end
foreach d $pout
  foreach p $p2 $p3
    setplot $p
    let mg = -1e99
    let mg = 1e3*vecmin(abs(@m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
    if mg = -1e99
      echo "swing: the probe of $d cannot be read"
      set s_bad = 1
    else
      echo "swing: $d in $p margin $&mg mV"
    end
    let cur = $s_min
    if mg gt -1e99 and mg lt cur
      set s_min = $&mg
      set s_dev = "$d in $p"
    end
  end
end
if $s_bad = 1
  echo "swing: a device probe cannot be read; no min_margin_mv"
else
  echo "swing: least margin at $s_dev"
  echo "min_margin_mv = $s_min"
end
.endc
.end

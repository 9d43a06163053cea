Texor: signal-path headroom (Texor design review, findings R1 and R2)
* Operating points, gain +2, enabled, at five points of each of three settings:
*  dc1  VINP at VREF -0.15, -0.075, 0, +0.075, +0.15 V: X over VREF +-0.15 V
*  dc2  VINP at VREF +-0.125, +-0.0625, 0 V with an extra 100 uA drawn from VOUT
*       to VREF: VOUT over VREF +-0.25 V, up to 150 uA out of VOUT (5 kohm + 100 uA)
*  dc3  the same with 100 uA pushed into VOUT: up to 150 uA into VOUT
* At each point ngspice's `show` prints every MOS's vds, vdsat and id; the post
* script (benches/swing_post.tcl) takes, for every device of ccii_yx, ccii_z and
* outbuf that conducts (|id| > 1 uA: switches and dummies are off), the margin
* |vds| - |vdsat|; ccii_z and outbuf devices, which see Z and VOUT, only at dc2
* and dc3 (dc1 takes VOUT to +-0.3 V, past the +-0.25 V the architecture asks of
* them). min_margin_mv is the least margin; "swing: least margin at" names its
* device and point. Devices are found by their instance path, so a drawn cell's
* extracted fingers count one by one. A point whose table cannot be read, or a
* run with no device, withholds min_margin_mv.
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
set width=1000
foreach s 1 2 3
  if $s = 1
    alter il dc = 0
    set pts = ( -0.15 -0.075 0 0.075 0.15 )
  end
  if $s = 2
    alter il dc = 100u
    set pts = ( -0.125 -0.0625 0 0.0625 0.125 )
  end
  if $s = 3
    alter il dc = -100u
    set pts = ( -0.125 -0.0625 0 0.0625 0.125 )
  end
  foreach v $pts
    alter vsrc dc = $v
    op
    let dx = v(xdut.x) - v(vref)
    let dout = v(vout) - v(vref)
    echo "swing point dc$s $v: X - VREF $&dx V, VOUT - VREF $&dout V"
    show m : vds vdsat id
    echo "swing end of point"
  end
end
.endc
.end

Texor: THD at 10 MHz, 0.4 Vpp out, gain +2 (Texor specification, section 3, row thd)
* The sine is sized from this circuit's own gain at 10 MHz (a one-point AC run)
* so that VOUT swings 0.4 Vpp. Transient with a 0.1 ns ceiling, resampled to a
* uniform 0.1 ns grid; 5 periods (0.5 us) to settle, then a DFT of VOUT - VREF over
* the next 10 whole periods (0.5 to 1.5 us). thd_dbc = 10 log10(sum of |H2..H5|^2
* / |H1|^2). reltol 1e-4 here only: harmonics near -60 dBc need it.
.include design/texor.spice
.param asrc=0.1
.options reltol=1e-4

* fixture (Texor specification, section 2)
VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VSRC  src  vref DC 0 AC 1 SIN(0 {asrc} 10meg 0 0 0)
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 DC 0
VG4   g4   0 DC 0
xdut vdd 0 vinp vref vout pd g4 texor

.control
set num_threads=1
save vout vref src
ac lin 1 10meg 10meg
let hm = mag(v(vout)/(v(src)-v(vref)))
let a = 0.2/hm
echo "thd: gain at 10 MHz $&hm, source amplitude $&a V"
alterparam asrc=$&a
reset
tran 0.1n 1.5u 0 0.1n
linearize vout vref
let f0 = 10e6
let vo = v(vout) - v(vref)
let t = time[5000,14999]
let y = vo[5000,14999]
let h1 = 0
let hsq = 0
let k = 1
while k le 5
  let c = 2*mean(y*cos(2*pi*k*f0*t))
  let s = 2*mean(y*sin(2*pi*k*f0*t))
  let hk = sqrt(c*c + s*s)
  if k = 1
    let h1 = hk
  else
    let hsq = hsq + hk*hk
  end
  echo "thd: harmonic $&k amplitude $&hk V"
  let k = k + 1
end
if h1 le 0
  echo "thd: no fundamental at VOUT; no thd_dbc"
else
  let vpp = 2*h1
  let thd_dbc = 10*log10(hsq/(h1*h1))
  echo "thd: fundamental $&vpp Vpp at VOUT"
  echo "thd_dbc = $&thd_dbc"
end
.endc
.end

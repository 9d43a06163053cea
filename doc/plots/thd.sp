Texor datasheet curve: output spectrum, 10 MHz, 0.4 Vpp out, gain +2 (data for doc/plots/plots.tcl)
* Fixture, sizing and Fourier sums of benches/thd.sp, harmonics 1 to 9 of
* VOUT - VREF over 10 whole periods after 5 periods of settling; prints
* "harmonic K: L dBc", the level of harmonic K (1 to 9) against the fundamental.
.include design/texor.spice
.param asrc=0.1
.options reltol=1e-4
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
alterparam asrc=$&a
reset
tran 0.1n 1.5u 0 0.1n
linearize vout vref
let f0 = 10e6
let vo = v(vout) - v(vref)
let t = time[5000,14999]
let y = vo[5000,14999]
let k = 1
let h1 = 0
while k le 9
  let c = 2*mean(y*cos(2*pi*k*f0*t))
  let s = 2*mean(y*sin(2*pi*k*f0*t))
  let hk = sqrt(c*c + s*s)
  if k = 1
    let h1 = hk
  end
  let hdb = db(hk/h1)
  echo "harmonic $&k: $&hdb dBc"
  let k = k + 1
end
.endc
.end

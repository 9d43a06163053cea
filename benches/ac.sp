Texor: small-signal bandwidth at gain +2 and +4 (Texor specification, section 3, rows bw_gain2, bw_ratio)
* bw2_mhz, bw4_mhz: -3 dB frequency of VOUT/VSRC relative to its value at
* 100 kHz (first fall through that level above 100 kHz). gain2, gain4: |VOUT/VSRC|
* at 100 kHz. bw_ratio = bw4_mhz/bw2_mhz from this run, printed only if
* gain2 = 2 +-2 % and gain4/gain2 = 2 +-2 % (Texor design review, finding R6).
.include design/texor.spice
.param g4=0

* fixture (Texor specification, section 2); enabled, so the operating point is the enabled one
VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VSRC  src  vref DC 0 AC 1
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 DC 0
VG4   g4   0 DC {g4*vdd}
xdut vdd 0 vinp vref vout pd g4 texor

.control
set num_threads=1
save vout src vref
let m_g2 = -9e99
let m_g4 = -9e99
let m_bw2 = -9e99
let m_bw4 = -9e99
* gain +2
ac dec 50 10k 3g
let h2 = mag(v(vout)/(v(src)-v(vref)))
let h2db = db(v(vout)/(v(src)-v(vref)))
meas ac m_g2 find h2 at=100k
let lev2 = db(m_g2) - 3
meas ac m_bw2 when h2db=lev2 fall=1 from=100k
set s_g2 = $&m_g2
set s_b2 = $&m_bw2
* gain +4, same circuit, same sample
alterparam g4=1
reset
ac dec 50 10k 3g
let h4 = mag(v(vout)/(v(src)-v(vref)))
let h4db = db(v(vout)/(v(src)-v(vref)))
meas ac m_g4 find h4 at=100k
let lev4 = db(m_g4) - 3
meas ac m_bw4 when h4db=lev4 fall=1 from=100k
let g4 = m_g4
let b4 = m_bw4
let g2 = $s_g2
let b2 = $s_b2
if g2 = -9e99
  echo "ac: no gain at 100 kHz at +2; no gain2"
else
  echo "gain2 = $&g2"
end
if g4 = -9e99
  echo "ac: no gain at 100 kHz at +4; no gain4"
else
  echo "gain4 = $&g4"
end
if b2 = -9e99
  echo "ac: no -3 dB point at +2 below 3 GHz; no bw2_mhz"
else
  let bw2_mhz = b2/1e6
  echo "bw2_mhz = $&bw2_mhz"
end
if b4 = -9e99
  echo "ac: no -3 dB point at +4 below 3 GHz; no bw4_mhz"
else
  let bw4_mhz = b4/1e6
  echo "bw4_mhz = $&bw4_mhz"
end
if g2 = -9e99 or g4 = -9e99 or b2 = -9e99 or b4 = -9e99
  echo "ac: a figure is missing; no bw_ratio"
else
  let r_g2 = g2/2
  let r_g42 = g4/g2/2
  if abs(r_g2 - 1) gt 0.02 or abs(r_g42 - 1) gt 0.02
    echo "ac: gain2 = 2 +-2 % and gain4/gain2 = 2 +-2 % not both met (gain2/2 = $&r_g2, gain4/gain2/2 = $&r_g42); no bw_ratio"
  else
    let bw_ratio = b4/b2
    echo "bw_ratio = $&bw_ratio"
  end
end
.endc
.end

Texor: gain switched while enabled (Texor design review, finding R6)
* Enabled, VINP at VREF. GAIN4 rises at 0.5 us and falls at 1.5 us (1 ns edges);
* each edge's final value is VOUT just before the next event (1.499 us, 2.5 us).
* gsw_glitch_mv: largest |VOUT - final| after either edge; gsw_settle_ns: time
* from the edge until VOUT enters and stays within 4 mV of its final value, the
* larger of the two edges. Resampled to 0.1 ns, max solver step 0.5 ns.
.include design/texor.spice

* fixture (Texor specification, section 2)
VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VSRC  src  vref DC 0
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 DC 0
VG4   g4   0 PWL(0 0 500n 0 501n {vdd} 1500n {vdd} 1501n 0)
xdut vdd 0 vinp vref vout pd g4 texor

.control
set num_threads=1
save vout
tran 0.1n 2.5u 0 0.5n
linearize vout
let gl = 0
let st = 0
foreach e 1 2
  if $e = 1
    let te = 500e-9
    let tf = 1499e-9
  else
    let te = 1500e-9
    let tf = 2500e-9
  end
  let fv = v(vout)[floor(tf/0.1e-9 + 0.5)]
  let win = (time gt te) * (time le tf)
  let dev = abs(v(vout) - fv)*win
  let g = 1e3*vecmax(dev)
  let tl = vecmax((dev gt 4e-3) * time)
  let s = 1e9*(tl - te)
  if tl le te
    let s = 0
  end
  echo "gainsw: edge $e: glitch $&g mV, settled in $&s ns"
  if g gt gl
    let gl = g
  end
  if s gt st
    let st = s
  end
end
echo "gsw_glitch_mv = $&gl"
echo "gsw_settle_ns = $&st"
.endc
.end

Texor: start-up from a supply ramp (Texor specification, section 3, row startup_ramp)
* PD held at 0, GAIN4 at 0, VDD ramps from 0 to its corner value in 10 us; VREF
* is VDD/2 of the ramping supply (the mid-rail of the same supply), VINP at VREF.
* settle_ns: time from the ramp's end (te = 10 us) until VOUT enters and stays
* within 4 mV of its final value (VOUT at te + 2 us); 0 if VOUT is already inside
* at te. Resampled to 0.1 ns. Alive guard as in the wake bench: supply current,
* mean over te + 1.8 to 2 us, within +-25 % of the design value measured in the
* same run (benches/alive_ref.inc), and a 10 mV step at VSRC at te + 2.05 us
* giving 20 mV +-5 % at VOUT at te + 2.45 us; else no figure.
.include design/texor.spice

* fixture (Texor specification, section 2), with the supply ramp
VDD   vdd  0 PWL(0 0 10u {vdd})
BREF  vref 0 V = 'V(vdd)/2'
VSRC  src  vref PWL(0 0 12.05u 0 12.051u 10m)
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 DC 0
VG4   g4   0 DC 0
xdut vdd 0 vinp vref vout pd g4 texor
* alive reference after the amplifier: its devices then draw their mismatch after
* the amplifier's, whose samples stay those of a bench without it
.include benches/alive_ref.inc

.control
set num_threads=1
save vout vref i(vdd) idd_design
* Step: at most 10 ns, truncation error at trtol = 1 as in the wake bench; the
* ramp is slow and the start-up's edges set the step. Against a copy at a 1 ns
* ceiling every figure agreed at a sixth of the time (`signoff sim` of both,
* the five corners, 2026-12-25).
option trtol=1
tran 0.1n 12.5u 0 10n
let m_idd = -9e99
let m_iddd = -9e99
let m_v0 = -9e99
let m_v1 = -9e99
meas tran m_idd avg i(vdd) from=11.8u to=12u
meas tran m_iddd find v(idd_design) at=12u
meas tran m_v0 find v(vout) at=12u
meas tran m_v1 find v(vout) at=12.45u
set alive = 0
if m_idd = -9e99 or m_iddd = -9e99 or m_v0 = -9e99 or m_v1 = -9e99
  echo "ramp: a measure of the alive guard failed; no settle_ns"
else
  let idd = -m_idd
  let dv = m_v1 - m_v0
  if m_iddd le 0
    echo "ramp: supply current $&idd A, step gives $&dv V"
    echo "ramp: no design supply current (the NB copies carry none); not proved alive; no settle_ns"
  else
    let didd = idd/m_iddd - 1
    echo "ramp: supply current $&idd A against $&m_iddd A design ($&didd), step gives $&dv V"
    if abs(didd) gt 0.25 or dv lt 0.019 or dv gt 0.021
      echo "ramp: not alive (supply current outside +-25 % of design or step not 20 mV +-5 %); no settle_ns"
    else
      set alive = 1
    end
  end
end
if $alive = 1
  linearize vout
  let te = 10e-6
  let tf = 12e-6
  let fv = v(vout)[floor(tf/0.1e-9 + 0.5)]
  let win = (time gt te) * (time le tf)
  let tl = vecmax((abs(v(vout) - fv) gt 4e-3) * win * time)
  let settle_ns = 1e9*(tl - te)
  if tl le te
    let settle_ns = 0
  end
  echo "settle_ns = $&settle_ns"
end
.endc
.end

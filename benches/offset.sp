Texor: input-referred offset after enable (Texor specification, section 3, row offset_rms)
* VINP at VREF, gain +2. PD is high for 200 ns and falls at t0 = 200 ns; the
* offset is (VOUT - VREF)/2, VOUT - VREF averaged over t0 + 1.9 to 2 us, in mV:
* vos_mv, and vos_sq_mv2 = vos_mv^2 (signoff runs 30 mismatch samples; the
* mean of vos_sq_mv2 is sigma^2 + systematic^2). The gain is the row's +2, not
* a measured one. Alive guard as in the wake bench: supply current, mean over
* t0 + 1.8 to 2 us, within +-25 % of the design value measured in the same run
* (benches/alive_ref.inc), and a 10 mV step at VSRC at t0 + 2.05 us giving
* 20 mV +-5 % at VOUT at t0 + 2.45 us; else no figure.
.include design/texor.spice

* fixture (Texor specification, section 2)
VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VSRC  src  vref PWL(0 0 2.25u 0 2.251u 10m)
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 PWL(0 {vdd} 200n {vdd} 201n 0)
VG4   g4   0 DC 0
xdut vdd 0 vinp vref vout pd g4 texor
* alive reference after the amplifier: its devices then draw their mismatch after
* the amplifier's, whose samples stay those of a bench without it
.include benches/alive_ref.inc

.control
set num_threads=1
save vout vref i(vdd) idd_design
* Step: at most 10 ns, truncation error at trtol = 1 as in the wake bench; the
* offset is a mean over a settled 100 ns. Against a copy at a 1 ns ceiling
* the offset agreed to 1 uV, the supply current to 0.01 % (`signoff sim` of
* both, tt_3v3_27 and ss_3v0_m40, 2026-12-25).
option trtol=1
tran 0.1n 2.7u 0 10n
let m_idd = -9e99
let m_iddd = -9e99
let m_v0 = -9e99
let m_v1 = -9e99
let m_vo = -9e99
let m_vr = -9e99
meas tran m_idd avg i(vdd) from=2.0u to=2.2u
meas tran m_iddd find v(idd_design) at=2.2u
meas tran m_v0 find v(vout) at=2.2u
meas tran m_v1 find v(vout) at=2.65u
meas tran m_vo avg v(vout) from=2.1u to=2.2u
meas tran m_vr avg v(vref) from=2.1u to=2.2u
set alive = 0
if m_idd = -9e99 or m_iddd = -9e99 or m_v0 = -9e99 or m_v1 = -9e99 or m_vo = -9e99 or m_vr = -9e99
  echo "offset: a measure failed; no figure"
else
  let idd = -m_idd
  let dv = m_v1 - m_v0
  if m_iddd le 0
    echo "offset: supply current $&idd A, step gives $&dv V"
    echo "offset: no design supply current (the NB copies carry none); not proved alive; no figure"
  else
    let didd = idd/m_iddd - 1
    echo "offset: supply current $&idd A against $&m_iddd A design ($&didd), step gives $&dv V"
    if abs(didd) gt 0.25 or dv lt 0.019 or dv gt 0.021
      echo "offset: not alive (supply current outside +-25 % of design or step not 20 mV +-5 %); no figure"
    else
      set alive = 1
    end
  end
end
if $alive = 1
  let vos_mv = 1e3*(m_vo - m_vr)/2
  let vos_sq_mv2 = vos_mv*vos_mv
  echo "vos_mv = $&vos_mv"
  echo "vos_sq_mv2 = $&vos_sq_mv2"
end
.endc
.end

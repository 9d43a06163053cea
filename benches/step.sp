Texor: step overshoot at gain +2 and +4 (Texor specification, section 3, row overshoot)
* 100 mV step at VSRC (so at VINP) with 1 ns edges, up at 300 ns and back down
* at 700 ns. Each direction: largest peak beyond the final value (value at the
* end of that 400 ns half), as % of that step at VOUT; the larger direction is
* overshoot_pct (gain +2). overshoot4_pct: the same at gain +4 (Texor design
* review, finding R5). Enabled from the operating point; 300 ns before the step.
.include design/texor.spice
.param g4=0

* fixture (Texor specification, section 2)
VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VSRC  src  vref PWL(0 0 300n 0 301n 0.1 700n 0.1 701n 0)
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 DC 0
VG4   g4   0 DC {g4*vdd}
xdut vdd 0 vinp vref vout pd g4 texor

.control
set num_threads=1
save vout
* time step: 0.1 ns at most, so that a peak of a ~100 MHz response is resolved
let os2 = -9e99
let os4 = -9e99
foreach g 0 1
  alterparam g4=$g
  reset
  tran 0.05n 1100n 0 0.1n
  let m_base = -9e99
  let m_fup = -9e99
  let m_fdn = -9e99
  let m_pk = -9e99
  let m_vl = -9e99
  meas tran m_base find v(vout) at=299n
  meas tran m_fup find v(vout) at=699n
  meas tran m_fdn find v(vout) at=1099n
  meas tran m_pk max v(vout) from=300n to=700n
  meas tran m_vl min v(vout) from=700n to=1100n
  if m_base = -9e99 or m_fup = -9e99 or m_fdn = -9e99 or m_pk = -9e99 or m_vl = -9e99
    echo "step: a measure failed at GAIN4 = $g; no overshoot figure for it"
    set s_os$g = -9e99
  else
    let os_up = 100*(m_pk - m_fup)/(m_fup - m_base)
    let os_dn = 100*(m_fdn - m_vl)/(m_fup - m_fdn)
    let os = os_up
    if os_dn gt os_up
      let os = os_dn
    end
    echo "step at GAIN4 = $g: up $&os_up %, down $&os_dn %"
    set s_os$g = $&os
  end
end
let os2 = $s_os0
let os4 = $s_os1
if os2 = -9e99
  echo "step: no overshoot_pct"
else
  echo "overshoot_pct = $&os2"
end
if os4 = -9e99
  echo "step: no overshoot4_pct"
else
  echo "overshoot4_pct = $&os4"
end
.endc
.end

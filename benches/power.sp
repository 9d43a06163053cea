Texor: supply power enabled, input at mid-rail (Texor specification, section 3, row power_typ)
* p_mw = VDD x the mean VDD supply current, enabled, VINP at VREF, from a
* transient; also idd_ma. PD is high for 0.5 us, falls at 0.5 us, and the mean is
* taken 1.5 to 2.5 us after the fall (2 to 3 us), once the wake-up is long over.
.include design/texor.spice

* fixture (Texor specification, section 2)
VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VSRC  src  vref DC 0
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 PWL(0 {vdd} 500n {vdd} 501n 0)
VG4   g4   0 DC 0
xdut vdd 0 vinp vref vout pd g4 texor

.control
set num_threads=1
save v(vdd) i(vdd)
tran 1n 3u 0 5n
let m_idd = -9e99
let m_vdd = -9e99
meas tran m_idd avg i(vdd) from=2u to=3u
meas tran m_vdd avg v(vdd) from=2u to=3u
if m_idd = -9e99 or m_vdd = -9e99
  echo "power: the mean supply current could not be measured; no p_mw, no idd_ma"
else
  let idd_ma = -m_idd*1e3
  let p_mw = m_vdd*idd_ma
  echo "idd_ma = $&idd_ma"
  echo "p_mw = $&p_mw"
end
.endc
.end

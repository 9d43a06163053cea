Texor: shunt-loop return ratio inside the whole amplifier (Texor design review, finding R15)
* The complete amplifier in the specification's fixture (RS 50 ohm at VINP, 5 kohm
* || 2 pF at VOUT), with the real current sensors at DRP and DRN and every
* estimated load in place. Blackman's formula at the port X: a 1 A AC current
* into X gives Zc = V(X) with the loop closed and Zo with node G of ccii_yx (the
* shunt amplifier's output, which drives the level shifters) held at AC ground
* by 1 uF; T = Zo/Zc - 1. loop_dc_db = |T| at 1 kHz, loop_ugf_mhz where |T| falls
* through 1 for the last time below 10 GHz, loop_pm_deg = 180 + phase of T there,
* the phase taken in (-360, 0] deg (the outer current-feedback loop, which also
* passes X, lifts T's continuous phase by up to 280 deg between 100 kHz and
* 10 MHz; at the crossover it is one more turn); suffix 2 at gain +2, 4 at +4.
.include design/texor.spice
.param g4=0 cg=1e-18

VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
RS    vref vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 DC 0
VG4   g4   0 DC {g4*vdd}
xdut  vdd 0 vinp vref vout pd g4 texor
IX    0 xdut.x DC 0 AC 1
CG    xdut.xyx.g 0 {cg}

.control
set num_threads=1
save xdut.x
* runs: 1 closed +2, 2 open +2, 3 closed +4, 4 open +4
set g4v = ( 0 0 1 1 )
set cgv = ( 1e-18 1u 1e-18 1u )
foreach r 1 2 3 4
  alterparam g4 = $g4v[$r]
  alterparam cg = $cgv[$r]
  reset
  ac dec 50 1k 10g
  set pl$r = $curplot
end
foreach g 2 4
  if $g = 2
    set pc = $pl1
    set po = $pl2
  else
    set pc = $pl3
    set po = $pl4
  end
  setplot $po
  let zo = v(xdut.x)
  setplot $pc
  let t = {$po}.zo/v(xdut.x) - 1
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  let m_t0 = -9e99
  let m_ugf = -9e99
  meas ac m_t0 find tm at=1k
  meas ac m_ugf when tm=1 fall=last
  if m_t0 = -9e99 or m_ugf = -9e99
    echo "shuntpm: no loop DC gain or no unity-gain frequency at gain +$g; no loop figures for it"
  else
    let m_ph = -9e99
    meas ac m_ph find tp at=m_ugf
    let ldb = 20*log10(m_t0)
    let ugf = m_ugf/1e6
    echo "loop_dc_db$g = $&ldb"
    echo "loop_ugf_mhz$g = $&ugf"
    if m_ph = -9e99
      echo "shuntpm: no phase at the unity-gain frequency at gain +$g; no loop_pm_deg$g"
    else
      let phn = m_ph - 360*floor(m_ph/360)
      if phn gt 0
        let phn = phn - 360
      end
      let pm = 180 + phn
      echo "loop_pm_deg$g = $&pm"
    end
  end
end
.endc
.end

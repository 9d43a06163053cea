Texor: wake-up from power-down (Texor specification, section 3, row wakeup)
* Seven runs, each at gain +2:
*  main  VINP at VREF; powered down at the operating point and for 1 us; PD falls
*        at t0 = 1 us
*  ip    the same with VINP at VREF + 0.1 V, VOUT settling at VREF + 0.2 V
*  im    the same with VINP at VREF - 0.1 V (design review R29: off mid-rail the
*        output kicks, Z falls and VOUT sits at the sink's limit for a while)
*  z_hi  VINP at VREF; powered down with Z held at VDD at the operating point,
*        released at 2 ns; PD falls at t0 = 200 ns (second design review, case 1)
*  z_lo  the same with Z held at VSS
*  n_hi  powered down with DRP, DRN, D1 (ccii_yx's mirror gate), T (the like
*        pair's sources and well) and PD1 (ccii_z's n-sensor bias gate), the nodes
*        that nothing holds in power-down, held at VDD at the operating point and
*        released at 2 ns; PD falls at t0 = 200 ns (design review, finding R16)
*  n_lo  the same with those five nodes held at VSS
* wake: time from t0 (start of PD's 1 ns fall) until VOUT enters and stays within
* 4 mV of its final value, final = VOUT at t0 + 2 us. Waveforms resampled to
* 0.1 ns; a figure is the last sample outside its band.
* Extra figures of the main run (Texor design review, finding R9), same final:
*  nb_ns, pb_ns, nc_ns, pc_ns  each bias line within 1 % of its final distance
*                from the rail it sits at in power-down (NB, NC: VSS; PB, PC: VDD);
*                bias_ns the latest of the four (architecture budget 60 ns)
*  x_ns          X within 2 mV (4 mV at VOUT referred to the input at gain +2)
*  z_ns, vout_ns Z and VOUT within 4 mV
* Alive (Texor specification, section 3; design review, finding R7): supply
* current, mean over t0 + 1.8 to 2 us, within +-25 % of the design value measured
* in the same run (benches/alive_ref.inc: from ten copies of the NB diode and the
* load current), and a 10 mV step at VSRC at t0 + 2.05 us giving 20 mV +-5 % at
* VOUT at t0 + 2.45 us. No figure of a run that is not alive.
.include design/texor.spice
.param t0=1u vin=0 zon=0 zlev=0 non=0 nlev=0

* fixture (Texor specification, section 2)
VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VSRC  src  vref PWL(0 {vin} {t0+2.05u} {vin} {t0+2.051u} {vin+10m})
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 PWL(0 {vdd} {t0} {vdd} {t0+1n} 0)
VG4   g4   0 DC 0
xdut vdd 0 vinp vref vout pd g4 texor
* alive reference after the amplifier: its devices then draw their mismatch after
* the amplifier's, whose samples stay those of a bench without it
.include benches/alive_ref.inc
* Z hold for the z_hi and z_lo runs: a switch to zlev, closed at the operating
* point, open from 2 ns; open throughout in the main run (off: 1 Tohm)
VZC   zc   0 PWL(0 {zon} 1n {zon} 2n 0)
VZF   zf   0 DC {zlev}
SZ    xdut.z zf zc 0 swz
.model swz sw(vt=0.5 vh=0 ron=1 roff=1e12)
* the same for the five unheld nodes in the n runs (finding R16)
VNC   ncl  0 PWL(0 {non} 1n {non} 2n 0)
VNF   nf   0 DC {nlev}
SN1   xdut.drp    nf ncl 0 swz
SN2   xdut.drn    nf ncl 0 swz
SN3   xdut.xyx.d1 nf ncl 0 swz
SN4   xdut.xyx.t  nf ncl 0 swz
SN5   xdut.xz.pd1 nf ncl 0 swz

.control
set num_threads=1
save vout vref src vdd i(vdd) idd_design xdut.nb xdut.pb xdut.nc xdut.pc xdut.x xdut.z
* runs: name, t0, VINP - VREF, Z hold, unheld-node hold
foreach run 1 2 3 4 5 6 7
  alterparam vin=0
  alterparam zon=0
  alterparam zlev=0
  alterparam non=0
  alterparam nlev=0
  if $run = 1
    alterparam t0=1u
    let t0v = 1e-6
    set rn = main
  end
  if $run = 2
    alterparam t0=1u
    alterparam vin=0.1
    let t0v = 1e-6
    set rn = ip
  end
  if $run = 3
    alterparam t0=1u
    alterparam vin=-0.1
    let t0v = 1e-6
    set rn = im
  end
  if $run = 4
    alterparam t0=200n
    alterparam zon=1
    alterparam zlev=$s_vdd
    let t0v = 2e-7
    set rn = z_hi
  end
  if $run = 5
    alterparam t0=200n
    alterparam zon=1
    let t0v = 2e-7
    set rn = z_lo
  end
  if $run = 6
    alterparam t0=200n
    alterparam non=1
    alterparam nlev=$s_vdd
    let t0v = 2e-7
    set rn = n_hi
  end
  if $run = 7
    alterparam t0=200n
    alterparam non=1
    let t0v = 2e-7
    set rn = n_lo
  end
  reset
  let td = t0v + 2.5e-6
  set s_t0 = $&t0v
  * Step: at most 10 ns, truncation error at trtol = 1 (set after the reset,
  * which clears it; at ngspice's default of 7 the off-mid-rail wake-ups read
  * up to 16 ns long at this ceiling, design note 39). The wake-up's edges set
  * the step; the power-down before t0 and the settled stretch after need no
  * finer one. Against a copy at a 0.25 ns ceiling every figure agreed within
  * 1.2 ns (`signoff sim` of both, ss_3v0_m40, 2026-12-25).
  option trtol=1
  tran 0.1n $&td 0 10n
  let t0v = $s_t0
  let ta = t0v + 1.8e-6
  let tb = t0v + 2e-6
  let tc = t0v + 2.45e-6
  * alive: supply current and the 10 mV step
  let m_idd = -9e99
  let m_iddd = -9e99
  let m_v0 = -9e99
  let m_v1 = -9e99
  let m_vdd = -9e99
  meas tran m_idd avg i(vdd) from=$&ta to=$&tb
  meas tran m_iddd find v(idd_design) at=$&tb
  meas tran m_v0 find v(vout) at=$&tb
  meas tran m_v1 find v(vout) at=$&tc
  meas tran m_vdd find v(vdd) at=$&tb
  if $run = 1
    set s_vdd = $&m_vdd
  end
  set alive = 0
  if m_idd = -9e99 or m_iddd = -9e99 or m_v0 = -9e99 or m_v1 = -9e99
    echo "wake $rn: a measure of the alive guard failed; no figure"
  else
    let idd = -m_idd
    let dv = m_v1 - m_v0
    if m_iddd le 0
      echo "wake $rn: supply current $&idd A, step gives $&dv V"
      echo "wake $rn: no design supply current (the NB copies carry none); not proved alive; no figure"
    else
      let didd = idd/m_iddd - 1
      echo "wake $rn: supply current $&idd A against $&m_iddd A design ($&didd), step gives $&dv V"
      if abs(didd) gt 0.25 or dv lt 0.019 or dv gt 0.021
        echo "wake $rn: not alive (supply current outside +-25 % of design or step not 20 mV +-5 %); no figure"
      else
        set alive = 1
      end
    end
  end
  if $alive = 1
    linearize vout xdut.nb xdut.pb xdut.nc xdut.pc xdut.x xdut.z vdd
    let t0v = $s_t0
    let tfv = t0v + 2e-6
    let win = (time gt t0v) * (time le tfv)
    let nfin = length(time) - 1
    let ifin = floor(tfv/0.1e-9 + 0.5)
    let z0 = v(xdut.z)[0]
    let zt0 = v(xdut.z)[floor(t0v/0.1e-9 + 0.5)]
    echo "wake $rn: Z at the start $&z0 V, at t0 $&zt0 V"
    * VOUT
    let fv = v(vout)[ifin]
    let tl = vecmax((abs(v(vout) - fv) gt 4e-3) * win * time)
    let wk = 1e9*(tl - t0v)
    if tl le t0v
      let wk = 0
    end
    if $run = 1
      echo "wake_ns = $&wk"
      echo "vout_ns = $&wk"
      * bias lines: 1 % of the final distance from the rail each sits at in power-down
      let fnb = v(xdut.nb)[ifin]
      let tl = vecmax((abs(v(xdut.nb) - fnb) gt 0.01*fnb) * win * time)
      let nb_ns = 1e9*(tl - t0v)
      if tl le t0v
        let nb_ns = 0
      end
      echo "nb_ns = $&nb_ns"
      let fnc = v(xdut.nc)[ifin]
      let tl = vecmax((abs(v(xdut.nc) - fnc) gt 0.01*fnc) * win * time)
      let nc_ns = 1e9*(tl - t0v)
      if tl le t0v
        let nc_ns = 0
      end
      echo "nc_ns = $&nc_ns"
      let fpb = v(vdd)[ifin] - v(xdut.pb)[ifin]
      let tl = vecmax((abs(v(vdd) - v(xdut.pb) - fpb) gt 0.01*fpb) * win * time)
      let pb_ns = 1e9*(tl - t0v)
      if tl le t0v
        let pb_ns = 0
      end
      echo "pb_ns = $&pb_ns"
      let fpc = v(vdd)[ifin] - v(xdut.pc)[ifin]
      let tl = vecmax((abs(v(vdd) - v(xdut.pc) - fpc) gt 0.01*fpc) * win * time)
      let pc_ns = 1e9*(tl - t0v)
      if tl le t0v
        let pc_ns = 0
      end
      echo "pc_ns = $&pc_ns"
      let bias_ns = max(max(nb_ns, nc_ns), max(pb_ns, pc_ns))
      echo "bias_ns = $&bias_ns"
      let fx = v(xdut.x)[ifin]
      let tl = vecmax((abs(v(xdut.x) - fx) gt 2e-3) * win * time)
      let x_ns = 1e9*(tl - t0v)
      if tl le t0v
        let x_ns = 0
      end
      echo "x_ns = $&x_ns"
      let fz = v(xdut.z)[ifin]
      let tl = vecmax((abs(v(xdut.z) - fz) gt 4e-3) * win * time)
      let z_ns = 1e9*(tl - t0v)
      if tl le t0v
        let z_ns = 0
      end
      echo "z_ns = $&z_ns"
    end
    if $run = 2
      echo "wake_ip_ns = $&wk"
    end
    if $run = 3
      echo "wake_im_ns = $&wk"
    end
    if $run = 4
      echo "wake_z_hi_ns = $&wk"
    end
    if $run = 5
      echo "wake_z_lo_ns = $&wk"
    end
    if $run = 6
      echo "wake_n_hi_ns = $&wk"
    end
    if $run = 7
      echo "wake_n_lo_ns = $&wk"
    end
  end
end
.endc
.end

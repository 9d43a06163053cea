Texor: supply current powered down (Texor specification, section 3, row idd_pd)
* Seven transient runs (no .op figure), VINP at VREF whenever PD is high:
*  main   gain +2, enabled at the operating point; PD rises at 0.5 us (1 ns
*         edge). idd_main_ua: the larger of the mean VDD supply current over
*         2.0 to 2.5 us (1.5 to 2.0 us after the edge, inside the shortest gap
*         between bursts, 2 us) and over 45.5 to 50.5 us (after the longest).
*  clip2  a burst that ends with the output clipped high (Texor design review,
*         R30): gain +2, enabled at the operating point; VSRC steps to
*         VREF + 0.5 V at 0.2 us, holds 300 ns and returns to VREF as PD rises,
*         at 0.5 us (1 ns edges, together). idd_clip2_ua: mean over 2.0 to 2.5 us.
*  clip4  the same at gain +4: idd_clip4_ua.
*  z_hi   gain +2, powered down at the operating point with Z held at VDD,
*         released at 2 ns (second design review, case 1: Z must not float to a
*         rail and turn the output buffer on). idd_z_hi_ua: mean over 45.5 to 50.5
*         us; z_hi_v: Z at 50.5 us, and z_hi_peak_ua: the largest supply current.
*  z_lo   the same with Z held at VSS: idd_z_lo_ua, z_lo_v, z_lo_peak_ua.
*  n_hi   powered down at the operating point with DRP, DRN, D1 (ccii_yx's mirror
*         gate), T (the like pair's sources and well) and PD1 (ccii_z's n-sensor
*         bias gate), the nodes that nothing holds in power-down, held at VDD and
*         released at 2 ns (design review, finding R16): idd_n_hi_ua, n_hi_peak_ua.
*  n_lo   the same with those five nodes held at VSS: idd_n_lo_ua, n_lo_peak_ua.
* idd_ua (row idd_pd): the largest of the seven runs' figures; none if a run
* has none. The z and n runs last 50.5 us, many times every power-down time
* constant (Z parks in tens of ns); the printed Z at 50.5 us shows where Z went.
* The clip runs end at 2.5 us. A mean current into VDD beyond 10 nA withholds
* the run's figure (a path from VREF, VINP or VOUT to VDD); smaller ones are
* solver noise on sub-nA leakage and are printed as they are.
.include design/texor.spice
.param zon=0 zlev=0 pdlev=0 non=0 nlev=0 vclip=0 g4lev=0

* fixture (Texor specification, section 2)
VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VSRC  src  vref PWL(0 0 200n 0 201n {vclip} 500n {vclip} 501n 0)
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 PWL(0 {pdlev} 500n {pdlev} 501n {vdd})
VG4   g4   0 DC {g4lev}
xdut vdd 0 vinp vref vout pd g4 texor
* Z hold for the z runs: a switch to zlev, closed at the operating point, open
* from 2 ns; open throughout in the main run (off: 1 Tohm)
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
save vdd i(vdd) xdut.z
let worst = -9e99
set allok = 1
foreach run 1 2 3 4 5 6 7
  alterparam zon=0
  alterparam zlev=0
  alterparam non=0
  alterparam nlev=0
  alterparam vclip=0
  alterparam g4lev=0
  if $run gt 1
    alterparam pdlev=$s_vdd
  end
  * end of the run and start of its window (s): the z and n runs after the longest gap
  let tend = 50.5e-6
  let wa = 45.5e-6
  if $run = 1
    alterparam pdlev=0
    set rn = main
  end
  if $run = 2
    alterparam pdlev=0
    alterparam vclip=0.5
    let tend = 2.5e-6
    let wa = 2.0e-6
    set rn = clip2
  end
  if $run = 3
    alterparam pdlev=0
    alterparam vclip=0.5
    alterparam g4lev=$s_vdd
    let tend = 2.5e-6
    let wa = 2.0e-6
    set rn = clip4
  end
  if $run = 4
    alterparam zon=1
    alterparam zlev=$s_vdd
    set rn = z_hi
  end
  if $run = 5
    alterparam zon=1
    set rn = z_lo
  end
  if $run = 6
    alterparam non=1
    alterparam nlev=$s_vdd
    set rn = n_hi
  end
  if $run = 7
    alterparam non=1
    set rn = n_lo
  end
  set s_tend = $&tend
  set s_wa = $&wa
  reset
  tran 1n $s_tend 0 20n
  let m_idd = -9e99
  let m_ide = 0
  let m_z = -9e99
  let m_pk = -9e99
  let m_vdd = -9e99
  meas tran m_idd avg i(vdd) from=$s_wa to=$s_tend
  meas tran m_z find v(xdut.z) at=$s_tend
  meas tran m_pk min i(vdd) from=2n to=$s_tend
  meas tran m_vdd find v(vdd) at=$s_tend
  if $run = 1
    * the main run's early window, 1.5 to 2.0 us after PD rises; the larger
    * current (the more negative i(vdd)) of the two windows stands
    let m_ide = -9e99
    meas tran m_ide avg i(vdd) from=2.0u to=2.5u
    set s_vdd = $&m_vdd
    if m_ide > -9e99
      let m_idd = min(m_idd, m_ide)
    end
  end
  set okay = 0
  if m_idd = -9e99 or m_z = -9e99 or m_pk = -9e99 or m_ide = -9e99
    echo "pdown $rn: a measure failed; no figure for this run"
  else
    let ua = -1e6*m_idd
    let pk = -1e6*m_pk
    * a mean current into VDD beyond 10 nA is no leakage: a path from VREF,
    * VINP or VOUT to VDD, or a bench fault; the figure is withheld
    set okay = 1
    if ua lt -0.01
      echo "pdown $rn: $&ua uA flows into VDD; no figure for this run"
      set okay = 0
    end
  end
  if $okay = 1
    let worst = max(worst, ua)
    if $run = 1
      echo "idd_main_ua = $&ua"
      echo "pdown main: Z at 50.5 us $&m_z V"
    end
    if $run = 2
      echo "idd_clip2_ua = $&ua"
      echo "pdown clip2: Z at 2.5 us $&m_z V"
    end
    if $run = 3
      echo "idd_clip4_ua = $&ua"
      echo "pdown clip4: Z at 2.5 us $&m_z V"
    end
    if $run = 4
      echo "idd_z_hi_ua = $&ua"
      echo "z_hi_v = $&m_z"
      echo "z_hi_peak_ua = $&pk"
    end
    if $run = 5
      echo "idd_z_lo_ua = $&ua"
      echo "z_lo_v = $&m_z"
      echo "z_lo_peak_ua = $&pk"
    end
    if $run = 6
      echo "idd_n_hi_ua = $&ua"
      echo "n_hi_peak_ua = $&pk"
    end
    if $run = 7
      echo "idd_n_lo_ua = $&ua"
      echo "n_lo_peak_ua = $&pk"
    end
  else
    set allok = 0
  end
end
if $allok = 1
  echo "idd_ua = $&worst"
else
  echo "pdown: a run has no figure; no idd_ua"
end
.endc
.end

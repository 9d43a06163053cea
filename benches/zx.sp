Texor: X impedance and shunt loop of ccii_yx, outbuf sweep (Texor design review, findings R4 and R5)
* Block bench: the bias cell feeds ccii_yx and outbuf. DRP held at vdd - 0.35 V,
* DRN at 0.35 V by ideal sources; Y from 50 ohm at VREF; PD = 0.
* X is loaded by RX to VREF: 1 kohm (Rf || Rg at gain +2), then 500 ohm (+4).
* A 1 A AC current is pushed into X: Zm = V(X) is the port impedance with RX.
* zx_*_ohm, zx_peak_ohm, lx_nh: Zx = Zm, the impedance at X with the bench load
* in place, at gain +2 (1 kohm): |Zx| at 1 kHz (zx_dc_ohm), 10, 60 and 100 MHz,
* its peak over 1 kHz to 1 GHz, and Im(Zx)/w at 60 MHz in nH. (The load is not
* taken out: where Zm nears RX that division blows up.)
* Shunt loop by Blackman's formula at the port X: T = Zm_open/Zm_closed - 1,
* Zm_open with node g of ccii_yx (the shunt amplifier's output) held at AC
* ground by 1 uF (CG, 1 aF in the closed runs). loop_dc_db = |T| at 1 kHz,
* loop_ugf_mhz where |T| falls through 1, loop_pm_deg = 180 + phase of T there
* (taken in (-360, 0] deg, as in the shuntpm bench);
* suffix 2 for RX = 1 kohm, 4 for 500 ohm.
* Each run drives one source only (the others' AC set to 0), so that the two
* blocks do not couple through the shared bias lines.
* outbuf: Zin at VREF, OUT loaded by 2 pF || 5 kohm to VREF. ob_bw_mhz: -3 dB of
* OUT/Zin relative to 1 kHz; ob_rout_ohm: |V(OUT)| at 1 kHz for 1 A pushed into
* OUT with Zin at AC ground, the 5 kohm taken out.
.include design/texor.spice
.param rx=1k cg=1e-18 ax=1 azin=0 aout=0

VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VPD   pd   0 DC 0
xb    vdd 0 pd pdb nb pb nc pc bias
* ccii_yx
xyx   vdd 0 y x drp drn nb pb pc pd pdb ccii_yx
VDRP  drp  0 {vdd-0.35}
VDRN  drn  0 0.35
RY    vref y 50
RX    x    vref {rx}
IX    0    x DC 0 AC {ax}
CG    xyx.g 0 {cg}
* outbuf
xob   vdd 0 zin out nb pb pd pdb outbuf
VZIN  zin  vref DC 0 AC {azin}
RL    out  vref 5k
CL    out  vref 2p
IOUT  0    out DC 0 AC {aout}

.control
set num_threads=1
save x out zin vref
* runs: 1 closed 1k, 2 open 1k, 3 closed 500, 4 open 500, 5 outbuf OUT/Zin, 6 outbuf Rout
set rxv = ( 1k 1k 500 500 1k 1k )
set cgv = ( 1e-18 1u 1e-18 1u 1e-18 1e-18 )
set axv = ( 1 1 1 1 0 0 )
set azv = ( 0 0 0 0 1 0 )
set aov = ( 0 0 0 0 0 1 )
let k = 1
foreach r 1 2 3 4 5 6
  alterparam rx = $rxv[$r]
  alterparam cg = $cgv[$r]
  alterparam ax = $axv[$r]
  alterparam azin = $azv[$r]
  alterparam aout = $aov[$r]
  reset
  ac dec 50 1k 10g
  set pl$r = $curplot
end
* Zx of the conveyor at gain +2
setplot $pl1
let zm = v(x)
let zx = zm
let zxm = mag(zx)
let lx = imag(zx)/(2*pi*real(frequency))
let m_z0 = -9e99
let m_z10 = -9e99
let m_z60 = -9e99
let m_z100 = -9e99
let m_lx = -9e99
meas ac m_z0 find zxm at=1k
meas ac m_z10 find zxm at=10meg
meas ac m_z60 find zxm at=60meg
meas ac m_z100 find zxm at=100meg
meas ac m_lx find lx at=60meg
let zpk = vecmax(zxm*(real(frequency) le 1e9))
if m_z0 = -9e99 or m_z10 = -9e99 or m_z60 = -9e99 or m_z100 = -9e99 or m_lx = -9e99
  echo "zx: a measure of Zx failed; no Zx figures"
else
  let lx_nh = 1e9*m_lx
  echo "zx_dc_ohm = $&m_z0"
  echo "zx_10_ohm = $&m_z10"
  echo "zx_60_ohm = $&m_z60"
  echo "zx_100_ohm = $&m_z100"
  echo "zx_peak_ohm = $&zpk"
  echo "lx_nh = $&lx_nh"
end
* shunt loop, Blackman: T = Zm_open/Zm_closed - 1 (port impedances, load included)
foreach g 2 4
  if $g = 2
    set pc = $pl1
    set po = $pl2
  else
    set pc = $pl3
    set po = $pl4
  end
  setplot $po
  let zo = v(x)
  setplot $pc
  let t = {$po}.zo/v(x) - 1
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  let m_t0 = -9e99
  let m_ugf = -9e99
  meas ac m_t0 find tm at=1k
  meas ac m_ugf when tm=1 fall=1
  if m_t0 = -9e99 or m_ugf = -9e99
    echo "zx: no loop DC gain or no unity-gain frequency at gain +$g; no loop figures for it"
  else
    let m_ph = -9e99
    meas ac m_ph find tp at=m_ugf
    let ldb = 20*log10(m_t0)
    let ugf = m_ugf/1e6
    echo "loop_dc_db$g = $&ldb"
    echo "loop_ugf_mhz$g = $&ugf"
    if m_ph = -9e99
      echo "zx: no phase at the unity-gain frequency at gain +$g; no loop_pm_deg$g"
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
* outbuf
setplot $pl5
let hob = mag(v(out)/(v(zin)-v(vref)))
let hobdb = db(v(out)/(v(zin)-v(vref)))
let m_h0 = -9e99
let m_obw = -9e99
meas ac m_h0 find hob at=1k
let lev = db(m_h0) - 3
meas ac m_obw when hobdb=lev fall=1
if m_h0 = -9e99 or m_obw = -9e99
  echo "zx: no outbuf -3 dB point below 10 GHz; no ob_bw_mhz"
else
  let ob_bw_mhz = m_obw/1e6
  echo "zx: outbuf gain at 1 kHz $&m_h0"
  echo "ob_bw_mhz = $&ob_bw_mhz"
end
setplot $pl6
let zo = v(out)
let zob = mag(zo*5k/(5k - zo))
let m_ro = -9e99
meas ac m_ro find zob at=1k
if m_ro = -9e99
  echo "zx: no outbuf output impedance; no ob_rout_ohm"
else
  echo "ob_rout_ohm = $&m_ro"
end
.endc
.end

Texor core: X impedance and shunt-loop DC gain of ccii_yx alone (drawn core, Texor architecture section 3)
* Block bench: the bias cell feeds ccii_yx. DRP held at vdd - 0.35 V and DRN at 0.35 V
* by ideal sources (the current sensors' levels); Y from 50 ohm at VREF; X loaded by
* RX = 1 kohm to VREF (Rf || Rg at gain +2). A 1 A AC current is pushed into X, so V(X)
* is |Zx| with the load in place.
* zx10_ohm: |Zx| at 10 MHz. loop_dc_db: the shunt loop's gain at 1 kHz by Blackman's
* formula at X, T = Zm_open/Zm_closed - 1, Zm_open with ccii_yx's node G (the shunt
* amplifier's output) at AC ground through CG = 1 uF (1 aF in the closed run).
.include design/bias/bias.spice
.param cg=1e-18

VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VPD   pd   0 DC 0
xb    vdd 0 pd pdb nb pb nc pc bias
xyx   vdd 0 y x drp drn nb pb pc pd pdb ccii_yx
VDRP  drp  0 {vdd-0.35}
VDRN  drn  0 0.35
RY    vref y 50
RX    x    vref 1k
IX    0    x DC 0 AC 1
CG    xyx.g 0 {cg}

.control
set num_threads=1
save x
* closed loop (CG = 1 aF), then open (CG = 1 uF)
ac dec 10 1k 100meg
set plc = $curplot
alterparam cg = 1u
reset
ac dec 10 1k 100meg
set plo = $curplot
setplot $plc
let zxm = mag(v(x))
let m_z10 = -9e99
let m_zc = -9e99
meas ac m_z10 find zxm at=10meg
meas ac m_zc find zxm at=1k
set zx10 = "$&m_z10"
set zc = "$&m_zc"
setplot $plo
let zom = mag(v(x))
let m_zo = -9e99
meas ac m_zo find zom at=1k
if $zx10 = -9e99 or $zc = -9e99 or m_zo = -9e99
  echo "core_zx: a measure failed; no figures"
else
  let ldb = 20*log10(m_zo/$zc - 1)
  echo "zx10_ohm = $zx10"
  echo "loop_dc_db = $&ldb"
end
.endc
.end

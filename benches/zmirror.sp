Texor: current gain of the Z mirrors in ccii_z (Texor design review, finding R11)
* Block bench: the bias cell feeds ccii_z. The X output devices are replaced by
* bench current sources at their quiescent current (70 uA, as at tt): a sink out
* of DRP (the n device's drain) and a source into DRN (the p device's drain).
* Z is held at VREF by VZ, whose current is the Z output current.
* alpha_p = d I(Z) / d I(DRP) and alpha_n = -d I(Z) / d I(DRN), each from a
* +-10 uA sweep of that side's current about 70 uA (DC sweeps). iz_q_ua = Z current at the quiescent
* point (ideally 0: the push-pull copies cancel). With mismatch, signoff's samples
* give alpha's spread (budget: sigma <= 2 % per mirror).
.include design/texor.spice

VDD   vdd  0 {vdd}
VPD   pd   0 DC 0
xb    vdd 0 pd pdb nb pb nc pc bias
xz    vdd 0 drp drn z nb nc pc pd pdb ccii_z
IDRP  drp  0 70u
IDRN  vdd  drn 70u
VZ    z    0 {vdd/2}

.control
set num_threads=1
* the quiescent point, then a +-10 uA sweep of each side (one dc analysis each)
op
let v = i(vz)
set iz0 = "$&v"
dc IDRP 60u 80u 20u
let v0 = i(vz)[0]
let v1 = i(vz)[1]
set izp0 = "$&v0"
set izp1 = "$&v1"
dc IDRN 60u 80u 20u
let v0 = i(vz)[0]
let v1 = i(vz)[1]
set izn0 = "$&v0"
set izn1 = "$&v1"
* VZ's current flows from Z into the source: Z output current = i(vz)
let alpha_p = ($izp1 - $izp0)/20e-6
let alpha_n = -($izn1 - $izn0)/20e-6
let iz_q_ua = $iz0*1e6
echo "alpha_p = $&alpha_p"
echo "alpha_n = $&alpha_n"
echo "iz_q_ua = $&iz_q_ua"
.endc
.end

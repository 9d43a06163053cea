Texor core: current gain of the Z mirrors of ccii_z alone (drawn core, Texor design review R11)
* Block bench: the bias cell feeds ccii_z. The X output devices are bench current
* sources at their quiescent current (70 uA, as at tt): a sink out of DRP and a source
* into DRN. Z is held at VDD/2 by VZ, whose current is the Z output current.
* alpha_p = d I(Z) / d I(DRP), alpha_n = -d I(Z) / d I(DRN), each from a +-10 uA step
* of that side's current about 70 uA (DC sweeps), as the zmirror bench does on the
* schematic.
.include design/bias/bias.spice

VDD   vdd  0 {vdd}
VPD   pd   0 DC 0
xb    vdd 0 pd pdb nb pb nc pc bias
xz    vdd 0 drp drn z nb nc pc pd pdb ccii_z
IDRP  drp  0 70u
IDRN  vdd  drn 70u
VZ    z    0 {vdd/2}

.control
set num_threads=1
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
let alpha_p = ($izp1 - $izp0)/20e-6
let alpha_n = -($izn1 - $izn0)/20e-6
echo "alpha_p = $&alpha_p"
echo "alpha_n = $&alpha_n"
.endc
.end

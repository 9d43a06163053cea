Texor fbnet alone: gain at +2 and +4 as the network sets it (Texor architecture, section 2)
* Block bench: an ideal op-amp (gain 1e6) drives OUT and holds X at VINP, so
* VOUT - VREF = (1 + Rf/Rg) (VINP - VREF) with the switch's Ron in Rg2's leg.
* gain2, gain4: dV(OUT)/dV(VINP) at DC between VINP = VREF -+ 50 mV, GAIN4 = 0
* and 1 (the inverters and gate RCs settle it at DC). gain_ratio = gain4/gain2
* (the ac bench's gain4/gain2 check, 2 +- 2 %, on the block alone).
.param g4=0

VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VIN   vinp vref DC 0
VG4   g4   0 DC {g4*vdd}
EA    out  vref vinp x 1e6
xfb   vdd 0 out x vref g4 fbnet

.control
set num_threads=1
save out vref
dc VIN -0.05 0.05 0.1
let g2 = (v(out)[1]-v(out)[0])/0.1
set s_g2 = $&g2
alterparam g4=1
reset
dc VIN -0.05 0.05 0.1
let g4v = (v(out)[1]-v(out)[0])/0.1
let g2 = $s_g2
let gr = g4v/g2
echo "gain2 = $&g2"
echo "gain4 = $&g4v"
echo "gain_ratio = $&gr"
.endc
.end

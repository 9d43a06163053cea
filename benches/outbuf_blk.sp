Texor outbuf: output resistance and gain of outbuf alone (drawn cell, Texor architecture section 3)
* Block bench: the bias cell feeds outbuf. Z is driven from VREF by an ideal source (in
* the amplifier it is ccii_z's high-impedance node). Two AC runs:
* rout1m_ohm: |Zout| at 1 MHz, a 1 A AC current pushed into OUT with Z at AC ground and
*   no load (the architecture's budget: Rout <= 150 ohm);
* gain10m: |VOUT/VZ| at 10 MHz into the bench load, 2 pF || 5 kohm to VREF.
* The quiescent point is the same in both: OUT sits within a few mV of Z = VREF, so the
* load carries no current at DC.
.include design/bias/bias.spice
.param rl=5k cl=2p zac=1 iac=0

VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VPD   pd   0 DC 0
xb    vdd 0 pd pdb nb pb nc pc bias
xob   vdd 0 z out nb pb pd pdb outbuf
VZ    z    vref DC 0 AC {zac}
RL    out  vref {rl}
CL    out  vref {cl}
IO    0    out DC 0 AC {iac}

.control
set num_threads=1
save out
* gain into the load, then Rout with the load taken away
ac dec 10 100k 100meg
set plg = $curplot
alterparam rl = 1e12
alterparam cl = 1e-18
alterparam zac = 0
alterparam iac = 1
reset
ac dec 10 100k 100meg
set plr = $curplot
setplot $plg
let gm = mag(v(out))
let m_g = -9e99
meas ac m_g find gm at=10meg
set g10 = "$&m_g"
setplot $plr
let rm = mag(v(out))
let m_r = -9e99
meas ac m_r find rm at=1meg
set r1 = "$&m_r"
if $g10 = -9e99 or $r1 = -9e99
  echo "outbuf_blk: a measure failed; no figures"
else
  echo "rout1m_ohm = $r1"
  echo "gain10m = $g10"
end
.endc
.end

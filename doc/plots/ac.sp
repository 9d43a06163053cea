Texor datasheet curve: AC response at gain +2 and +4 (data for doc/plots/plots.tcl)
* Fixture of benches/ac.sp; writes ac2.dat and ac4.dat (frequency, |VOUT/VSRC| in dB)
* into the run folder. Prints gain2_db and gain4_db at 100 kHz for the caption.
.include design/texor.spice
.param g4=0
VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VSRC  src  vref DC 0 AC 1
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 DC 0
VG4   g4   0 DC {g4*vdd}
xdut vdd 0 vinp vref vout pd g4 texor
.control
set num_threads=1
set wr_singlescale
save vout src vref
ac dec 50 100k 1g
let hdb = db(v(vout)/(v(src)-v(vref)))
wrdata ac2.dat hdb
meas ac gain2_db find hdb at=100k
alterparam g4=1
reset
ac dec 50 100k 1g
let hdb = db(v(vout)/(v(src)-v(vref)))
wrdata ac4.dat hdb
meas ac gain4_db find hdb at=100k
.endc
.end

Texor datasheet curve: 100 mV input step at gain +2 (data for doc/plots/plots.tcl)
* Fixture of benches/step.sp (step up at 300 ns, down at 700 ns, 1 ns edges);
* writes step.dat (time, VOUT - VREF) into the run folder.
.include design/texor.spice
VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VSRC  src  vref PWL(0 0 300n 0 301n 0.1 700n 0.1 701n 0)
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 DC 0
VG4   g4   0 DC 0
xdut vdd 0 vinp vref vout pd g4 texor
.control
set num_threads=1
set wr_singlescale
save vout vref src
tran 0.05n 1100n 0 0.1n
linearize vout vref src
let vo = v(vout) - v(vref)
let vi = v(src) - v(vref)
wrdata step.dat vo vi
meas tran vout_top find vo at=699n
.endc
.end

Texor datasheet curve: wake-up from power-down (data for doc/plots/plots.tcl)
* Fixture of benches/wake.sp, main run: powered down 1 us, PD falls at 1 us, VINP
* at VREF; writes wake.dat (time from PD's fall, VOUT - VREF, supply current,
* NB) into the run folder.
.include design/texor.spice
VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VSRC  src  vref DC 0
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
VG4   g4   0 DC 0
xdut vdd 0 vinp vref vout pd g4 texor
.control
set num_threads=1
set wr_singlescale
save vout vref i(vdd) xdut.nb
tran 0.1n 1.6u 0 0.5n
linearize vout vref i(vdd) xdut.nb
let tw = time - 1u
let vo = v(vout) - v(vref)
let idd = -i(vdd)
let nb = v(xdut.nb)
wrdata wake.dat tw vo idd nb
.endc
.end

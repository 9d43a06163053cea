Texor datasheet estimate: output noise at gain +2 (.noise; figures for doc/datasheet.md)
* Fixture of benches/ac.sp at gain +2 (the 50 ohm source's noise included).
* .noise from VSRC to VOUT, 100 kHz to 100 MHz: onoise_uv = integrated output
* noise from 100 kHz to 100 MHz in uV rms; en_1m_nv, en_10m_nv = output spot
* noise at 1 MHz and 10 MHz in nV/sqrt(Hz). Gain +4 is not given: its switch is
* a fully-on nfet_g5v0d10v5, to which the kit gives negative thermal noise.
.include design/texor.spice
VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VSRC  src  vref DC 0 AC 1
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 DC 0
VG4   g4   0 DC 0
xdut vdd 0 vinp vref vout pd g4 texor
.control
set num_threads=1
noise v(vout,vref) VSRC dec 50 100k 100meg
* noise1: spectra on 50 points a decade from 100 kHz (index 50: 1 MHz, 100: 10 MHz)
setplot noise1
let en = onoise_spectrum
let f1 = frequency[50]
let f10 = frequency[100]
let en_1m_nv = en[50]*1e9
let en_10m_nv = en[100]*1e9
* noise2: totals integrated over the sweep, 100 kHz to 100 MHz
setplot noise2
let onoise_uv = onoise_total*1e6
echo "noise: spot points at $&noise1.f1 Hz and $&noise1.f10 Hz"
echo "en_1m_nv = $&noise1.en_1m_nv"
echo "en_10m_nv = $&noise1.en_10m_nv"
echo "onoise_uv = $&onoise_uv"
.endc
.end

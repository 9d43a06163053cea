Texor: settling with twice the estimated capacitance at X, DRP and DRN (Texor design review, findings R12, R20)
* The specification's fixture; added at the top-level nets, inside the texor
* instance: twice the estimated capacitance of the schematic with its estimates
* (the estimate rule, doc/estimates.md): X 76 fF (route 9, ccii_yx wire 9,
* p-well 28, n-well 26, fbnet wire 4.5) -> 153 fF; DRP and DRN 7.5 fF each
* (route 3, wire 4.5) -> 15 fF. The same capacitance is added to the extracted
* core: it is the margin for the layout.
* Isolated p-wells (design review R20): the extraction gives each p-well's
* junction to its deep n-well as an overlap capacitance of about half the kit's
* junction value. The part it leaves out is added from the well's net to VDD
* (the deep n-well): the kit's value at the tt operating point (doc/estimates.md,
* table of values) less the extracted one (the tt extraction, 2026-12-25):
* ccii_yx B 18.4 - 11.7 = 6.7 fF, T 103.8 - 58.5 = 45.3 fF; outbuf B 25.4 - 17.6
* = 7.8 fF, OUT (the top's VOUT) 81.2 - 65.2 = 16 fF. (X's is inside its doubled load.)
* 100 mV step at VINP (1 ns edges) up at 300 ns, down at 700 ns; gain +2,
* then +4. overshoot_pct2/4: the larger of the two directions' peaks beyond the
* final value (as in the step bench); x_pp_mv2/4: the larger of X's peak-to-peak
* excursions in the late windows 550 to 700 ns and 950 to 1100 ns.
.include design/texor.spice
.param g4=0

VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
VSRC  src  vref PWL(0 0 300n 0 301n 0.1 700n 0.1 701n 0)
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 DC 0
VG4   g4   0 DC {g4*vdd}
xdut  vdd 0 vinp vref vout pd g4 texor
CSX   xdut.x   0 153f
CSP   xdut.drp 0 15f
CSN   xdut.drn 0 15f
CJB   xdut.xyx.b  vdd 6.7f
CJT   xdut.xyx.t  vdd 45.3f
CJOB  xdut.xob.b  vdd 7.8f
CJOO  vout vdd 16f

.control
set num_threads=1
save vout xdut.x
foreach g 0 1
  alterparam g4=$g
  reset
  tran 0.05n 1100n 0 0.1n
  let m_base = -9e99
  let m_fup = -9e99
  let m_fdn = -9e99
  let m_pk = -9e99
  let m_vl = -9e99
  let m_x1 = -9e99
  let m_x2 = -9e99
  meas tran m_base find v(vout) at=299n
  meas tran m_fup find v(vout) at=699n
  meas tran m_fdn find v(vout) at=1099n
  meas tran m_pk max v(vout) from=300n to=700n
  meas tran m_vl min v(vout) from=700n to=1100n
  meas tran m_x1 pp v(xdut.x) from=550n to=700n
  meas tran m_x2 pp v(xdut.x) from=950n to=1100n
  if m_base = -9e99 or m_fup = -9e99 or m_fdn = -9e99 or m_pk = -9e99 or m_vl = -9e99 or m_x1 = -9e99 or m_x2 = -9e99
    echo "stress: a measure failed at GAIN4 = $g; no figures for it"
  else
    let os_up = 100*(m_pk - m_fup)/(m_fup - m_base)
    let os_dn = 100*(m_fdn - m_vl)/(m_fup - m_fdn)
    let os = os_up
    if os_dn gt os_up
      let os = os_dn
    end
    let xpp = 1000*m_x1
    if m_x2 gt m_x1
      let xpp = 1000*m_x2
    end
    let gg = 2 + 2*$g
    echo "stress at gain +$&gg: overshoot up $&os_up %, down $&os_dn %; X late p-p $&xpp mV"
    if $g = 0
      echo "overshoot_pct2 = $&os"
      echo "x_pp_mv2 = $&xpp"
    else
      echo "overshoot_pct4 = $&os"
      echo "x_pp_mv4 = $&xpp"
    end
  end
end
.endc
.end

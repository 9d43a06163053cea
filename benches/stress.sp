Texor: settling with twice the estimated capacitance at X, DRP and DRN (Texor design review, finding R12)
* The specification's fixture; added at the top-level nets, inside the texor
* instance: twice the estimated capacitance of the schematic with its estimates
* (issue 6, item 1): X 76 fF (route 9, ccii_yx wire 9, p-well 28, n-well 26,
* fbnet wire 4.5) -> 153 fF; DRP and DRN 7.5 fF each (route 3, wire 4.5) -> 15 fF.
* The same capacitance is added to the extracted core: it is the margin for the
* layout. 100 mV step at VINP (1 ns edges) up at 300 ns, down at 700 ns; gain +2,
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

Texor: recovery from output overdrive at gain +4
* ----------------------------------------------------------------------------
* overdrive.sp: output overdrive recovery, gain +4, both polarities
* ----------------------------------------------------------------------------
.include design/texor.spice
.param pol=1

* fixture (Texor specification, section 2)
VDD   vdd  0 {vdd}
VREF  vref 0 {vdd/2}
RS    src  vinp 50
RL    vout vref 5k
CL    vout vref 2p
VPD   pd   0 DC 0
VG4   g4   0 DC {vdd}
xdut vdd 0 vinp vref vout pd g4 texor

* source: 50 mV, 200 ns at 0.5 V, back to 50 mV; pol = -1 mirrors it.
* At +4 the 0.5 V asks VOUT for 2 V off VREF, past either rail.
VSRC  src  vref PWL(0 {pol*0.05} 300n {pol*0.05} 301n {pol*0.5} 500n {pol*0.5} 501n {pol*0.05})

.control
set num_threads=1
save vout vref
foreach k 1 2
  if $k = 1
    alterparam pol=1
    set pn = pos
  else
    alterparam pol=-1
    set pn = neg
  end
  reset
  tran 0.1n 1.5u 0 0.2n

  * levels: clipped, and final 1 us after the return
  let m_top = -9e99
  let m_fin = -9e99
  let m_ref = -9e99
  meas tran m_top find v(vout) at=499n
  meas tran m_fin find v(vout) at=1.5u
  meas tran m_ref find v(vref) at=1.5u
  if m_top = -9e99 or m_fin = -9e99 or m_ref = -9e99
    echo "overdrive $pn: a measure failed; no figure"
  else
    let top_mv = 1e3*(m_top - m_ref)
    let fin_mv = 1e3*(m_fin - m_ref)
    set s_top = "$&top_mv"
    set s_fin = "$&fin_mv"
    set s_vf = "$&m_fin"
    echo "overdrive $pn: VOUT - VREF $s_top mV clipped, $s_fin mV final"

    * recovery: last sample outside 4 mV of final, from the return's start
    linearize vout
    let vf = $s_vf
    let t2 = 500e-9
    let win = time gt t2
    let tl = vecmax((abs(v(vout) - vf) gt 4e-3) * win * time)
    let od = 1e9*(tl - t2)
    if tl le t2
      let od = 0
    end
    if $k = 1
      echo "od_pos_ns = $&od"
      echo "od_pos_clip_mv = $s_top"
      echo "od_pos_final_mv = $s_fin"
    else
      echo "od_neg_ns = $&od"
      echo "od_neg_clip_mv = $s_top"
      echo "od_neg_final_mv = $s_fin"
    end
  end
end
.endc
.end

bias block bench: start-up (PD edge and supply ramp), injector off, core current, line settling, power-down current
* Two copies of the cell in one transient. xb: VDD steady, PD = 1 until 1 us (lines start at their
* power-down values), PD falls at 1 us, rises again at 5 us; power-down current averaged 9-11 us.
* xr: supply ramp 0 -> vdd in 10 us with PD held at 0; injector read 2 us after the ramp (12 us).
* Lines loaded as the amplifier loads them: gate capacitance and one unit device each on NB, PB,
* plus a cascode stack (unit + cascode) reading where NC and PC put the cascodes' sources.
* signoff supplies the models, the temperature, .param vdd and the cell.

.subckt lineload VDDL VSS NB PB NC PC NCS PCS
Cnb NB VSS 0.20p
Cpb PB VDDL 0.25p
Cnc NC VSS 0.08p
Cpc PC VDDL 0.08p
* n unit on NB, Vds = 1.0 V: its current is the NB line's current (read in Vnu)
Xnu DN NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Vnu DN VSS 1.0
* p unit on PB, Vsd = 1.0 V (read in Vpu)
Xpu DP PB VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
Vpu DP VSS {vdd-1.0}
* n cascode stack: unit on NB, cascode unit on NC; NCS is the unit's drain (target 0.25-0.35 V)
Xnc1 NCS NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Xnc2 DNC NC NCS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Vnc DNC VSS 1.5
* p cascode stack: unit on PB, cascode unit on PC (body at VDD); PCS is the unit's drain
Xpc1 PCS PB VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
Xpc2 DPC PC PCS VDDL sky130_fd_pr__pfet_g5v0d10v5 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
Vpc DPC VSS {vdd-1.5}
.ends lineload

* --- PD edge case
Vdd VDD 0 {vdd}
Vddl VDDL 0 {vdd}
Vpd PD 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd})
xb VDD 0 PD PDB NB PB NC PC bias
xlb VDDL 0 NB PB NC PC NCS PCS lineload

* --- supply ramp case, PD held low
Vddr VDDR 0 pwl(0 0 10u {vdd})
Vddrl VDDRL 0 pwl(0 0 10u {vdd})
Vpdr PDR 0 0
xr VDDR 0 PDR PDBR NBR PBR NCR PCR bias
xlr VDDRL 0 NBR PBR NCR PCR NCSR PCSR lineload

.control
set num_threads=1
save v(nb) v(pb) v(nc) v(pc) v(vdd) v(ncs) v(pcs) v(xb.en) i(vdd) i(v.xlb.vnu) i(v.xlb.vpu) v(vddr) v(nbr) v(pbr) i(vddr)
save @m.xb.xijn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xb.xijp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xlb.xnc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xlb.xpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xb.xpr2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xmnc.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xb.xppc.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xr.xijn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xr.xijp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xr.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.1n 12.2u 0 1n
let nfail = 0
* the core runs at the lines' scale (2 x 15 uA); icore_ua is its branch current: design 15 uA
let idesign = 15e-6
let ipd = 1.0005e-6

* injector 2 us after enable, and 2 us after the ramp
* injector current: both injector devices (p into NB, n out of PB)
let injb = abs(@m.xb.xijn.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xb.xijp.msky130_fd_pr__pfet_g5v0d10v5[id])
let injr = abs(@m.xr.xijn.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xr.xijp.msky130_fd_pr__pfet_g5v0d10v5[id])
let inj_en = -1e9
meas tran inj_en find injb at=3.0005u
let inj_ramp = -1e9
meas tran inj_ramp find injr at=12u
* core current (the NB diode's branch) and the unit currents, 4.5-4.9 us
let icore = -1e9
meas tran icore avg @m.xb.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] from=4.5u to=4.9u
let icore_r = -1e9
meas tran icore_r find @m.xr.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] at=12u
let inu = -1e9
meas tran inu avg i(v.xlb.vnu) from=4.5u to=4.9u
let ipu = 1e9
meas tran ipu avg i(v.xlb.vpu) from=4.5u to=4.9u
* supply currents of the cell alone: enabled 4.5-4.9 us; powered down 9-11 us (PD rose at 5 us)
let idd_en = 1e9
meas tran idd_en avg i(vdd) from=4.5u to=4.9u
let idd_pd = 1e9
meas tran idd_pd avg i(vdd) from=9u to=11u
* where the cascodes' sources sit
let vncs = -1e9
meas tran vncs avg v(ncs) from=4.5u to=4.9u
let vpcs = -1e9
meas tran vpcs avg v(pcs) from=4.5u to=4.9u
let vdsn = -1e9
meas tran vdsn avg @m.xlb.xnc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] from=4.5u to=4.9u
let vdsp = -1e9
meas tran vdsp avg @m.xlb.xpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] from=4.5u to=4.9u
* the injector's reference current (its trip point is ~4x this on the lines' scale) and the cascode branches
let iref = -1e9
meas tran iref avg @m.xb.xpr2.msky130_fd_pr__pfet_g5v0d10v5[id] from=4.5u to=4.9u
let icas = abs(@m.xb.xmnc.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xb.xppc.msky130_fd_pr__pfet_g5v0d10v5[id])
let icasc = -1e9
meas tran icasc avg icas from=4.5u to=4.9u
* injector on-time after PD falls (EN below vdd/2)
let vhalf = v(vdd)[0]/2
let ten = -1
meas tran ten when v(xb.en)=$&vhalf fall=last from=1u to=4.9u

* settling to 1 % of final: NB, NC measured from VSS; PB, PC from VDD (their Vgs)
let nbf = -1e9
meas tran nbf avg v(nb) from=4.8u to=4.9u
let ncf = -1e9
meas tran ncf avg v(nc) from=4.8u to=4.9u
let pbf = -1e9
meas tran pbf avg v(pb) from=4.8u to=4.9u
let pcf = -1e9
meas tran pcf avg v(pc) from=4.8u to=4.9u
let enb = abs(v(nb) - nbf) - 0.01*abs(nbf)
let enc = abs(v(nc) - ncf) - 0.01*abs(ncf)
let epb = abs(v(pb) - pbf) - 0.01*abs(v(vdd) - pbf)
let epc = abs(v(pc) - pcf) - 0.01*abs(v(vdd) - pcf)
let tnb = -1
meas tran tnb when enb=0 cross=last from=1u to=4.9u
let tnc = -1
meas tran tnc when enc=0 cross=last from=1u to=4.9u
let tpb = -1
meas tran tpb when epb=0 cross=last from=1u to=4.9u
let tpc = -1
meas tran tpc when epc=0 cross=last from=1u to=4.9u

* check every meas; print a figure only from a meas that succeeded
if inj_en < -1e8
  echo "FAIL: meas inj_en"
  let nfail = nfail + 1
else
  let inj_en_ua = inj_en/1e-6
  print inj_en_ua
end
if inj_ramp < -1e8
  echo "FAIL: meas inj_ramp"
  let nfail = nfail + 1
else
  let inj_ramp_ua = inj_ramp/1e-6
  print inj_ramp_ua
end
if icore < -1e8
  echo "FAIL: meas icore"
  let nfail = nfail + 1
else
  let icore_ua = icore/1e-6
  let icore_ratio = icore/idesign
  print icore_ua icore_ratio
end
if icore_r < -1e8
  echo "FAIL: meas icore_r"
  let nfail = nfail + 1
else
  let icore_ramp_ua = icore_r/1e-6
  print icore_ramp_ua
end
if inu < -1e8
  echo "FAIL: meas inu"
  let nfail = nfail + 1
else
  let nb_unit_ua = -inu/1e-6
  print nb_unit_ua
end
if ipu > 1e8
  echo "FAIL: meas ipu"
  let nfail = nfail + 1
else
  let pb_unit_ua = ipu/1e-6
  print pb_unit_ua
end
if idd_en > 1e8
  echo "FAIL: meas idd_en"
  let nfail = nfail + 1
else
  let idd_en_ua = -idd_en/1e-6
  print idd_en_ua
end
if idd_pd > 1e8
  echo "FAIL: meas idd_pd"
  let nfail = nfail + 1
else
  let idd_pd_ua = -idd_pd/1e-6
  print idd_pd_ua
end
if vncs < -1e8
  echo "FAIL: meas vncs"
  let nfail = nfail + 1
else
  let ncas_src_v = vncs
  print ncas_src_v
end
if vdsn < -1e8
  echo "FAIL: meas vdsn"
  let nfail = nfail + 1
else
  let ncas_margin_v = vncs - abs(vdsn)
  print ncas_margin_v
end
if vpcs < -1e8
  echo "FAIL: meas vpcs"
  let nfail = nfail + 1
else
  let pcas_src_v = v(vdd)[0] - vpcs
  print pcas_src_v
end
if vdsp < -1e8
  echo "FAIL: meas vdsp"
  let nfail = nfail + 1
else
  let pcas_margin_v = v(vdd)[0] - vpcs - abs(vdsp)
  print pcas_margin_v
end
if iref < -1e8
  echo "FAIL: meas iref"
  let nfail = nfail + 1
else
  let iref_ua = abs(iref)/1e-6
  print iref_ua
end
if icasc < -1e8
  echo "FAIL: meas icasc"
  let nfail = nfail + 1
else
  let icasc_ua = icasc/1e-6
  print icasc_ua
end
if ten < 0
  echo "FAIL: meas ten"
  let nfail = nfail + 1
else
  let inj_on_ns = (ten - ipd)/1e-9
  print inj_on_ns
end
if tnb < 0
  echo "FAIL: meas tnb"
  let nfail = nfail + 1
else
  let nb_settle_ns = (tnb - ipd)/1e-9
  print nb_settle_ns
end
if tpb < 0
  echo "FAIL: meas tpb"
  let nfail = nfail + 1
else
  let pb_settle_ns = (tpb - ipd)/1e-9
  print pb_settle_ns
end
if tnc < 0
  echo "FAIL: meas tnc"
  let nfail = nfail + 1
else
  let nc_settle_ns = (tnc - ipd)/1e-9
  print nc_settle_ns
end
if tpc < 0
  echo "FAIL: meas tpc"
  let nfail = nfail + 1
else
  let pc_settle_ns = (tpc - ipd)/1e-9
  print pc_settle_ns
end
if nfail > 0
  echo "bias bench: $&nfail meas failed, their figures withheld"
end
.endc
.end

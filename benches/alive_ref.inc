* ------------------------------------------------------------------------------
* alive_ref.inc  design supply current for the alive guard
* ------------------------------------------------------------------------------
* Ten copies of the bias cell's NB diode (Xdnb, W/L 4/1), their gates and drains
* driven from NB through an ideal buffer: they carry ten NB unit currents and
* load neither VDD nor the line. Every branch of the amplifier is set by the
* bias lines, so its quiescent supply current follows these copies at every
* process, supply, temperature and passives corner. Ten separate devices of
* Xdnb's own size: one wide device tracks the corners less well (its width
* sits in another model bin), and ten mismatch draws average to a third of
* one.
*
* Design value: idd_ratio times the copies' current, plus the load current
* (VOUT - VREF)/5 kohm, which a class-AB output draws from VDD when it sources
* and no longer draws when it sinks (+-37 uA at VINP = VREF +- 0.1 V). Ratio:
* supply current over the copies' at tt_3v3_27, input at VREF; it follows the
* design's currents (8.24 before the power cut of design note 41). Supply
* current against this value (`signoff sim` of the wake and ready benches with
* signoff/texor.toml and signoff/crossings.toml, 2026-12-25): -5.0 to +3.6 % at
* the five corners, -8.3 to +6.1 % at the four crossings, -16.4 to +13.1 % over
* 30 mismatch samples at ss_3v0_m40 (sigma 5.9 %). The guard's +-25 % (the
* specification's) holds the corner tracking and three sigma of mismatch.
*
* A bias core that never started carries no current on NB: below 10 uA (70 to
* 225 uA at the five corners) the node reads 0, and the guard withholds the
* figure.

* NB copies
ERN   rnbuf 0 xdut.nb 0 1
VRN   rnbuf rnd 0
XRN0  rnd rnbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1  rnd rnbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN2  rnd rnbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN3  rnd rnbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN4  rnd rnbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN5  rnd rnbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN6  rnd rnbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN7  rnd rnbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN8  rnd rnbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN9  rnd rnbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* design supply current, amperes as volts
.param idd_ratio = 7.76
Bidd_design idd_design 0 V = 'i(VRN) > 10u ? idd_ratio*i(VRN) + (V(vout) - V(vref))/5k : 0'
Ridd_design idd_design 0 1g

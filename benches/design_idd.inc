* Texor: design supply current, enabled, by corner, for the alive guard of the
* start-up and offset benches (Texor specification, section 3, "Alive": within
* +-25 % of this value). Values: the nominal design's enabled VDD current with the
* input at VREF, from its operating point at each corner (dev bench through
* signoff sim on the cells of 2026-12-24, bias with the 2 x 7.5 uA L = 3 um core).
* Update them here, in one place, when the design's currents move.
*
*   corner       VDD   temp   Idd
*   tt_3v3_27    3.3    27    0.98 mA
*   ss_3v0_m40   3.0   -40    0.54 mA
*   ss_3v0_85    3.0    85    0.99 mA
*   ff_3v6_m40   3.6   -40    0.89 mA
*   ff_3v6_85    3.6    85    1.69 mA
.param idd_tt_3v3_27  = 0.98e-3
.param idd_ss_3v0_m40 = 0.54e-3
.param idd_ss_3v0_85  = 0.99e-3
.param idd_ff_3v6_m40 = 0.89e-3
.param idd_ff_3v6_85  = 1.69e-3
* The deck knows its corner only by (vdd, temperature). The node idd_design
* carries the design current in amperes as a voltage; a pair not in the table
* gives 0, and the guard then withholds the figure.
Bidd_design idd_design 0 V = '(abs(vdd-3.3) < 0.01 && abs(temper-27) < 0.5) ? idd_tt_3v3_27 :
+ (abs(vdd-3.0) < 0.01 && abs(temper+40) < 0.5) ? idd_ss_3v0_m40 :
+ (abs(vdd-3.0) < 0.01 && abs(temper-85) < 0.5) ? idd_ss_3v0_85 :
+ (abs(vdd-3.6) < 0.01 && abs(temper+40) < 0.5) ? idd_ff_3v6_m40 :
+ (abs(vdd-3.6) < 0.01 && abs(temper-85) < 0.5) ? idd_ff_3v6_85 : 0'
Ridd_design idd_design 0 1g

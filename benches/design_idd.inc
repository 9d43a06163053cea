* Texor: design supply current, enabled, by corner, for the alive guard of the
* start-up and offset benches (Texor specification, section 3, "Alive": within
* +-25 % of this value). Values: the nominal design's enabled VDD current with the
* input at VREF, ccii_yx, ccii_z, outbuf and fbnet extracted (layout/*.tcl), bias
* as its schematic: the power bench, `signoff sim signoff/texor.toml power` at
* each corner, 2026-12-25.
* Update them here, in one place, when the design's currents move.
*
*   corner       VDD   temp   Idd
*   tt_3v3_27    3.3    27    1.077 mA
*   ss_3v0_m40   3.0   -40    0.553 mA
*   ss_3v0_85    3.0    85    1.021 mA
*   ff_3v6_m40   3.6   -40    1.098 mA
*   ff_3v6_85    3.6    85    1.911 mA
.param idd_tt_3v3_27 = 0.001077
.param idd_ss_3v0_m40 = 0.000553
.param idd_ss_3v0_85 = 0.001021
.param idd_ff_3v6_m40 = 0.001098
.param idd_ff_3v6_85 = 0.001911
* The deck knows its corner only by (vdd, temperature). The node idd_design
* carries the design current in amperes as a voltage; a pair not in the table
* gives 0, and the guard then withholds the figure.
Bidd_design idd_design 0 V = '(abs(vdd-3.3) < 0.01 && abs(temper-27) < 0.5) ? idd_tt_3v3_27 :
+ (abs(vdd-3.0) < 0.01 && abs(temper+40) < 0.5) ? idd_ss_3v0_m40 :
+ (abs(vdd-3.0) < 0.01 && abs(temper-85) < 0.5) ? idd_ss_3v0_85 :
+ (abs(vdd-3.6) < 0.01 && abs(temper+40) < 0.5) ? idd_ff_3v6_m40 :
+ (abs(vdd-3.6) < 0.01 && abs(temper-85) < 0.5) ? idd_ff_3v6_85 : 0'
Ridd_design idd_design 0 1g

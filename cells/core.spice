* core: pair, threshold and trim DACs and the npn array, as drawn together
.subckt core qy qx inp inn outp outn vbn thr_on code0 code1 code2 code3
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 half vdd vss

xpair inp inn outp outn s1 s2 sc st vbn vcas vdd vss pair
xthr thr_on code0 code1 code2 code3 s1 s2 sc st vbn vcas vdd vss thr_dac
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 half s1 s2 vbn vcas vdd vss trim_dac
xnpn qy qx vss npn_array

.ends core

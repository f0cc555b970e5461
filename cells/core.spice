* core: pair, threshold and trim DACs and the npn array, as drawn together
.subckt core q1 q8 inp inn outp outn vbn thr_on code0 code1 code2 code3
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 half vdd vss

xpair inp inn outp outn s1 s2 sc st vbn vcas vdd vss pair
xthr thr_on code0 code1 code2 code3 s1 s2 sc st vbn vcas vdd vss thr_dac
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 half s1 s2 vbn vcas vdd vss trim_dac
xnpn q1 q8 vss npn_array

* wire load estimates, bias lines and tail nodes
cw_vbn vbn vss 10f
cw_vcas vcas vss 10f
cw_s1 s1 vss 10f
cw_s2 s2 vss 10f
cw_sc sc vss 10f
cw_st st vss 10f
.ends core

* block runs of the model bench: front end and drawn core in DC
* benches/model.py writes the title, the corner's models, .temp and the netlist
* above this text and the sweeps of one run below it.
.include $ROOT/benches/lib/reference.spice

* supplies and reference; benches/model.py sets supply, the corner's vdd or another
vsupply vdd 0 {supply}
vsupply_ref vddref 0 {supply}
vbandgap vref 0 {vbg}
xref vref ib vddref ibref

* front end, awake
* xref, xbias, xptat and xcore expand in the order of the channel's netlist, so
* under a mismatch seed the kit draws the same die here as in the channel's runs.
vpd pd 0 0
xbias ib pd vbn vbp ibok vdd 0 bias
xptat vbp qy qx thr_on pd vdd 0 ptat_mirror

* inp sits on qy and inn follows it down by vid
vcommon inp qy 0
vid inp inn 0

* controls, each from its own source so that a run can alter it
* thr_on low runs the copies at equal density with the threshold at zero, as
* both calibrations do. High sets the measure density and steers the threshold.
vthr thr_on 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vtrim0 trim0 0 {supply}
vtrim1 trim1 0 {supply}
vtrim2 trim2 0 {supply}
vtrim3 trim3 0 {supply}
vtrim4 trim4 0 {supply}
vtrim5 trim5 0 {supply}
vtrim6 trim6 0 0
vhalf half 0 {supply}
xcore qy qx inp inn outp outn vbn thr_on code0 code1 code2 code3
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 half vdd 0 core

* KLU failed the operating point at ss_cold and 1.32 V on an npn unit, where the default solver does not
.option reltol=1e-5 rshunt=1e12

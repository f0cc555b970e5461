* core_threshold: input-referred threshold of the core at codes 0 and 15, DC
* run by benches/core_threshold.py, which puts the corner's models and netlist before it
.include $ROOT/cells/bias.spice
.include $ROOT/cells/ptat_mirror.spice
.include $ROOT/benches/lib/reference.spice

vsupply vdd 0 {vdd}
vsupply_ref vddref 0 {vdd}
vbandgap vref 0 {vbg}
xref vref ib vddref ibref
vpd pd 0 0
xbias ib pd vbn vbp ibok vdd 0 bias
xptat vbp qy qx thr_on pd vdd 0 ptat_mirror

* inp sits on qy and inn follows it down by vid
vcommon inp qy 0
vid inp inn 0

* trim at its centre (63 with the half step set)
vthr thr_on 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vhigh high 0 {vdd}
vlow low 0 0
xcore qy qx inp inn outp outn vbn thr_on code0 code1 code2 code3
+ high high high high high high low high vdd 0 core

.control
set num_threads=1
* KLU solves the netlist with wire resistance about six times faster than the default solver
* (38 s against 239 s at ff_hot); with it the operating point at ff_hot needs the 1 TOhm shunts.
* gmin is set by benches/core_threshold.py, which runs this deck, in an .option line.
option reltol=1e-5 klu rshunt=1e12
op
let vdd_now = v(vdd)
set vdd_high = $&vdd_now

* Calibration: threshold off, where the output balances is the offset that the trim nulls.
alter vthr dc = 0
dc vid -0.005 0.005 0.0005
meas dc balance_cal when v(outp)=v(outn)
let offset_mv = 1000 * balance_cal
set offset_text = $&offset_mv

* threshold on at codes 0 and 15, each less the offset
alter vthr dc = $vdd_high
dc vid 0.055 0.065 0.0005
meas dc balance0 when v(outp)=v(outn)
let thr0_mv = 1000 * balance0 - $offset_text
set thr0_text = $&thr0_mv
alter vcode0 dc = $vdd_high
alter vcode1 dc = $vdd_high
alter vcode2 dc = $vdd_high
alter vcode3 dc = $vdd_high
dc vid 0.066 0.076 0.0005
meas dc balance15 when v(outp)=v(outn)
let thr15_mv = 1000 * balance15 - $offset_text

echo "offset_mv = $offset_text"
echo "thr0_mv = $thr0_text"
echo "thr15_mv = $&thr15_mv"
.endc
.end

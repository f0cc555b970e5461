* core_threshold: input-referred threshold of the core at codes 0 and 15, DC
.include $ROOT/cells/core.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/ptat_mirror.spice
.include $ROOT/benches/lib/reference.spice

vsupply vdd 0 {vdd}
vsupply_ref vddref 0 {vdd}
vbandgap vref 0 {vbg}
xref vref ib vddref ibref
vpd pd 0 0
xbias ib pd vbn vbp ibok vdd 0 bias
xptat vbp q1 q8 vdd 0 ptat_mirror

* inp sits on q1 and inn follows it down by vid
vcommon inp q1 0
vid inp inn 0

* threshold on, trim at its centre (63 with the half step set)
vthr thr_on 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vhigh high 0 {vdd}
vlow low 0 0
xcore q1 q8 inp inn outp outn vbn thr_on code0 code1 code2 code3
+ high high high high high high low high vdd 0 core

.control
set num_threads=1
option reltol=1e-5
op
let vdd_now = v(vdd)
set vdd_high = $&vdd_now

* the output balances where vid equals the threshold
dc vid 0.03 0.1 0.0002
meas dc thr0 when v(outp)=v(outn)
let thr0_mv = 1000 * thr0
set thr0_text = $&thr0_mv
alter vcode0 dc = $vdd_high
alter vcode1 dc = $vdd_high
alter vcode2 dc = $vdd_high
alter vcode3 dc = $vdd_high
dc vid 0.03 0.1 0.0002
meas dc thr15 when v(outp)=v(outn)

let thr15_mv = 1000 * thr15
echo "thr0_mv = $thr0_text"
echo "thr15_mv = $&thr15_mv"
.endc
.end

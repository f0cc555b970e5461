* tail: tail 2 and its DAC units at the calibration and trip source voltages
.include $ROOT/cells/pair.spice
.include $ROOT/cells/thr_dac.spice
.include $ROOT/cells/trim_dac.spice
.include $ROOT/benches/lib/reference.spice

vsupply vdd 0 {vdd}
vsupply_ref vddref 0 {vdd}
vbandgap vref 0 {vbg}
xref vref ib vddref ibref

* the core in calibration or at the code 15 trip, by vstate (0 or 1)
vstate state 0 0
bcal cal 0 v = {vdd} * (1 - v(state))
bthr thr_on 0 v = {vdd} * v(state)
vpd pd 0 0
vcode code 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
xbias ib pd vbn vbp ibok vdd 0 bias
xptat vbp q1 q8 vdd 0 ptat_mirror
xswitch q1 q8 cal inp inn vdd 0 inswitch
xcore q1 q8 inp inn outp outn vbn thr_on code code code code
+ low low low low low low high low vdd 0 core

* tail 2 and the DAC units on the s2 side, drains held by sources
xcascode q1 vbn vcas vdd 0 pair_cascode
xtail2 s2_held vbn vcas 0 pair_tail
xthr high code code code code s1_held s2_held sc_held st_held vbn vcas vdd 0 thr_dac
xtrim low low low low low low high low s1_held s2_held vbn vcas vdd 0 trim_dac
vs1 s1_held 0 0.4
vs2 s2_held 0 0.4
vsc sc_held 0 0.4
vst st_held 0 0.4

.control
set num_threads=1

* source voltages of the core in each state
op
let s1 = v(xcore.s1)
set s1_cal = $&s1
let s2 = v(xcore.s2)
set s2_cal = $&s2
let sc = v(xcore.sc)
set sc_cal = $&sc
let st = v(xcore.st)
set st_cal = $&st
alter vstate dc = 1
op
let s1 = v(xcore.s1)
set s1_trip = $&s1
let s2 = v(xcore.s2)
set s2_trip = $&s2
let sc = v(xcore.sc)
set sc_trip = $&sc
let st = v(xcore.st)
set st_trip = $&st

* s2 side current with the drains at each set
alter vs1 dc = $s1_cal
alter vs2 dc = $s2_cal
alter vsc dc = $sc_cal
alter vst dc = $st_cal
op
let i_side = -(i(vs2) + i(vst))
set i_cal = $&i_side
alter vs1 dc = $s1_trip
alter vs2 dc = $s2_trip
alter vsc dc = $sc_trip
alter vst dc = $st_trip
op
let i_trip = -(i(vs2) + i(vst))

let change = 100 * (i_trip - $i_cal) / $i_cal
let s2_mv = 1000 * $s2_trip
let i_ua = 1e6 * i_trip
echo "s2 at the trip: $&s2_mv mV, s2 side current $&i_ua uA"
echo "change_pct = $&change"
.endc
.end

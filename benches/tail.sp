* tail: each tail and its DAC units at the calibration and trip source voltages
.include $ROOT/cells/pair.spice
.include $ROOT/cells/thr_dac.spice
.include $ROOT/cells/trim_dac.spice
.include $ROOT/benches/lib/reference.spice

vsupply vdd 0 {vdd}
vsupply_ref vddref 0 {vdd}
vbandgap vref 0 {vbg}
xref vref ib vddref ibref

* the core in calibration or at the code 15 trip, by vstate (0 or 1)
* Calibration has both inputs on qy at equal density, the trip has qy dense
* and inn on qx.
vstate state 0 0
bcal cal 0 v = {vdd} * (1 - v(state))
bthr thr_on 0 v = {vdd} * v(state)
vpd pd 0 0
vcode code 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
xbias ib pd vbn vbp ibok vdd 0 bias
xptat vbp qy qx thr_on pd vdd 0 ptat_mirror
xswitch qy qx cal inp inn vdd 0 inswitch
xcore qy qx inp inn outp outn vbn thr_on code code code code
+ low low low low low low high low vdd 0 core

* both tails and the DAC units, drains held by sources
* The copies' cascode bias takes inn, as the core's does.
xcascode inn vbn vcas vdd 0 pair_cascode
xtail1 s1_held vbn vcas 0 pair_tail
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

* side currents with the drains at each set, the core back in the same state
alter vstate dc = 0
alter vs1 dc = $s1_cal
alter vs2 dc = $s2_cal
alter vsc dc = $sc_cal
alter vst dc = $st_cal
op
let i_side1 = -(i(vs1) + i(vsc))
set i1_cal = $&i_side1
let i_side2 = -(i(vs2) + i(vst))
set i2_cal = $&i_side2
alter vstate dc = 1
alter vs1 dc = $s1_trip
alter vs2 dc = $s2_trip
alter vsc dc = $sc_trip
alter vst dc = $st_trip
op
let i1_trip = -(i(vs1) + i(vsc))
let i2_trip = -(i(vs2) + i(vst))

* The s1 side now moves most, as inp rises by dVBE at measure; the figure is
* the larger change of the two sides.
let change1 = 100 * (i1_trip - $i1_cal) / $i1_cal
let change2 = 100 * (i2_trip - $i2_cal) / $i2_cal
let change = change2
if abs(change1) gt abs(change2)
  let change = change1
end
let s1_cal_mv = 1000 * $s1_cal
let s1_mv = 1000 * $s1_trip
let s2_cal_mv = 1000 * $s2_cal
let s2_mv = 1000 * $s2_trip
let i1_ua = 1e6 * i1_trip
let i2_ua = 1e6 * i2_trip
let xf_mv = 1000 * (v(xcore.xpair.xcascode.xf) - v(vbn))
echo "feed unit drain less vbn at the trip: $&xf_mv mV"
echo "s1 from $&s1_cal_mv to $&s1_mv mV, s1 side current $&i1_ua uA"
echo "s2 from $&s2_cal_mv to $&s2_mv mV, s2 side current $&i2_ua uA"
echo "change1_pct = $&change1"
echo "change2_pct = $&change2"
echo "change_pct = $&change"
.endc
.end

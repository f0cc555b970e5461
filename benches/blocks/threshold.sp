* threshold: input-referred threshold of the core against its calibration balance, DC, run at 80 C (--at temp=80)
.include $ROOT/cells/core.spice
.include $ROOT/benches/lib/reference.spice
.option reltol=1e-5 vntol=1e-8

* supplies and reference
vsupply vdd 0 {vdd}
vsupply_ref vddref 0 {vdd}
vbandgap vref 0 {vbg}
xref vref ib vddref ibref

* controls, awake and in measure
vpd pd 0 0
vcal cal 0 0
vthr thr_on 0 0
vcode code 0 0
vlow low 0 0
vhigh high 0 {vdd}

* front end and core
* The switch's qx side is driven from qy through vin, so the pair sees
* exactly vin between its inputs and the diodes keep their own bias.
xbias ib pd vbn vbp ibok vdd 0 bias
xptat vbp qy qx thr_on pd vdd 0 ptat_mirror
vin qy qx_switch 0
xswitch qy qx_switch cal inp inn vdd 0 inswitch
xcore qy qx inp inn outp outn vbn thr_on code code code code
+ low low low low low low high low vdd 0 core

.control
set num_threads=1

* balance: vin where outp = outn, swept on a 20 uV grid
* Each case sets thr_on and the code, then two sweeps find and refine the
* crossing, because a single wide sweep at 20 uV is slow. A failed measure
* keeps its old value, so each one starts from 1 V, outside every sweep.
let supply = vector(3)
let supply[0] = 1.08
let supply[1] = 1.2
let supply[2] = 1.32
let trip_mv = vector(3)
let nominal = @vsupply[dc]
let nominal_index = 1
if nominal lt 1.14
  let nominal_index = 0
end
if nominal gt 1.26
  let nominal_index = 2
end
let cal_mv = vector(3)
let trip_op_mv = vector(5)
let m1_vds_mv = vector(3)
let m2_vds_mv = vector(3)
let c1_vds_mv = vector(3)
let c2_vds_mv = vector(3)

* threshold at code 0 at each supply
let k = 0
while k < 3
  let level = supply[k]
  alter vsupply dc = $&level
  alter vsupply_ref dc = $&level
  alter vhigh dc = $&level
  alter vcode dc = 0

  alter vthr dc = 0
  dc vin -20m 20m 1m
  let out = v(outp) - v(outn)
  let rough = 1
  meas dc rough when out=0 > /dev/null
  if rough = 1
    echo "Error: no balance in the sweep"
    quit 1
  end
  let from = rough - 1m
  let to = rough + 1m
  dc vin $&from $&to 20u
  let out = v(outp) - v(outn)
  let balance = 1
  meas dc balance when out=0 > /dev/null
  if balance = 1
    echo "Error: no balance in the sweep"
    quit 1
  end
  let cal_mv[k] = 1000*balance

  alter vthr dc = $&level
  dc vin 20m 100m 1m
  let out = v(outp) - v(outn)
  let rough = 1
  meas dc rough when out=0 > /dev/null
  if rough = 1
    echo "Error: no balance in the sweep"
    quit 1
  end
  let from = rough - 1m
  let to = rough + 1m
  dc vin $&from $&to 20u
  let out = v(outp) - v(outn)
  let balance = 1
  meas dc balance when out=0 > /dev/null
  if balance = 1
    echo "Error: no balance in the sweep"
    quit 1
  end
  let trip_mv[k] = 1000*balance - cal_mv[k]
  if k = 0
    meas dc s1 find v(xcore.s1) when out=0 > /dev/null
    meas dc s2 find v(xcore.s2) when out=0 > /dev/null
    meas dc drain find v(outp) when out=0 > /dev/null
    meas dc gate find v(inp) when out=0 > /dev/null
    let trip_op_mv[0] = 1000*s1
    let trip_op_mv[1] = 1000*s2
    let trip_op_mv[2] = 1000*drain
    let trip_op_mv[3] = 1000*gate
    let room = v(vdd) - v(xcore.xpair.g1)
    meas dc source_room find room when out=0 > /dev/null
    let trip_op_mv[4] = 1000*source_room
  end
  let vds = v(xcore.xpair.d1) - v(xcore.s1)
  meas dc vds1 find vds when out=0 > /dev/null
  let vds = v(xcore.xpair.d2) - v(xcore.s2)
  meas dc vds2 find vds when out=0 > /dev/null
  let vds = v(outn) - v(xcore.xpair.d1)
  meas dc vdsc1 find vds when out=0 > /dev/null
  let vds = v(outp) - v(xcore.xpair.d2)
  meas dc vdsc2 find vds when out=0 > /dev/null
  let m1_vds_mv[k] = 1000*vds1
  let m2_vds_mv[k] = 1000*vds2
  let c1_vds_mv[k] = 1000*vdsc1
  let c2_vds_mv[k] = 1000*vdsc2
  let k = k + 1
end

* code 15 and dVBE at the run's own supply
alter vsupply dc = $&nominal
alter vsupply_ref dc = $&nominal
alter vhigh dc = $&nominal
alter vcode dc = $&nominal
alter vthr dc = $&nominal
dc vin 20m 100m 1m
let out = v(outp) - v(outn)
let rough = 1
meas dc rough when out=0 > /dev/null
if rough = 1
  echo "Error: no balance in the sweep"
  quit 1
end
let from = rough - 1m
let to = rough + 1m
dc vin $&from $&to 20u
let out = v(outp) - v(outn)
let balance = 1
meas dc balance when out=0 > /dev/null
if balance = 1
  echo "Error: no balance in the sweep"
  quit 1
end
let dvbe = v(qy) - v(qx)
meas dc dvbe_trip find dvbe when out=0 > /dev/null
let threshold_code15_mv = 1000*balance - cal_mv[nominal_index]
let dvbe_mv = 1000*dvbe_trip
let margin_code0_mv = trip_mv[nominal_index] - dvbe_mv
let margin_code15_mv = threshold_code15_mv - dvbe_mv

let threshold_1v08_mv = trip_mv[0]
let threshold_1v2_mv = trip_mv[1]
let threshold_1v32_mv = trip_mv[2]
let supply_mv_per_v = (trip_mv[2] - trip_mv[0])/0.24
let cal_balance_mv = cal_mv[1]
let s1_1v08_mv = trip_op_mv[0]
let s2_1v08_mv = trip_op_mv[1]
let out_1v08_mv = trip_op_mv[2]
let inp_1v08_mv = trip_op_mv[3]
let shift_source_vds_1v08_mv = trip_op_mv[4]
print inp_1v08_mv s1_1v08_mv s2_1v08_mv out_1v08_mv shift_source_vds_1v08_mv
print m1_vds_mv m2_vds_mv c1_vds_mv c2_vds_mv
print threshold_1v08_mv threshold_1v2_mv threshold_1v32_mv supply_mv_per_v cal_balance_mv
print threshold_code15_mv dvbe_mv margin_code0_mv margin_code15_mv
.endc
.end

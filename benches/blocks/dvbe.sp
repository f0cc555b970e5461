* dvbe: qy - qx over temperature with the PTAT copies fed from the SoC reference
.include $ROOT/benches/lib/reference.spice
.option reltol=1e-5 vntol=1e-8

* supplies
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
vbg vbg 0 {vbg}

* SoC side
xreference vbg ib vddref ibref

* device under test, awake and in measure
vpd pd 0 0
vcal cal 0 0
xbias ib pd vbn vbp ibok vdd 0 bias
vthr thr_on 0 {vdd}
xptat vbp qy qx thr_on pd vdd 0 ptat_mirror
xarray qy qx 0 npn_array
xswitch qy qx cal inp inn vdd 0 inswitch

* load estimates
cgate_inp inp 0 0.3p
cgate_inn inn 0 0.3p

.control
set num_threads=1
* The replica follows the swept temperature as well, so ib carries the rppd TC1.
dc temp -20 110 2.5
let dvbe = v(qy) - v(qx)
meas dc dvbe_m20 find dvbe at=-20
meas dc dvbe_27 find dvbe at=27
meas dc dvbe_50 find dvbe at=50
meas dc dvbe_52p5 find dvbe at=52.5
meas dc dvbe_80 find dvbe at=80
meas dc dvbe_110 find dvbe at=110
meas dc vqy_m20 find v(qy) at=-20
meas dc vqy_110 find v(qy) at=110
let dvbe_m20_mv = 1000*dvbe_m20
let dvbe_27_mv = 1000*dvbe_27
let dvbe_50_mv = 1000*dvbe_50
let dvbe_52p5_mv = 1000*dvbe_52p5
let dvbe_80_mv = 1000*dvbe_80
let dvbe_110_mv = 1000*dvbe_110
let slope_uv_per_c = 1e6*(dvbe_110 - dvbe_50)/60
let vqy_m20_mv = 1000*vqy_m20
let vqy_110_mv = 1000*vqy_110
echo "dvbe_m20_mv = $&dvbe_m20_mv"
echo "dvbe_27_mv = $&dvbe_27_mv"
echo "dvbe_50_mv = $&dvbe_50_mv"
echo "dvbe_52p5_mv = $&dvbe_52p5_mv"
echo "dvbe_80_mv = $&dvbe_80_mv"
echo "dvbe_110_mv = $&dvbe_110_mv"
echo "slope_uv_per_c = $&slope_uv_per_c"
echo "vqy_m20_mv = $&vqy_m20_mv"
echo "vqy_110_mv = $&vqy_110_mv"
.endc
.end

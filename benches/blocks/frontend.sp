* frontend: bias, ptat_mirror, npn_array and inswitch fed by the SoC reference
.include $ROOT/benches/lib/reference.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-5 vntol=1e-8

* supplies
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
vddlogic vddlogic 0 {vdd}
vbg vbg 0 {vbg}
vtail tail 0 0.35

* SoC side
xreference vbg soc vddref ibref
vpin soc ib 0

* controls through kit buffers
* The dc values set the measure state for op. The transient wakes at 1 us,
* starts the ratio calibration at 2 us and goes to measure at 3 us.
vpdsource pdsource 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
vcalsource calsource 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
vthrsource thrsource 0 dc {vdd} pwl(0 0 3u 0 3.0002u {vdd})
xpdbuffer pd pdsource vddlogic 0 sg13g2_buf_1
xcalbuffer cal calsource vddlogic 0 sg13g2_buf_1
xthrbuffer thr_on thrsource vddlogic 0 sg13g2_buf_2

* device under test
xbias ib pd vbn vbp ibok vdd 0 bias
xptat vbp qymirror qxmirror thr_on pd vdd 0 ptat_mirror
vqy qymirror qy 0
vqx qxmirror qx 0
xarray qy qx 0 npn_array
xswitch qy qx cal inp inn vdd 0 inswitch

* load estimates
* 25 more bias units on vbn (tails, DAC units, preamp tail) with their drains on a bench supply
xunit1 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit2 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit3 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit4 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit5 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit6 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit7 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit8 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit9 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit10 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit11 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit12 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit13 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit14 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit15 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit16 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit17 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit18 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit19 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit20 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit21 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit22 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit23 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit24 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit25 tail vbn 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_vbn vbn 0 10f
* pair input gates, about 0.3 pF each
cgate_inp inp 0 0.3p
cgate_inn inn 0 0.3p

.control
set num_threads=1

* measure operating point
op
let vdd_v = v(vdd)
let i_replica = i(v.xreference.vsense)
let i_pin = i(vpin)
let vbn_final = v(vbn)

* headroom of every copy unit above its VDSAT
let margin_x = vdd_v - v(xptat.xcopyx.source) - @n.xptat.xcopyx.xunita.nsg13_lv_pmos[vdss]
let margin_y = vdd_v - v(xptat.xcopyy.source) - @n.xptat.xcopyy.xunita.nsg13_lv_pmos[vdss]
let margin_steered = vdd_v - v(xptat.xcopy7.source) - @n.xptat.xcopy7.xunita.nsg13_lv_pmos[vdss]
let ptat_margin_mv = 1000*min(margin_x, min(margin_y, margin_steered))
let switch_x_mv = 1000*(v(xptat.xcopyx.source) - v(qxmirror))
let switch_y_mv = 1000*(v(xptat.xcopyy.source) - v(qymirror))
let switch_steered_mv = 1000*(v(xptat.xcopy7.source) - v(qymirror))
let gm_id = @n.xptat.xcopyx.xunita.nsg13_lv_pmos[gm]/@n.xptat.xcopyx.xunita.nsg13_lv_pmos[ids]
let vbn_mv = 1000*v(vbn)
let vbp_mv = 1000*v(vbp)
let v_ib_mv = 1000*v(ib)
let ib_ua = 1e6*i_pin
let i_qy_ua = 1e6*i(vqy)
let i_qx_ua = 1e6*i(vqx)
let ratio = i(vqy)/i(vqx)
let dvbe_mv = 1000*(v(qy) - v(qx))
let qy_mv = 1000*v(qy)
let qx_mv = 1000*v(qx)
let ib_error_pct = 100*(i_pin - i_replica)/i_replica
let i_vdd_ua = -1e6*i(vdd)
echo "vbn_mv = $&vbn_mv"
echo "vbp_mv = $&vbp_mv"
echo "v_ib_mv = $&v_ib_mv"
echo "ib_ua = $&ib_ua"
echo "i_qy_ua = $&i_qy_ua"
echo "i_qx_ua = $&i_qx_ua"
echo "copy_ratio = $&ratio"
echo "qy_mv = $&qy_mv"
echo "qx_mv = $&qx_mv"
echo "dvbe_mv = $&dvbe_mv"
echo "ptat_margin_mv = $&ptat_margin_mv"
echo "switch_x_mv = $&switch_x_mv"
echo "switch_y_mv = $&switch_y_mv"
echo "switch_steered_mv = $&switch_steered_mv"
echo "copy_gm_id = $&gm_id"
echo "ib_error_pct = $&ib_error_pct"
echo "i_vdd_ua = $&i_vdd_ua"
set vdd_value = $&vdd_v
set vbn_value = $&vbn_final
let vbp_final = v(vbp)
set vbp_value = $&vbp_final
let dvbe_final = v(qy) - v(qx)
set dvbe_value = $&dvbe_final
let qy_final = v(qy)
set qy_value = $&qy_final

* power-down, wake, ratio calibration and measure
* vbn settles to 0.03 %, vbp to 0.1 %, dVBE to 20 uV (0.1 C) and qy to 0.1 %
* of its step. The equal density dVBE is timed from the fall of cal against
* its value at the end of the ratio calibration.
tran 0.2n 3.6u 0 2n
let i_down = -i(vdd) + i(vpin)
meas tran i_pd_avg avg i_down from=0.8u to=0.98u
meas tran t_pd_fall when v(pd)=$vdd_value/2 fall=1
let vbn_error = abs(v(vbn) - $vbn_value) - 3e-4*$vbn_value
meas tran t_vbn_in when vbn_error=0 from=1u to=2.99u cross=last
let vbp_error = abs(v(vbp) - $vbp_value) - 1e-3*$vbp_value
meas tran t_vbp_in when vbp_error=0 from=1u to=2.99u cross=last
let equal = v(qy) - v(qx)
meas tran equal_end find equal at=2.99u
let equal_error = abs(v(qy) - v(qx) - equal_end) - 20e-6
meas tran t_cal_fall when v(cal)=$vdd_value/2 fall=1
meas tran t_equal_in when equal_error=0 from=2u to=2.99u cross=last
meas tran t_thr_rise when v(thr_on)=$vdd_value/2 rise=1
let dvbe_error = abs(v(qy) - v(qx) - $dvbe_value) - 20e-6
meas tran t_dvbe_in when dvbe_error=0 from=3u to=3.6u cross=last
meas tran qy_before find v(qy) at=2.99u
let qy_error = abs(v(qy) - $qy_value) - 1e-3*abs($qy_value - qy_before)
meas tran t_qy_in when qy_error=0 from=3u to=3.6u cross=last
let i_pd_ua = 1e6*i_pd_avg
let t_settle_ns = 1e9*(t_vbn_in - t_pd_fall)
let t_vbp_ns = 1e9*(t_vbp_in - t_pd_fall)
let t_equal_ns = 1e9*(t_equal_in - t_cal_fall)
let equal_mv = 1000*equal_end
let t_dvbe_ns = 1e9*(t_dvbe_in - t_thr_rise)
let t_qy_ns = 1e9*(t_qy_in - t_thr_rise)
echo "i_pd_ua = $&i_pd_ua"
echo "t_settle_ns = $&t_settle_ns"
echo "t_vbp_ns = $&t_vbp_ns"
echo "t_equal_ns = $&t_equal_ns"
echo "equal_mv = $&equal_mv"
echo "t_dvbe_ns = $&t_dvbe_ns"
echo "t_qy_ns = $&t_qy_ns"
.endc
.end

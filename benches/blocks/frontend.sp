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
* The dc values set the active state for op. The transient wakes at 1 us and goes to measure at 3 us.
vpdsource pdsource 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
vcalsource calsource 0 dc 0 pwl(0 {vdd} 3u {vdd} 3.0002u 0)
xpdbuffer pd pdsource vddlogic 0 sg13g2_buf_1
xcalbuffer cal calsource vddlogic 0 sg13g2_buf_1

* device under test
xbias ib pd vbn vbp ibok vdd 0 bias
xptat vbp q1mirror q8mirror vdd 0 ptat_mirror
vq1 q1mirror q1 0
vq8 q8mirror q8 0
xarray q1 q8 0 npn_array
xswitch q1 q8 cal inp inn vdd 0 inswitch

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

* active operating point
op
let vdd_v = v(vdd)
let i_replica = i(v.xreference.vsense)
let i_pin = i(vpin)
let vbn_final = v(vbn)
let margin1 = vdd_v - v(q1mirror) - @n.xptat.xcopy1a.nsg13_lv_pmos[vdss]
let margin8 = vdd_v - v(q8mirror) - @n.xptat.xcopy8a.nsg13_lv_pmos[vdss]
let vbn_mv = 1000*v(vbn)
let vbp_mv = 1000*v(vbp)
let v_ib_mv = 1000*v(ib)
let ib_ua = 1e6*i_pin
let i_q1_ua = 1e6*i(vq1)
let i_q8_ua = 1e6*i(vq8)
let dvbe_mv = 1000*(v(q1) - v(q8))
let ptat_margin_mv = 1000*min(margin1, margin8)
let ib_error_pct = 100*(i_pin - i_replica)/i_replica
let i_vdd_ua = -1e6*i(vdd)
echo "vbn_mv = $&vbn_mv"
echo "vbp_mv = $&vbp_mv"
echo "v_ib_mv = $&v_ib_mv"
echo "ib_ua = $&ib_ua"
echo "i_q1_ua = $&i_q1_ua"
echo "i_q8_ua = $&i_q8_ua"
echo "dvbe_mv = $&dvbe_mv"
echo "ptat_margin_mv = $&ptat_margin_mv"
echo "ib_error_pct = $&ib_error_pct"
echo "i_vdd_ua = $&i_vdd_ua"
set vdd_value = $&vdd_v
set vbn_value = $&vbn_final
let vbp_final = v(vbp)
set vbp_value = $&vbp_final
let dvbe_final = v(q1) - v(q8)
set dvbe_value = $&dvbe_final
let inn_final = v(inn)
set inn_value = $&inn_final

* power-down, wake and measure
* vbn and vbp settle to 0.03%, dVBE and inn to 20 uV (0.1 C)
tran 0.2n 3.2u 0 2n
let i_down = -i(vdd) + i(vpin)
meas tran i_pd_avg avg i_down from=0.8u to=0.98u
meas tran t_pd_fall when v(pd)=$vdd_value/2 fall=1
let vbn_error = abs(v(vbn) - $vbn_value) - 3e-4*$vbn_value
meas tran t_vbn_in when vbn_error=0 from=1u to=2.99u cross=last
let vbp_error = abs(v(vbp) - $vbp_value) - 3e-4*$vbp_value
meas tran t_vbp_in when vbp_error=0 from=1u to=2.99u cross=last
let dvbe_error = abs(v(q1) - v(q8) - $dvbe_value) - 20e-6
meas tran t_dvbe_in when dvbe_error=0 from=1u to=2.99u cross=last
meas tran t_cal_fall when v(cal)=$vdd_value/2 fall=1
let inn_error = abs(v(inn) - $inn_value) - 20e-6
meas tran t_inn_in when inn_error=0 cross=last
let i_pd_ua = 1e6*i_pd_avg
let t_settle_ns = 1e9*(t_vbn_in - t_pd_fall)
let t_vbp_ns = 1e9*(t_vbp_in - t_pd_fall)
let t_dvbe_ns = 1e9*(t_dvbe_in - t_pd_fall)
let t_inn_ns = 1e9*(t_inn_in - t_cal_fall)
echo "i_pd_ua = $&i_pd_ua"
echo "t_settle_ns = $&t_settle_ns"
echo "t_vbp_ns = $&t_vbp_ns"
echo "t_dvbe_ns = $&t_dvbe_ns"
echo "t_inn_ns = $&t_inn_ns"
.endc
.end

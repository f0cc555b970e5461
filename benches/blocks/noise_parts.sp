* noise_parts: the decision noise estimate of benches/noise.sp split into its parts, on the schematic
* (outside sign-off: its lines name the schematic's devices)
.include $ROOT/benches/lib/reference.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option reltol=1e-5 vntol=1e-8

* supplies and reference
vsupply vdd 0 {vdd}
vsupply_ref vddref 0 {vdd}
vbandgap vref 0 {vbg}
xref vref ib vddref ibref

* controls, awake, in measure at code 0, trim at mid-scale
vpd pd 0 0
vcal cal 0 0
vthr thr_on 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* front end and core
* vin sits between qx and the switch, so the pair can be set to its balance
* at the run's temperature while both diodes keep their own noise.
xbias ib pd vbn vbp ibok vdd 0 bias
xptat vbp qy qx thr_on pd vdd 0 ptat_mirror
vin qx_switch qx dc 0 ac 1
xswitch qy qx_switch cal inp inn vdd 0 inswitch
xcore qy qx inp inn outp outn vbn thr_on low low low low
+ low low low low low low high low vdd 0 core

* preamp and the latch in reset as its load
xpre outp outn prep pren vbn pd vdd 0 preamp
vstrobe strobe_in 0 0
xbstrobe strobe strobe_in vdd 0 sg13g2_buf_1
xlatch prep pren strobe dec vdd 0 strongarm
xbdec dec_buf dec vdd 0 sg13g2_buf_1
.nodeset v(dec)=0

.control
set num_threads=1

* balance of the pair outputs, coarse then fine
* A failed measure keeps its old value, so each starts from 1 V, outside
* both sweeps.
dc vin -40m 40m 1m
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
alter vin dc = $&balance

* gain from the pair input to the latch input
ac lin 1 1k 1k
let gain = mag(v(prep) - v(pren))
print gain
set gain_value = "$&gain"

* output noise at the latch input, the whole roll-off
* The pair's RC pole and the preamp's pole set the bandwidth. Noise below
* about 100 kHz is mostly taken out by the calibration a few us earlier, so
* counting it from 1 kHz is on the safe side.
noise v(prep, pren) vin dec 20 1k 10g 1
let total_uv = onoise_total/$gain_value*1e6

* contributions referred to the input, in uV rms
* They are integrated here from the spectra, because the kit's OSDI devices
* give their per-device totals names that an expression cannot reach.
set totals = $curplot
setplot previous
echo "spectra in $curplot, totals in $totals"
let rd = onoise_n.xcore.xpair.xrd1.nr1^2 + onoise_n.xcore.xpair.xrd2.nr1^2
let rs = onoise_n.xcore.xpair.xrs1.nr1^2 + onoise_n.xcore.xpair.xrs2.nr1^2 + onoise_n.xcore.xpair.xrs3.nr1^2
let pair = onoise_n.xcore.xpair.xm1.nsg13_lv_nmos^2 + onoise_n.xcore.xpair.xm2.nsg13_lv_nmos^2
let cascodes = onoise_n.xcore.xpair.xc1.nsg13_lv_nmos^2 + onoise_n.xcore.xpair.xc2.nsg13_lv_nmos^2
let tails = onoise_n.xcore.xpair.xtail1.xunita.nsg13_lv_nmos^2 + onoise_n.xcore.xpair.xtail1.xunitb.nsg13_lv_nmos^2
let tails = tails + onoise_n.xcore.xpair.xtail2.xunita.nsg13_lv_nmos^2 + onoise_n.xcore.xpair.xtail2.xunitb.nsg13_lv_nmos^2
let base = onoise_n.xcore.xthr.xbasef1.nsg13_lv_nmos^2 + onoise_n.xcore.xthr.xbasef2.nsg13_lv_nmos^2
let base = base + onoise_n.xcore.xthr.xbases1.nsg13_lv_nmos^2 + onoise_n.xcore.xthr.xbases2.nsg13_lv_nmos^2
let preamp = onoise_n.xpre.xm1a.nsg13_lv_nmos^2 + onoise_n.xpre.xm1b.nsg13_lv_nmos^2
let preamp = preamp + onoise_n.xpre.xm2a.nsg13_lv_nmos^2 + onoise_n.xpre.xm2b.nsg13_lv_nmos^2
let preamp = preamp + onoise_n.xpre.xrd1.nr1^2 + onoise_n.xpre.xrd2.nr1^2
let group_y = onoise_q.xcore.xnpn.xy1.qnpn13g2^2 + onoise_q.xcore.xnpn.xy2.qnpn13g2^2 + onoise_q.xcore.xnpn.xy3.qnpn13g2^2 + onoise_q.xcore.xnpn.xy4.qnpn13g2^2
let group_y = group_y + onoise_q.xcore.xnpn.xy5.qnpn13g2^2 + onoise_q.xcore.xnpn.xy6.qnpn13g2^2 + onoise_q.xcore.xnpn.xy7.qnpn13g2^2 + onoise_q.xcore.xnpn.xy8.qnpn13g2^2
let group_x = onoise_q.xcore.xnpn.xx1.qnpn13g2^2 + onoise_q.xcore.xnpn.xx2.qnpn13g2^2 + onoise_q.xcore.xnpn.xx3.qnpn13g2^2 + onoise_q.xcore.xnpn.xx4.qnpn13g2^2
let group_x = group_x + onoise_q.xcore.xnpn.xx5.qnpn13g2^2 + onoise_q.xcore.xnpn.xx6.qnpn13g2^2 + onoise_q.xcore.xnpn.xx7.qnpn13g2^2 + onoise_q.xcore.xnpn.xx8.qnpn13g2^2
let ptat = onoise_n.xptat.xcopyx.xunita.nsg13_lv_pmos^2 + onoise_n.xptat.xcopyx.xunitb.nsg13_lv_pmos^2 + onoise_n.xptat.xcopyy.xunita.nsg13_lv_pmos^2 + onoise_n.xptat.xcopyy.xunitb.nsg13_lv_pmos^2
let ptat = ptat + onoise_n.xptat.xcopy1.xunita.nsg13_lv_pmos^2 + onoise_n.xptat.xcopy1.xunitb.nsg13_lv_pmos^2 + onoise_n.xptat.xcopy2.xunita.nsg13_lv_pmos^2 + onoise_n.xptat.xcopy2.xunitb.nsg13_lv_pmos^2
let ptat = ptat + onoise_n.xptat.xcopy3.xunita.nsg13_lv_pmos^2 + onoise_n.xptat.xcopy3.xunitb.nsg13_lv_pmos^2 + onoise_n.xptat.xcopy4.xunita.nsg13_lv_pmos^2 + onoise_n.xptat.xcopy4.xunitb.nsg13_lv_pmos^2
let ptat = ptat + onoise_n.xptat.xcopy5.xunita.nsg13_lv_pmos^2 + onoise_n.xptat.xcopy5.xunitb.nsg13_lv_pmos^2 + onoise_n.xptat.xcopy6.xunita.nsg13_lv_pmos^2 + onoise_n.xptat.xcopy6.xunitb.nsg13_lv_pmos^2
let ptat = ptat + onoise_n.xptat.xcopy7.xunita.nsg13_lv_pmos^2 + onoise_n.xptat.xcopy7.xunitb.nsg13_lv_pmos^2
let shift = onoise_n.xcore.xpair.xshift1.xsource.nsg13_lv_pmos^2 + onoise_n.xcore.xpair.xshift2.xsource.nsg13_lv_pmos^2
let shift = shift + onoise_n.xcore.xpair.xshift1.xshift.nr1^2 + onoise_n.xcore.xpair.xshift2.xshift.nr1^2
let shift = shift + onoise_n.xcore.xpair.xshift1.xfollow.nsg13_lv_nmos^2 + onoise_n.xcore.xpair.xshift2.xfollow.nsg13_lv_nmos^2
let shift = shift + onoise_n.xcore.xpair.xshift1.xdiode.nsg13_lv_nmos^2 + onoise_n.xcore.xpair.xshift2.xdiode.nsg13_lv_nmos^2
let shift = shift + onoise_n.xcore.xpair.xshift1.xsink1.nsg13_lv_nmos^2 + onoise_n.xcore.xpair.xshift2.xsink1.nsg13_lv_nmos^2
let shift = shift + onoise_n.xcore.xpair.xshift1.xsink2.nsg13_lv_nmos^2 + onoise_n.xcore.xpair.xshift2.xsink2.nsg13_lv_nmos^2
let shift = shift + onoise_n.xcore.xpair.xshiftp.nsg13_lv_pmos^2 + onoise_n.xcore.xpair.xshiftn.nsg13_lv_nmos^2
let dacs = onoise_n.xcore.xtrim.xunit.nsg13_lv_nmos^2 + onoise_n.xcore.xthr.xcodeunit.nsg13_lv_nmos^2
let whole = onoise_spectrum^2
let rd_int = integ(rd)
let rs_int = integ(rs)
let pair_int = integ(pair)
let cascodes_int = integ(cascodes)
let tails_int = integ(tails)
let base_int = integ(base)
let preamp_int = integ(preamp)
let group_y_int = integ(group_y)
let group_x_int = integ(group_x)
let ptat_int = integ(ptat)
let shift_int = integ(shift)
let dacs_int = integ(dacs)
let whole_int = integ(whole)
let last = length(whole) - 1
let rd_uv = sqrt(rd_int[last])/$gain_value*1e6
let rs_uv = sqrt(rs_int[last])/$gain_value*1e6
let pair_uv = sqrt(pair_int[last])/$gain_value*1e6
let cascodes_uv = sqrt(cascodes_int[last])/$gain_value*1e6
let tails_uv = sqrt(tails_int[last])/$gain_value*1e6
let base_uv = sqrt(base_int[last])/$gain_value*1e6
let preamp_uv = sqrt(preamp_int[last])/$gain_value*1e6
let qy_uv = sqrt(group_y_int[last])/$gain_value*1e6
let qx_uv = sqrt(group_x_int[last])/$gain_value*1e6
let ptat_uv = sqrt(ptat_int[last])/$gain_value*1e6
let shift_uv = sqrt(shift_int[last])/$gain_value*1e6
let dac_units_uv = sqrt(dacs_int[last])/$gain_value*1e6
let above_100k_uv = sqrt(whole_int[last] - whole_int[40])/$gain_value*1e6
let spectrum_uv = sqrt(whole_int[last])/$gain_value*1e6
print rd_uv rs_uv pair_uv cascodes_uv tails_uv base_uv preamp_uv qy_uv qx_uv ptat_uv shift_uv dac_units_uv spectrum_uv above_100k_uv
setplot $totals

* the estimate, input-referred, and in kelvin at 0.19 mV/K of dVBE
let estimate_mv_rms = total_uv/1000
let estimate_c_rms = estimate_mv_rms/0.19
print estimate_mv_rms estimate_c_rms
.endc
.end

* preamp noise estimate from .noise, latch in reset as the load

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vsup vdd 0 {vdd}
vground vss 0 0

* vbn stand-in, ideal 10 uA into the bias unit
ibias vdd vbn 10u
xmb1 vbn vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb2 vbn vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb3 vbn vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb4 vbn vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* inputs at the main pair's common mode, driven from noiseless sources
* The stand-in's resistors are left out because their noise belongs to the
* main pair's budget.
vcm cm vss {vdd-0.23}
vinp inp cm dc 0 ac 1
vinn inn cm dc 0

* preamp with the latch held in reset
vstrobe strobe_in vss 0
xbstrobe strobe strobe_in vdd vss sg13g2_buf_1
xpre inp inn pre_p pre_n vbn vss vdd vss preamp
xsa pre_p pre_n strobe dec vdd vss strongarm
xbdec dec_buf dec vdd vss sg13g2_buf_1
.nodeset v(dec)=0

.control
set num_threads=1

* gain and output bandwidth
ac dec 20 1k 10g
let gain_vector = mag(v(pre_p)-v(pre_n))
meas ac gain find gain_vector at=1k > /dev/null
let gain_3db = gain/sqrt(2)
meas ac bandwidth_mhz when gain_vector=$&gain_3db fall=1 > /dev/null
let bandwidth_mhz = bandwidth_mhz/1e6
print gain bandwidth_mhz
set gain_value = "$&gain"

* output noise, integrated over the whole output roll-off
noise v(pre_p,pre_n) vinp dec 20 1k 10g
setplot noise1
* densities at 1 and 10 MHz, points 60 and 80 of the 20-a-decade grid from 1 kHz
let grid_error = abs(frequency[60]/1meg - 1) + abs(frequency[80]/10meg - 1)
if grid_error > 1e-6
  echo "Error: noise grid moved"
  quit 1
end
let input_density_1mhz_nv = inoise_spectrum[60]*1e9
let input_density_10mhz_nv = inoise_spectrum[80]*1e9
print input_density_1mhz_nv input_density_10mhz_nv
setplot noise2
let preamp_noise_uv_rms = onoise_total/$gain_value*1e6
print preamp_noise_uv_rms
.endc

.end

* noise: decision noise estimate from .noise of the front end, core and preamp, the pair balanced at the run's temperature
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

* The parts of the total are printed by benches/blocks/noise_parts.sp on the
* schematic, outside sign-off: its lines name the schematic's devices, which
* the extracted core does not keep.

* the estimate, input-referred, and in kelvin at 0.19 mV/K of dVBE
let estimate_mv_rms = total_uv/1000
let estimate_c_rms = estimate_mv_rms/0.19
print estimate_mv_rms estimate_c_rms
.endc
.end

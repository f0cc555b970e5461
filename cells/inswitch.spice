* inswitch: calibrate shorts inn to qy, otherwise qx goes to inn
.subckt inswitch qy qx cal inp inn vdd vss

* cal inverter
xinvn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size
xinvp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; logic size

* inp, always on
* The gate is kept so that inp sees the same series resistance and junctions as inn.
xinpn qy vdd inp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; about 4.5 kOhm with the PMOS at ss, 110 C, 0.5 V
xinpp qy vss inp vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; conducts at ss, -20 C, where qy sits near 0.77 V in measure and the NMOS is nearly off

* inn to qy in calibrate
xcaln qy cal inn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as the inp gate
xcalp qy calb inn vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; same as the inp gate

* inn to qx in ratio calibration and measure
xmeasn qx calb inn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as the inp gate
xmeasp qx cal inn vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; same as the inp gate

* wire load estimates
cwire_calb calb vss 2f
cwire_qy qy vss 2f
cwire_qx qx vss 2f
cwire_inp inp vss 2f
cwire_inn inn vss 2f
.ends inswitch

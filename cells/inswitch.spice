* inswitch: calibrate shorts inn to q1, measure puts q8 on inn
.subckt inswitch q1 q8 cal inp inn vdd vss

* cal inverter
xinvn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size
xinvp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; logic size

* inp, always on
* The gate is kept so that inp sees the same series resistance and junctions as inn.
xinpn q1 vdd inp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; about 4.5 kOhm with the PMOS at ss, 110 C, 0.5 V
xinpp q1 vss inp vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; conducts at ss, -20 C, where q1 sits near 0.77 V and the NMOS is nearly off

* inn to q1 in calibrate
xcaln q1 cal inn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as the inp gate
xcalp q1 calb inn vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; same as the inp gate

* inn to q8 in measure
xmeasn q8 calb inn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as the inp gate
xmeasp q8 cal inn vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; same as the inp gate

* wire load estimates
cwire_calb calb vss 2f
cwire_q1 q1 vss 2f
cwire_q8 q8 vss 2f
cwire_inp inp vss 2f
cwire_inn inn vss 2f
.ends inswitch

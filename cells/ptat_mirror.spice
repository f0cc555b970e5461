* ptat_mirror: nine PMOS copies of vbp, one into qx, one or eight into qy
.subckt ptat_mirror vbp qy qx thr_on pd vdd vss

* Every copy reaches its diode through one switch of the same size at the
* same current, so the switch drops leave the 8:1 ratio alone. The fixed
* switches and the steering switches all open in power-down, where the
* copies' gates sit at vdd and the stack leaks far less than a copy alone.

* control
xthrn qy_gate thr_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size
xthrp qy_gate thr_on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; logic size
xnor dummy_on thr_on pd vdd vss ptat_nor
xdummyn dummy_gate dummy_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size
xdummyp dummy_gate dummy_on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; logic size

* fixed copies, one into each group
xcopyx qx vbp pd vdd vss ptat_fixed
xcopyy qy vbp pd vdd vss ptat_fixed

* steered copies, into qy in measure and into the dummy otherwise
xcopy1 qy dummy vbp qy_gate dummy_gate vdd vss ptat_steered
xcopy2 qy dummy vbp qy_gate dummy_gate vdd vss ptat_steered
xcopy3 qy dummy vbp qy_gate dummy_gate vdd vss ptat_steered
xcopy4 qy dummy vbp qy_gate dummy_gate vdd vss ptat_steered
xcopy5 qy dummy vbp qy_gate dummy_gate vdd vss ptat_steered
xcopy6 qy dummy vbp qy_gate dummy_gate vdd vss ptat_steered
xcopy7 qy dummy vbp qy_gate dummy_gate vdd vss ptat_steered

* dummy diode
* Seven units at one copy each sit where qy sits in measure, so the steered
* drains do not move at the switch and vbp sees no kick. A single unit at
* 35 uA sat 50 mV higher and stopped the channel's operating point at 80 C
* (temperature limiting read NaN).
xdummy1 dummy dummy vss vss npn13G2 Nx=1   ; dummy unit, 5 uA
xdummy2 dummy dummy vss vss npn13G2 Nx=1   ; dummy unit
xdummy3 dummy dummy vss vss npn13G2 Nx=1   ; dummy unit
xdummy4 dummy dummy vss vss npn13G2 Nx=1   ; dummy unit
xdummy5 dummy dummy vss vss npn13G2 Nx=1   ; dummy unit
xdummy6 dummy dummy vss vss npn13G2 Nx=1   ; dummy unit
xdummy7 dummy dummy vss vss npn13G2 Nx=1   ; dummy unit

* wire load estimates
cwire_vbp vbp vss 10f
cwire_qy qy vss 5f
cwire_qx qx vss 2f
cwire_dummy dummy vss 5f
cwire_qy_gate qy_gate vss 5f
cwire_dummy_on dummy_on vss 2f
cwire_dummy_gate dummy_gate vss 5f
.ends ptat_mirror

* one copy of about 5 uA and its switch
* Two units of 225 um2 in all give 2.2 mV*um / 15 um = 0.15 mV of VT sigma,
* about 0.13 % of current at gm/ID near 9 (0.022 % from the current factor),
* and the eight-to-one ratio moves by 0.935 times that, 0.12 % or 0.04 mV of
* dVBE at 110 C.
.subckt ptat_fixed drain vbp pd vdd vss
xunita source vbp vdd vdd sg13_lv_pmos w=15u l=7.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u   ; PTAT unit, two give W/L 4, VDSAT about 0.16 V at ss, -20 C
xunitb source vbp vdd vdd sg13_lv_pmos w=15u l=7.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u   ; PTAT unit
xswitch drain pd source vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; a few mV at 5 uA; short l for the higher threshold, off in power-down
cwire_source source vss 1f
.ends ptat_fixed

.subckt ptat_steered drain dummy vbp on_gate off_gate vdd vss
xunita source vbp vdd vdd sg13_lv_pmos w=15u l=7.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u   ; PTAT unit
xunitb source vbp vdd vdd sg13_lv_pmos w=15u l=7.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u   ; PTAT unit
xon drain on_gate source vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same as the fixed copies' switch
xoff dummy off_gate source vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same
cwire_source source vss 1f
.ends ptat_steered

* y = nor(a, b)
.subckt ptat_nor y a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; twice the inverter's, for the series pair
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size
.ends ptat_nor

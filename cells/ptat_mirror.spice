* ptat_mirror: nine PMOS copies of vbp, one into qx, one or eight into qy
.subckt ptat_mirror vbp qy qx thr_on pd vdd vss

* Every copy reaches its diode through one switch of the same size at the
* same current, so the switch drops leave the 8:1 ratio alone. The qx switch
* drops 3 to 9 mV more than a qy switch in measure, because qx sits dVBE
* lower and its switch has less gate drive. That narrows the VDS difference
* between the copies rather than widening it. The fixed switches and the
* steering switches all open in power-down, where the copies' gates sit at
* vdd and the stack leaks far less than a copy alone.

* start-up kick
* At the wake the pair's sources and followers fall with their tails and
* pull qy below ground through the input gates, and one copy took 0.35 us
* to charge it back. For about 250 ns after pd falls (an RC of 370 kOhm and
* 1 pF) the seven steered copies feed qy as well. A PMOS recharges the RC
* within nanoseconds of pd rising, so even a short power-down gives the next
* wake its whole kick.
xdelayr pd delay vss rppd w=0.5u l=705u   ; about 370 kOhm
xdelayc delay vss cap_cmim w=25.8u l=25.8u   ; about 1 pF
xpd pdb pd vdd vss ptat_inv
xrecharge delay pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; charges 1 pF in a few ns
xdelay delay_b delay vdd vss ptat_inv
xkick kick pd delay_b vdd vss ptat_nor

* steering control
* The gates are narrow, because at the usual logic size each leaks about
* 10 nA at ff_hot, and they only drive switch gates.
xsteer qy_gate thr_on kick vdd vss ptat_nor
xdummy_gate dummy_gate qy_gate pdb vdd vss ptat_nand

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
* Two NMOS diodes in series, in moderate inversion at one copy each, sit
* within about 70 mV of where qy sits in measure from -20 to 110 C (tt), so
* the steered drains barely move at the switch and vbp sees little kick. The
* kit's npn units used here before carried no current wherever the threshold
* is on, and their model stalled DC and transient runs at ss_cold.
xdummya dummy dummy dummym vss sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; upper diode, 35 uA, body at vss
xdummyb dummym dummym vss vss sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; lower diode

* wire load estimates
cwire_vbp vbp vss 10f
cwire_qy qy vss 5f
cwire_qx qx vss 2f
cwire_dummy dummy vss 5f
cwire_dummym dummym vss 2f
cwire_qy_gate qy_gate vss 5f
cwire_delay_b delay_b vss 2f
cwire_pdb pdb vss 2f
cwire_kick kick vss 2f
cwire_dummy_gate dummy_gate vss 5f
.ends ptat_mirror

* one copy of about 5 uA and its switch
* Two units of 225 um2 in all give 2.2 mV*um / 15 um = 0.147 mV of VT sigma.
* A copy runs at gm/ID of 9.4 at 52 C and 8.5 at 110 C (tt), so its current
* spreads 0.14 and 0.13 % with 0.022 % from the current factor, and the
* eight-to-one ratio by 0.935 times that: 0.036 mV of dVBE at a 52 C trip
* and 0.040 mV at 110 C.
.subckt ptat_fixed drain vbp pd vdd vss
xunita source vbp vdd vdd sg13_lv_pmos w=15u l=7.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u   ; PTAT unit, two give W/L 4, VDSAT about 0.16 V at ss, -20 C
xunitb source vbp vdd vdd sg13_lv_pmos w=15u l=7.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u   ; PTAT unit
xswitch drain pd source vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 8 to 23 mV at 5 uA over the corners, short l for the higher threshold
cwire_source source vss 1f
.ends ptat_fixed

.subckt ptat_steered drain dummy vbp on_gate off_gate vdd vss
xunita source vbp vdd vdd sg13_lv_pmos w=15u l=7.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u   ; PTAT unit
xunitb source vbp vdd vdd sg13_lv_pmos w=15u l=7.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u   ; PTAT unit
xon drain on_gate source vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same as the fixed copies' switch
xoff dummy off_gate source vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same
cwire_source source vss 1f
.ends ptat_steered

* narrow gates, for leakage
.subckt ptat_nor y a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; narrow, for leakage
xpb y b mid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; same
xna y a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u   ; same
xnb y b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u   ; same
.ends ptat_nor

.subckt ptat_nand y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u   ; narrow, for leakage
xpb y b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u   ; same
xna y a mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; same
xnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; same
.ends ptat_nand

.subckt ptat_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u   ; narrow, for leakage
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; same
.ends ptat_inv

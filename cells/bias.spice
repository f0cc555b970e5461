* bias: ib diode, NMOS and PMOS bias lines, power-down clamps, ib detector
.subckt bias ib pd vbn vbp ibok vdd vss

* pd inverter
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size, drives two gates
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; logic size

* ib series switch
* The switch opens in power-down and ib is never shunted to vss, so an opened pin draws no current from the SoC copy.
* Two short devices are stacked because short sg13_lv NMOS has the higher threshold and the stack
* leaks 2 nA with the pin railed at ff_hot, where one l=0.5u device leaks 60 nA.
xswitchtop ib pdb switchmid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; about 10 mV drop at 10 uA
xswitchbottom switchmid pdb vbn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; about 10 mV drop at 10 uA

* NMOS reference diode
xreference1 vbn vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 2.5 uA
xreference2 vbn vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 2.5 uA
xreference3 vbn vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 2.5 uA
xreference4 vbn vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 2.5 uA

* PMOS diode fed by two NMOS units
* The bias unit leaks about 50 nA at VGS = 0 at ff_hot, so a series switch opens the sink in power-down.
xsinkswitch vbp pdb sink vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; a few mV drop at 5 uA
xsink1 sink vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 2.5 uA
xsink2 sink vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 2.5 uA
xdiode1 vbp vbp vdd vdd sg13_lv_pmos w=15u l=7.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u   ; PTAT unit, two give W/L 4 at 5 uA, VDSAT about 0.16 V at ss, -20 C
xdiode2 vbp vbp vdd vdd sg13_lv_pmos w=15u l=7.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u   ; PTAT unit

* vbp start-up boost
* vbp carries the gates of nine PTAT copies, over 2,000 um2 of gate,
* and 5 uA alone took about 0.7 us to pull it from vdd into conduction.
* Eight more units sink from vbp until a half-size copy of the diode
* outruns a half unit, at about half the final current, and stay off in
* power-down.
xboostsense sensed vbp vdd vdd sg13_lv_pmos w=15u l=7.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u   ; half the diode, 2.5 uA at the final vbp
xboostgate ready pd sensed vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; opens the sense path in power-down, where ready is held low
xboostload ready vbn vss vss sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; half a bias unit, so ready rises at half the final current
xboostclamp ready pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; holds ready low in power-down
xboostnor boost ready pd vdd vss bias_nor
xboostswitch vbp boost boostsink vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; narrow, since it leaks about 5 nA a micron at ff_hot, and the units set the 20 uA
xboost1 boostsink vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 2.5 uA
xboost2 boostsink vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit
xboost3 boostsink vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit
xboost4 boostsink vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit
xboost5 boostsink vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit
xboost6 boostsink vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit
xboost7 boostsink vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit
xboost8 boostsink vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit

* power-down clamps
xclampn vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; discharges vbn, short l for the higher threshold, since its leakage is taken out of ib
xclampp vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; pulls vbp to vdd

* ib detector
* A bias unit sinks ib/4 against a fixed rppd load from vdd, so sense falls
* below the inverter's threshold once ib passes 51 to 60% of the SoC's
* current at the same corner and temperature. The load is a resistor of the
* same kind as the SoC's replica, so the trip moves mainly with vdd.
* ctrl registers ibok once and reads it with the decision.
xdetswitch detload pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; opens the load in power-down
xdetload detload sense vss rppd w=0.5u l=705u   ; about 370 kOhm, 0.55 V at 1.5 uA
xdetsink sense vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 2.5 uA with ib
xdetclamp sense pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; holds sense low in power-down
xdetinvn ibok sense vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size
xdetinvp ibok sense vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; logic size

* wire load estimates
cwire_ib ib vss 2f
cwire_pdb pdb vss 2f
cwire_switchmid switchmid vss 2f
cwire_sink sink vss 2f
cwire_vbn vbn vss 10f
cwire_vbp vbp vss 10f
cwire_detload detload vss 2f
cwire_sense sense vss 2f
cwire_ibok ibok vss 2f
cwire_ready ready vss 2f
cwire_sensed sensed vss 2f
cwire_boost boost vss 2f
cwire_boostsink boostsink vss 2f
.ends bias

* y = nor(a, b), narrow for leakage
.subckt bias_nor y a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; narrow, for leakage
xpb y b mid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; same
xna y a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u   ; same
xnb y b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u   ; same
.ends bias_nor

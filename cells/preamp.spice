* preamp: resistively loaded NMOS pair between the main pair and the latch

.subckt preamp inp inn outp outn vbn pd vdd vss

* input pair
* 2 x w=10u l=0.5u a side: weak inversion (gm/Id about 22 at 15 uA), gain 5
* against the 20k loads and the pair's own ro
xm1a outn inp tail vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm1b outn inp tail vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2a outp inn tail vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2b outp inn tail vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* loads
* 20k: 15 uA drops 0.3 V, so the latch sees about vdd - 0.3 V
xrd1 vdd outn vss rppd w=1u l=77.5u
xrd2 vdd outp vss rppd w=1u l=77.5u

* output filter
* 200 fF a side: pole near 50 MHz to limit the noise bandwidth, and it takes
* most of the latch kickback before it reaches the pair's drains
xcf1 outn vss cap_cmim w=11.55u l=11.55u
xcf2 outp vss cap_cmim w=11.55u l=11.55u

* tail switch
* The 12 units leak about 50 nA each at VGS = 0 at ff_hot, so a short switch
* above them opens the tail in power-down.
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; logic size
xswitch tail pdb units vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; about 5 mV at 33 uA

* tail, 12 bias units at vbn
* unit copied from the bias reference (w=4u l=4u, 2.5 uA)
* The tail drain sits near 0.63 V against 0.31 V in the diode reference, so
* the 12 units give 33 uA at tt rather than 30 uA.
xmt1 units vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt2 units vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt3 units vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt4 units vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt5 units vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt6 units vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt7 units vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt8 units vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt9 units vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt10 units vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt11 units vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt12 units vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire load estimates
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_outp outp vss 2f
cw_outn outn vss 2f
cw_tail tail vss 2f
cw_units units vss 2f
cw_pdb pdb vss 2f
cw_vbn vbn vss 10f

.ends preamp

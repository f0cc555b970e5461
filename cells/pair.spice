* pair: degenerated NMOS pair, its fixed tails and the tail cascode bias
.subckt pair inp inn outp outn s1 s2 sc st vbn vcas vdd vss

* Rs chain lengths at w=2u, rs_half centred so that code 0 trips above 50.55 C at ss_cold
* rs_half sets Rs/2 (base weight), step_len the centre-to-step segment (code weight)
.param rs_half=45.94u step_len=35.25u shift_len=170u

* M1 and M2 are isolated NMOS (nBuLay with an NWell ring on vdd) with each
* body on its own source, so the 60 mV between s1 and s2 at the trip puts no
* body effect into the threshold. In the drawn core each isolated well is
* nBuLay under an NWell ring on vdd, with a p+ tie on the well's own source;
* Magic extracts the p-well as a net apart from the substrate and the kit's
* DRC deck takes it. The body to nBuLay junction has no device in the model
* and shows only as wiring capacitance in the extracted netlist.

* input devices
xm1 d1 inp s1 s1 sg13_lv_nmos w=800u l=1u ng=80 as=272p ad=272p ps=1600.68u pd=1600.68u   ; weak inversion at 12 uA keeps s1 near 0.49 V at ss, 110 C
xm2 d2 inn s2 s2 sg13_lv_nmos w=800u l=1u ng=80 as=272p ad=272p ps=1600.68u pd=1600.68u   ; same as xm1

* input cascodes
* Each cascode gate is its own input shifted up, so each drain sits a fixed
* shift above its own source. At the trip s2 is 60 mV below s1 and d2 follows
* it, so M1 and M2 see nearly the same VDS (about 5 mV apart) and neither
* follows vdd. With the drains on RD alone the threshold moved 2.3 mV/V with
* vdd. The cascodes, followers and shift diodes are isolated NMOS like M1,
* each body on its own source.
xc1 outn g1 d1 d1 sg13_lv_nmos w=200u l=2u ng=20 as=68p ad=68p ps=400.68u pd=400.68u   ; 0.13 V of VDS at ff, 110 C, 1.08 V; l=1u left 6 mV between the pair's VDS
xc2 outp g2 d2 d2 sg13_lv_nmos w=200u l=2u ng=20 as=68p ad=68p ps=400.68u pd=400.68u   ; same as xc1
xshift1 inp g1 vps vbn vdd vss pair_shift
xshift2 inn g2 vps vbn vdd vss pair_shift
xshiftn vps vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 2.5 uA into the shift sources' diode
xshiftp vps vps vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=27.2p ad=27.2p ps=160.68u pd=160.68u   ; weak inversion, the copies keep 0.15 V of VDS at ss, -20 C, 1.08 V

* loads
xrd1 vdd outn vss rppd w=1u l=58.3u   ; 15 kOhm, 0.19 V drop at 12.5 uA
xrd2 vdd outp vss rppd w=1u l=58.3u   ; same as xrd1

* degeneration chain s1 - sc - st - s2
* The code DAC moves its current from sc to st, so its weight is the step
* segment alone. The two halves differ by two contact heads only.
xrs1 s1 sc vss rppd w=2u l={rs_half}   ; Rs/2, about 5.8 kOhm
xrs2 sc st vss rppd w=2u l={step_len}   ; step segment, about 4.4 kOhm
xrs3 st s2 vss rppd w=2u l={rs_half-step_len}   ; rest of the s2 half

* output filter
* Each output's capacitance is two MIM squares, because the layout generator stops at 30 um a side.
xcp1a outn vss cap_cmim w=23.79u l=23.79u   ; with xcp1b 1.7 pF, 25 ns with RD, 0.111 mV rms of decision noise at tt against 0.116 at 1.5 pF
xcp1b outn vss cap_cmim w=23.79u l=23.79u   ; same as xcp1a
xcp2a outp vss cap_cmim w=23.79u l=23.79u   ; same as xcp1a
xcp2b outp vss cap_cmim w=23.79u l=23.79u   ; same as xcp1a

* fixed tails and cascode bias
xtail1 s1 vbn vcas vss pair_tail
xtail2 s2 vbn vcas vss pair_tail
xcascode inn vbn vcas vdd vss pair_cascode

.ends pair

* input shift for one cascode gate
* The follower takes its input's level without loading it, the diode
* restores a cascode's VGS and the resistor adds the shift. The follower runs
* at xm1's current density and the diode at the cascode's, so the cascode's
* source sits shift_len's drop above its pair device's source.
* The gate is left unfiltered on purpose. When it lags the 60 mV step of inn
* at measure, its slew current through the drain capacitance of M2 reaches
* the output. With 1 pF to vss the pair output still held 0.59 mV at the
* code 15 decision (ss, 108 C), against 0.19 mV without it.
.subckt pair_shift in gate vps vbn vdd vss
xsource gate vps vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=27.2p ad=27.2p ps=160.68u pd=160.68u   ; copy of the shift diode, 2.5 uA
xshift gate top vss rppd w=1u l={shift_len}   ; about 44 kOhm, 0.11 V at 2.5 uA, VDS of M1 0.13 to 0.18 V
xdiode top top level level sg13_lv_nmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u   ; cascode density at 2.5 uA
xfollow vdd in level level sg13_lv_nmos w=160u l=1u ng=16 as=54.4p ad=54.4p ps=320.68u pd=320.68u   ; xm1 density at 2.5 uA
xsink1 level vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 2.5 uA
xsink2 level vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 5 uA in all
.ends pair_shift

* one fixed tail, two bias units under a cascode
.subckt pair_tail s vbn vcas vss
xunita t vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 2.5 uA
xunitb t vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit
xcascode s vcas t vss sg13_lv_nmos w=96u l=8u ng=12 as=32.64p ad=32.64p ps=192.68u pd=192.68u   ; as the trim side cascodes, l=8u for gain at the low calibration level
.ends pair_tail

* cascode bias
* vcas is a unit plus a unit cascode, both diode connected, so every cascoded
* unit sits with its drain near vbn, as the reference diode does. A unit
* drain 20 mV off vbn moves its copy by 0.8 %, so an uncascoded copy would not do.
* The feed cascode takes its gate from inn, which keeps the feed unit's
* drain within about 60 mV of vbn without a bias loop and its start-up.
* inn stays at the low density level in every phase, whereas inp rises by
* dVBE at measure and moved every cascoded current by 0.07 % with it.
.subckt pair_cascode inn vbn vcas vdd vss
xfeed xf vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 2.5 uA
xfeedcas vp inn xf vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; two units wide, so xf sits within about 60 mV of vbn with inn at the low density level
xfeedp vp vp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; long l for a close copy
xcopyp1 vcas vp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same as xfeedp
xcopyp2 vcas vp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same, 5 uA in all for a 25 kOhm vcas
xrepcas vcas vcas xr vss sg13_lv_nmos w=64u l=4u ng=16 as=21.76p ad=21.76p ps=128.68u pd=128.68u   ; two unit cascodes, replica
xrepunit1 xr xr vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit replica
xrepunit2 xr xr vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit replica
.ends pair_cascode

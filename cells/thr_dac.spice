* thr_dac: base split and 4-bit code, steered on the pair's Rs chain
.subckt thr_dac thr_on code0 code1 code2 code3 s1 s2 sc st vbn vcas vdd vss

* The base is four bias units. Two sit on s2 for good and two move from s1
* to s2 with thr_on, so the base weight is 5 uA times Rs, set by rs_half in
* the pair. The code DAC splits one unit into 15 fingers that move from sc to
* st, so its weight is the finger current times the step segment (step_len
* in the pair). Every current stays in the tails at every code.

* thr_on inverter
xthrn thr_off thr_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size
xthrp thr_off thr_on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; logic size

* base, fixed half
xbasef1 bf vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 2.5 uA
xbasef2 bf vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit
xbasefc s2 vcas bf vss sg13_lv_nmos w=64u l=4u ng=16 as=21.76p ad=21.76p ps=128.68u pd=128.68u   ; two unit cascodes

* base, steered half
xbases1 bs vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit
xbases2 bs vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit
xbasesc ybs vcas bs vss sg13_lv_nmos w=64u l=4u ng=16 as=21.76p ad=21.76p ps=128.68u pd=128.68u   ; two unit cascodes
xbaseon s2 thr_on ybs vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u   ; under 3 mV at 5 uA, ss, 110 C
xbaseoff s1 thr_off ybs vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u   ; same as xbaseon

* code enables, on = thr_on and code
xnand0 off0 thr_on code0 vdd vss thr_nand
xnand1 off1 thr_on code1 vdd vss thr_nand
xnand2 off2 thr_on code2 vdd vss thr_nand
xnand3 off3 thr_on code3 vdd vss thr_nand
xinv0 on0 off0 vdd vss thr_inv
xinv1 on1 off1 vdd vss thr_inv
xinv2 on2 off2 vdd vss thr_inv
xinv3 on3 off3 vdd vss thr_inv

* code divider
* The fingers are narrower and longer than a cascode, which puts xc about
* 60 mV under vbn and leaves them 0.2 V of drain headroom at the trip.
xcodeunit xc vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, split 15 ways
xfinger0 y0 vcas xc vss sg13_lv_nmos w=1.5u l=8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; one finger, 167 nA
xfinger1 y1 vcas xc vss sg13_lv_nmos w=3u l=8u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; two fingers
xfinger2 y2 vcas xc vss sg13_lv_nmos w=6u l=8u ng=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; four fingers
xfinger3 y3 vcas xc vss sg13_lv_nmos w=12u l=8u ng=8 as=4.08p ad=4.08p ps=24.68u pd=24.68u   ; eight fingers

* code steering, st when on, sc when off
xon0 st on0 y0 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; under 2 mV at 1.3 uA
xoff0 sc off0 y0 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same
xon1 st on1 y1 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same
xoff1 sc off1 y1 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same
xon2 st on2 y2 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same
xoff2 sc off2 y2 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same
xon3 st on3 y3 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same
xoff3 sc off3 y3 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same

.ends thr_dac

.subckt thr_nand y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; logic size
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; logic size
xna y a mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; twice the inverter's, for the series pair
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
.ends thr_nand

.subckt thr_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; logic size
.ends thr_inv

* trim_dac: 7-bit binary trim and half-step centring element
.subckt trim_dac trim0 trim1 trim2 trim3 trim4 trim5 trim6 half s1 s2 vbn vcas vdd vss

* One bias unit is shared by 127 equal fingers and two half-current
* elements. Bit k has 2^k fingers and goes to s2 when set, to s1 when clear.
* A half element is two fingers in series, and one of them is always on s2.
* Each side reaches its pair source through one cascode, so the fingers
* never see the 60 mV step of s2.

* control inverters
xinv0 trimb0 trim0 vdd vss trim_inv
xinv1 trimb1 trim1 vdd vss trim_inv
xinv2 trimb2 trim2 vdd vss trim_inv
xinv3 trimb3 trim3 vdd vss trim_inv
xinv4 trimb4 trim4 vdd vss trim_inv
xinv5 trimb5 trim5 vdd vss trim_inv
xinv6 trimb6 trim6 vdd vss trim_inv
xinvh halfb half vdd vss trim_inv

* divider
* Finger gates sit at vbn, which puts xt about 0.15 V under vbn: the unit
* then runs a few percent low, which only scales the trim step.
xunit xt vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, split 142 ways
xbit0 y0 vbn xt vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; one finger, deep weak inversion
xbit1 y1 vbn xt vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 2 fingers
xbit2 y2 vbn xt vss sg13_lv_nmos w=4u l=1u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 4 fingers
xbit3 y3 vbn xt vss sg13_lv_nmos w=8u l=1u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 8 fingers
xbit4 y4 vbn xt vss sg13_lv_nmos w=16u l=1u ng=16 as=5.44p ad=5.44p ps=32.68u pd=32.68u   ; 16 fingers
xbit5 y5 vbn xt vss sg13_lv_nmos w=32u l=1u ng=32 as=10.88p ad=10.88p ps=64.68u pd=64.68u   ; 32 fingers
xbit6 y6 vbn xt vss sg13_lv_nmos w=64u l=1u ng=64 as=21.76p ad=21.76p ps=128.68u pd=128.68u   ; 64 fingers
xhalfa yh vbn hm1 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; upper finger of a series pair, half current
xhalfb hm1 vbn xt vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; lower finger
xfixa ys2 vbn hm2 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; fixed half element, upper
xfixb hm2 vbn xt vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; fixed half element, lower

* steering, s2 side when set
xon0 ys2 trim0 y0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; an eighth of the gate area of 2/0.5 um, whose gate charge kicked the pair for three clocks; W/L 7.7 against 4, so no larger drop
xoff0 ys1 trimb0 y0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
xon1 ys2 trim1 y1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
xoff1 ys1 trimb1 y1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
xon2 ys2 trim2 y2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
xoff2 ys1 trimb2 y2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
xon3 ys2 trim3 y3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
xoff3 ys1 trimb3 y3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
xon4 ys2 trim4 y4 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
xoff4 ys1 trimb4 y4 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
xon5 ys2 trim5 y5 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
xoff5 ys1 trimb5 y5 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
xon6 ys2 trim6 y6 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
xoff6 ys1 trimb6 y6 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
xonh ys2 half yh vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same
xoffh ys1 halfb yh vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same

* keep-alive units
* Each side cascode carries the fingers of its side only, about 0.15 uA at
* trim 8 or 120. Its 1/gm is then near 200 kOhm, and a step of the side
* current was still moving ys by 12 mV in the last 50 ns before the strobe,
* so the search stopped about 5% of the raw offset short. A bias unit on
* each side keeps both cascodes above 2.5 uA. The two units are equal, so
* they add no difference between s1 and s2 beyond their mismatch, which the
* search trims out with the rest.
xkeep1 ys1 vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias unit, 2.5 uA into side 1
xkeep2 ys2 vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same, side 2

* side cascodes
* Both calibrations run at the low density level, so at the trip s1 rises
* by dVBE from there, and at ss, 110 C the side 1 cascode starts from about
* 150 mV of VDS, where it has little gain. Twice the unit length gives it
* back. At 110 C the side 1 current moved 0.12 % at ff with unit-length
* cascodes; at l=8u, W/L 16 gave 0.097 % at ss and W/L 8 gave 0.105 % at ff,
* while W/L 12 holds both within 0.09 %.
xcas1 s1 vcas ys1 vss sg13_lv_nmos w=96u l=8u ng=12 as=32.64p ad=32.64p ps=192.68u pd=192.68u   ; 12 fingers of 8/8 um, carry 2.5 to 4.8 uA with the keep-alive unit
xcas2 s2 vcas ys2 vss sg13_lv_nmos w=96u l=8u ng=12 as=32.64p ad=32.64p ps=192.68u pd=192.68u   ; same

.ends trim_dac

.subckt trim_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; logic size
.ends trim_inv

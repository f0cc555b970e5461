* front end for measure/die.py's tests: bias, copies and core with a nested array
.subckt bias ib pd vbn vbp ibok vdd vss
xinv pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u   ; first
xdiode vbp vbp vdd vdd sg13_lv_pmos w=10u
+ l=5u
xbuffer ibok sense vdd vss sg13g2_buf_1
xload vdd sense vss rppd w=0.5u l=705u
xlast vbn vbn vss vss sg13_lv_nmos w=4u l=4u
.ends bias

.subckt ptat_mirror vbp qy qx thr_on pd vdd vss
xcopy1 qy vbp vdd vdd sg13_lv_pmos w=10u l=5u
* a comment between the copies
xcopy2 qx vbp vdd vdd sg13_lv_pmos w=10u l=5u
.ends ptat_mirror

.subckt npn_array qy qx vss
xy1 qy qy vss vss npn13G2 Nx=1
xx1 qx qx vss vss npn13G2 Nx=1
.ends npn_array

.subckt pair inp inn s1 s2 vbn vss
xm1 d1 inp s1 s1 sg13_lv_nmos w=800u l=1u
xm2 d2 inn s2 s2 sg13_lv_nmos w=800u l=1u
xrs s1 s2 vss rppd w=2u l=40u
.ends pair

.subckt core qy qx inp inn vbn vss
xpair inp inn s1 s2 vbn vss pair
xnpn qy qx vss npn_array
xtail s1 vbn vss vss sg13_lv_nmos w=4u l=4u
.ends core

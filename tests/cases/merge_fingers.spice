* fingers for layout/merge.py, written for its tests
.subckt pairs a b c d vss
X0 a g c vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 c g a vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X2 a g c vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X3 a g c vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=2u l=1u pre_layout=0
X4 a g c vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X5 b b b b sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=1u pre_layout=0
X6 b b b b sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=1u pre_layout=0
X7 d vss vss npn13g2 nx=1
X8 a d vss rppd l=10u w=1u
Cw0 a b 1.5e-15
.ends pairs

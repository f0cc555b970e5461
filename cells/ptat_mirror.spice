* ptat_mirror: PMOS copies of vbp into the 1x and 8x diodes
.subckt ptat_mirror vbp q1 q8 vdd vss

* copy into q1
* l=5u leaves 0.12 to 0.28% of ratio error over the corners from the 60 mV VDS difference (0.07 to 0.18%
* at l=10u), but with a quarter of the gate area on vbp dVBE settles in about 0.3 us instead of 0.9 us.
xcopy1a q1 vbp vdd vdd sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; PTAT unit, two give W/L 4, 146 mV above VDSAT at ss, -20 C, 1.08 V
xcopy1b q1 vbp vdd vdd sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; PTAT unit

* copy into q8
xcopy8a q8 vbp vdd vdd sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; PTAT unit
xcopy8b q8 vbp vdd vdd sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; PTAT unit

* wire load estimates
cwire_vbp vbp vss 2f
cwire_q1 q1 vss 2f
cwire_q8 q8 vss 2f
.ends ptat_mirror

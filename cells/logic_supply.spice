* logic_supply: switched supply of ctrl's core, off in power-down
.subckt logic_supply en vdd vdd_logic logic_ok vss

* header drive
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; weak, so the header turns on over some ns and the inrush stays small
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; turns the header off at once

* header and clamp
* Minimum length gives the highest threshold, hence the least leakage when off.
* One 60 um finger: the kit's model gives it 10 nA off at ff_hot, against
* 450 nA for six 10 um fingers and 50 nA for one of 20 um.
xheader vdd_logic enb vdd vdd sg13_lv_pmos w=60u l=0.13u as=20.4p ad=20.4p ps=120.68u pd=120.68u   ; about 50 ohm on; at w=20u the core's current peaks dipped its supply by 190 mV
xclamp vdd_logic enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds the core at vss in power-down, so its outputs are clean zeros
xdecap vdd_logic vss cap_cmim w=51.6u l=51.6u   ; 4 pF against about 0.5 pC a clock edge in the core's clock tree

* supply sense
* The first stage trips high, near 0.8 V, so the core stays in reset until its supply is up.
xsensep senseb vdd_logic vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; strong pull-up
xsensen senseb vdd_logic vss vss sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; weak pull-down
xokp logic_ok senseb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; logic size
xokn logic_ok senseb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size

* wire load estimates
cwire_enb enb vss 5f
cwire_senseb senseb vss 2f
cwire_logic_ok logic_ok vss 2f
.ends logic_supply

* logic_supply: switched supply of ctrl's core, off in power-down
.subckt logic_supply en vdd vdd_logic logic_ok vss

* header drive
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; drives the header and clamp gates
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same

* header and clamp
* Minimum length gives the highest threshold, hence the least leakage when off.
xheader vdd_logic enb vdd vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; 0.3 mA at 50 mV at ss_cold, 50 nA off at ff_hot
xclamp vdd_logic enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds the core at vss in power-down, so its outputs are clean zeros
xdecap vdd_logic vss cap_cmim w=51.6u l=51.6u   ; 4 pF, 2 pF let the core's clock edges pull the supply down by 225 mV at ff_hot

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

* ibref: SoC-side reference current, {vbg} across an rppd replica, copied into ibpin
* stretch lengthens the replica, so a partly open pin can be run as a share of ib.
.subckt ibref vref ibpin vddref stretch=1

* replica and sense
xreplica vref sense 0 rppd w=1u l={466.8u*stretch}   ; 120 kOhm at tt and 27 C, straight
vsense sense 0 0
freplica gate 0 vsense 1

* wide-swing cascode mirror
xsensor tap gate vddref vddref sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xsensorcascode gate cascode tap vddref sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcopy copytap gate vddref vddref sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcopycascode ibpin regulated copytap vddref sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
bcascode cascode 0 v = max(0, v(gate) - 0.25)

* The copy cascode gate is regulated so that both mirror devices see exactly the same VSD, because the
* plain cascode left 0.2% at ff_hot. With the pin opened the gate rails at 0 V, the pin rises to vddref
* and the copy draws nothing, while its own gate stays biased for the next wake.
bregulate regulated 0 v = max(0, min(v(vddref), v(cascode) - 1000*(v(copytap) - v(tap))))
.ends ibref

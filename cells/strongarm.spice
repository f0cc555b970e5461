* strongarm: clocked latch with NAND SR hold

.subckt strongarm inp inn strobe dec vdd vss

* tail switch
* w=2u: fast enough discharge of the drain nodes at ss_cold
xm0 tail strobe vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* w=4u l=0.26u: above minimum length for offset and 1/f noise, small gate load on the preamp
xm1 drain_p inp tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 drain_n inn tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled inverters
* w=1u minimum length: regeneration speed with little load on the drain nodes
xm3 set_n clear_n drain_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 clear_n set_n drain_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5 set_n clear_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 clear_n set_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset switches
* w=0.5u: precharge within a few ns of strobe falling, small load
xm7 set_n strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8 clear_n strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm9 drain_p strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10 drain_n strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffers to the SR latch
* The latch state must not load set_n and clear_n, because a load that
* differs with the held decision shows up as several mV of hysteresis at the
* latch input. In reset both buffer chains sit in the same state.
* n w=0.5u p w=1u: balanced edges, equal small loads on set_n and clear_n
xm11 set set_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm12 set set_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm13 clear clear_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm14 clear clear_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm15 set_latch_n set vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm16 set_latch_n set vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm17 clear_latch_n clear vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm18 clear_latch_n clear vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR latch, dec = nand(set_latch_n, dec_n)
* w=0.5u: drives one kit buffer and the other gate
xm19 dec set_latch_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm20 dec dec_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm21 dec set_latch_n stack_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm22 stack_p dec_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR latch, dec_n = nand(clear_latch_n, dec)
xm23 dec_n clear_latch_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm24 dec_n dec vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm25 dec_n clear_latch_n stack_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm26 stack_n dec vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire load estimates
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_strobe strobe vss 2f
cw_tail tail vss 2f
cw_drain_p drain_p vss 2f
cw_drain_n drain_n vss 2f
cw_set_n set_n vss 2f
cw_clear_n clear_n vss 2f
cw_set set vss 2f
cw_clear clear vss 2f
cw_set_latch_n set_latch_n vss 2f
cw_clear_latch_n clear_latch_n vss 2f
cw_stack_p stack_p vss 2f
cw_stack_n stack_n vss 2f
cw_dec dec vss 2f
cw_dec_n dec_n vss 2f

.ends strongarm

* supply: one wake with ctrl as kit cells, then power-down with the clock running
* benches/supply.py writes the models, the cells, ctrl's kit-cell netlist and the
* includes above this text, and reads the figures that it prints.

* The supplies ramp up from zero in 20 ns and the transient starts from all
* nodes at zero (uic). A DC operating point of the powered-down channel is
* ill-posed: with the header open, the switched logic core's inner nodes sit
* between off transistors, and at ss_cold no gmin setting solved it. en rises
* 0.4 us in, once the power-up has settled: at 0.1 us its vdd current was
* still 8 uA at tt and halving every 20 ns.
* en falls about 50 ns after valid, and power-down current is read from 0.8
* to 1.6 us after that.
.param t_en=0.4u t_off=3.4u

vsupply vdd 0 pwl(0 0 20n {vdd})
vsupply_ref vddref 0 pwl(0 0 20n {vdd})
vbandgap vref 0 pwl(0 0 20n {vbg})
xref vref ib_pin vddref ibref
vsense_ib ib_pin ib 0

vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 100
* The clock pin's wire. Without it the 100 ohm node stalled the solver at ff_hot.
cclk clk 0 20f
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd} {t_off} {vdd} {t_off+1n} 0)
ren en_src en 1k
vrst rst_src 0 pwl(0 0 50n 0 51n {vdd})
rrst rst_src rst_n 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rtmode tmode 0 1k

xdut vdd 0 ib en rst_n clk code0 code1 code2 code3 tmode
+ flag valid fault trim0 trim1 trim2 trim3 trim4 trim5 trim6 duithermtrip

cflag flag 0 10f
cvalid valid 0 10f
cfault fault 0 10f
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim4 trim4 0 10f
ctrim5 trim5 0 10f
ctrim6 trim6 0 10f

* gmin of 1e-9 S, 1e10 ohm from every node to ground (rshunt), 1 nA of
* absolute current tolerance and up to 40 iterations a time point: at ss_cold,
* with gmin of 1e-10 S or the default 1e-12 S, an npn unit stalled the
* transient at a clock edge (time step too small), and with gmin 1e-9 S and
* rshunt alone at 2.50 us, with or without the 40 iterations; 100 pA took it
* to the end. With 100 pA tt then stalled at 0.62 us on the dummy units of the
* PTAT copies, as the steered copies move onto them at the end of their kick,
* and 1 nA took it past. rshunt adds about 0.05 uA to the power-down figure.
.option method=gear reltol=1e-4 gmin=1e-9 rshunt=1e10 abstol=1e-9 itl4=40
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(valid) v(flag) v(fault) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
+ v(vdd) v(xdut.xchannel.vdd_logic) i(vsupply) i(vsense_ib)
tran 2n 4.85u uic

meas tran ten when v(en)=0.6 rise=1
meas tran tvalid when v(valid)=0.6 rise=1
meas tran i_vdd_active avg i(vsupply) from=ten to=tvalid
meas tran i_ib_active avg i(vsense_ib) from=ten to=tvalid

* switched logic supply: droop at the core's clock edges, and valid only with the decision
* from 0.9 us after en, once the bias has started
meas tran vdd_level find v(vdd) at=1.3u
meas tran logic_min min v(xdut.xchannel.vdd_logic) from=1.3u to=tvalid

* power-down from 0.8 us after en falls, which leaves the bias lines time to
* clamp, and each half of that window on its own to show how far it has settled
meas tran i_vdd_pd avg i(vsupply) from=4.05u to=4.85u
meas tran i_ib_pd avg i(vsense_ib) from=4.05u to=4.85u
meas tran i_vdd_pd1 avg i(vsupply) from=4.05u to=4.45u
meas tran i_ib_pd1 avg i(vsense_ib) from=4.05u to=4.45u
meas tran i_vdd_pd2 avg i(vsupply) from=4.45u to=4.85u
meas tran i_ib_pd2 avg i(vsense_ib) from=4.45u to=4.85u

* vdd delivers negative current in ngspice's convention; ib flows into the pin
let active = (-i_vdd_active + i_ib_active) * 1e6
let powerdown = (-i_vdd_pd + i_ib_pd) * 1e6
let powerdown1 = (-i_vdd_pd1 + i_ib_pd1) * 1e6
let powerdown2 = (-i_vdd_pd2 + i_ib_pd2) * 1e6
let droop = (vdd_level - logic_min) * 1e3
let wake = (tvalid - ten) * 1e6
echo "i_active_ua = $&active"
echo "i_pd_ua = $&powerdown"
echo "i_pd_first_ua = $&powerdown1"
echo "i_pd_second_ua = $&powerdown2"
echo "logic_droop_mv = $&droop"
echo "t_valid_us = $&wake"

* held pins for the decision, read by benches/supply.py
wrdata supply.txt v(en) v(valid) v(flag) v(fault) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
.endc
.end

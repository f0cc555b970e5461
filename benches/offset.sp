* offset: calibration, then tmode decisions on a staircase of input offset
.include $ROOT/cells/duithermtrip.spice
.include $ROOT/benches/lib/ctrl_rtl.spice
.include $ROOT/benches/lib/reference.spice

* Staircase: 17 levels from -0.8 mV to +0.8 mV, 100 ns (two decisions) each,
* from 2.2 us. benches/offset_post.py reads it with the same numbers.
.param stair_start=2.2u stair_step=100n stair_first=-0.8m stair_rise=0.1m

vsupply vdd 0 {vdd}
vsupply_ref vddref 0 {vdd}
vbandgap vref 0 {vbg}
xref vref ib vddref ibref

vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 100
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
ren en_src en 1k
vrst rst_src 0 pwl(0 0 50n 0 51n {vdd})
rrst rst_src rst_n 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
vtmode tmode_src 0 {vdd}
rtmode tmode_src tmode 1k

* The input switch sees qy less the staircase on its qx side, so in measure
* the pair's input is the staircase itself. Each step takes 1 ns.
bstair qy qx_switch v=stair_first + stair_rise * max(floor(max(time - stair_start, 0) / stair_step) - 1
+ + min(1, (max(time - stair_start, 0) - stair_step * floor(max(time - stair_start, 0) / stair_step)) / 1n), 0)

xdut vdd 0 ib en rst_n clk code0 code1 code2 code3 tmode
+ flag valid fault trim0 trim1 trim2 trim3 trim4 trim5 trim6 qy qx qx_switch channel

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

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(valid) v(flag) v(fault) v(qy) v(qx_switch) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
tran 2n 4.0u
wrdata offset.txt v(valid) v(flag) v(fault) v(qy,qx_switch) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
.endc
.end

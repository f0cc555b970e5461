* one wake-and-decide cycle at a static junction temperature
* The trip bench writes .temp, the code pins, replica_stretch and the includes
* above this text, and the die's device prints at the end of the control section.
* xref and then xdut expand first, so the kit draws their devices in the order
* of the model's block runs and both are one die under a mismatch seed.

vsupply vdd 0 {vdd}
vsupply_ref vddref 0 {vdd}
vbandgap vref 0 {vbg}
xref vref ib_pin vddref ibref stretch={replica_stretch}
vsense_ib ib_pin ib 0

vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 100
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
ren en_src en 1k
vrst rst_src 0 pwl(0 0 50n 0 51n {vdd})
rrst rst_src rst_n 1k
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k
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

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(valid) v(flag) v(fault) i(vsense_ib) i(v.xref.vsense)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
+ v(xdut.xchannel.strobe) v(xdut.xchannel.tr0) v(xdut.xchannel.tr1) v(xdut.xchannel.tr2)
+ v(xdut.xchannel.tr3) v(xdut.xchannel.tr4) v(xdut.xchannel.tr5) v(xdut.xchannel.tr6)
tran 2n 3.2u
wrdata decide.txt v(en) v(valid) v(flag) v(fault) i(vsense_ib) i(v.xref.vsense)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
+ v(xdut.xchannel.strobe) v(xdut.xchannel.tr0) v(xdut.xchannel.tr1) v(xdut.xchannel.tr2)
+ v(xdut.xchannel.tr3) v(xdut.xchannel.tr4) v(xdut.xchannel.tr5) v(xdut.xchannel.tr6)
.endc
.end

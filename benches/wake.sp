* wake: two wake-and-decide cycles, code 0 then code 15
.include $ROOT/cells/duithermtrip.spice
.include $ROOT/benches/lib/ctrl_rtl.spice
.include $ROOT/benches/lib/reference.spice

.param t_en1=0.1u t_off1=3.1u t_en2=3.4u t_off2=6.4u

* supplies and reference
vsupply vdd 0 {vdd}
vsupply_ref vddref 0 {vdd}
vbandgap vref 0 {vbg}
xref vref ib vddref ibref

* logic pins through real drivers
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 100
ven en_src 0 pwl(0 0 {t_en1} 0 {t_en1+1n} {vdd} {t_off1} {vdd} {t_off1+1n} 0 {t_en2} 0 {t_en2+1n} {vdd} {t_off2} {vdd} {t_off2+1n} 0)
ren en_src en 1k
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_src rst_n 1k
vcode code_src 0 pwl(0 0 3.2u 0 3.201u {vdd})
rcode0 code_src code0 1k
rcode1 code_src code1 1k
rcode2 code_src code2 1k
rcode3 code_src code3 1k
rtmode tmode 0 1k

xdut vdd 0 ib en rst_n clk code0 code1 code2 code3 tmode
+ flag valid fault trim0 trim1 trim2 trim3 trim4 trim5 trim6 duithermtrip

* pin loads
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

* junction temperature as a voltage, for the expected flag
btemp tsense 0 v=temper

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(en) v(valid) v(flag) v(fault) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
+ v(xdut.xchannel.vbn) v(xdut.qy) v(xdut.qx) v(xdut.xchannel.prep) v(xdut.xchannel.pren) v(xdut.xchannel.outp) v(xdut.xchannel.outn) v(tsense)
tran 2n 6.4u

meas tran tj find v(tsense) at=10n
meas tran ten1 when v(en)=0.6 rise=1
meas tran ten2 when v(en)=0.6 rise=2
meas tran tvalid1 when v(valid)=0.6 rise=1
meas tran tvalid2 when v(valid)=0.6 rise=2
let at1 = tvalid1 + 5n
let at2 = tvalid2 + 5n
meas tran flag1 find v(flag) at=at1
meas tran flag2 find v(flag) at=at2
meas tran fault1 find v(fault) at=at1
meas tran fault2 find v(fault) at=at2

* valid must read low from the second rise of en until its decision
let early1 = ten2 + 2n
let early2 = ten2 + 150n
meas tran valid_early1 find v(valid) at=early1
meas tran valid_early2 find v(valid) at=early2
let stale = (valid_early1 gt 0.6) + (valid_early2 gt 0.6)

* trim code at each decision
let code1 = 0
let code2 = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  meas tran b1 find v(trim$bit) at=at1
  meas tran b2 find v(trim$bit) at=at2
  let code1 = code1 + weight * (b1 gt 0.6)
  let code2 = code2 + weight * (b2 gt 0.6)
  let weight = weight * 2
end

* expected flags: hot above the programmed threshold, 50 C for code 0, 110 C for code 15
let hot1 = tj gt 50
let hot2 = tj gt 110
let errors = abs((flag1 gt 0.6) - hot1) + abs((flag2 gt 0.6) - hot2) + (fault1 gt 0.6) + (fault2 gt 0.6)
let wake1 = (tvalid1 - ten1) * 1e6
let wake2 = (tvalid2 - ten2) * 1e6
let worst = wake1
if wake2 gt wake1
  let worst = wake2
end

echo "flag_errors = $&errors"
echo "stale_valid = $&stale"
echo "t_valid_us = $&worst"
echo "trim_code0 = $&code1"
echo "trim_code15 = $&code2"
let hot_code0 = flag1 gt 0.6
let hot_code15 = flag2 gt 0.6
echo "flag_code0 = $&hot_code0"
echo "flag_code15 = $&hot_code15"
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(valid) v(flag) v(xdut.xchannel.vbn) v(xdut.qy) v(xdut.qx) v(xdut.xchannel.prep) v(xdut.xchannel.pren) v(xdut.xchannel.outp) v(xdut.xchannel.outn) v(trim6)
.endc
.end

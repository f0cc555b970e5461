* comparator testbench: preamp and strongarm behind a stand-in of the main pair's outputs

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vsup vdd 0 {vdd}
vground vss 0 0
vsense vdd vdd_comparator 0

* vbn stand-in, ideal 10 uA into the bias unit
ibias vdd vbn 10u
xmb1 vbn vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb2 vbn vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb3 vbn vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb4 vbn vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* main pair stand-in
* 15k loads with 1.5 pF each, 15.33 uA a side for a common mode of vdd - 0.23 V
.param rstand=15k cstand=1.53p icm={0.23/15k}
xrp vdd pair_p vss rppd w=1u l=58.1u
xrn vdd pair_n vss rppd w=1u l=58.1u
xcp pair_p vss cap_cmim w=31.62u l=31.62u
xcn pair_n vss cap_cmim w=31.62u l=31.62u
icmp pair_p vss {icm}
icmn pair_n vss {icm}

* input sequence, differential at the preamp input
* Decision 8 checks recovery, a small input against the full-scale decision
* before it.
.param vw=-1m v0=0.4m v1=-0.4m v2=0.1m v3=-0.1m v4=2m v5=-2m v6=20m v7=-20m v8=0.1m

* differential injection
* Each step leads with a 2 ns charge pulse, because one decision a clock
* leaves only 25 ns to settle where the channel allows 75 ns. The pulse is
* sized from the stand-in's R and C, measured below at the corner before the
* transient.
.param tk=2n edge=0.1n kd={exp(-tk/(rstand*cstand))}
.param iw={vw/(2*rstand)}
.param i0={v0/(2*rstand)} p0={(v0-vw*kd)/((1-kd)*2*rstand)}
.param i1={v1/(2*rstand)} p1={(v1-v0*kd)/((1-kd)*2*rstand)}
.param i2={v2/(2*rstand)} p2={(v2-v1*kd)/((1-kd)*2*rstand)}
.param i3={v3/(2*rstand)} p3={(v3-v2*kd)/((1-kd)*2*rstand)}
.param i4={v4/(2*rstand)} p4={(v4-v3*kd)/((1-kd)*2*rstand)}
.param i5={v5/(2*rstand)} p5={(v5-v4*kd)/((1-kd)*2*rstand)}
.param i6={v6/(2*rstand)} p6={(v6-v5*kd)/((1-kd)*2*rstand)}
.param i7={v7/(2*rstand)} p7={(v7-v6*kd)/((1-kd)*2*rstand)}
.param i8={v8/(2*rstand)} p8={(v8-v7*kd)/((1-kd)*2*rstand)}
bdiff_p vss pair_p i=v(diff)
bdiff_n pair_n vss i=v(diff)
vdiff diff 0 ac 1u pwl(
+ 0 {iw} 50n {iw} {50n+edge} {p0} {50n+tk} {p0} {50n+tk+edge} {i0}
+ 100n {i0} {100n+edge} {p1} {100n+tk} {p1} {100n+tk+edge} {i1}
+ 150n {i1} {150n+edge} {p2} {150n+tk} {p2} {150n+tk+edge} {i2}
+ 200n {i2} {200n+edge} {p3} {200n+tk} {p3} {200n+tk+edge} {i3}
+ 250n {i3} {250n+edge} {p4} {250n+tk} {p4} {250n+tk+edge} {i4}
+ 300n {i4} {300n+edge} {p5} {300n+tk} {p5} {300n+tk+edge} {i5}
+ 350n {i5} {350n+edge} {p6} {350n+tk} {p6} {350n+tk+edge} {i6}
+ 400n {i6} {400n+edge} {p7} {400n+tk} {p7} {400n+tk+edge} {i7}
+ 450n {i7} {450n+edge} {p8} {450n+tk} {p8} {450n+tk+edge} {i8} )

* strobe, high in the second half of each 50 ns clock
vstrobe strobe_in vss pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
xbstrobe strobe strobe_in vdd vss sg13g2_buf_1

* blocks under test
vpd pd vss 0
xpre pair_p pair_n pre_p pre_n vbn pd vdd_comparator vss preamp
xsa pre_p pre_n strobe dec vdd_comparator vss strongarm
.nodeset v(dec)=0

* dec load, a kit buffer into a flop input
xbdec dec_buf dec vdd vss sg13g2_buf_1
cflop dec_buf vss 3f

.control
set num_threads=1

* power-down, vbn at vss
* The bench runs at tt only, so pd is driven to the 1.2 V supply.
alter ibias dc = 0
alter vpd dc = 1.2
op
let i_powerdown_na = i(vsense)*1e9
print i_powerdown_na
alter ibias dc = 10u
alter vpd dc = 0

* operating point and preamp gain
op
let in_cm_v = (v(pair_p)+v(pair_n))/2
let out_cm_v = (v(pre_p)+v(pre_n))/2
let tail_v = v(xpre.tail)
let vbn_v = v(vbn)
let i_preamp_ua = i(vsense)*1e6
print in_cm_v out_cm_v tail_v vbn_v i_preamp_ua
ac lin 1 1k 1k
let gain = mag(v(pre_p)-v(pre_n))/mag(v(pair_p)-v(pair_n))
print gain

* stand-in R and C for the step pulses
ac lin 1 1meg 1meg
let admittance = 1u/v(pair_p)
let r_stand = 1/real(admittance)
let c_stand = imag(admittance)/(2*pi*1meg)
print r_stand c_stand
set r_stand = "$&r_stand"
set c_stand = "$&c_stand"
alterparam rstand = $r_stand
alterparam cstand = $c_stand
reset

* decisions
save v(vdd) v(strobe) v(dec) v(pair_p) v(pair_n) i(vsense)
tran 20p 525n
let decisions = 9
let vsup = v(vdd)[0]
let half = vsup/2
let vin = v(pair_p)-v(pair_n)
let want = vector(decisions)
let want[0] = 1
let want[1] = 0
let want[2] = 1
let want[3] = 0
let want[4] = 1
let want[5] = 0
let want[6] = 1
let want[7] = 0
let want[8] = 1
let errors = 0
let failed = 0
let t_decide_ns = 0
let kickback_mv = 0
let kickback_diff_mv = 0
let vin_min_mv = 1e3

let j = 0
while j < decisions
  let tstep = 50n + 50n*j
  let tstart = tstep + 22n
  let tlate = tstep + 30n
  let tquiet = tstep + 49.5n
  let tnext = tstep + 75n
  let dec_want = want[j]
  let level = vsup*(0.1 + 0.8*dec_want)

  * strobe edges at the latch
  let trise = -1
  meas tran trise when v(strobe)=$&half rise=1 td=$&tstart > /dev/null
  if trise < 0
    let failed = failed + 1
    let trise = tstep + 25n
  end

  * dec settled within 10% of its rail
  let wrong = 0
  let tset = -1
  if dec_want > 0.5
    meas tran tset when v(dec)=$&level rise=1 td=$&trise > /dev/null
  else
    meas tran tset when v(dec)=$&level fall=1 td=$&trise > /dev/null
  end
  if tset < 0
    let wrong = 1
  else
    let t_decide_ns = max(t_decide_ns, (tset - trise)*1e9)
  end

  * dec held from 5 ns after the strobe rise to the next strobe rise
  let dec_low = -1
  let dec_high = -1
  meas tran dec_low min v(dec) from=$&tlate to=$&tnext > /dev/null
  meas tran dec_high max v(dec) from=$&tlate to=$&tnext > /dev/null
  if dec_low < -0.5 | dec_high < -0.5
    let failed = failed + 1
  end
  if dec_want > 0.5
    if dec_low < 0.9*vsup
      let wrong = 1
    end
  else
    if dec_high > 0.1*vsup
      let wrong = 1
    end
  end
  let errors = errors + wrong

  * input actually applied
  let vin_strobe = 0
  meas tran vin_strobe find vin at=$&trise > /dev/null
  let vin_min_mv = min(vin_min_mv, abs(vin_strobe)*1e3)

  * kickback, on the four smallest steps where the stand-in is settled
  if j < 4
    let p_rest = -1
    let n_rest = -1
    let p_high = -1
    let p_low = -1
    let n_high = -1
    let n_low = -1
    let d_high = -1
    let d_low = -1
    meas tran p_rest find v(pair_p) at=$&trise > /dev/null
    meas tran n_rest find v(pair_n) at=$&trise > /dev/null
    meas tran p_high max v(pair_p) from=$&trise to=$&tquiet > /dev/null
    meas tran p_low min v(pair_p) from=$&trise to=$&tquiet > /dev/null
    meas tran n_high max v(pair_n) from=$&trise to=$&tquiet > /dev/null
    meas tran n_low min v(pair_n) from=$&trise to=$&tquiet > /dev/null
    meas tran d_high max vin from=$&trise to=$&tquiet > /dev/null
    meas tran d_low min vin from=$&trise to=$&tquiet > /dev/null
    if p_rest < 0 | n_rest < 0 | p_low < 0 | n_low < 0
      let failed = failed + 1
    end
    let kick = max(abs(p_high - p_rest), abs(p_low - p_rest))
    let kick = max(kick, max(abs(n_high - n_rest), abs(n_low - n_rest)))
    let kickback_mv = max(kickback_mv, kick*1e3)
    let kick = max(abs(d_high - vin_strobe), abs(d_low - vin_strobe))
    let kickback_diff_mv = max(kickback_diff_mv, kick*1e3)
  end

  let j = j + 1
end

* supply, one decision a clock
let i_avg = 0
meas tran i_avg avg i(vsense) from=50n to=500n > /dev/null
let i_vdd_ua = i_avg*1e6

let errors = errors + failed
print failed
print errors
print i_vdd_ua
print t_decide_ns
print kickback_mv
print kickback_diff_mv
print vin_min_mv
.endc

.end

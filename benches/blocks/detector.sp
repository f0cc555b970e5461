* detector: ib at which ibok rises, as a share of the SoC's current at the same corner
.include $ROOT/benches/lib/reference.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* swept pin current, and the SoC replica alone for its nominal current
iib 0 ib 10u
xbias ib pd vbn vbp ibok vdd 0 bias
vreplica replica 0 {vbg}
xreplica replica 0 0 rppd w=1u l=466.8u

.option method=gear reltol=1e-4
.control
set num_threads=1
dc iib 0 12u 0.02u
meas dc trip_a when v(ibok)={vdd/2} rise=1
meas dc replica_a find i(vreplica) at=10u
let share = -trip_a / replica_a * 100
echo "trip_pct = $&share"
.endc
.end

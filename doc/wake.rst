Wake at typical
===============

The figures below come from the wake testbench at tt, 1.2 V and 27 °C on the
schematic (``signoff sim signoff/duithermtrip.toml wake --corner tt``), first
cycle, code 0. Times are from the start of the transient.

en rises at 0.10 µs. The logic supply switches on with it and the NMOS bias
line vbn climbs from 0 V to 90% of its final 314 mV by 0.27 µs and to 99% by
0.38 µs, so the 16 wake clocks leave it well settled. The diodes follow
within the same time: q1 sits at 710.6 mV and q8 at 655.5 mV, and their
difference, 55.13 mV, is within 1% of its final value by 0.5 µs. During the
wake the SAR holds its first trial (code 64) with the pair's inputs shorted
to q1.

Calibration tests one bit every 150 ns from 1.2 µs. At the trial of 64 the
pair outputs are 0.09 mV apart and the preamp outputs 0.44 mV, both on the
negative side, so the MSB is cleared. Just before each following step the
pair outputs read 10.9, 5.5, 2.7, 1.3, 0.60 and 0.26 mV (at 1.35 to 2.10 µs),
halving with every bit as the search closes on the zero from below, and each
step has settled within the two clocks given to it. The centring decision at
2.25 µs sees 0.10 mV with the half-LSB element on and rounds up, so the
result is 64, the code nearer the zero.

In measure the threshold current moves to tail 2 and the pair sees ΔVBE
against the code-0 threshold of about 60.07 mV. The pair outputs settle at
8.3 mV apart and the preamp outputs at 41 mV, a clear negative input. The
decision is registered at 2.50 µs and the hold latches open with it, so the
trim pins, which held the previous decision (reset, in this first cycle), show
64 from then on. flag stays low, and valid rises one clock later, at 2.55 µs,
2.45 µs after en. When en falls at 2.80 µs, valid clears within 2 ns while flag
and trim are held by the always-on latches. The second cycle (code 15) gives
valid 2.45 µs after en again, with flag low.

At 80 °C the same testbench gives flag high at code 0 and low at code 15, and
at −20 °C both low. Time to valid is 2.45 µs and the trim ends at 64 in
every run, as expected with no mismatch.

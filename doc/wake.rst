Wake at typical
===============

The figures below come from the wake testbench at tt, 1.2 V and 27 °C on the
schematic (``signoff sim signoff/duithermtrip.toml wake --corner tt``), first
cycle, code 0. Times are from the start of the transient.

en rises at 0.10 µs. The logic supply switches on with it, and once pd
falls the NMOS bias line vbn climbs from 0 V to 90% of its final 314 mV by
0.30 µs and to 99% by 0.45 µs. vbp starts from vdd and carries the gates of
nine PTAT copies, so a boost of eight bias units pulls it down until the
copies nearly reach their current. As the tails come on they pull the
pair's sources down, and through the input gates qy dips to −8 mV. For
about 250 ns after pd falls the seven steered copies feed qy as well, and
then they go back to their dummy diode. From there qy and qx both run at
one copy, the low density level, and sit at 655.4 mV. Their difference, the
equal-density ΔVBE that the ratio calibration will null, is within 100 µV
of zero by 0.75 µs, within 20 µV by 0.92 µs and within 10 µV by 1.01 µs.
During the wake the SAR holds its first trial (code 64) with the pair's
inputs shorted to qy.

Calibration tests one bit every 150 ns from 1.2 µs. At the trial of 64 the
pair outputs are 0.09 mV apart and the preamp outputs 0.43 mV, both on the
negative side, so the MSB is cleared. Just before each following step the
pair outputs read 12.0, 6.2, 3.0, 1.5, 0.69 and 0.30 mV (at 1.35 to 2.10 µs),
halving with every bit as the search closes on the zero from below, and each
step has settled within the two clocks given to it. The centring decision at
2.25 µs sees 0.12 mV with the half-LSB element on and rounds up, so the
result is 64, the code nearer the zero.

In measure the seven steered copies move to qy, which steps up by 55.2 mV
to the dense level within 0.1% in 54 ns, and inn moves to qx. ΔVBE is
55.15 mV and within 20 µV of it 141 ns after the step. The threshold
current moves to tail 2 and the pair sees ΔVBE against the code-0
threshold of about 59.9 mV. The pair outputs settle at 8.9 mV apart and
the preamp outputs at 44 mV, a clear negative input. The
decision is registered at 2.50 µs and the hold latches open with it, so the
trim pins, which held the previous decision (reset, in this first cycle), show
64 from then on. flag stays low, and valid rises one clock later, at 2.55 µs,
2.45 µs after en. When en falls at 2.80 µs, valid clears within 2 ns while flag
and trim are held by the always-on latches. The second cycle (code 15) gives
valid 2.45 µs after en again, with flag low.

At 80 °C the same testbench gives flag high at code 0 and low at code 15, and
at −20 °C both low. Time to valid is 2.45 µs and the trim ends at 64 in
every run, as expected with no mismatch. At ss_cold and −20 °C the
equal-density ΔVBE is within 20 µV of zero by 0.89 µs and the qy step of
46.2 mV settles within 0.1% in 56 ns.

Wake at typical
===============

The figures below come from the wake testbench at tt, 1.2 V and 27 °C on the
schematic (``signoff sim signoff/duithermtrip.toml wake --corner tt``), first
cycle, code 0. Times are from the start of the transient.

en rises at 0.10 µs and the NMOS bias line vbn climbs from 0 V to 90% of its final
314 mV by 0.27 µs and to 99% by 0.38 µs, so the 16 wake clocks leave it well
settled. The diodes follow within the same time: q1 sits at 710.6 mV and q8
at 655.5 mV, and their difference, 55.13 mV, is within 1% of its final value
by 0.5 µs. The SAR loads its first trial (trim 64) at 0.25 µs and holds it
through the wake, with the pair's inputs shorted to q1.

Calibration takes one bit every 100 ns from 1.1 µs. At the trial of 64 the
pair outputs are 0.09 mV apart and the preamp outputs 0.44 mV, both on the
negative side, so the MSB is cleared at 1.2 µs (trim6 falls). The pair output
difference then reads 7.5, 4.1, 2.2, 1.3, 0.87 and 0.65 mV at 1.3 to 1.8 µs,
halving with each bit as the search closes on the zero from below. The
centring decision at 1.9 µs rounds up and sets trim6 again, so the result is
64, the code nearer the zero.

In measure the threshold current moves to tail 2 and the pair sees ΔVBE
against the code-0 threshold of about 60.07 mV. The pair outputs settle at
8.2 mV apart and the preamp outputs at 40.6 mV, a clear negative input.
flag stays low and valid rises at 2.10 µs, 2.00 µs after en. When en falls
at 2.60 µs, valid clears within 2 ns and flag and trim are held. The second
cycle (code 15) gives valid 2.00 µs after en again with flag low.

At 80 °C the same bench gives flag high at code 0 and low at code 15, and at
−20 °C both low. Time to valid is 1.95 to 2.00 µs in every run, and trim
ends at 64 in every run, as expected with no mismatch.

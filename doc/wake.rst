Wake at typical
===============

The figures below come from the wake testbench at tt, 1.2 V and 27 °C on the
schematic (``signoff sim signoff/duithermtrip.toml wake --corner tt
--schematic``, front end of c5719aa with the ratio calibration of a239474),
first cycle, code 0. Times are from the start of the transient.

en rises at 0.10 µs, the logic supply switches on with it, and pd falls at
0.25 µs, three clocks later. The NMOS bias line vbn climbs from 0 V to 90%
of its final 314 mV by 0.30 µs and to 99% by 0.45 µs. As the tails come on
they pull the pair's sources down, and through the input gates qy dips to
about 6 mV at 0.40 µs, until the steered copies' kick brings it up by
0.60 µs. qy and qx then sit at 655.3 mV at equal density, and their
difference is within 0.1 mV of zero by 0.8 µs and within 10 µV by 1.0 µs.
Through the wake the trim DAC holds the first trial, 63.5, with the pair's
inputs shorted to qy.

The offset search strobes at 0.675 µs, one clock after the wake, and then
every 150 ns to 1.575 µs. At 63.5 the pair outputs are 0.15 mV apart on the
negative side, so the trial drops to 31.5. Before each following strobe
they read 11.7, 6.4, 3.2, 1.6, 0.79 and 0.38 mV, halving with every step as
the search closes on the zero from below, and the rounding decision keeps
63, the offset code that the trim pins will show.

At 1.60 µs the inputs move to qy and qx at equal density and the ratio
search starts from 63.5, with strobes at 1.725, 1.875, 2.025 and 2.175 µs
and, after four clocks each, at 2.375 and 2.575 µs. The first sees 0.20 mV,
so the trial rises to 79.5, and the others see −6.1, −3.3, −1.7, −0.68 and
−0.30 mV, so the trial comes down to 64.5 and the rounding keeps 64. The
offset of this configuration is thus about half an LSB above that of the
shorted inputs, and the ratio code is one above the offset code. As the
switch moves inn from qy to qx, qy − qx jumps by 47 mV and is back within
0.13 mV 50 ns later. Each step of the DAC kicks it by up to 5 mV through the
pair's gates, and it is back within 30 µV at every strobe.

Measure starts at 2.60 µs. The seven steered copies move to qy, which steps
up to the dense level, ΔVBE reads 55.15 mV 200 ns later, and the threshold
current moves to tail 2, so the pair sees ΔVBE against the code-0
threshold of about 59.9 mV. At the strobe, 2.825 µs, the pair outputs are
8.9 mV apart and the preamp outputs 44 mV, a clear negative input. The
decision is registered at 2.85 µs and the hold latches open with it, so the
trim pins, which held the previous decision (reset, in this first cycle),
show 63 from then on. flag stays low, and valid rises one clock later, at
2.90 µs, 2.80 µs after en. When en falls at 3.0 µs, valid clears within
2 ns while flag and trim are held by the always-on latches. The second
cycle (code 15) gives valid 2.80 µs after en again, with flag low.

At 80 °C the same testbench gives flag high at code 0 and low at code 15,
and at −20 °C both low, with the trim at 63 in every run. At ss_cold the
time to valid is the same 2.80 µs, the trim is 63 at −20 °C and 64 at
80 °C, and every flag is right.

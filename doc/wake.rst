Wake at typical
===============

The figures below come from the wake testbench at tt, 1.2 V and 27 °C on the
schematic (``signoff sim signoff/duithermtrip.toml wake --corner tt
--schematic`` on the working tree after 0eae848, with the bias started by
en), first cycle, code 0. Times are from the start of the transient.

en rises at 0.10 µs, and the logic supply and pd follow it within about
10 ns. The NMOS bias line vbn is at 279 mV, 89% of its final 314 mV, 50 ns
later and within 2 mV of it from 0.30 µs. As the tails come on they pull
the pair's sources down, and through the input gates qy dips to about
61 mV at 0.25 µs, until the steered copies' kick brings it up by 0.35 µs.
qy and qx then settle at 655 mV at equal density, and their difference is
within 0.05 mV of zero from 0.60 µs. Through the wake the trim DAC holds
the first trial, 63.5, with the pair's inputs shorted to qy, and the pair
outputs are within 0.05 mV of their wake value from 0.55 µs.

The offset search strobes at 0.675 µs, three clocks after the synchroniser
and eight after the wake starts, and then every 150 ns to 1.575 µs. At
63.5 the pair outputs are 0.05 mV apart on the positive side, so the trial
rises to 95.5. Before each following strobe they read −11.8, −6.3, −3.1,
−1.5, −0.72 and −0.32 mV, halving with every step as the search closes on
the zero from above, and the rounding decision keeps 64, the offset code
that the trim pins will show.

At 1.60 µs the inputs move to qy and qx at equal density, qy − qx jumps by
0.4 mV and is back within 10 µV 50 ns later. The ratio search starts from
64.5, with strobes at 1.825, 1.975, 2.125 and 2.275 µs and, after four
clocks each, at 2.475 and 2.675 µs. The first sees −0.27 mV, so the trial
drops to 48.5, and the others see 5.7, 2.9, 1.3, 0.47 and 0.08 mV, so the
trial climbs to 63.5 and the rounding keeps 64, the offset code again.

Measure starts at 2.70 µs. The seven steered copies move to qy, which steps
up to the dense level, ΔVBE reads 54.9 mV 50 ns later and 55.15 mV at the
strobe, and the threshold current moves to tail 2, so the pair sees ΔVBE
against the code-0 threshold. At the strobe, 2.925 µs, the pair outputs are
8.9 mV apart and the preamp outputs 44 mV, a clear negative input. The
decision is registered at 2.95 µs and the hold latches open with it, so the
trim pins, which held the previous decision (reset, in this first cycle),
show 64 from then on. flag stays low, and valid rises one clock later, at
3.00 µs, 2.90 µs after en. When en falls at 3.1 µs, valid clears while
flag and trim are held by the always-on latches. The second cycle (code 15)
gives valid 2.90 µs after en again, with flag low.

At 80 °C the same testbench gives flag high at code 0 and low at code 15,
and at −20 °C both low, with the trim at 64 in every run but the code-15
cycle at 80 °C (63), and valid 2.90 µs after en in each.

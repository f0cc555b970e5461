Design failures
===============

Each entry is a failure met while the first cut was built, with its cause
and the fix that went in.

Bench reference loop oscillated
  The first bench reference regulated its PMOS copy on the error between the
  sensed pin current and the replica current. The sensed current included
  capacitive current, so the loop rang between 15 and 370 µA in the
  transient and one run took over 10 minutes. The copy is now a cascode
  mirror whose cascode gate is regulated on the two drain voltages, which
  leaves under 0.003% of copy error.

Plain cascode reference left 0.19% of copy error
  At ff_hot the reference-side cascode of the bench mirror sat close to
  triode. Regulating the copy cascode's gate so that both mirror devices see
  the same source-drain voltage removed it.

PTAT copies settled too slowly
  With the PTAT unit at l = 10 µm about 10 pF hung on vbp, charged by 5 µA,
  and ΔVBE took 870 ns to settle, more than the wake phase. The unit was cut
  to l = 5 µm at the same W/L, which settles ΔVBE in 0.29 µs for a PTAT ratio
  error of 0.12 to 0.28% over corners.

Bias leaked 192 nA in power-down at ff_hot
  The single pin switch (l = 0.5 µm) leaked 62 nA from the pin and the two
  vbp sink units another 104 nA. The pin switch became a stack of two short
  devices, whose threshold is higher, and the sink got a series switch,
  which brought the bias block to 37 nA.

SR latch hysteresis in the comparator
  The NAND SR latch loaded the StrongARM outputs with a gate capacitance that
  depends on the held state, which gave 2 to 10 mV of hysteresis at the
  latch input, and ±0.4 mV inputs were decided wrong. A two-inverter buffer
  on each side now gives both outputs the same load in reset.

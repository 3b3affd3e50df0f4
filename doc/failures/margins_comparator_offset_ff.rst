Comparator fit cannot place the ff offset with doubled wire loads
=================================================================

What stopped. With cwire doubled to 0.30 fF (make margins, signoff sim
--at cwire=0.3f, schematic netlists), the model and loop benches at ff
stopped in the block fit with "comparator never decided both ways". The
comparator deck steps the inputs through overdrives of -8, +2, -2, +0.5 and
-0.5 mV after the start-up decision, and the low comparator decided 0 at
every one of them, so its offset lies above +2 mV. At 0.15 fF it was
1.25 ± 0.75 mV at ff. The list places an offset only between -8 and +2 mV.
Trial runs of the deck with wider lists stopped with "timestep too small"
at node vhigh, at 0.15 fF and at 0.30 fF.

Cause of the stop. It lies in the bench deck, not at vhigh. Each stop came
189 to 207 ps after a rising clock edge, which is the comparators' decision
delay at ff, while the inputs step only 300 ps after the edge: the stop is
at a decision, when the load inverters switch. Their outputs lh and ll, and
the bench nets ref1 and clk, had no wire load, the cause already found for
the comparator block bench (failure note on the comparator bench stopping at ff under mismatch). With the wide
list at ff, the deck stopped at 2.909 ns (0.15 fF) and 5.425 or 12.925 ns
(0.30 fF, two orders of the list). With the wire load on lh and ll alone it
ran through at both loads. With the load on ref1 and clk alone it still
stopped, at 7.909 and 7.927 ns. The input steps (at most 16 mV in 20 ps
through 100 ohm into 2 pF) and the thresholds ladder needed no change.

Fix (bench/model/blocks.py, run_comparator). The first deck is kept,
byte for byte. Where it cannot place an offset, because a comparator decided
the same way at every overdrive, a second deck, comparator_wide, is run and
both comparators' figures are taken from it. Its list is +8 (start-up), -8,
+8, -6.5, +6.5, -5, +5, -3.5, +3.5, -2, +2, -0.5, +0.5 mV. It places an
offset between -8 and +8 mV to within 0.75 mV, and each decision follows one
of the opposite sign, as in the first list. Its delay is taken on the +8 mV
decision after -8 mV. The deck carries the wire load on ref1, clk, lh and
ll, and keeps the time step and the tolerances; the comparator cell is
unchanged. An offset outside ±8 mV, or decisions that are not monotonic,
still stop the bench.

Runs (schematic netlists, ff at -40 °C and 0.735 V).

- At 0.15 fF, the model bench at tt, ss and ff before and after the change:
  the comparator deck and its waveforms are identical, and so is every
  figure except the CPU times. The wide deck is not run. Offsets (mV) are
  -1.25/+1.25 at tt, -5.0 ± 3/-1.25 at ss and -1.25/+1.25 at ff, and the
  delays (high/low) 307.88/312.97 ps at tt, 490.76/492.43 ps at ss and
  189.10/206.92 ps at ff.
- At 0.30 fF and ff, signoff sim model: the first deck places the high
  comparator and not the low one. The wide deck gives high -1.25 ± 0.75 mV
  with a 206.5 ps delay, and low +2.75 ± 0.75 mV with a 208.9 ps delay. The
  bench then runs through: cold lock 10.10 us, relock 423 ns, bandwidth
  7.69 to 9.38 MHz, peaking 1.89 dB, jitter 10.51 ps (10.02 ps at 0.15 fF,
  over the 4 ps limit at both loads).
- The wide deck alone, at 0.15 fF: tt and ff give the same offsets as the
  first deck, and ss gives high -2.75 ± 0.75 mV, inside the first deck's
  -5 ± 3 mV. At 0.30 fF it gives -2.75/+1.25 mV at tt and -4.25/-1.25 mV
  at ss. None of these runs stopped.
- At 0.30 fF and ff, signoff sim loop: the block fit takes the same wide
  deck and the bench runs through (lock error 1.78 ps, spur -38.6 dBc,
  0.870 mW, one thermometer step, no count or sign errors), but the settling
  run and the model differ by 30.4%, against the 20% of model_agreement.

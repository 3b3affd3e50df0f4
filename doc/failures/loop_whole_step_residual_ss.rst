Whole-form phase step at ss compared with a model in steady state
=================================================================

The first whole-form run with a reference phase step at ss (signoff sim
signoff/devon_quad.toml loop --corner ss with LOOP_RUN=whole, commit f364235,
schematic netlists) stepped the reference 100 ps early at edge 240
(600.12 ns) and compared the transistors with the loop model started in
Locked at the same codes and vctrl. It gave a settling_mismatch_pct of
35.5%. The transistors entered the 20 ps band 22.08 ns after the step and
the model 29.91 ns after it, while the decay times agreed within 5.4%
(21.54 and 22.71 ns).

The transistors had not reached their steady state at the step. The start
transient at ss decays with a time constant of about 180 ns, so the error
before the step was still -11.9 ps and drifting, where the model in steady
state started at 0.14 ps. After the step the transistors' error settled
towards that negative offset and crossed +20 ps early, which the band
measure counts as faster settling.

The whole form now runs the model from the same start, aligned at its first
feedback edge as for the start comparison, with the same reference step at
edge 240, so both records carry their own start transient into the step.
The model's error before the step is then -6.9 ps. The same command at
commit c544dbe gives 22.08 ns against 25.14 ns in the band and 21.54
against 21.48 ns in decay, a settling_mismatch_pct of 13.9%, with the
transistor run unchanged. The comparison with the model in steady state is
still printed as locked_step_mismatch_pct (35.5%).

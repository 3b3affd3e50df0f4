Thermometer reach at ss against the drift of the slow crossing
==============================================================

The loop model was swept from -40 to 125 °C and back at ss with the
fixed-code drift of the ss_rc_low crossing (3.412 GHz at -40 °C and
2.984 GHz at 125 °C at the band nearest 3.2 GHz, ring drift deck at commit
d571a59) in place of the corner's own (MODEL_DRIFT=-40:3.41244e9,
25:3.20653e9,125:2.98383e9 MODEL_SWEEP=whole signoff sim model --corner ss,
commit 6c138f6, model fitted to the schematic netlists). The loop locked at
-40 °C at band 5 with 15 legs and tracked up to 31 legs by 40.6 °C. vctrl
then rose to 0.634 V, Locked fell at about 53 °C and came back only at
52.8 °C on the way down, so the row temperature_tracking gives one drop
and cal_fail is set. The ss corner's own drift (3.7% end to end) is tracked
with no drop.

The cause is the reach of the legs above 16 at ss. From 16 legs at vmid to
31 legs at vhigh the ring gains 6.65% at ss (10.7% at tt, 13.1% at ff),
because the upper 15 legs add 53 µA against 100 µA for the lower 16. A part
locked at one end of this drift needs 14.4% towards the other end, and the
whole thermometer spans 23% at ss against about 31% for both ends. The 6.65%
is also short of the plan's 8% end to end. The bias_cgm and ring_tail
circuits are not changed, since every fit and preset hangs on them. The
mend needs both a bias correction that keeps the fixed-code drift within 8%
at every crossing (design failure note "Bias temperature correction fails
where corners cross") and upper legs that keep their current at ss, so that
16 legs leave more than 8% of reach on each side.

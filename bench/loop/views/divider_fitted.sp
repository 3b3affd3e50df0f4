* ------------------------------------------------------------------------------
* divider_fitted.sp: divide-by-8 view fitted at the corner, settling run only
* ------------------------------------------------------------------------------
* Stands for the divider chain from the ring's I tap to fb, in the loop
* bench's settling run. It counts the global ring_cycles of ring_fitted.sp.

.subckt divider_fitted rst fb vdd vss

* The output opens one filter later than the hold closes, so that the held
* count is still when the output reads it.
rreset     rst      reset    1k
creset     reset    vss      20f
rrelease   reset    release  1k
crelease   release  vss      20f

.func level(x) {0.5*(1 + tanh((x - 0.5*vdd)/20m))}

* Ring phase held at the release of rst
* The small offset keeps a ring that has not started at a whole count of 0.
chold      held     vss 1p
bhold      vss      held I = level(v(reset))*(v(ring_cycles) - v(held))

* Output phase in feedback cycles
* fb rises at the fourth tap edge after release and toggles every four,
* divider_delay after the tap edge, as in the loop model.
bcount     count    vss V = (v(ring_cycles) - floor(v(held) + 1u)
+                         - divider_delay*1e9*v(ring_ghz))/8
bout       out      vss V = vdd*(1 - level(v(release)))*0.5*(1 + tanh((v(count) - 0.25)/10m))
+                         * 0.5*(1 - tanh(60*sin(2*pi*v(count))))
rout       out      fb       200
.ends divider_fitted

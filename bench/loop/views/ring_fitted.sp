* ------------------------------------------------------------------------------
* ring_fitted.sp: oscillator view fitted at the corner, settling run only
* ------------------------------------------------------------------------------
* Stands for ring, tail, converters and first divider in the loop bench's
* settling run. The parameters and functions ring_* come from the run's
* fitted_views.sp, written from the block fit at the bench's corner.

.global ring_cycles ring_ghz

.subckt vco vdd vss en oen band[3] band[2] band[1] band[0]
+ therm[30] therm[29] therm[28] therm[27] therm[26] therm[25] therm[24] therm[23]
+ therm[22] therm[21] therm[20] therm[19] therm[18] therm[17] therm[16] therm[15]
+ therm[14] therm[13] therm[12] therm[11] therm[10] therm[9] therm[8] therm[7]
+ therm[6] therm[5] therm[4] therm[3] therm[2] therm[1] therm[0]
+ ramp fast ref_en vctrl iprop pbias rst clki clkq clkdiv2

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* A B-source that reads a dac_bridge node directly collapses the time step at
* the bridge's edges, so every code is read through 1 kohm and 20 fF.

rband3      band[3]    band3    1k
cband3      band3      vss      20f
rband2      band[2]    band2    1k
cband2      band2      vss      20f
rband1      band[1]    band1    1k
cband1      band1      vss      20f
rband0      band[0]    band0    1k
cband0      band0      vss      20f
rtherm30    therm[30]  therm30  1k
ctherm30    therm30    vss      20f
rtherm29    therm[29]  therm29  1k
ctherm29    therm29    vss      20f
rtherm28    therm[28]  therm28  1k
ctherm28    therm28    vss      20f
rtherm27    therm[27]  therm27  1k
ctherm27    therm27    vss      20f
rtherm26    therm[26]  therm26  1k
ctherm26    therm26    vss      20f
rtherm25    therm[25]  therm25  1k
ctherm25    therm25    vss      20f
rtherm24    therm[24]  therm24  1k
ctherm24    therm24    vss      20f
rtherm23    therm[23]  therm23  1k
ctherm23    therm23    vss      20f
rtherm22    therm[22]  therm22  1k
ctherm22    therm22    vss      20f
rtherm21    therm[21]  therm21  1k
ctherm21    therm21    vss      20f
rtherm20    therm[20]  therm20  1k
ctherm20    therm20    vss      20f
rtherm19    therm[19]  therm19  1k
ctherm19    therm19    vss      20f
rtherm18    therm[18]  therm18  1k
ctherm18    therm18    vss      20f
rtherm17    therm[17]  therm17  1k
ctherm17    therm17    vss      20f
rtherm16    therm[16]  therm16  1k
ctherm16    therm16    vss      20f
rtherm15    therm[15]  therm15  1k
ctherm15    therm15    vss      20f
rtherm14    therm[14]  therm14  1k
ctherm14    therm14    vss      20f
rtherm13    therm[13]  therm13  1k
ctherm13    therm13    vss      20f
rtherm12    therm[12]  therm12  1k
ctherm12    therm12    vss      20f
rtherm11    therm[11]  therm11  1k
ctherm11    therm11    vss      20f
rtherm10    therm[10]  therm10  1k
ctherm10    therm10    vss      20f
rtherm9     therm[9]   therm9   1k
ctherm9     therm9     vss      20f
rtherm8     therm[8]   therm8   1k
ctherm8     therm8     vss      20f
rtherm7     therm[7]   therm7   1k
ctherm7     therm7     vss      20f
rtherm6     therm[6]   therm6   1k
ctherm6     therm6     vss      20f
rtherm5     therm[5]   therm5   1k
ctherm5     therm5     vss      20f
rtherm4     therm[4]   therm4   1k
ctherm4     therm4     vss      20f
rtherm3     therm[3]   therm3   1k
ctherm3     therm3     vss      20f
rtherm2     therm[2]   therm2   1k
ctherm2     therm2     vss      20f
rtherm1     therm[1]   therm1   1k
ctherm1     therm1     vss      20f
rtherm0     therm[0]   therm0   1k
ctherm0     therm0     vss      20f
renable     en         enable   1k
cenable     enable     vss      20f
rramping    ramp       ramping  1k
cramping    ramping    vss      20f

.func level(x) {0.5*(1 + tanh((x - 0.5*vdd)/20m))}

bband      nband    vss V = 8*level(v(band3)) + 4*level(v(band2))
+                         + 2*level(v(band1)) + level(v(band0))
btherm     ntherm   vss V =
+     level(v(therm0)) + level(v(therm1)) + level(v(therm2)) + level(v(therm3))
+   + level(v(therm4)) + level(v(therm5)) + level(v(therm6)) + level(v(therm7))
+   + level(v(therm8)) + level(v(therm9)) + level(v(therm10)) + level(v(therm11))
+   + level(v(therm12)) + level(v(therm13)) + level(v(therm14)) + level(v(therm15))
+   + level(v(therm16)) + level(v(therm17)) + level(v(therm18)) + level(v(therm19))
+   + level(v(therm20)) + level(v(therm21)) + level(v(therm22)) + level(v(therm23))
+   + level(v(therm24)) + level(v(therm25)) + level(v(therm26)) + level(v(therm27))
+   + level(v(therm28)) + level(v(therm29)) + level(v(therm30))

* Leg ramp
* The legs follow the thermometer through RAMP_TAU while ramp is high and
* through 20 ps while it is low. The deck sets the node's start to the preset.
cramp      legs     vss 1p
bramp      vss      legs I = 1p*(v(ntherm) - v(legs))
+                   / (ring_ramp_tau*level(v(ramping)) + 20p*(1 - level(v(ramping))))

* ------------------------------------------------------------------------------
* Tail and frequency
* ------------------------------------------------------------------------------
* The diode at iprop passes the current that the tail's own diode passes at
* that voltage in the tail bench, counted from its idle current.

bdiode     vdd      iprop I = ring_diode(v(iprop))

* Tail current in mA, then the ring's log-log cubic in GHz, extended along
* its end slopes
bcurrent   current  vss V = ring_band_gain(v(nband))*(ring_reference + ring_leg_delta(v(legs))
+                         + ring_fine_delta(v(vctrl)) + ring_prop_delta(v(iprop)))
blog       logi     vss V = ln(max(v(current), 1u))
bclip      clipped  vss V = min(max(v(logi), ring_log_low), ring_log_high)
bfreq      ring_ghz vss V = exp(ring_c0 + v(clipped)*(ring_c1 + v(clipped)*(ring_c2 + v(clipped)*ring_c3))
+                         + (ring_c1 + v(clipped)*(2*ring_c2 + 3*ring_c3*v(clipped)))*(v(logi) - v(clipped)))

* ------------------------------------------------------------------------------
* Phase
* ------------------------------------------------------------------------------
* age counts nanoseconds since osc_en and ring_cycles the ring's cycles since
* it started. Both capacitors are integrators, not circuit parts, so they are
* not spread by cfac. A negative restart time is met by running the ring
* ring_start_early/ring_boost times faster for its first ring_boost ns.

.func after(x) {0.5*(1 + tanh(x/0.5m))}

cage       age      vss 1p
bage       vss      age I = 1m*(level(v(enable)) - (1 - level(v(enable)))*v(age))

ccycles    ring_cycles vss 1p
bcycles    vss      ring_cycles I = 1m*v(ring_ghz)*(after(v(age) - ring_start_late)
+                   + ring_start_early/ring_boost*after(v(age) - 3m)*(1 - after(v(age) - 3m - ring_boost)))
+                   - 1m*(1 - level(v(enable)))*v(ring_cycles)

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* The settling run reads only the divider view's output, so the clocks and
* the tap are held low.

rclki      clki     vss 1k
rclkq      clkq     vss 1k
rclkdiv2   clkdiv2  vss 1k
rtapi      tapi     vss 1k
.ends vco

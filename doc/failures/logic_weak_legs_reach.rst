Calibration-failure case locked on the fine range
=================================================

The first calibration_fails case scaled the legs to 0.2 times (4.6 MHz) and
put the target halfway between two bands, 115 MHz from either. Fifteen legs
and vctrl driven past vhigh towards the pump's headroom still reached it, so
the loop locked at 30 legs with vctrl at 0.64 V and the check for a
thermometer end failed. The legs are now 0.1 times (2.3 MHz), which leaves
the target out of reach, and the legs run to 31 with cal_fail set.

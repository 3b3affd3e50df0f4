Quadrature probe on the second stage did not move the error
===========================================================

The bench proves that delvtrand reaches the devices by restarting the
nominal state with one known offset. The first probe put 30 mV on the Q
converter's second-stage nmos, whose input is a full-swing edge, and moved
the error by 0.06°, under the bench's 0.2° threshold, so the bench failed at
tt. The probe now puts 30 mV on the Q converter's input nmos, with the bias
shift that the seeds get, and moves the error by about 1°.

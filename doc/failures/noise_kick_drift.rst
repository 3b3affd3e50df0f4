Ring period drift spoiled the kick shifts
=========================================

The first fit of the charge-kick run modelled every differential crossing
of p1 and n1 with one period, a quadratic drift term and a step per kick.
At tt its residual was 103 fs, and the sensitivities of neighbouring phases
differed by up to 2500 s/C. The crossings showed why: between kicks the
period differed from the fitted one by about 0.3 ps, because the ring's
frequency still drifts by about 0.1% over the 20 ns run, and across two
cycles that is as large as the shifts being measured. Each shift is now
fitted from the settled edges within three periods on either side of its
kick, with a local period and duty offset, and the residual fell to 18 fs.

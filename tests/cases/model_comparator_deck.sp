comparator offsets and decision delay
* Written by comparator_deck of bench/model/blocks.py at commit b7e9944, a test case of the model bench's tests
.include tests/cases/model_comparator_header.spice
.param cwire=0.15f
.include build/cells/cells.spice
* Comparator offsets and decision delay
vdd   vdd  0 {vdd}
xth   vdd 0 vhigh vmid vlow thresholds
vref  ref0 0 pulse(0 {vdd} 0.2n 20p 20p 1230.0p 2500.0p)
Nd1p  ref1 ref0 vdd vdd pmos_lvt l=20n nfin=2
Nd1n  ref1 ref0 0   0   nmos_lvt l=20n nfin=2
Nd2p  clk  ref1 vdd vdd pmos_lvt l=20n nfin=4
Nd2n  clk  ref1 0   0   nmos_lvt l=20n nfin=4
vrh   rh 0 pwl(0.0p 0.49800 520.0p 0.49800 540.0p 0.48200 3020.0p 0.48200 3040.0p 0.49200 5520.0p 0.49200 5540.0p 0.48800 8020.0p 0.48800 8040.0p 0.49050 10520.0p 0.49050 10540.0p 0.48950)
rrh   rh vch {100*rfac}
cch   vch 0 {2p*cfac}
vrl   rl 0 pwl(0.0p 0.16700 520.0p 0.16700 540.0p 0.18300 3020.0p 0.18300 3040.0p 0.17300 5520.0p 0.17300 5540.0p 0.17700 8020.0p 0.17700 8040.0p 0.17450 10520.0p 0.17450 10540.0p 0.17550)
rrl   rl vcl {100*rfac}
ccl   vcl 0 {2p*cfac}
xhigh vch vhigh clk outh vdd 0 comparator
xlow  vlow vcl  clk outl vdd 0 comparator
Nlh   lh outh vdd vdd pmos_lvt l=20n nfin=2
Nln   lh outh 0   0   nmos_lvt l=20n nfin=2
Nll   ll outl vdd vdd pmos_lvt l=20n nfin=2
Nlm   ll outl 0   0   nmos_lvt l=20n nfin=2

* The comparators need tight charge and current tolerances at ff
.options chgtol=1e-16 abstol=1e-13
.tran 2p 15220p
.control
run
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(clk) v(outh) v(outl)
.endc
.end

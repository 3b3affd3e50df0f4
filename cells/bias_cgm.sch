v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias_cgm.sch: constant-gm bias with temperature correction
------------------------------------------------------------} -560 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -520 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -520 -400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -520 -380 0 0 {name=p3 lab=en}
C {devices/opin.sym} -520 -360 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} -520 -340 0 0 {name=p5 lab=pbias}
T {pbias and nbias each bias a unit device (l=40n, nfin=2) to 10 uA at tt.} -560 100 0 0 0.2 0.2 {}
T {The unit current rises 27% from -40 to 125 C, which offsets most of} -560 130 0 0 0.2 0.2 {}
T {the ring frequency fall at constant tail current.} -560 160 0 0 0.2 0.2 {}
T {With en low, pbias is pulled to vdd and nbias to vss.} -560 190 0 0 0.2 0.2 {}
T {Enable inverter} 0 -300 0 0 0.25 0.25 {}
C {nfet.sym} 0 -200 0 0 {name=Ni1 l=20n nfin=1}
C {devices/lab_pin.sym} 20 -230 0 1 {lab=enb}
C {devices/lab_pin.sym} -20 -200 0 0 {lab=en}
C {devices/lab_pin.sym} 20 -170 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {lab=vss}
T {minimum size, static control} 120 -210 0 0 0.17 0.17 {}
C {pfet.sym} 0 -100 0 0 {name=Ni2 l=20n nfin=1}
C {devices/lab_pin.sym} 20 -130 0 1 {lab=enb}
C {devices/lab_pin.sym} -20 -100 0 0 {lab=en}
C {devices/lab_pin.sym} 20 -70 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {lab=vdd}
T {Constant-gm core} 900 -300 0 0 0.25 0.25 {}
C {pfet.sym} 900 -200 0 0 {name=Np1 l=40n nfin=16}
C {devices/lab_pin.sym} 920 -230 0 1 {lab=ng}
C {devices/lab_pin.sym} 880 -200 0 0 {lab=pg}
C {devices/lab_pin.sym} 920 -170 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 -200 0 1 {lab=vdd}
T {wide for a low Vsg, so pg sits near ng and the pair sees equal Vsd} 1020 -210 0 0 0.17 0.17 {}
C {pfet.sym} 900 -100 0 0 {name=Np2 l=40n nfin=16}
C {devices/lab_pin.sym} 920 -130 0 1 {lab=pg}
C {devices/lab_pin.sym} 880 -100 0 0 {lab=pg}
C {devices/lab_pin.sym} 920 -70 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 -100 0 1 {lab=vdd}
T {matches Np1} 1020 -110 0 0 0.17 0.17 {}
C {nfet.sym} 900 0 0 0 {name=Nn1 l=40n nfin=8}
C {devices/lab_pin.sym} 920 -30 0 1 {lab=ng}
C {devices/lab_pin.sym} 880 0 0 0 {lab=ng}
C {devices/lab_pin.sym} 920 30 0 1 {lab=s1}
C {devices/lab_pin.sym} 920 0 0 1 {lab=vss}
T {unit side of the 4:1 pair, weak inversion} 1020 -10 0 0 0.17 0.17 {}
C {nfet.sym} 900 100 0 0 {name=Nn2 l=40n nfin=32}
C {devices/lab_pin.sym} 920 70 0 1 {lab=pg}
C {devices/lab_pin.sym} 880 100 0 0 {lab=ng}
C {devices/lab_pin.sym} 920 130 0 1 {lab=nr}
C {devices/lab_pin.sym} 920 100 0 1 {lab=vss}
T {K = 4, sets the PTAT part of the resistor voltage} 1020 90 0 0 0.17 0.17 {}
C {nfet.sym} 900 200 0 0 {name=Nn3 l=40n nfin=16}
C {devices/lab_pin.sym} 920 170 0 1 {lab=s1}
C {devices/lab_pin.sym} 880 200 0 0 {lab=s1}
C {devices/lab_pin.sym} 920 230 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 200 0 1 {lab=vss}
T {weak-inversion diode, its growing share when hot bends the slope down} 1020 190 0 0 0.17 0.17 {}
C {nfet.sym} 900 300 0 0 {name=Nn4 l=60n nfin=1}
C {devices/lab_pin.sym} 920 270 0 1 {lab=s1}
C {devices/lab_pin.sym} 880 300 0 0 {lab=ng}
C {devices/lab_pin.sym} 920 330 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {lab=vss}
T {carries most of the Nn1 current, l=60n centres the ring drift on 25 C} 1020 290 0 0 0.17 0.17 {}
C {devices/res.sym} 900 400 0 0 {name=R1 m=1 value="\{23.9k*rfac\}"}
C {devices/lab_pin.sym} 900 370 0 0 {lab=nr}
C {devices/lab_pin.sym} 900 430 0 0 {lab=vss}
T {sets 10 uA in a unit device at tt} 1020 390 0 0 0.17 0.17 {}
T {Start-up} 1800 -300 0 0 0.25 0.25 {}
C {pfet.sym} 1800 -200 0 0 {name=Ns1 l=500n nfin=1}
C {devices/lab_pin.sym} 1820 -230 0 1 {lab=sx}
C {devices/lab_pin.sym} 1780 -200 0 0 {lab=enb}
C {devices/lab_pin.sym} 1820 -170 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1820 -200 0 1 {lab=vdd}
T {long and narrow, weak pull-up while enabled} 1920 -210 0 0 0.17 0.17 {}
C {nfet.sym} 1800 -100 0 0 {name=Ns2 l=40n nfin=2}
C {devices/lab_pin.sym} 1820 -130 0 1 {lab=sx}
C {devices/lab_pin.sym} 1780 -100 0 0 {lab=ng}
C {devices/lab_pin.sym} 1820 -70 0 1 {lab=vss}
C {devices/lab_pin.sym} 1820 -100 0 1 {lab=vss}
T {overrides Ns1 once ng rises} 1920 -110 0 0 0.17 0.17 {}
C {nfet.sym} 1800 0 0 0 {name=Ns3 l=40n nfin=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {lab=sx}
C {devices/lab_pin.sym} 1820 30 0 1 {lab=ng}
C {devices/lab_pin.sym} 1820 0 0 1 {lab=vss}
T {follower lifts ng from the zero-current state, cut off once ng is up} 1920 -10 0 0 0.17 0.17 {}
C {nfet.sym} 1800 100 0 0 {name=Ns4 l=40n nfin=1}
C {devices/lab_pin.sym} 1820 70 0 1 {lab=sx}
C {devices/lab_pin.sym} 1780 100 0 0 {lab=enb}
C {devices/lab_pin.sym} 1820 130 0 1 {lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {lab=vss}
T {holds sx low while disabled} 1920 90 0 0 0.17 0.17 {}
C {devices/capa.sym} 1800 200 0 0 {name=Cs1 m=1 value="\{20f*cfac\}"}
C {devices/lab_pin.sym} 1800 170 0 0 {lab=sx}
C {devices/lab_pin.sym} 1800 230 0 0 {lab=vss}
T {slows sx, so the kick and its release take tens of ps} 1920 190 0 0 0.17 0.17 {}
T {Disable} 2700 -300 0 0 0.25 0.25 {}
C {pfet.sym} 2700 -200 0 0 {name=Nd1 l=40n nfin=1}
C {devices/lab_pin.sym} 2720 -230 0 1 {lab=pg}
C {devices/lab_pin.sym} 2680 -200 0 0 {lab=en}
C {devices/lab_pin.sym} 2720 -170 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2720 -200 0 1 {lab=vdd}
T {shuts the core pmos} 2820 -210 0 0 0.17 0.17 {}
C {nfet.sym} 2700 -100 0 0 {name=Nd2 l=40n nfin=1}
C {devices/lab_pin.sym} 2720 -130 0 1 {lab=ng}
C {devices/lab_pin.sym} 2680 -100 0 0 {lab=enb}
C {devices/lab_pin.sym} 2720 -70 0 1 {lab=vss}
C {devices/lab_pin.sym} 2720 -100 0 1 {lab=vss}
T {shuts the core nmos} 2820 -110 0 0 0.17 0.17 {}
C {pfet.sym} 2700 0 0 0 {name=Nd3 l=40n nfin=2}
C {devices/lab_pin.sym} 2720 -30 0 1 {lab=pbias}
C {devices/lab_pin.sym} 2680 0 0 0 {lab=en}
C {devices/lab_pin.sym} 2720 30 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2720 0 0 1 {lab=vdd}
T {pbias to vdd when disabled} 2820 -10 0 0 0.17 0.17 {}
C {nfet.sym} 2700 100 0 0 {name=Nd4 l=40n nfin=2}
C {devices/lab_pin.sym} 2720 70 0 1 {lab=nbias}
C {devices/lab_pin.sym} 2680 100 0 0 {lab=enb}
C {devices/lab_pin.sym} 2720 130 0 1 {lab=vss}
C {devices/lab_pin.sym} 2720 100 0 1 {lab=vss}
T {nbias to vss when disabled} 2820 90 0 0 0.17 0.17 {}
T {Outputs} 3600 -300 0 0 0.25 0.25 {}
C {pfet.sym} 3600 -200 0 0 {name=Np3 l=40n nfin=16}
C {devices/lab_pin.sym} 3620 -230 0 1 {lab=nbd}
C {devices/lab_pin.sym} 3580 -200 0 0 {lab=pg}
C {devices/lab_pin.sym} 3620 -170 0 1 {lab=vdd}
C {devices/lab_pin.sym} 3620 -200 0 1 {lab=vdd}
T {copy of Np2, drain within 0.1 V of pg} 3720 -210 0 0 0.17 0.17 {}
C {nfet.sym} 3600 -100 0 0 {name=Nn6 l=40n nfin=2}
C {devices/lab_pin.sym} 3620 -130 0 1 {lab=nbd}
C {devices/lab_pin.sym} 3580 -100 0 0 {lab=nbd}
C {devices/lab_pin.sym} 3620 -70 0 1 {lab=vss}
C {devices/lab_pin.sym} 3620 -100 0 1 {lab=vss}
T {unit nmos diode, sets nbias} 3720 -110 0 0 0.17 0.17 {}
C {nfet.sym} 3600 0 0 0 {name=Nn7 l=37n nfin=2}
C {devices/lab_pin.sym} 3620 -30 0 1 {lab=pbd}
C {devices/lab_pin.sym} 3580 0 0 0 {lab=nbd}
C {devices/lab_pin.sym} 3620 30 0 1 {lab=vss}
C {devices/lab_pin.sym} 3620 0 0 1 {lab=vss}
T {l=37n makes up the DIBL loss of a drain 0.1 V below Nn6} 3720 -10 0 0 0.17 0.17 {}
C {pfet.sym} 3600 100 0 0 {name=Np8 l=40n nfin=2}
C {devices/lab_pin.sym} 3620 70 0 1 {lab=pbd}
C {devices/lab_pin.sym} 3580 100 0 0 {lab=pbd}
C {devices/lab_pin.sym} 3620 130 0 1 {lab=vdd}
C {devices/lab_pin.sym} 3620 100 0 1 {lab=vdd}
T {unit pmos diode, sets pbias} 3720 90 0 0 0.17 0.17 {}
T {Bias line filters} 4500 -300 0 0 0.25 0.25 {}
C {nfet.sym} 4500 -200 0 0 {name=Nf1 l=100n nfin=1}
C {devices/lab_pin.sym} 4520 -230 0 1 {lab=pbd}
C {devices/lab_pin.sym} 4480 -200 0 0 {lab=en}
C {devices/lab_pin.sym} 4520 -170 0 1 {lab=pbias}
C {devices/lab_pin.sym} 4520 -200 0 1 {lab=vss}
T {about 24 kilohm, a pole near 5 MHz with Cf1, open when disabled} 4620 -210 0 0 0.17 0.17 {}
C {nfet.sym} 4500 -100 0 0 {name=Nf2 l=100n nfin=1}
C {devices/lab_pin.sym} 4520 -130 0 1 {lab=nbd}
C {devices/lab_pin.sym} 4480 -100 0 0 {lab=en}
C {devices/lab_pin.sym} 4520 -70 0 1 {lab=nbias}
C {devices/lab_pin.sym} 4520 -100 0 1 {lab=vss}
T {about 46 kilohm, a pole near 3 MHz with Cf2 and Nn6} 4620 -110 0 0 0.17 0.17 {}
C {devices/capa.sym} 4500 0 0 0 {name=Cf1 m=1 value="\{1p*cfac\}"}
C {devices/lab_pin.sym} 4500 -30 0 0 {lab=pbias}
C {devices/lab_pin.sym} 4500 30 0 0 {lab=vdd}
T {to vdd, so pbias follows supply steps} 4620 -10 0 0 0.17 0.17 {}
C {devices/capa.sym} 4500 100 0 0 {name=Cf2 m=1 value="\{1p*cfac\}"}
C {devices/lab_pin.sym} 4500 70 0 0 {lab=nbias}
C {devices/lab_pin.sym} 4500 130 0 0 {lab=vss}
T {Wire loads} 5400 -300 0 0 0.25 0.25 {}
C {devices/capa.sym} 5400 -200 0 0 {name=Cw1 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 5400 -230 0 0 {lab=enb}
C {devices/lab_pin.sym} 5400 -170 0 0 {lab=vss}
C {devices/capa.sym} 5400 -100 0 0 {name=Cw2 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 5400 -130 0 0 {lab=pg}
C {devices/lab_pin.sym} 5400 -70 0 0 {lab=vss}
C {devices/capa.sym} 5400 0 0 0 {name=Cw3 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 5400 -30 0 0 {lab=ng}
C {devices/lab_pin.sym} 5400 30 0 0 {lab=vss}
C {devices/capa.sym} 5400 100 0 0 {name=Cw4 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 5400 70 0 0 {lab=s1}
C {devices/lab_pin.sym} 5400 130 0 0 {lab=vss}
C {devices/capa.sym} 5400 200 0 0 {name=Cw5 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 5400 170 0 0 {lab=nr}
C {devices/lab_pin.sym} 5400 230 0 0 {lab=vss}
C {devices/capa.sym} 5400 300 0 0 {name=Cw6 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 5400 270 0 0 {lab=sx}
C {devices/lab_pin.sym} 5400 330 0 0 {lab=vss}
C {devices/capa.sym} 5400 400 0 0 {name=Cw7 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 5400 370 0 0 {lab=nbd}
C {devices/lab_pin.sym} 5400 430 0 0 {lab=vss}
C {devices/capa.sym} 5400 500 0 0 {name=Cw8 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 5400 470 0 0 {lab=pbd}
C {devices/lab_pin.sym} 5400 530 0 0 {lab=vss}

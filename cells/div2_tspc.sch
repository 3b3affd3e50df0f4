v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
div2_tspc.sch: TSPC divide-by-two with reset
------------------------------------------------------------} -560 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -300 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -520 -280 0 0 {name=p2 lab=rst}
C {devices/opin.sym} -520 -260 0 0 {name=p3 lab=q}
C {devices/opin.sym} -520 -240 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -520 -220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -520 -200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 -240 0 0 {name=Np1a l=20n nfin=2}
C {devices/lab_pin.sym} 20 -270 0 1 {lab=x1}
C {devices/lab_pin.sym} -20 -240 0 0 {lab=st3}
C {devices/lab_pin.sym} 20 -210 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 -240 0 1 {lab=vdd}
T {stage one, follows st3 while clk is low} 70 -210 0 0 0.17 0.17 {}
C {pfet.sym} 300 -240 0 0 {name=Np1b l=20n nfin=2}
C {devices/lab_pin.sym} 320 -270 0 1 {lab=n1}
C {devices/lab_pin.sym} 280 -240 0 0 {lab=clk}
C {devices/lab_pin.sym} 320 -210 0 1 {lab=x1}
C {devices/lab_pin.sym} 320 -240 0 1 {lab=vdd}
T {sized with Np1a} 370 -210 0 0 0.17 0.17 {}
C {nfet.sym} 600 -240 0 0 {name=Nn1 l=20n nfin=2}
C {devices/lab_pin.sym} 620 -270 0 1 {lab=n1}
C {devices/lab_pin.sym} 580 -240 0 0 {lab=st3}
C {devices/lab_pin.sym} 620 -210 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 -240 0 1 {lab=vss}
T {sized with Np1a} 670 -210 0 0 0.17 0.17 {}
C {pfet.sym} 900 -240 0 0 {name=Nprst l=20n nfin=2}
C {devices/lab_pin.sym} 920 -270 0 1 {lab=x2}
C {devices/lab_pin.sym} 880 -240 0 0 {lab=rst}
C {devices/lab_pin.sym} 920 -210 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 -240 0 1 {lab=vdd}
T {reset breaks the precharge} 970 -210 0 0 0.17 0.17 {}
C {pfet.sym} 0 -80 0 0 {name=Np2 l=20n nfin=2}
C {devices/lab_pin.sym} 20 -110 0 1 {lab=n2}
C {devices/lab_pin.sym} -20 -80 0 0 {lab=clk}
C {devices/lab_pin.sym} 20 -50 0 1 {lab=x2}
C {devices/lab_pin.sym} 20 -80 0 1 {lab=vdd}
T {sized with Nprst} 70 -50 0 0 0.17 0.17 {}
C {nfet.sym} 300 -80 0 0 {name=Nn2a l=20n nfin=2}
C {devices/lab_pin.sym} 320 -110 0 1 {lab=n2}
C {devices/lab_pin.sym} 280 -80 0 0 {lab=n1}
C {devices/lab_pin.sym} 320 -50 0 1 {lab=x3}
C {devices/lab_pin.sym} 320 -80 0 1 {lab=vss}
T {evaluates on the rising clk} 370 -50 0 0 0.17 0.17 {}
C {nfet.sym} 600 -80 0 0 {name=Nn2b l=20n nfin=2}
C {devices/lab_pin.sym} 620 -110 0 1 {lab=x3}
C {devices/lab_pin.sym} 580 -80 0 0 {lab=clk}
C {devices/lab_pin.sym} 620 -50 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 -80 0 1 {lab=vss}
T {sized with Nn2a} 670 -50 0 0 0.17 0.17 {}
C {nfet.sym} 900 -80 0 0 {name=Nnrst l=20n nfin=1}
C {devices/lab_pin.sym} 920 -110 0 1 {lab=n2}
C {devices/lab_pin.sym} 880 -80 0 0 {lab=rst}
C {devices/lab_pin.sym} 920 -50 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 -80 0 1 {lab=vss}
T {reset holds n2 low, so st3 stays high without a clock} 970 -50 0 0 0.17 0.17 {}
C {pfet.sym} 0 80 0 0 {name=Np3 l=20n nfin=2}
C {devices/lab_pin.sym} 20 50 0 1 {lab=st3}
C {devices/lab_pin.sym} -20 80 0 0 {lab=n2}
C {devices/lab_pin.sym} 20 110 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 80 0 1 {lab=vdd}
T {stage three, toggles on the rising clk} 70 110 0 0 0.17 0.17 {}
C {nfet.sym} 300 80 0 0 {name=Nn3a l=20n nfin=2}
C {devices/lab_pin.sym} 320 50 0 1 {lab=st3}
C {devices/lab_pin.sym} 280 80 0 0 {lab=clk}
C {devices/lab_pin.sym} 320 110 0 1 {lab=x4}
C {devices/lab_pin.sym} 320 80 0 1 {lab=vss}
T {sized with Np3} 370 110 0 0 0.17 0.17 {}
C {nfet.sym} 600 80 0 0 {name=Nn3b l=20n nfin=2}
C {devices/lab_pin.sym} 620 50 0 1 {lab=x4}
C {devices/lab_pin.sym} 580 80 0 0 {lab=n2}
C {devices/lab_pin.sym} 620 110 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 80 0 1 {lab=vss}
T {sized with Np3} 670 110 0 0 0.17 0.17 {}
C {pfet.sym} 900 80 0 0 {name=Nqp l=20n nfin=2}
C {devices/lab_pin.sym} 920 50 0 1 {lab=q}
C {devices/lab_pin.sym} 880 80 0 0 {lab=st3}
C {devices/lab_pin.sym} 920 110 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 80 0 1 {lab=vdd}
T {output buffer, drives a static divider clock} 970 110 0 0 0.17 0.17 {}
C {nfet.sym} 0 240 0 0 {name=Nqn l=20n nfin=2}
C {devices/lab_pin.sym} 20 210 0 1 {lab=q}
C {devices/lab_pin.sym} -20 240 0 0 {lab=st3}
C {devices/lab_pin.sym} 20 270 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {lab=vss}
T {sized with Nqp} 70 270 0 0 0.17 0.17 {}
C {pfet.sym} 300 240 0 0 {name=Nqbp l=20n nfin=1}
C {devices/lab_pin.sym} 320 210 0 1 {lab=qb}
C {devices/lab_pin.sym} 280 240 0 0 {lab=q}
C {devices/lab_pin.sym} 320 270 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 240 0 1 {lab=vdd}
T {complement, lightly loaded} 370 270 0 0 0.17 0.17 {}
C {nfet.sym} 600 240 0 0 {name=Nqbn l=20n nfin=1}
C {devices/lab_pin.sym} 620 210 0 1 {lab=qb}
C {devices/lab_pin.sym} 580 240 0 0 {lab=q}
C {devices/lab_pin.sym} 620 270 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 240 0 1 {lab=vss}
T {sized with Nqbp} 670 270 0 0 0.17 0.17 {}
C {devices/capa.sym} 0 480 0 0 {name=C1 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 450 0 0 {lab=x1}
C {devices/lab_pin.sym} 0 510 0 0 {lab=vss}
T {wire} 20 515 0 0 0.17 0.17 {}
C {devices/capa.sym} 160 480 0 0 {name=C2 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 450 0 0 {lab=n1}
C {devices/lab_pin.sym} 160 510 0 0 {lab=vss}
C {devices/capa.sym} 320 480 0 0 {name=C3 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 450 0 0 {lab=x2}
C {devices/lab_pin.sym} 320 510 0 0 {lab=vss}
C {devices/capa.sym} 480 480 0 0 {name=C4 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 450 0 0 {lab=n2}
C {devices/lab_pin.sym} 480 510 0 0 {lab=vss}
C {devices/capa.sym} 640 480 0 0 {name=C5 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 450 0 0 {lab=x3}
C {devices/lab_pin.sym} 640 510 0 0 {lab=vss}
C {devices/capa.sym} 800 480 0 0 {name=C6 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 450 0 0 {lab=st3}
C {devices/lab_pin.sym} 800 510 0 0 {lab=vss}
C {devices/capa.sym} 960 480 0 0 {name=C7 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 450 0 0 {lab=x4}
C {devices/lab_pin.sym} 960 510 0 0 {lab=vss}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
div2_static.sch: static master-slave divide-by-two with reset
------------------------------------------------------------} -560 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -300 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -520 -280 0 0 {name=p2 lab=rst}
C {devices/opin.sym} -520 -260 0 0 {name=p3 lab=q}
C {devices/opin.sym} -520 -240 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -520 -220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -520 -200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 -240 0 0 {name=Nckp l=20n nfin=1}
C {devices/lab_pin.sym} 20 -270 0 1 {lab=clkb}
C {devices/lab_pin.sym} -20 -240 0 0 {lab=clk}
C {devices/lab_pin.sym} 20 -210 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 -240 0 1 {lab=vdd}
T {local clock complement} 70 -210 0 0 0.17 0.17 {}
C {nfet.sym} 300 -240 0 0 {name=Nckn l=20n nfin=1}
C {devices/lab_pin.sym} 320 -270 0 1 {lab=clkb}
C {devices/lab_pin.sym} 280 -240 0 0 {lab=clk}
C {devices/lab_pin.sym} 320 -210 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 -240 0 1 {lab=vss}
T {sized with Nckp} 370 -210 0 0 0.17 0.17 {}
C {pfet.sym} 600 -240 0 0 {name=Nrsp l=20n nfin=1}
C {devices/lab_pin.sym} 620 -270 0 1 {lab=rstb}
C {devices/lab_pin.sym} 580 -240 0 0 {lab=rst}
C {devices/lab_pin.sym} 620 -210 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 -240 0 1 {lab=vdd}
T {minimum, rst is static} 670 -210 0 0 0.17 0.17 {}
C {nfet.sym} 900 -240 0 0 {name=Nrsn l=20n nfin=1}
C {devices/lab_pin.sym} 920 -270 0 1 {lab=rstb}
C {devices/lab_pin.sym} 880 -240 0 0 {lab=rst}
C {devices/lab_pin.sym} 920 -210 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 -240 0 1 {lab=vss}
T {sized with Nrsp} 970 -210 0 0 0.17 0.17 {}
C {nfet.sym} 0 -80 0 0 {name=Nm1n l=20n nfin=1}
C {devices/lab_pin.sym} 20 -110 0 1 {lab=qb}
C {devices/lab_pin.sym} -20 -80 0 0 {lab=clkb}
C {devices/lab_pin.sym} 20 -50 0 1 {lab=m1}
C {devices/lab_pin.sym} 20 -80 0 1 {lab=vss}
T {master pass gate, open while clk is low} 70 -50 0 0 0.17 0.17 {}
C {pfet.sym} 300 -80 0 0 {name=Nm1p l=20n nfin=1}
C {devices/lab_pin.sym} 320 -110 0 1 {lab=qb}
C {devices/lab_pin.sym} 280 -80 0 0 {lab=clk}
C {devices/lab_pin.sym} 320 -50 0 1 {lab=m1}
C {devices/lab_pin.sym} 320 -80 0 1 {lab=vdd}
T {sized with Nm1n} 370 -50 0 0 0.17 0.17 {}
C {pfet.sym} 600 -80 0 0 {name=Nm2p1 l=20n nfin=1}
C {devices/lab_pin.sym} 620 -110 0 1 {lab=m2}
C {devices/lab_pin.sym} 580 -80 0 0 {lab=m1}
C {devices/lab_pin.sym} 620 -50 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 -80 0 1 {lab=vdd}
T {nand forces m2 high in reset} 670 -50 0 0 0.17 0.17 {}
C {pfet.sym} 900 -80 0 0 {name=Nm2p2 l=20n nfin=1}
C {devices/lab_pin.sym} 920 -110 0 1 {lab=m2}
C {devices/lab_pin.sym} 880 -80 0 0 {lab=rstb}
C {devices/lab_pin.sym} 920 -50 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 -80 0 1 {lab=vdd}
T {sized with Nm2p1} 970 -50 0 0 0.17 0.17 {}
C {nfet.sym} 0 80 0 0 {name=Nm2n1 l=20n nfin=2}
C {devices/lab_pin.sym} 20 50 0 1 {lab=m2}
C {devices/lab_pin.sym} -20 80 0 0 {lab=m1}
C {devices/lab_pin.sym} 20 110 0 1 {lab=mx}
C {devices/lab_pin.sym} 20 80 0 1 {lab=vss}
T {sized with Nm2p1} 70 110 0 0 0.17 0.17 {}
C {nfet.sym} 300 80 0 0 {name=Nm2n2 l=20n nfin=2}
C {devices/lab_pin.sym} 320 50 0 1 {lab=mx}
C {devices/lab_pin.sym} 280 80 0 0 {lab=rstb}
C {devices/lab_pin.sym} 320 110 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 80 0 1 {lab=vss}
T {sized with Nm2p1} 370 110 0 0 0.17 0.17 {}
C {pfet.sym} 600 80 0 0 {name=Nmfp1 l=20n nfin=1}
C {devices/lab_pin.sym} 620 50 0 1 {lab=mf_p}
C {devices/lab_pin.sym} 580 80 0 0 {lab=m2}
C {devices/lab_pin.sym} 620 110 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 80 0 1 {lab=vdd}
T {master keeper, on while clk is high} 670 110 0 0 0.17 0.17 {}
C {pfet.sym} 900 80 0 0 {name=Nmfp2 l=20n nfin=1}
C {devices/lab_pin.sym} 920 50 0 1 {lab=m1}
C {devices/lab_pin.sym} 880 80 0 0 {lab=clkb}
C {devices/lab_pin.sym} 920 110 0 1 {lab=mf_p}
C {devices/lab_pin.sym} 920 80 0 1 {lab=vdd}
T {sized with Nmfp1} 970 110 0 0 0.17 0.17 {}
C {nfet.sym} 0 240 0 0 {name=Nmfn2 l=20n nfin=1}
C {devices/lab_pin.sym} 20 210 0 1 {lab=m1}
C {devices/lab_pin.sym} -20 240 0 0 {lab=clk}
C {devices/lab_pin.sym} 20 270 0 1 {lab=mf_n}
C {devices/lab_pin.sym} 20 240 0 1 {lab=vss}
T {sized with Nmfp1} 70 270 0 0 0.17 0.17 {}
C {nfet.sym} 300 240 0 0 {name=Nmfn1 l=20n nfin=1}
C {devices/lab_pin.sym} 320 210 0 1 {lab=mf_n}
C {devices/lab_pin.sym} 280 240 0 0 {lab=m2}
C {devices/lab_pin.sym} 320 270 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 240 0 1 {lab=vss}
T {sized with Nmfp1} 370 270 0 0 0.17 0.17 {}
C {nfet.sym} 600 240 0 0 {name=Ns1n l=20n nfin=1}
C {devices/lab_pin.sym} 620 210 0 1 {lab=m2}
C {devices/lab_pin.sym} 580 240 0 0 {lab=clk}
C {devices/lab_pin.sym} 620 270 0 1 {lab=s1}
C {devices/lab_pin.sym} 620 240 0 1 {lab=vss}
T {slave pass gate, open while clk is high} 670 270 0 0 0.17 0.17 {}
C {pfet.sym} 900 240 0 0 {name=Ns1p l=20n nfin=1}
C {devices/lab_pin.sym} 920 210 0 1 {lab=m2}
C {devices/lab_pin.sym} 880 240 0 0 {lab=clkb}
C {devices/lab_pin.sym} 920 270 0 1 {lab=s1}
C {devices/lab_pin.sym} 920 240 0 1 {lab=vdd}
T {sized with Ns1n} 970 270 0 0 0.17 0.17 {}
C {pfet.sym} 0 400 0 0 {name=Nq1p1 l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 1 {lab=qx}
C {devices/lab_pin.sym} -20 400 0 0 {lab=s1}
C {devices/lab_pin.sym} 20 430 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {lab=vdd}
T {nor holds q low in reset without a clock} 70 430 0 0 0.17 0.17 {}
C {pfet.sym} 300 400 0 0 {name=Nq1p2 l=20n nfin=2}
C {devices/lab_pin.sym} 320 370 0 1 {lab=q}
C {devices/lab_pin.sym} 280 400 0 0 {lab=rst}
C {devices/lab_pin.sym} 320 430 0 1 {lab=qx}
C {devices/lab_pin.sym} 320 400 0 1 {lab=vdd}
T {sized with Nq1p1} 370 430 0 0 0.17 0.17 {}
C {nfet.sym} 600 400 0 0 {name=Nq1n1 l=20n nfin=1}
C {devices/lab_pin.sym} 620 370 0 1 {lab=q}
C {devices/lab_pin.sym} 580 400 0 0 {lab=s1}
C {devices/lab_pin.sym} 620 430 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {lab=vss}
T {sized with Nq1p1} 670 430 0 0 0.17 0.17 {}
C {nfet.sym} 900 400 0 0 {name=Nq1n2 l=20n nfin=1}
C {devices/lab_pin.sym} 920 370 0 1 {lab=q}
C {devices/lab_pin.sym} 880 400 0 0 {lab=rst}
C {devices/lab_pin.sym} 920 430 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 400 0 1 {lab=vss}
T {sized with Nq1p1} 970 430 0 0 0.17 0.17 {}
C {pfet.sym} 0 560 0 0 {name=Nsfp1 l=20n nfin=1}
C {devices/lab_pin.sym} 20 530 0 1 {lab=sf_p}
C {devices/lab_pin.sym} -20 560 0 0 {lab=q}
C {devices/lab_pin.sym} 20 590 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 560 0 1 {lab=vdd}
T {slave keeper, on while clk is low} 70 590 0 0 0.17 0.17 {}
C {pfet.sym} 300 560 0 0 {name=Nsfp2 l=20n nfin=1}
C {devices/lab_pin.sym} 320 530 0 1 {lab=s1}
C {devices/lab_pin.sym} 280 560 0 0 {lab=clk}
C {devices/lab_pin.sym} 320 590 0 1 {lab=sf_p}
C {devices/lab_pin.sym} 320 560 0 1 {lab=vdd}
T {sized with Nsfp1} 370 590 0 0 0.17 0.17 {}
C {nfet.sym} 600 560 0 0 {name=Nsfn2 l=20n nfin=1}
C {devices/lab_pin.sym} 620 530 0 1 {lab=s1}
C {devices/lab_pin.sym} 580 560 0 0 {lab=clkb}
C {devices/lab_pin.sym} 620 590 0 1 {lab=sf_n}
C {devices/lab_pin.sym} 620 560 0 1 {lab=vss}
T {sized with Nsfp1} 670 590 0 0 0.17 0.17 {}
C {nfet.sym} 900 560 0 0 {name=Nsfn1 l=20n nfin=1}
C {devices/lab_pin.sym} 920 530 0 1 {lab=sf_n}
C {devices/lab_pin.sym} 880 560 0 0 {lab=q}
C {devices/lab_pin.sym} 920 590 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 560 0 1 {lab=vss}
T {sized with Nsfp1} 970 590 0 0 0.17 0.17 {}
C {pfet.sym} 0 720 0 0 {name=Nqbp l=20n nfin=1}
C {devices/lab_pin.sym} 20 690 0 1 {lab=qb}
C {devices/lab_pin.sym} -20 720 0 0 {lab=q}
C {devices/lab_pin.sym} 20 750 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 720 0 1 {lab=vdd}
T {complement, fed back to the master} 70 750 0 0 0.17 0.17 {}
C {nfet.sym} 300 720 0 0 {name=Nqbn l=20n nfin=1}
C {devices/lab_pin.sym} 320 690 0 1 {lab=qb}
C {devices/lab_pin.sym} 280 720 0 0 {lab=q}
C {devices/lab_pin.sym} 320 750 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 720 0 1 {lab=vss}
T {sized with Nqbp} 370 750 0 0 0.17 0.17 {}
C {devices/capa.sym} 0 960 0 0 {name=C1 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 930 0 0 {lab=clkb}
C {devices/lab_pin.sym} 0 990 0 0 {lab=vss}
T {wire} 20 995 0 0 0.17 0.17 {}
C {devices/capa.sym} 160 960 0 0 {name=C2 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 930 0 0 {lab=rstb}
C {devices/lab_pin.sym} 160 990 0 0 {lab=vss}
C {devices/capa.sym} 320 960 0 0 {name=C3 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 930 0 0 {lab=m1}
C {devices/lab_pin.sym} 320 990 0 0 {lab=vss}
C {devices/capa.sym} 480 960 0 0 {name=C4 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 930 0 0 {lab=m2}
C {devices/lab_pin.sym} 480 990 0 0 {lab=vss}
C {devices/capa.sym} 640 960 0 0 {name=C5 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 930 0 0 {lab=mx}
C {devices/lab_pin.sym} 640 990 0 0 {lab=vss}
C {devices/capa.sym} 800 960 0 0 {name=C6 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 930 0 0 {lab=mf_p}
C {devices/lab_pin.sym} 800 990 0 0 {lab=vss}
C {devices/capa.sym} 960 960 0 0 {name=C7 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 930 0 0 {lab=mf_n}
C {devices/lab_pin.sym} 960 990 0 0 {lab=vss}
C {devices/capa.sym} 1120 960 0 0 {name=C8 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1120 930 0 0 {lab=s1}
C {devices/lab_pin.sym} 1120 990 0 0 {lab=vss}
C {devices/capa.sym} 0 1100 0 0 {name=C9 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 1070 0 0 {lab=qx}
C {devices/lab_pin.sym} 0 1130 0 0 {lab=vss}
C {devices/capa.sym} 160 1100 0 0 {name=C10 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 1070 0 0 {lab=sf_p}
C {devices/lab_pin.sym} 160 1130 0 0 {lab=vss}
C {devices/capa.sym} 320 1100 0 0 {name=C11 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 1070 0 0 {lab=sf_n}
C {devices/lab_pin.sym} 320 1130 0 0 {lab=vss}

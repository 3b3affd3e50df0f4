v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ring_stage.sch: pseudo-differential ring stage with light keepers
------------------------------------------------------------} -560 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -520 -400 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -520 -380 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -520 -360 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -520 -340 0 0 {name=p5 lab=vtop}
C {devices/iopin.sym} -520 -320 0 0 {name=p6 lab=vss}
C {devices/ipin.sym} -520 -300 0 0 {name=p7 lab=hold}
C {devices/ipin.sym} -520 -280 0 0 {name=p8 lab=holdb}
T {Main inverters} 0 -300 0 0 0.25 0.25 {}
C {pfet.sym} 0 -200 0 0 {name=Np1 l=80n nfin=192}
C {devices/lab_pin.sym} 20 -230 0 1 {lab=outn}
C {devices/lab_pin.sym} -20 -200 0 0 {lab=inp}
C {devices/lab_pin.sym} 20 -170 0 1 {lab=vtop}
C {devices/lab_pin.sym} 20 -200 0 1 {lab=vtop}
T {l=80n for low flicker noise and to slow the ring; 1.5x nmos fins balance edges at vtop near 0.4 V} 120 -210 0 0 0.17 0.17 {}
C {nfet.sym} 0 -100 0 0 {name=Nn1 l=80n nfin=128}
C {devices/lab_pin.sym} 20 -130 0 1 {lab=outn}
C {devices/lab_pin.sym} -20 -100 0 0 {lab=inp}
C {devices/lab_pin.sym} 20 -70 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {lab=vss}
T {width sets the ring current near 0.46 mA at 3.2 GHz, for the jitter budget} 120 -110 0 0 0.17 0.17 {}
C {pfet.sym} 0 0 0 0 {name=Np2 l=80n nfin=192}
C {devices/lab_pin.sym} 20 -30 0 1 {lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {lab=inn}
C {devices/lab_pin.sym} 20 30 0 1 {lab=vtop}
C {devices/lab_pin.sym} 20 0 0 1 {lab=vtop}
T {as Np1} 120 -10 0 0 0.17 0.17 {}
C {nfet.sym} 0 100 0 0 {name=Nn2 l=80n nfin=128}
C {devices/lab_pin.sym} 20 70 0 1 {lab=outp}
C {devices/lab_pin.sym} -20 100 0 0 {lab=inn}
C {devices/lab_pin.sym} 20 130 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {lab=vss}
T {as Nn1} 120 90 0 0 0.17 0.17 {}
T {Cross-coupled keepers} 0 200 0 0 0.25 0.25 {}
C {pfet.sym} 0 300 0 0 {name=Npk1 l=80n nfin=48}
C {devices/lab_pin.sym} 20 270 0 1 {lab=outn}
C {devices/lab_pin.sym} -20 300 0 0 {lab=outp}
C {devices/lab_pin.sym} 20 330 0 1 {lab=vtop}
C {devices/lab_pin.sym} 20 300 0 1 {lab=vtop}
T {a quarter of the main inverter, enough to lock the two outputs in antiphase} 120 290 0 0 0.17 0.17 {}
C {nfet.sym} 0 400 0 0 {name=Nnk1 l=80n nfin=32}
C {devices/lab_pin.sym} 20 370 0 1 {lab=outn}
C {devices/lab_pin.sym} -20 400 0 0 {lab=outp}
C {devices/lab_pin.sym} 20 430 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {lab=vss}
T {a quarter of Nn1} 120 390 0 0 0.17 0.17 {}
C {pfet.sym} 0 500 0 0 {name=Npk2 l=80n nfin=48}
C {devices/lab_pin.sym} 20 470 0 1 {lab=outp}
C {devices/lab_pin.sym} -20 500 0 0 {lab=outn}
C {devices/lab_pin.sym} 20 530 0 1 {lab=vtop}
C {devices/lab_pin.sym} 20 500 0 1 {lab=vtop}
T {as Npk1} 120 490 0 0 0.17 0.17 {}
C {nfet.sym} 0 600 0 0 {name=Nnk2 l=80n nfin=32}
C {devices/lab_pin.sym} 20 570 0 1 {lab=outp}
C {devices/lab_pin.sym} -20 600 0 0 {lab=outn}
C {devices/lab_pin.sym} 20 630 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {lab=vss}
T {as Nnk1} 120 590 0 0 0.17 0.17 {}
T {Start-up hold} 0 700 0 0 0.25 0.25 {}
C {nfet.sym} 0 800 0 0 {name=Nnh l=20n nfin=24}
C {devices/lab_pin.sym} 20 770 0 1 {lab=outp}
C {devices/lab_pin.sym} -20 800 0 0 {lab=hold}
C {devices/lab_pin.sym} 20 830 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {lab=vss}
T {overpowers the main pmos of stage 1 so outp sits low while hold is high} 120 790 0 0 0.17 0.17 {}
C {pfet.sym} 0 900 0 0 {name=Nph l=20n nfin=48}
C {devices/lab_pin.sym} 20 870 0 1 {lab=outn}
C {devices/lab_pin.sym} -20 900 0 0 {lab=holdb}
C {devices/lab_pin.sym} 20 930 0 1 {lab=vtop}
C {devices/lab_pin.sym} 20 900 0 1 {lab=vtop}
T {pulls outn toward vtop; only stage 1, at the crossing, fights it} 120 890 0 0 0.17 0.17 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pfd.sch: TSPC phase-frequency detector with lock window
------------------------------------------------------------} -560 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -300 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -520 -280 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -520 -260 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -520 -240 0 0 {name=p4 lab=up}
C {devices/opin.sym} -520 -220 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -520 -200 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -520 -180 0 0 {name=p7 lab=dnb}
C {devices/opin.sym} -520 -160 0 0 {name=p8 lab=inside}
C {devices/iopin.sym} -520 -140 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -520 -120 0 0 {name=p10 lab=vss}
C {pfet.sym} 0 -240 0 0 {name=Nua l=20n nfin=2}
C {devices/lab_pin.sym} 20 -270 0 1 {lab=u_pa}
C {devices/lab_pin.sym} -20 -240 0 0 {lab=rr}
C {devices/lab_pin.sym} 20 -210 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 -240 0 1 {lab=vdd}
T {arms x once reset and the input are both low} 70 -210 0 0 0.17 0.17 {}
C {pfet.sym} 300 -240 0 0 {name=Nub l=20n nfin=2}
C {devices/lab_pin.sym} 320 -270 0 1 {lab=xu}
C {devices/lab_pin.sym} 280 -240 0 0 {lab=ref}
C {devices/lab_pin.sym} 320 -210 0 1 {lab=u_pa}
C {devices/lab_pin.sym} 320 -240 0 1 {lab=vdd}
T {sized with Nua} 370 -210 0 0 0.17 0.17 {}
C {nfet.sym} 600 -240 0 0 {name=Nuc l=20n nfin=2}
C {devices/lab_pin.sym} 620 -270 0 1 {lab=xu}
C {devices/lab_pin.sym} 580 -240 0 0 {lab=rr}
C {devices/lab_pin.sym} 620 -210 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 -240 0 1 {lab=vss}
T {reset discharges x} 670 -210 0 0 0.17 0.17 {}
C {pfet.sym} 900 -240 0 0 {name=Nud l=20n nfin=2}
C {devices/lab_pin.sym} 920 -270 0 1 {lab=yu}
C {devices/lab_pin.sym} 880 -240 0 0 {lab=xu}
C {devices/lab_pin.sym} 920 -210 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 -240 0 1 {lab=vdd}
T {y held high while x is low} 970 -210 0 0 0.17 0.17 {}
C {nfet.sym} 1200 -240 0 0 {name=Nue l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -270 0 1 {lab=yu}
C {devices/lab_pin.sym} 1180 -240 0 0 {lab=ref}
C {devices/lab_pin.sym} 1220 -210 0 1 {lab=u_na}
C {devices/lab_pin.sym} 1220 -240 0 1 {lab=vss}
T {rising input pulls y low while x is high} 1270 -210 0 0 0.17 0.17 {}
C {nfet.sym} 1500 -240 0 0 {name=Nuf l=20n nfin=2}
C {devices/lab_pin.sym} 1520 -270 0 1 {lab=u_na}
C {devices/lab_pin.sym} 1480 -240 0 0 {lab=xu}
C {devices/lab_pin.sym} 1520 -210 0 1 {lab=vss}
C {devices/lab_pin.sym} 1520 -240 0 1 {lab=vss}
T {sized with Nue} 1570 -210 0 0 0.17 0.17 {}
C {pfet.sym} 0 -80 0 0 {name=Nugp l=20n nfin=2}
C {devices/lab_pin.sym} 20 -110 0 1 {lab=au}
C {devices/lab_pin.sym} -20 -80 0 0 {lab=yu}
C {devices/lab_pin.sym} 20 -50 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 -80 0 1 {lab=vdd}
T {feeds the reset and window logic} 70 -50 0 0 0.17 0.17 {}
C {nfet.sym} 300 -80 0 0 {name=Nugn l=20n nfin=2}
C {devices/lab_pin.sym} 320 -110 0 1 {lab=au}
C {devices/lab_pin.sym} 280 -80 0 0 {lab=yu}
C {devices/lab_pin.sym} 320 -50 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 -80 0 1 {lab=vss}
T {sized with Nugp} 370 -50 0 0 0.17 0.17 {}
C {pfet.sym} 600 -80 0 0 {name=Nuhp l=20n nfin=6}
C {devices/lab_pin.sym} 620 -110 0 1 {lab=upb}
C {devices/lab_pin.sym} 580 -80 0 0 {lab=au}
C {devices/lab_pin.sym} 620 -50 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 -80 0 1 {lab=vdd}
T {complement output, two inversions} 670 -50 0 0 0.17 0.17 {}
C {nfet.sym} 900 -80 0 0 {name=Nuhn l=20n nfin=6}
C {devices/lab_pin.sym} 920 -110 0 1 {lab=upb}
C {devices/lab_pin.sym} 880 -80 0 0 {lab=au}
C {devices/lab_pin.sym} 920 -50 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 -80 0 1 {lab=vss}
T {sized with Nuhp} 970 -50 0 0 0.17 0.17 {}
C {nfet.sym} 1200 -80 0 0 {name=Nui l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -110 0 1 {lab=yu}
C {devices/lab_pin.sym} 1180 -80 0 0 {lab=vdd}
C {devices/lab_pin.sym} 1220 -50 0 1 {lab=tu}
C {devices/lab_pin.sym} 1220 -80 0 1 {lab=vss}
T {pass gate matches the second inversion} 1270 -50 0 0 0.17 0.17 {}
C {pfet.sym} 1500 -80 0 0 {name=Nuj l=20n nfin=2}
C {devices/lab_pin.sym} 1520 -110 0 1 {lab=yu}
C {devices/lab_pin.sym} 1480 -80 0 0 {lab=vss}
C {devices/lab_pin.sym} 1520 -50 0 1 {lab=tu}
C {devices/lab_pin.sym} 1520 -80 0 1 {lab=vdd}
T {sized with Nui} 1570 -50 0 0 0.17 0.17 {}
C {pfet.sym} 0 80 0 0 {name=Nukp l=20n nfin=6}
C {devices/lab_pin.sym} 20 50 0 1 {lab=up}
C {devices/lab_pin.sym} -20 80 0 0 {lab=tu}
C {devices/lab_pin.sym} 20 110 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 80 0 1 {lab=vdd}
T {true output, drives the switches of both pumps} 70 110 0 0 0.17 0.17 {}
C {nfet.sym} 300 80 0 0 {name=Nukn l=20n nfin=6}
C {devices/lab_pin.sym} 320 50 0 1 {lab=up}
C {devices/lab_pin.sym} 280 80 0 0 {lab=tu}
C {devices/lab_pin.sym} 320 110 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 80 0 1 {lab=vss}
T {sized with Nukp} 370 110 0 0 0.17 0.17 {}
C {pfet.sym} 600 80 0 0 {name=Nda l=20n nfin=2}
C {devices/lab_pin.sym} 620 50 0 1 {lab=d_pa}
C {devices/lab_pin.sym} 580 80 0 0 {lab=rr}
C {devices/lab_pin.sym} 620 110 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 80 0 1 {lab=vdd}
T {twin of the reference half} 670 110 0 0 0.17 0.17 {}
C {pfet.sym} 900 80 0 0 {name=Ndb l=20n nfin=2}
C {devices/lab_pin.sym} 920 50 0 1 {lab=xd}
C {devices/lab_pin.sym} 880 80 0 0 {lab=fb}
C {devices/lab_pin.sym} 920 110 0 1 {lab=d_pa}
C {devices/lab_pin.sym} 920 80 0 1 {lab=vdd}
T {sized with Nda} 970 110 0 0 0.17 0.17 {}
C {nfet.sym} 1200 80 0 0 {name=Ndc l=20n nfin=2}
C {devices/lab_pin.sym} 1220 50 0 1 {lab=xd}
C {devices/lab_pin.sym} 1180 80 0 0 {lab=rr}
C {devices/lab_pin.sym} 1220 110 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 80 0 1 {lab=vss}
T {twin of the reference half} 1270 110 0 0 0.17 0.17 {}
C {pfet.sym} 1500 80 0 0 {name=Ndd l=20n nfin=2}
C {devices/lab_pin.sym} 1520 50 0 1 {lab=yd}
C {devices/lab_pin.sym} 1480 80 0 0 {lab=xd}
C {devices/lab_pin.sym} 1520 110 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1520 80 0 1 {lab=vdd}
T {twin of the reference half} 1570 110 0 0 0.17 0.17 {}
C {nfet.sym} 0 240 0 0 {name=Nde l=20n nfin=2}
C {devices/lab_pin.sym} 20 210 0 1 {lab=yd}
C {devices/lab_pin.sym} -20 240 0 0 {lab=fb}
C {devices/lab_pin.sym} 20 270 0 1 {lab=d_na}
C {devices/lab_pin.sym} 20 240 0 1 {lab=vss}
T {twin of the reference half} 70 270 0 0 0.17 0.17 {}
C {nfet.sym} 300 240 0 0 {name=Ndf l=20n nfin=2}
C {devices/lab_pin.sym} 320 210 0 1 {lab=d_na}
C {devices/lab_pin.sym} 280 240 0 0 {lab=xd}
C {devices/lab_pin.sym} 320 270 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 240 0 1 {lab=vss}
T {sized with Nde} 370 270 0 0 0.17 0.17 {}
C {pfet.sym} 600 240 0 0 {name=Ndgp l=20n nfin=2}
C {devices/lab_pin.sym} 620 210 0 1 {lab=ad}
C {devices/lab_pin.sym} 580 240 0 0 {lab=yd}
C {devices/lab_pin.sym} 620 270 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 240 0 1 {lab=vdd}
T {twin of the reference half} 670 270 0 0 0.17 0.17 {}
C {nfet.sym} 900 240 0 0 {name=Ndgn l=20n nfin=2}
C {devices/lab_pin.sym} 920 210 0 1 {lab=ad}
C {devices/lab_pin.sym} 880 240 0 0 {lab=yd}
C {devices/lab_pin.sym} 920 270 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 240 0 1 {lab=vss}
T {sized with Ndgp} 970 270 0 0 0.17 0.17 {}
C {pfet.sym} 1200 240 0 0 {name=Ndhp l=20n nfin=6}
C {devices/lab_pin.sym} 1220 210 0 1 {lab=dnb}
C {devices/lab_pin.sym} 1180 240 0 0 {lab=ad}
C {devices/lab_pin.sym} 1220 270 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 240 0 1 {lab=vdd}
T {twin of the reference half} 1270 270 0 0 0.17 0.17 {}
C {nfet.sym} 1500 240 0 0 {name=Ndhn l=20n nfin=6}
C {devices/lab_pin.sym} 1520 210 0 1 {lab=dnb}
C {devices/lab_pin.sym} 1480 240 0 0 {lab=ad}
C {devices/lab_pin.sym} 1520 270 0 1 {lab=vss}
C {devices/lab_pin.sym} 1520 240 0 1 {lab=vss}
T {sized with Ndhp} 1570 270 0 0 0.17 0.17 {}
C {nfet.sym} 0 400 0 0 {name=Ndi l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 1 {lab=yd}
C {devices/lab_pin.sym} -20 400 0 0 {lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {lab=td}
C {devices/lab_pin.sym} 20 400 0 1 {lab=vss}
T {twin of the reference half} 70 430 0 0 0.17 0.17 {}
C {pfet.sym} 300 400 0 0 {name=Ndj l=20n nfin=2}
C {devices/lab_pin.sym} 320 370 0 1 {lab=yd}
C {devices/lab_pin.sym} 280 400 0 0 {lab=vss}
C {devices/lab_pin.sym} 320 430 0 1 {lab=td}
C {devices/lab_pin.sym} 320 400 0 1 {lab=vdd}
T {sized with Ndi} 370 430 0 0 0.17 0.17 {}
C {pfet.sym} 600 400 0 0 {name=Ndkp l=20n nfin=6}
C {devices/lab_pin.sym} 620 370 0 1 {lab=dn}
C {devices/lab_pin.sym} 580 400 0 0 {lab=td}
C {devices/lab_pin.sym} 620 430 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 400 0 1 {lab=vdd}
T {twin of the reference half} 670 430 0 0 0.17 0.17 {}
C {nfet.sym} 900 400 0 0 {name=Ndkn l=20n nfin=6}
C {devices/lab_pin.sym} 920 370 0 1 {lab=dn}
C {devices/lab_pin.sym} 880 400 0 0 {lab=td}
C {devices/lab_pin.sym} 920 430 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 400 0 1 {lab=vss}
T {sized with Ndkp} 970 430 0 0 0.17 0.17 {}
C {pfet.sym} 1200 400 0 0 {name=Nrsp l=20n nfin=1}
C {devices/lab_pin.sym} 1220 370 0 1 {lab=rstb}
C {devices/lab_pin.sym} 1180 400 0 0 {lab=rst}
C {devices/lab_pin.sym} 1220 430 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 1 {lab=vdd}
T {minimum, rst is static} 1270 430 0 0 0.17 0.17 {}
C {nfet.sym} 1500 400 0 0 {name=Nrsn l=20n nfin=1}
C {devices/lab_pin.sym} 1520 370 0 1 {lab=rstb}
C {devices/lab_pin.sym} 1480 400 0 0 {lab=rst}
C {devices/lab_pin.sym} 1520 430 0 1 {lab=vss}
C {devices/lab_pin.sym} 1520 400 0 1 {lab=vss}
T {sized with Nrsp} 1570 430 0 0 0.17 0.17 {}
C {pfet.sym} 0 560 0 0 {name=Nr1p1 l=20n nfin=1}
C {devices/lab_pin.sym} 20 530 0 1 {lab=rn0}
C {devices/lab_pin.sym} -20 560 0 0 {lab=au}
C {devices/lab_pin.sym} 20 590 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 560 0 1 {lab=vdd}
T {nand of the two flops} 70 590 0 0 0.17 0.17 {}
C {pfet.sym} 300 560 0 0 {name=Nr1p2 l=20n nfin=1}
C {devices/lab_pin.sym} 320 530 0 1 {lab=rn0}
C {devices/lab_pin.sym} 280 560 0 0 {lab=ad}
C {devices/lab_pin.sym} 320 590 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 560 0 1 {lab=vdd}
T {sized with Nr1p1} 370 590 0 0 0.17 0.17 {}
C {nfet.sym} 600 560 0 0 {name=Nr1n1 l=20n nfin=2}
C {devices/lab_pin.sym} 620 530 0 1 {lab=rn0}
C {devices/lab_pin.sym} 580 560 0 0 {lab=au}
C {devices/lab_pin.sym} 620 590 0 1 {lab=rx}
C {devices/lab_pin.sym} 620 560 0 1 {lab=vss}
T {sized with Nr1p1} 670 590 0 0 0.17 0.17 {}
C {nfet.sym} 900 560 0 0 {name=Nr1n2 l=20n nfin=2}
C {devices/lab_pin.sym} 920 530 0 1 {lab=rx}
C {devices/lab_pin.sym} 880 560 0 0 {lab=ad}
C {devices/lab_pin.sym} 920 590 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 560 0 1 {lab=vss}
T {sized with Nr1p1} 970 590 0 0 0.17 0.17 {}
C {pfet.sym} 1200 560 0 0 {name=Nr2p1 l=20n nfin=2}
C {devices/lab_pin.sym} 1220 530 0 1 {lab=rr}
C {devices/lab_pin.sym} 1180 560 0 0 {lab=rnr}
C {devices/lab_pin.sym} 1220 590 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 560 0 1 {lab=vdd}
T {rr is the delayed and or rst} 1270 590 0 0 0.17 0.17 {}
C {pfet.sym} 1500 560 0 0 {name=Nr2p2 l=20n nfin=2}
C {devices/lab_pin.sym} 1520 530 0 1 {lab=rr}
C {devices/lab_pin.sym} 1480 560 0 0 {lab=rstb}
C {devices/lab_pin.sym} 1520 590 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1520 560 0 1 {lab=vdd}
T {sized with Nr2p1} 1570 590 0 0 0.17 0.17 {}
C {nfet.sym} 0 720 0 0 {name=Nr2n1 l=20n nfin=2}
C {devices/lab_pin.sym} 20 690 0 1 {lab=rr}
C {devices/lab_pin.sym} -20 720 0 0 {lab=rnr}
C {devices/lab_pin.sym} 20 750 0 1 {lab=ry}
C {devices/lab_pin.sym} 20 720 0 1 {lab=vss}
T {sized with Nr2p1} 70 750 0 0 0.17 0.17 {}
C {nfet.sym} 300 720 0 0 {name=Nr2n2 l=20n nfin=2}
C {devices/lab_pin.sym} 320 690 0 1 {lab=ry}
C {devices/lab_pin.sym} 280 720 0 0 {lab=rstb}
C {devices/lab_pin.sym} 320 750 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 720 0 1 {lab=vss}
T {sized with Nr2p1} 370 750 0 0 0.17 0.17 {}
C {pfet.sym} 600 720 0 0 {name=Nw1p1 l=20n nfin=1}
C {devices/lab_pin.sym} 620 690 0 1 {lab=wp}
C {devices/lab_pin.sym} 580 720 0 0 {lab=tu}
C {devices/lab_pin.sym} 620 750 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 720 0 1 {lab=vdd}
T {nand of the complements, high once either flop is set} 670 750 0 0 0.17 0.17 {}
C {pfet.sym} 900 720 0 0 {name=Nw1p2 l=20n nfin=1}
C {devices/lab_pin.sym} 920 690 0 1 {lab=wp}
C {devices/lab_pin.sym} 880 720 0 0 {lab=td}
C {devices/lab_pin.sym} 920 750 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 720 0 1 {lab=vdd}
T {sized with Nw1p1} 970 750 0 0 0.17 0.17 {}
C {nfet.sym} 1200 720 0 0 {name=Nw1n1 l=20n nfin=1}
C {devices/lab_pin.sym} 1220 690 0 1 {lab=wp}
C {devices/lab_pin.sym} 1180 720 0 0 {lab=tu}
C {devices/lab_pin.sym} 1220 750 0 1 {lab=wq}
C {devices/lab_pin.sym} 1220 720 0 1 {lab=vss}
T {sized with Nw1p1} 1270 750 0 0 0.17 0.17 {}
C {nfet.sym} 1500 720 0 0 {name=Nw1n2 l=20n nfin=1}
C {devices/lab_pin.sym} 1520 690 0 1 {lab=wq}
C {devices/lab_pin.sym} 1480 720 0 0 {lab=td}
C {devices/lab_pin.sym} 1520 750 0 1 {lab=vss}
C {devices/lab_pin.sym} 1520 720 0 1 {lab=vss}
T {sized with Nw1p1} 1570 750 0 0 0.17 0.17 {}
C {pfet.sym} 0 880 0 0 {name=Nw2a l=20n nfin=1}
C {devices/lab_pin.sym} 20 850 0 1 {lab=w_pa}
C {devices/lab_pin.sym} -20 880 0 0 {lab=ck}
C {devices/lab_pin.sym} 20 910 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 880 0 1 {lab=vdd}
T {one-shot, set by the first edge and cleared by ck, so a narrow pulse is never lost in the delay line} 70 910 0 0 0.17 0.17 {}
C {pfet.sym} 300 880 0 0 {name=Nw2b l=20n nfin=1}
C {devices/lab_pin.sym} 320 850 0 1 {lab=wx}
C {devices/lab_pin.sym} 280 880 0 0 {lab=wp}
C {devices/lab_pin.sym} 320 910 0 1 {lab=w_pa}
C {devices/lab_pin.sym} 320 880 0 1 {lab=vdd}
T {sized with Nw2a} 370 910 0 0 0.17 0.17 {}
C {nfet.sym} 600 880 0 0 {name=Nw2c l=20n nfin=1}
C {devices/lab_pin.sym} 620 850 0 1 {lab=wx}
C {devices/lab_pin.sym} 580 880 0 0 {lab=ck}
C {devices/lab_pin.sym} 620 910 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 880 0 1 {lab=vss}
T {sized with Nw2a} 670 910 0 0 0.17 0.17 {}
C {pfet.sym} 900 880 0 0 {name=Nw2d l=20n nfin=1}
C {devices/lab_pin.sym} 920 850 0 1 {lab=wy}
C {devices/lab_pin.sym} 880 880 0 0 {lab=wx}
C {devices/lab_pin.sym} 920 910 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 880 0 1 {lab=vdd}
T {sized with Nw2a} 970 910 0 0 0.17 0.17 {}
C {nfet.sym} 1200 880 0 0 {name=Nw2e l=20n nfin=2}
C {devices/lab_pin.sym} 1220 850 0 1 {lab=wy}
C {devices/lab_pin.sym} 1180 880 0 0 {lab=wp}
C {devices/lab_pin.sym} 1220 910 0 1 {lab=w_na}
C {devices/lab_pin.sym} 1220 880 0 1 {lab=vss}
T {sized with Nw2a} 1270 910 0 0 0.17 0.17 {}
C {nfet.sym} 1500 880 0 0 {name=Nw2f l=20n nfin=2}
C {devices/lab_pin.sym} 1520 850 0 1 {lab=w_na}
C {devices/lab_pin.sym} 1480 880 0 0 {lab=wx}
C {devices/lab_pin.sym} 1520 910 0 1 {lab=vss}
C {devices/lab_pin.sym} 1520 880 0 1 {lab=vss}
T {sized with Nw2a} 1570 910 0 0 0.17 0.17 {}
C {pfet.sym} 0 1040 0 0 {name=Nw2k l=40n nfin=1}
C {devices/lab_pin.sym} 20 1010 0 1 {lab=wy}
C {devices/lab_pin.sym} -20 1040 0 0 {lab=wn0}
C {devices/lab_pin.sym} 20 1070 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 1 {lab=vdd}
T {weak keeper gives the one-shot a defined idle state} 70 1070 0 0 0.17 0.17 {}
C {pfet.sym} 300 1040 0 0 {name=Nw3p l=20n nfin=1}
C {devices/lab_pin.sym} 320 1010 0 1 {lab=wn0}
C {devices/lab_pin.sym} 280 1040 0 0 {lab=wy}
C {devices/lab_pin.sym} 320 1070 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 1040 0 1 {lab=vdd}
T {minimum, drives the delay line} 370 1070 0 0 0.17 0.17 {}
C {nfet.sym} 600 1040 0 0 {name=Nw3n l=20n nfin=1}
C {devices/lab_pin.sym} 620 1010 0 1 {lab=wn0}
C {devices/lab_pin.sym} 580 1040 0 0 {lab=wy}
C {devices/lab_pin.sym} 620 1070 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 1040 0 1 {lab=vss}
T {sized with Nw3p} 670 1070 0 0 0.17 0.17 {}
C {pfet.sym} 900 1040 0 0 {name=Nwd0p0 l=40n nfin=1}
C {devices/lab_pin.sym} 920 1010 0 1 {lab=wd0_p0}
C {devices/lab_pin.sym} 880 1040 0 0 {lab=wn0}
C {devices/lab_pin.sym} 920 1070 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 1040 0 1 {lab=vdd}
T {window delay sets the lock threshold} 970 1070 0 0 0.17 0.17 {}
C {pfet.sym} 1200 1040 0 0 {name=Nwd0p1 l=40n nfin=1}
C {devices/lab_pin.sym} 1220 1010 0 1 {lab=wd0_p1}
C {devices/lab_pin.sym} 1180 1040 0 0 {lab=wn0}
C {devices/lab_pin.sym} 1220 1070 0 1 {lab=wd0_p0}
C {devices/lab_pin.sym} 1220 1040 0 1 {lab=vdd}
T {sized with Nwd0p0} 1270 1070 0 0 0.17 0.17 {}
C {pfet.sym} 1500 1040 0 0 {name=Nwd0p2 l=40n nfin=1}
C {devices/lab_pin.sym} 1520 1010 0 1 {lab=wn1}
C {devices/lab_pin.sym} 1480 1040 0 0 {lab=wn0}
C {devices/lab_pin.sym} 1520 1070 0 1 {lab=wd0_p1}
C {devices/lab_pin.sym} 1520 1040 0 1 {lab=vdd}
T {sized with Nwd0p0} 1570 1070 0 0 0.17 0.17 {}
C {nfet.sym} 0 1200 0 0 {name=Nwd0n0 l=40n nfin=1}
C {devices/lab_pin.sym} 20 1170 0 1 {lab=wd0_n0}
C {devices/lab_pin.sym} -20 1200 0 0 {lab=wn0}
C {devices/lab_pin.sym} 20 1230 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {lab=vss}
T {sized with Nwd0p0} 70 1230 0 0 0.17 0.17 {}
C {nfet.sym} 300 1200 0 0 {name=Nwd0n1 l=40n nfin=1}
C {devices/lab_pin.sym} 320 1170 0 1 {lab=wd0_n1}
C {devices/lab_pin.sym} 280 1200 0 0 {lab=wn0}
C {devices/lab_pin.sym} 320 1230 0 1 {lab=wd0_n0}
C {devices/lab_pin.sym} 320 1200 0 1 {lab=vss}
T {sized with Nwd0p0} 370 1230 0 0 0.17 0.17 {}
C {nfet.sym} 600 1200 0 0 {name=Nwd0n2 l=40n nfin=1}
C {devices/lab_pin.sym} 620 1170 0 1 {lab=wn1}
C {devices/lab_pin.sym} 580 1200 0 0 {lab=wn0}
C {devices/lab_pin.sym} 620 1230 0 1 {lab=wd0_n1}
C {devices/lab_pin.sym} 620 1200 0 1 {lab=vss}
T {sized with Nwd0p0} 670 1230 0 0 0.17 0.17 {}
C {pfet.sym} 900 1200 0 0 {name=Nwd1p0 l=40n nfin=1}
C {devices/lab_pin.sym} 920 1170 0 1 {lab=wd1_p0}
C {devices/lab_pin.sym} 880 1200 0 0 {lab=wn1}
C {devices/lab_pin.sym} 920 1230 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 1200 0 1 {lab=vdd}
T {sized with Nwd0p0} 970 1230 0 0 0.17 0.17 {}
C {pfet.sym} 1200 1200 0 0 {name=Nwd1p1 l=40n nfin=1}
C {devices/lab_pin.sym} 1220 1170 0 1 {lab=wd1_p1}
C {devices/lab_pin.sym} 1180 1200 0 0 {lab=wn1}
C {devices/lab_pin.sym} 1220 1230 0 1 {lab=wd1_p0}
C {devices/lab_pin.sym} 1220 1200 0 1 {lab=vdd}
T {sized with Nwd0p0} 1270 1230 0 0 0.17 0.17 {}
C {pfet.sym} 1500 1200 0 0 {name=Nwd1p2 l=40n nfin=1}
C {devices/lab_pin.sym} 1520 1170 0 1 {lab=wn2}
C {devices/lab_pin.sym} 1480 1200 0 0 {lab=wn1}
C {devices/lab_pin.sym} 1520 1230 0 1 {lab=wd1_p1}
C {devices/lab_pin.sym} 1520 1200 0 1 {lab=vdd}
T {sized with Nwd0p0} 1570 1230 0 0 0.17 0.17 {}
C {nfet.sym} 0 1360 0 0 {name=Nwd1n0 l=40n nfin=1}
C {devices/lab_pin.sym} 20 1330 0 1 {lab=wd1_n0}
C {devices/lab_pin.sym} -20 1360 0 0 {lab=wn1}
C {devices/lab_pin.sym} 20 1390 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1360 0 1 {lab=vss}
T {sized with Nwd0p0} 70 1390 0 0 0.17 0.17 {}
C {nfet.sym} 300 1360 0 0 {name=Nwd1n1 l=40n nfin=1}
C {devices/lab_pin.sym} 320 1330 0 1 {lab=wd1_n1}
C {devices/lab_pin.sym} 280 1360 0 0 {lab=wn1}
C {devices/lab_pin.sym} 320 1390 0 1 {lab=wd1_n0}
C {devices/lab_pin.sym} 320 1360 0 1 {lab=vss}
T {sized with Nwd0p0} 370 1390 0 0 0.17 0.17 {}
C {nfet.sym} 600 1360 0 0 {name=Nwd1n2 l=40n nfin=1}
C {devices/lab_pin.sym} 620 1330 0 1 {lab=wn2}
C {devices/lab_pin.sym} 580 1360 0 0 {lab=wn1}
C {devices/lab_pin.sym} 620 1390 0 1 {lab=wd1_n1}
C {devices/lab_pin.sym} 620 1360 0 1 {lab=vss}
T {sized with Nwd0p0} 670 1390 0 0 0.17 0.17 {}
C {pfet.sym} 900 1360 0 0 {name=Nwd2p0 l=40n nfin=1}
C {devices/lab_pin.sym} 920 1330 0 1 {lab=wd2_p0}
C {devices/lab_pin.sym} 880 1360 0 0 {lab=wn2}
C {devices/lab_pin.sym} 920 1390 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 1360 0 1 {lab=vdd}
T {sized with Nwd0p0} 970 1390 0 0 0.17 0.17 {}
C {pfet.sym} 1200 1360 0 0 {name=Nwd2p1 l=40n nfin=1}
C {devices/lab_pin.sym} 1220 1330 0 1 {lab=wn3}
C {devices/lab_pin.sym} 1180 1360 0 0 {lab=wn2}
C {devices/lab_pin.sym} 1220 1390 0 1 {lab=wd2_p0}
C {devices/lab_pin.sym} 1220 1360 0 1 {lab=vdd}
T {sized with Nwd0p0} 1270 1390 0 0 0.17 0.17 {}
C {nfet.sym} 1500 1360 0 0 {name=Nwd2n0 l=40n nfin=1}
C {devices/lab_pin.sym} 1520 1330 0 1 {lab=wd2_n0}
C {devices/lab_pin.sym} 1480 1360 0 0 {lab=wn2}
C {devices/lab_pin.sym} 1520 1390 0 1 {lab=vss}
C {devices/lab_pin.sym} 1520 1360 0 1 {lab=vss}
T {sized with Nwd0p0} 1570 1390 0 0 0.17 0.17 {}
C {nfet.sym} 0 1520 0 0 {name=Nwd2n1 l=40n nfin=1}
C {devices/lab_pin.sym} 20 1490 0 1 {lab=wn3}
C {devices/lab_pin.sym} -20 1520 0 0 {lab=wn2}
C {devices/lab_pin.sym} 20 1550 0 1 {lab=wd2_n0}
C {devices/lab_pin.sym} 20 1520 0 1 {lab=vss}
T {sized with Nwd0p0} 70 1550 0 0 0.17 0.17 {}
C {pfet.sym} 300 1520 0 0 {name=Nwd3p0 l=40n nfin=1}
C {devices/lab_pin.sym} 320 1490 0 1 {lab=wd3_p0}
C {devices/lab_pin.sym} 280 1520 0 0 {lab=wn3}
C {devices/lab_pin.sym} 320 1550 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 1520 0 1 {lab=vdd}
T {sized with Nwd0p0} 370 1550 0 0 0.17 0.17 {}
C {pfet.sym} 600 1520 0 0 {name=Nwd3p1 l=40n nfin=1}
C {devices/lab_pin.sym} 620 1490 0 1 {lab=ck}
C {devices/lab_pin.sym} 580 1520 0 0 {lab=wn3}
C {devices/lab_pin.sym} 620 1550 0 1 {lab=wd3_p0}
C {devices/lab_pin.sym} 620 1520 0 1 {lab=vdd}
T {sized with Nwd0p0} 670 1550 0 0 0.17 0.17 {}
C {nfet.sym} 900 1520 0 0 {name=Nwd3n0 l=40n nfin=1}
C {devices/lab_pin.sym} 920 1490 0 1 {lab=wd3_n0}
C {devices/lab_pin.sym} 880 1520 0 0 {lab=wn3}
C {devices/lab_pin.sym} 920 1550 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 1520 0 1 {lab=vss}
T {sized with Nwd0p0} 970 1550 0 0 0.17 0.17 {}
C {nfet.sym} 1200 1520 0 0 {name=Nwd3n1 l=40n nfin=1}
C {devices/lab_pin.sym} 1220 1490 0 1 {lab=ck}
C {devices/lab_pin.sym} 1180 1520 0 0 {lab=wn3}
C {devices/lab_pin.sym} 1220 1550 0 1 {lab=wd3_n0}
C {devices/lab_pin.sym} 1220 1520 0 1 {lab=vss}
T {sized with Nwd0p0} 1270 1550 0 0 0.17 0.17 {}
C {pfet.sym} 1500 1520 0 0 {name=Nwcp l=20n nfin=1}
C {devices/lab_pin.sym} 1520 1490 0 1 {lab=ckb}
C {devices/lab_pin.sym} 1480 1520 0 0 {lab=ck}
C {devices/lab_pin.sym} 1520 1550 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1520 1520 0 1 {lab=vdd}
T {local clock complement for the flop} 1570 1550 0 0 0.17 0.17 {}
C {nfet.sym} 0 1680 0 0 {name=Nwcn l=20n nfin=1}
C {devices/lab_pin.sym} 20 1650 0 1 {lab=ckb}
C {devices/lab_pin.sym} -20 1680 0 0 {lab=ck}
C {devices/lab_pin.sym} 20 1710 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1680 0 1 {lab=vss}
T {sized with Nwcp} 70 1710 0 0 0.17 0.17 {}
C {nfet.sym} 300 1680 0 0 {name=Nx1 l=20n nfin=1}
C {devices/lab_pin.sym} 320 1650 0 1 {lab=xn}
C {devices/lab_pin.sym} 280 1680 0 0 {lab=au}
C {devices/lab_pin.sym} 320 1710 0 1 {lab=xa}
C {devices/lab_pin.sym} 320 1680 0 1 {lab=vss}
T {xnor, high when up and dn agree} 370 1710 0 0 0.17 0.17 {}
C {nfet.sym} 600 1680 0 0 {name=Nx2 l=20n nfin=1}
C {devices/lab_pin.sym} 620 1650 0 1 {lab=xa}
C {devices/lab_pin.sym} 580 1680 0 0 {lab=td}
C {devices/lab_pin.sym} 620 1710 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 1680 0 1 {lab=vss}
T {sized with Nx1} 670 1710 0 0 0.17 0.17 {}
C {nfet.sym} 900 1680 0 0 {name=Nx3 l=20n nfin=1}
C {devices/lab_pin.sym} 920 1650 0 1 {lab=xn}
C {devices/lab_pin.sym} 880 1680 0 0 {lab=tu}
C {devices/lab_pin.sym} 920 1710 0 1 {lab=xb}
C {devices/lab_pin.sym} 920 1680 0 1 {lab=vss}
T {sized with Nx1} 970 1710 0 0 0.17 0.17 {}
C {nfet.sym} 1200 1680 0 0 {name=Nx4 l=20n nfin=1}
C {devices/lab_pin.sym} 1220 1650 0 1 {lab=xb}
C {devices/lab_pin.sym} 1180 1680 0 0 {lab=ad}
C {devices/lab_pin.sym} 1220 1710 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 1680 0 1 {lab=vss}
T {sized with Nx1} 1270 1710 0 0 0.17 0.17 {}
C {pfet.sym} 1500 1680 0 0 {name=Nx5 l=20n nfin=1}
C {devices/lab_pin.sym} 1520 1650 0 1 {lab=xc}
C {devices/lab_pin.sym} 1480 1680 0 0 {lab=au}
C {devices/lab_pin.sym} 1520 1710 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1520 1680 0 1 {lab=vdd}
T {sized with Nx1} 1570 1710 0 0 0.17 0.17 {}
C {pfet.sym} 0 1840 0 0 {name=Nx6 l=20n nfin=1}
C {devices/lab_pin.sym} 20 1810 0 1 {lab=xc}
C {devices/lab_pin.sym} -20 1840 0 0 {lab=td}
C {devices/lab_pin.sym} 20 1870 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 1840 0 1 {lab=vdd}
T {sized with Nx1} 70 1870 0 0 0.17 0.17 {}
C {pfet.sym} 300 1840 0 0 {name=Nx7 l=20n nfin=1}
C {devices/lab_pin.sym} 320 1810 0 1 {lab=xn}
C {devices/lab_pin.sym} 280 1840 0 0 {lab=tu}
C {devices/lab_pin.sym} 320 1870 0 1 {lab=xc}
C {devices/lab_pin.sym} 320 1840 0 1 {lab=vdd}
T {sized with Nx1} 370 1870 0 0 0.17 0.17 {}
C {pfet.sym} 600 1840 0 0 {name=Nx8 l=20n nfin=1}
C {devices/lab_pin.sym} 620 1810 0 1 {lab=xn}
C {devices/lab_pin.sym} 580 1840 0 0 {lab=ad}
C {devices/lab_pin.sym} 620 1870 0 1 {lab=xc}
C {devices/lab_pin.sym} 620 1840 0 1 {lab=vdd}
T {sized with Nx1} 670 1870 0 0 0.17 0.17 {}
C {nfet.sym} 900 1840 0 0 {name=Nf1n l=20n nfin=1}
C {devices/lab_pin.sym} 920 1810 0 1 {lab=xn}
C {devices/lab_pin.sym} 880 1840 0 0 {lab=ckb}
C {devices/lab_pin.sym} 920 1870 0 1 {lab=m1}
C {devices/lab_pin.sym} 920 1840 0 1 {lab=vss}
T {master open while ck is low} 970 1870 0 0 0.17 0.17 {}
C {pfet.sym} 1200 1840 0 0 {name=Nf1p l=20n nfin=1}
C {devices/lab_pin.sym} 1220 1810 0 1 {lab=xn}
C {devices/lab_pin.sym} 1180 1840 0 0 {lab=ck}
C {devices/lab_pin.sym} 1220 1870 0 1 {lab=m1}
C {devices/lab_pin.sym} 1220 1840 0 1 {lab=vdd}
T {sized with Nf1n} 1270 1870 0 0 0.17 0.17 {}
C {pfet.sym} 1500 1840 0 0 {name=Nf2p1 l=20n nfin=1}
C {devices/lab_pin.sym} 1520 1810 0 1 {lab=m2}
C {devices/lab_pin.sym} 1480 1840 0 0 {lab=m1}
C {devices/lab_pin.sym} 1520 1870 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1520 1840 0 1 {lab=vdd}
T {nand forces m2 high in reset} 1570 1870 0 0 0.17 0.17 {}
C {pfet.sym} 0 2000 0 0 {name=Nf2p2 l=20n nfin=1}
C {devices/lab_pin.sym} 20 1970 0 1 {lab=m2}
C {devices/lab_pin.sym} -20 2000 0 0 {lab=rstb}
C {devices/lab_pin.sym} 20 2030 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 1 {lab=vdd}
T {sized with Nf2p1} 70 2030 0 0 0.17 0.17 {}
C {nfet.sym} 300 2000 0 0 {name=Nf2n1 l=20n nfin=2}
C {devices/lab_pin.sym} 320 1970 0 1 {lab=m2}
C {devices/lab_pin.sym} 280 2000 0 0 {lab=m1}
C {devices/lab_pin.sym} 320 2030 0 1 {lab=mx}
C {devices/lab_pin.sym} 320 2000 0 1 {lab=vss}
T {sized with Nf2p1} 370 2030 0 0 0.17 0.17 {}
C {nfet.sym} 600 2000 0 0 {name=Nf2n2 l=20n nfin=2}
C {devices/lab_pin.sym} 620 1970 0 1 {lab=mx}
C {devices/lab_pin.sym} 580 2000 0 0 {lab=rstb}
C {devices/lab_pin.sym} 620 2030 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 2000 0 1 {lab=vss}
T {sized with Nf2p1} 670 2030 0 0 0.17 0.17 {}
C {pfet.sym} 900 2000 0 0 {name=Nmfp1 l=20n nfin=1}
C {devices/lab_pin.sym} 920 1970 0 1 {lab=mf_p}
C {devices/lab_pin.sym} 880 2000 0 0 {lab=m2}
C {devices/lab_pin.sym} 920 2030 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 2000 0 1 {lab=vdd}
T {master keeper} 970 2030 0 0 0.17 0.17 {}
C {pfet.sym} 1200 2000 0 0 {name=Nmfp2 l=20n nfin=1}
C {devices/lab_pin.sym} 1220 1970 0 1 {lab=m1}
C {devices/lab_pin.sym} 1180 2000 0 0 {lab=ckb}
C {devices/lab_pin.sym} 1220 2030 0 1 {lab=mf_p}
C {devices/lab_pin.sym} 1220 2000 0 1 {lab=vdd}
T {sized with Nmfp1} 1270 2030 0 0 0.17 0.17 {}
C {nfet.sym} 1500 2000 0 0 {name=Nmfn2 l=20n nfin=1}
C {devices/lab_pin.sym} 1520 1970 0 1 {lab=m1}
C {devices/lab_pin.sym} 1480 2000 0 0 {lab=ck}
C {devices/lab_pin.sym} 1520 2030 0 1 {lab=mf_n}
C {devices/lab_pin.sym} 1520 2000 0 1 {lab=vss}
T {sized with Nmfp1} 1570 2030 0 0 0.17 0.17 {}
C {nfet.sym} 0 2160 0 0 {name=Nmfn1 l=20n nfin=1}
C {devices/lab_pin.sym} 20 2130 0 1 {lab=mf_n}
C {devices/lab_pin.sym} -20 2160 0 0 {lab=m2}
C {devices/lab_pin.sym} 20 2190 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 2160 0 1 {lab=vss}
T {sized with Nmfp1} 70 2190 0 0 0.17 0.17 {}
C {nfet.sym} 300 2160 0 0 {name=Nf3n l=20n nfin=1}
C {devices/lab_pin.sym} 320 2130 0 1 {lab=m2}
C {devices/lab_pin.sym} 280 2160 0 0 {lab=ck}
C {devices/lab_pin.sym} 320 2190 0 1 {lab=s1}
C {devices/lab_pin.sym} 320 2160 0 1 {lab=vss}
T {slave open while ck is high} 370 2190 0 0 0.17 0.17 {}
C {pfet.sym} 600 2160 0 0 {name=Nf3p l=20n nfin=1}
C {devices/lab_pin.sym} 620 2130 0 1 {lab=m2}
C {devices/lab_pin.sym} 580 2160 0 0 {lab=ckb}
C {devices/lab_pin.sym} 620 2190 0 1 {lab=s1}
C {devices/lab_pin.sym} 620 2160 0 1 {lab=vdd}
T {sized with Nf3n} 670 2190 0 0 0.17 0.17 {}
C {pfet.sym} 900 2160 0 0 {name=Nf4p1 l=20n nfin=2}
C {devices/lab_pin.sym} 920 2130 0 1 {lab=qx}
C {devices/lab_pin.sym} 880 2160 0 0 {lab=s1}
C {devices/lab_pin.sym} 920 2190 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 2160 0 1 {lab=vdd}
T {nor holds inside low in reset} 970 2190 0 0 0.17 0.17 {}
C {pfet.sym} 1200 2160 0 0 {name=Nf4p2 l=20n nfin=2}
C {devices/lab_pin.sym} 1220 2130 0 1 {lab=inside}
C {devices/lab_pin.sym} 1180 2160 0 0 {lab=rst}
C {devices/lab_pin.sym} 1220 2190 0 1 {lab=qx}
C {devices/lab_pin.sym} 1220 2160 0 1 {lab=vdd}
T {sized with Nf4p1} 1270 2190 0 0 0.17 0.17 {}
C {nfet.sym} 1500 2160 0 0 {name=Nf4n1 l=20n nfin=1}
C {devices/lab_pin.sym} 1520 2130 0 1 {lab=inside}
C {devices/lab_pin.sym} 1480 2160 0 0 {lab=s1}
C {devices/lab_pin.sym} 1520 2190 0 1 {lab=vss}
C {devices/lab_pin.sym} 1520 2160 0 1 {lab=vss}
T {sized with Nf4p1} 1570 2190 0 0 0.17 0.17 {}
C {nfet.sym} 0 2320 0 0 {name=Nf4n2 l=20n nfin=1}
C {devices/lab_pin.sym} 20 2290 0 1 {lab=inside}
C {devices/lab_pin.sym} -20 2320 0 0 {lab=rst}
C {devices/lab_pin.sym} 20 2350 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 2320 0 1 {lab=vss}
T {sized with Nf4p1} 70 2350 0 0 0.17 0.17 {}
C {pfet.sym} 300 2320 0 0 {name=Nsfp1 l=20n nfin=1}
C {devices/lab_pin.sym} 320 2290 0 1 {lab=sf_p}
C {devices/lab_pin.sym} 280 2320 0 0 {lab=inside}
C {devices/lab_pin.sym} 320 2350 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 2320 0 1 {lab=vdd}
T {slave keeper} 370 2350 0 0 0.17 0.17 {}
C {pfet.sym} 600 2320 0 0 {name=Nsfp2 l=20n nfin=1}
C {devices/lab_pin.sym} 620 2290 0 1 {lab=s1}
C {devices/lab_pin.sym} 580 2320 0 0 {lab=ck}
C {devices/lab_pin.sym} 620 2350 0 1 {lab=sf_p}
C {devices/lab_pin.sym} 620 2320 0 1 {lab=vdd}
T {sized with Nsfp1} 670 2350 0 0 0.17 0.17 {}
C {nfet.sym} 900 2320 0 0 {name=Nsfn2 l=20n nfin=1}
C {devices/lab_pin.sym} 920 2290 0 1 {lab=s1}
C {devices/lab_pin.sym} 880 2320 0 0 {lab=ckb}
C {devices/lab_pin.sym} 920 2350 0 1 {lab=sf_n}
C {devices/lab_pin.sym} 920 2320 0 1 {lab=vss}
T {sized with Nsfp1} 970 2350 0 0 0.17 0.17 {}
C {nfet.sym} 1200 2320 0 0 {name=Nsfn1 l=20n nfin=1}
C {devices/lab_pin.sym} 1220 2290 0 1 {lab=sf_n}
C {devices/lab_pin.sym} 1180 2320 0 0 {lab=inside}
C {devices/lab_pin.sym} 1220 2350 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 2320 0 1 {lab=vss}
T {sized with Nsfp1} 1270 2350 0 0 0.17 0.17 {}
C {devices/capa.sym} 0 2560 0 0 {name=C1 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 2530 0 0 {lab=u_pa}
C {devices/lab_pin.sym} 0 2590 0 0 {lab=vss}
T {wire} 20 2595 0 0 0.17 0.17 {}
C {devices/capa.sym} 160 2560 0 0 {name=C2 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 2530 0 0 {lab=xu}
C {devices/lab_pin.sym} 160 2590 0 0 {lab=vss}
C {devices/capa.sym} 320 2560 0 0 {name=C3 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 2530 0 0 {lab=yu}
C {devices/lab_pin.sym} 320 2590 0 0 {lab=vss}
C {devices/capa.sym} 480 2560 0 0 {name=C4 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 2530 0 0 {lab=u_na}
C {devices/lab_pin.sym} 480 2590 0 0 {lab=vss}
C {devices/capa.sym} 640 2560 0 0 {name=C5 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 2530 0 0 {lab=au}
C {devices/lab_pin.sym} 640 2590 0 0 {lab=vss}
C {devices/capa.sym} 800 2560 0 0 {name=C6 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 2530 0 0 {lab=tu}
C {devices/lab_pin.sym} 800 2590 0 0 {lab=vss}
C {devices/capa.sym} 960 2560 0 0 {name=C7 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 2530 0 0 {lab=d_pa}
C {devices/lab_pin.sym} 960 2590 0 0 {lab=vss}
C {devices/capa.sym} 1120 2560 0 0 {name=C8 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1120 2530 0 0 {lab=xd}
C {devices/lab_pin.sym} 1120 2590 0 0 {lab=vss}
C {devices/capa.sym} 0 2700 0 0 {name=C9 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 2670 0 0 {lab=yd}
C {devices/lab_pin.sym} 0 2730 0 0 {lab=vss}
C {devices/capa.sym} 160 2700 0 0 {name=C10 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 2670 0 0 {lab=d_na}
C {devices/lab_pin.sym} 160 2730 0 0 {lab=vss}
C {devices/capa.sym} 320 2700 0 0 {name=C11 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 2670 0 0 {lab=ad}
C {devices/lab_pin.sym} 320 2730 0 0 {lab=vss}
C {devices/capa.sym} 480 2700 0 0 {name=C12 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 2670 0 0 {lab=td}
C {devices/lab_pin.sym} 480 2730 0 0 {lab=vss}
C {devices/capa.sym} 640 2700 0 0 {name=C13 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 2670 0 0 {lab=rstb}
C {devices/lab_pin.sym} 640 2730 0 0 {lab=vss}
C {devices/capa.sym} 800 2700 0 0 {name=C14 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 2670 0 0 {lab=rn0}
C {devices/lab_pin.sym} 800 2730 0 0 {lab=vss}
C {devices/capa.sym} 960 2700 0 0 {name=C15 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 2670 0 0 {lab=rx}
C {devices/lab_pin.sym} 960 2730 0 0 {lab=vss}
C {devices/capa.sym} 1120 2700 0 0 {name=C16 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1120 2670 0 0 {lab=rnr}
C {devices/lab_pin.sym} 1120 2730 0 0 {lab=vss}
C {devices/capa.sym} 0 2840 0 0 {name=C17 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 2810 0 0 {lab=rr}
C {devices/lab_pin.sym} 0 2870 0 0 {lab=vss}
C {devices/capa.sym} 160 2840 0 0 {name=C18 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 2810 0 0 {lab=ry}
C {devices/lab_pin.sym} 160 2870 0 0 {lab=vss}
C {devices/capa.sym} 320 2840 0 0 {name=C19 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 2810 0 0 {lab=wp}
C {devices/lab_pin.sym} 320 2870 0 0 {lab=vss}
C {devices/capa.sym} 480 2840 0 0 {name=C20 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 2810 0 0 {lab=wq}
C {devices/lab_pin.sym} 480 2870 0 0 {lab=vss}
C {devices/capa.sym} 640 2840 0 0 {name=C21 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 2810 0 0 {lab=w_pa}
C {devices/lab_pin.sym} 640 2870 0 0 {lab=vss}
C {devices/capa.sym} 800 2840 0 0 {name=C22 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 2810 0 0 {lab=wx}
C {devices/lab_pin.sym} 800 2870 0 0 {lab=vss}
C {devices/capa.sym} 960 2840 0 0 {name=C23 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 2810 0 0 {lab=wy}
C {devices/lab_pin.sym} 960 2870 0 0 {lab=vss}
C {devices/capa.sym} 1120 2840 0 0 {name=C24 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1120 2810 0 0 {lab=w_na}
C {devices/lab_pin.sym} 1120 2870 0 0 {lab=vss}
C {devices/capa.sym} 0 2980 0 0 {name=C25 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 2950 0 0 {lab=wn0}
C {devices/lab_pin.sym} 0 3010 0 0 {lab=vss}
C {devices/capa.sym} 160 2980 0 0 {name=C26 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 2950 0 0 {lab=wd0_p0}
C {devices/lab_pin.sym} 160 3010 0 0 {lab=vss}
C {devices/capa.sym} 320 2980 0 0 {name=C27 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 2950 0 0 {lab=wd0_p1}
C {devices/lab_pin.sym} 320 3010 0 0 {lab=vss}
C {devices/capa.sym} 480 2980 0 0 {name=C28 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 2950 0 0 {lab=wd0_n0}
C {devices/lab_pin.sym} 480 3010 0 0 {lab=vss}
C {devices/capa.sym} 640 2980 0 0 {name=C29 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 2950 0 0 {lab=wd0_n1}
C {devices/lab_pin.sym} 640 3010 0 0 {lab=vss}
C {devices/capa.sym} 800 2980 0 0 {name=C30 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 2950 0 0 {lab=wn1}
C {devices/lab_pin.sym} 800 3010 0 0 {lab=vss}
C {devices/capa.sym} 960 2980 0 0 {name=C31 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 2950 0 0 {lab=wd1_p0}
C {devices/lab_pin.sym} 960 3010 0 0 {lab=vss}
C {devices/capa.sym} 1120 2980 0 0 {name=C32 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1120 2950 0 0 {lab=wd1_p1}
C {devices/lab_pin.sym} 1120 3010 0 0 {lab=vss}
C {devices/capa.sym} 0 3120 0 0 {name=C33 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 3090 0 0 {lab=wd1_n0}
C {devices/lab_pin.sym} 0 3150 0 0 {lab=vss}
C {devices/capa.sym} 160 3120 0 0 {name=C34 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 3090 0 0 {lab=wd1_n1}
C {devices/lab_pin.sym} 160 3150 0 0 {lab=vss}
C {devices/capa.sym} 320 3120 0 0 {name=C35 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 3090 0 0 {lab=wn2}
C {devices/lab_pin.sym} 320 3150 0 0 {lab=vss}
C {devices/capa.sym} 480 3120 0 0 {name=C36 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 3090 0 0 {lab=wd2_p0}
C {devices/lab_pin.sym} 480 3150 0 0 {lab=vss}
C {devices/capa.sym} 640 3120 0 0 {name=C37 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 3090 0 0 {lab=wd2_n0}
C {devices/lab_pin.sym} 640 3150 0 0 {lab=vss}
C {devices/capa.sym} 800 3120 0 0 {name=C38 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 3090 0 0 {lab=wn3}
C {devices/lab_pin.sym} 800 3150 0 0 {lab=vss}
C {devices/capa.sym} 960 3120 0 0 {name=C39 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 3090 0 0 {lab=wd3_p0}
C {devices/lab_pin.sym} 960 3150 0 0 {lab=vss}
C {devices/capa.sym} 1120 3120 0 0 {name=C40 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1120 3090 0 0 {lab=wd3_n0}
C {devices/lab_pin.sym} 1120 3150 0 0 {lab=vss}
C {devices/capa.sym} 0 3260 0 0 {name=C41 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 3230 0 0 {lab=ck}
C {devices/lab_pin.sym} 0 3290 0 0 {lab=vss}
C {devices/capa.sym} 160 3260 0 0 {name=C42 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 3230 0 0 {lab=ckb}
C {devices/lab_pin.sym} 160 3290 0 0 {lab=vss}
C {devices/capa.sym} 320 3260 0 0 {name=C43 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 3230 0 0 {lab=xn}
C {devices/lab_pin.sym} 320 3290 0 0 {lab=vss}
C {devices/capa.sym} 480 3260 0 0 {name=C44 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 3230 0 0 {lab=xa}
C {devices/lab_pin.sym} 480 3290 0 0 {lab=vss}
C {devices/capa.sym} 640 3260 0 0 {name=C45 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 3230 0 0 {lab=xb}
C {devices/lab_pin.sym} 640 3290 0 0 {lab=vss}
C {devices/capa.sym} 800 3260 0 0 {name=C46 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 3230 0 0 {lab=xc}
C {devices/lab_pin.sym} 800 3290 0 0 {lab=vss}
C {devices/capa.sym} 960 3260 0 0 {name=C47 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 3230 0 0 {lab=m1}
C {devices/lab_pin.sym} 960 3290 0 0 {lab=vss}
C {devices/capa.sym} 1120 3260 0 0 {name=C48 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1120 3230 0 0 {lab=m2}
C {devices/lab_pin.sym} 1120 3290 0 0 {lab=vss}
C {devices/capa.sym} 0 3400 0 0 {name=C49 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 3370 0 0 {lab=mx}
C {devices/lab_pin.sym} 0 3430 0 0 {lab=vss}
C {devices/capa.sym} 160 3400 0 0 {name=C50 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 3370 0 0 {lab=mf_p}
C {devices/lab_pin.sym} 160 3430 0 0 {lab=vss}
C {devices/capa.sym} 320 3400 0 0 {name=C51 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 3370 0 0 {lab=mf_n}
C {devices/lab_pin.sym} 320 3430 0 0 {lab=vss}
C {devices/capa.sym} 480 3400 0 0 {name=C52 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 3370 0 0 {lab=s1}
C {devices/lab_pin.sym} 480 3430 0 0 {lab=vss}
C {devices/capa.sym} 640 3400 0 0 {name=C53 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 3370 0 0 {lab=qx}
C {devices/lab_pin.sym} 640 3430 0 0 {lab=vss}
C {devices/capa.sym} 800 3400 0 0 {name=C54 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 3370 0 0 {lab=sf_p}
C {devices/lab_pin.sym} 800 3430 0 0 {lab=vss}
C {devices/capa.sym} 960 3400 0 0 {name=C55 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 3370 0 0 {lab=sf_n}
C {devices/lab_pin.sym} 960 3430 0 0 {lab=vss}
C {devices/res.sym} -400 600 0 0 {name=R1 m=1 value="\{11500*rfac\}"}
C {devices/lab_pin.sym} -400 570 0 0 {lab=rn0}
C {devices/lab_pin.sym} -400 630 0 0 {lab=rnr}
T {ideal resistor takes part of the delay, since it spreads less over corners than gates} -380 635 0 0 0.17 0.17 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch: auto-zeroed clocked comparator
------------------------------------------------------------} -560 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -520 -280 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -520 -260 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -520 -240 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -520 -220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -520 -200 0 0 {name=p6 lab=vss}
T {Zeroed while clk is low. The zeroing switches open in order, then the plate} -560 -120 0 0 0.2 0.2 {}
T {moves to inp and the flip-flop samples on the delayed edge ck. The first} -560 -90 0 0 0.2 0.2 {}
T {stage is zeroed again only after the plate is back on inn, so each input} -560 -60 0 0 0.2 0.2 {}
T {exchanges just the series charge of C1 and the inverter input.} -560 -30 0 0 0.2 0.2 {}
C {pfet.sym} 0 -240 0 0 {name=Nc1p l=40n nfin=1}
C {devices/lab_pin.sym} 20 -270 0 1 {lab=c1}
C {devices/lab_pin.sym} -20 -240 0 0 {lab=clk}
C {devices/lab_pin.sym} 20 -210 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 -240 0 1 {lab=vdd}
T {one fin} 45 -200 0 0 0.15 0.15 {}
C {nfet.sym} 300 -240 0 0 {name=Nc1n l=40n nfin=1}
C {devices/lab_pin.sym} 320 -270 0 1 {lab=c1}
C {devices/lab_pin.sym} 280 -240 0 0 {lab=clk}
C {devices/lab_pin.sym} 320 -210 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 -240 0 1 {lab=vss}
C {pfet.sym} 600 -240 0 0 {name=Nc2p l=40n nfin=1}
C {devices/lab_pin.sym} 620 -270 0 1 {lab=c2}
C {devices/lab_pin.sym} 580 -240 0 0 {lab=c1}
C {devices/lab_pin.sym} 620 -210 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 -240 0 1 {lab=vdd}
T {minimum clock inverters, one fin} 645 -200 0 0 0.15 0.15 {}
C {nfet.sym} 900 -240 0 0 {name=Nc2n l=40n nfin=1}
C {devices/lab_pin.sym} 920 -270 0 1 {lab=c2}
C {devices/lab_pin.sym} 880 -240 0 0 {lab=c1}
C {devices/lab_pin.sym} 920 -210 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 -240 0 1 {lab=vss}
C {pfet.sym} 0 -20 0 0 {name=Nc3p l=40n nfin=1}
C {devices/lab_pin.sym} 20 -50 0 1 {lab=c3}
C {devices/lab_pin.sym} -20 -20 0 0 {lab=c2}
C {devices/lab_pin.sym} 20 10 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 -20 0 1 {lab=vdd}
T {slowed by Cd3 so the first stage settles before the second opens} 45 20 0 0 0.15 0.15 {}
C {nfet.sym} 300 -20 0 0 {name=Nc3n l=40n nfin=1}
C {devices/lab_pin.sym} 320 -50 0 1 {lab=c3}
C {devices/lab_pin.sym} 280 -20 0 0 {lab=c2}
C {devices/lab_pin.sym} 320 10 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 -20 0 1 {lab=vss}
C {devices/capa.sym} 600 -20 0 0 {name=Cd3 m=1 value="\{6f*cfac\}"}
C {devices/lab_pin.sym} 600 -50 0 0 {lab=c3}
C {devices/lab_pin.sym} 600 10 0 0 {lab=vss}
T {about 100 ps at tt} 645 20 0 0 0.15 0.15 {}
C {pfet.sym} 900 -20 0 0 {name=Nc4p l=40n nfin=1}
C {devices/lab_pin.sym} 920 -50 0 1 {lab=c4}
C {devices/lab_pin.sym} 880 -20 0 0 {lab=c3}
C {devices/lab_pin.sym} 920 10 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 -20 0 1 {lab=vdd}
T {c3 and c4 open the second zeroing gate} 945 20 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=Nc4n l=40n nfin=1}
C {devices/lab_pin.sym} 20 170 0 1 {lab=c4}
C {devices/lab_pin.sym} -20 200 0 0 {lab=c3}
C {devices/lab_pin.sym} 20 230 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {lab=vss}
C {pfet.sym} 300 200 0 0 {name=Nc5p l=40n nfin=1}
C {devices/lab_pin.sym} 320 170 0 1 {lab=c5}
C {devices/lab_pin.sym} 280 200 0 0 {lab=c4}
C {devices/lab_pin.sym} 320 230 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 200 0 1 {lab=vdd}
T {one fin} 345 240 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=Nc5n l=40n nfin=1}
C {devices/lab_pin.sym} 620 170 0 1 {lab=c5}
C {devices/lab_pin.sym} 580 200 0 0 {lab=c4}
C {devices/lab_pin.sym} 620 230 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {lab=vss}
C {pfet.sym} 900 200 0 0 {name=Nc6p l=40n nfin=1}
C {devices/lab_pin.sym} 920 170 0 1 {lab=c6}
C {devices/lab_pin.sym} 880 200 0 0 {lab=c5}
C {devices/lab_pin.sym} 920 230 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 200 0 1 {lab=vdd}
T {c5 and c6 move the plate from inn to inp} 945 240 0 0 0.15 0.15 {}
C {nfet.sym} 0 420 0 0 {name=Nc6n l=40n nfin=1}
C {devices/lab_pin.sym} 20 390 0 1 {lab=c6}
C {devices/lab_pin.sym} -20 420 0 0 {lab=c5}
C {devices/lab_pin.sym} 20 450 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 420 0 1 {lab=vss}
C {pfet.sym} 300 420 0 0 {name=Nc7p l=40n nfin=1}
C {devices/lab_pin.sym} 320 390 0 1 {lab=c7}
C {devices/lab_pin.sym} 280 420 0 0 {lab=c6}
C {devices/lab_pin.sym} 320 450 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 420 0 1 {lab=vdd}
T {slowed by Cd7, sampling waits for the second stage} 345 460 0 0 0.15 0.15 {}
C {nfet.sym} 600 420 0 0 {name=Nc7n l=40n nfin=1}
C {devices/lab_pin.sym} 620 390 0 1 {lab=c7}
C {devices/lab_pin.sym} 580 420 0 0 {lab=c6}
C {devices/lab_pin.sym} 620 450 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 420 0 1 {lab=vss}
C {devices/capa.sym} 900 420 0 0 {name=Cd7 m=1 value="\{10f*cfac\}"}
C {devices/lab_pin.sym} 900 390 0 0 {lab=c7}
C {devices/lab_pin.sym} 900 450 0 0 {lab=vss}
T {about 150 ps at tt} 945 460 0 0 0.15 0.15 {}
C {pfet.sym} 0 640 0 0 {name=Nc8p l=40n nfin=1}
C {devices/lab_pin.sym} 20 610 0 1 {lab=ck}
C {devices/lab_pin.sym} -20 640 0 0 {lab=c7}
C {devices/lab_pin.sym} 20 670 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 640 0 1 {lab=vdd}
T {one fin, drives four flip-flop gates} 45 680 0 0 0.15 0.15 {}
C {nfet.sym} 300 640 0 0 {name=Nc8n l=40n nfin=1}
C {devices/lab_pin.sym} 320 610 0 1 {lab=ck}
C {devices/lab_pin.sym} 280 640 0 0 {lab=c7}
C {devices/lab_pin.sym} 320 670 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 640 0 1 {lab=vss}
C {pfet.sym} 600 640 0 0 {name=Nz1ap l=40n nfin=1}
C {devices/lab_pin.sym} 620 610 0 1 {lab=z1m}
C {devices/lab_pin.sym} 580 640 0 0 {lab=clk}
C {devices/lab_pin.sym} 620 670 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 640 0 1 {lab=vdd}
T {NOR of clk and c6, one fin} 645 680 0 0 0.15 0.15 {}
C {pfet.sym} 900 640 0 0 {name=Nz1bp l=40n nfin=1}
C {devices/lab_pin.sym} 920 610 0 1 {lab=z1}
C {devices/lab_pin.sym} 880 640 0 0 {lab=c6}
C {devices/lab_pin.sym} 920 670 0 1 {lab=z1m}
C {devices/lab_pin.sym} 920 640 0 1 {lab=vdd}
C {nfet.sym} 0 860 0 0 {name=Nz1an l=40n nfin=1}
C {devices/lab_pin.sym} 20 830 0 1 {lab=z1}
C {devices/lab_pin.sym} -20 860 0 0 {lab=clk}
C {devices/lab_pin.sym} 20 890 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 860 0 1 {lab=vss}
C {nfet.sym} 300 860 0 0 {name=Nz1bn l=40n nfin=1}
C {devices/lab_pin.sym} 320 830 0 1 {lab=z1}
C {devices/lab_pin.sym} 280 860 0 0 {lab=c6}
C {devices/lab_pin.sym} 320 890 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 860 0 1 {lab=vss}
C {pfet.sym} 600 860 0 0 {name=Nz1ip l=40n nfin=1}
C {devices/lab_pin.sym} 620 830 0 1 {lab=z1b}
C {devices/lab_pin.sym} 580 860 0 0 {lab=z1}
C {devices/lab_pin.sym} 620 890 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 860 0 1 {lab=vdd}
T {one fin} 645 900 0 0 0.15 0.15 {}
C {nfet.sym} 900 860 0 0 {name=Nz1in l=40n nfin=1}
C {devices/lab_pin.sym} 920 830 0 1 {lab=z1b}
C {devices/lab_pin.sym} 880 860 0 0 {lab=z1}
C {devices/lab_pin.sym} 920 890 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 860 0 1 {lab=vss}
C {nfet.sym} 0 1080 0 0 {name=Nsnn l=20n nfin=1}
C {devices/lab_pin.sym} 20 1050 0 1 {lab=top}
C {devices/lab_pin.sym} -20 1080 0 0 {lab=c5}
C {devices/lab_pin.sym} 20 1110 0 1 {lab=inn}
C {devices/lab_pin.sym} 20 1080 0 1 {lab=vss}
T {zeroing phase: plate on inn} 45 1120 0 0 0.15 0.15 {}
C {pfet.sym} 300 1080 0 0 {name=Nspn l=20n nfin=1}
C {devices/lab_pin.sym} 320 1050 0 1 {lab=top}
C {devices/lab_pin.sym} 280 1080 0 0 {lab=c6}
C {devices/lab_pin.sym} 320 1110 0 1 {lab=inn}
C {devices/lab_pin.sym} 320 1080 0 1 {lab=vdd}
T {one fin keeps the kick small} 345 1120 0 0 0.15 0.15 {}
C {nfet.sym} 600 1080 0 0 {name=Nsnp l=20n nfin=1}
C {devices/lab_pin.sym} 620 1050 0 1 {lab=top}
C {devices/lab_pin.sym} 580 1080 0 0 {lab=c6}
C {devices/lab_pin.sym} 620 1110 0 1 {lab=inp}
C {devices/lab_pin.sym} 620 1080 0 1 {lab=vss}
T {compare phase: plate on inp} 645 1120 0 0 0.15 0.15 {}
C {pfet.sym} 900 1080 0 0 {name=Nspp l=20n nfin=1}
C {devices/lab_pin.sym} 920 1050 0 1 {lab=top}
C {devices/lab_pin.sym} 880 1080 0 0 {lab=c5}
C {devices/lab_pin.sym} 920 1110 0 1 {lab=inp}
C {devices/lab_pin.sym} 920 1080 0 1 {lab=vdd}
T {one fin keeps the kick small} 945 1120 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1300 0 0 {name=C1 m=1 value="\{0.5f*cfac\}"}
C {devices/lab_pin.sym} 0 1270 0 0 {lab=top}
C {devices/lab_pin.sym} 0 1330 0 0 {lab=a1}
T {0.5 fF, comparable to the inverter input, which keeps the input charge near 0.2 fF} 45 1340 0 0 0.15 0.15 {}
C {pfet.sym} 300 1300 0 0 {name=Na1p l=40n nfin=1}
C {devices/lab_pin.sym} 320 1270 0 1 {lab=b1}
C {devices/lab_pin.sym} 280 1300 0 0 {lab=a1}
C {devices/lab_pin.sym} 320 1330 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 1300 0 1 {lab=vdd}
T {one fin: its Miller capacitance sets the charge taken from inp} 345 1340 0 0 0.15 0.15 {}
C {nfet.sym} 600 1300 0 0 {name=Na1n l=40n nfin=1}
C {devices/lab_pin.sym} 620 1270 0 1 {lab=b1}
C {devices/lab_pin.sym} 580 1300 0 0 {lab=a1}
C {devices/lab_pin.sym} 620 1330 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 1300 0 1 {lab=vss}
C {nfet.sym} 900 1300 0 0 {name=Nz1n l=20n nfin=1}
C {devices/lab_pin.sym} 920 1270 0 1 {lab=a1}
C {devices/lab_pin.sym} 880 1300 0 0 {lab=z1}
C {devices/lab_pin.sym} 920 1330 0 1 {lab=b1}
C {devices/lab_pin.sym} 920 1300 0 1 {lab=vss}
T {zeroing gate, opens first; one fin} 945 1340 0 0 0.15 0.15 {}
C {pfet.sym} 0 1520 0 0 {name=Nz1p l=20n nfin=1}
C {devices/lab_pin.sym} 20 1490 0 1 {lab=a1}
C {devices/lab_pin.sym} -20 1520 0 0 {lab=z1b}
C {devices/lab_pin.sym} 20 1550 0 1 {lab=b1}
C {devices/lab_pin.sym} 20 1520 0 1 {lab=vdd}
T {complementary so the injected charge cancels} 45 1560 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 1520 0 0 {name=C2 m=1 value="\{0.5f*cfac\}"}
C {devices/lab_pin.sym} 300 1490 0 0 {lab=b1}
C {devices/lab_pin.sym} 300 1550 0 0 {lab=a2}
T {stores the first stage offset} 345 1560 0 0 0.15 0.15 {}
C {pfet.sym} 600 1520 0 0 {name=Na2p l=40n nfin=1}
C {devices/lab_pin.sym} 620 1490 0 1 {lab=b2}
C {devices/lab_pin.sym} 580 1520 0 0 {lab=a2}
C {devices/lab_pin.sym} 620 1550 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 1520 0 1 {lab=vdd}
T {one fin, light load} 645 1560 0 0 0.15 0.15 {}
C {nfet.sym} 900 1520 0 0 {name=Na2n l=40n nfin=1}
C {devices/lab_pin.sym} 920 1490 0 1 {lab=b2}
C {devices/lab_pin.sym} 880 1520 0 0 {lab=a2}
C {devices/lab_pin.sym} 920 1550 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 1520 0 1 {lab=vss}
C {nfet.sym} 0 1740 0 0 {name=Nz2n l=20n nfin=1}
C {devices/lab_pin.sym} 20 1710 0 1 {lab=a2}
C {devices/lab_pin.sym} -20 1740 0 0 {lab=c3}
C {devices/lab_pin.sym} 20 1770 0 1 {lab=b2}
C {devices/lab_pin.sym} 20 1740 0 1 {lab=vss}
T {opens after the first and stores its residue} 45 1780 0 0 0.15 0.15 {}
C {pfet.sym} 300 1740 0 0 {name=Nz2p l=20n nfin=1}
C {devices/lab_pin.sym} 320 1710 0 1 {lab=a2}
C {devices/lab_pin.sym} 280 1740 0 0 {lab=c4}
C {devices/lab_pin.sym} 320 1770 0 1 {lab=b2}
C {devices/lab_pin.sym} 320 1740 0 1 {lab=vdd}
T {one fin, complementary} 345 1780 0 0 0.15 0.15 {}
C {pfet.sym} 600 1740 0 0 {name=Nfp1 l=20n nfin=2}
C {devices/lab_pin.sym} 620 1710 0 1 {lab=f1}
C {devices/lab_pin.sym} 580 1740 0 0 {lab=b2}
C {devices/lab_pin.sym} 620 1770 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 1740 0 1 {lab=vdd}
T {TSPC flip-flop on ck, two fins throughout} 645 1780 0 0 0.15 0.15 {}
C {pfet.sym} 900 1740 0 0 {name=Nfp2 l=20n nfin=2}
C {devices/lab_pin.sym} 920 1710 0 1 {lab=x}
C {devices/lab_pin.sym} 880 1740 0 0 {lab=ck}
C {devices/lab_pin.sym} 920 1770 0 1 {lab=f1}
C {devices/lab_pin.sym} 920 1740 0 1 {lab=vdd}
C {nfet.sym} 0 1960 0 0 {name=Nfn1 l=20n nfin=2}
C {devices/lab_pin.sym} 20 1930 0 1 {lab=x}
C {devices/lab_pin.sym} -20 1960 0 0 {lab=b2}
C {devices/lab_pin.sym} 20 1990 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1960 0 1 {lab=vss}
C {pfet.sym} 300 1960 0 0 {name=Nfp3 l=20n nfin=2}
C {devices/lab_pin.sym} 320 1930 0 1 {lab=y}
C {devices/lab_pin.sym} 280 1960 0 0 {lab=ck}
C {devices/lab_pin.sym} 320 1990 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 1960 0 1 {lab=vdd}
C {nfet.sym} 600 1960 0 0 {name=Nfn2 l=20n nfin=2}
C {devices/lab_pin.sym} 620 1930 0 1 {lab=y}
C {devices/lab_pin.sym} 580 1960 0 0 {lab=x}
C {devices/lab_pin.sym} 620 1990 0 1 {lab=f2}
C {devices/lab_pin.sym} 620 1960 0 1 {lab=vss}
C {nfet.sym} 900 1960 0 0 {name=Nfn3 l=20n nfin=2}
C {devices/lab_pin.sym} 920 1930 0 1 {lab=f2}
C {devices/lab_pin.sym} 880 1960 0 0 {lab=ck}
C {devices/lab_pin.sym} 920 1990 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 1960 0 1 {lab=vss}
C {pfet.sym} 0 2180 0 0 {name=Nfp4 l=20n nfin=2}
C {devices/lab_pin.sym} 20 2150 0 1 {lab=qb}
C {devices/lab_pin.sym} -20 2180 0 0 {lab=y}
C {devices/lab_pin.sym} 20 2210 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 2180 0 1 {lab=vdd}
C {nfet.sym} 300 2180 0 0 {name=Nfn4 l=20n nfin=2}
C {devices/lab_pin.sym} 320 2150 0 1 {lab=qb}
C {devices/lab_pin.sym} 280 2180 0 0 {lab=ck}
C {devices/lab_pin.sym} 320 2210 0 1 {lab=f3}
C {devices/lab_pin.sym} 320 2180 0 1 {lab=vss}
C {nfet.sym} 600 2180 0 0 {name=Nfn5 l=20n nfin=2}
C {devices/lab_pin.sym} 620 2150 0 1 {lab=f3}
C {devices/lab_pin.sym} 580 2180 0 0 {lab=y}
C {devices/lab_pin.sym} 620 2210 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 2180 0 1 {lab=vss}
C {pfet.sym} 900 2180 0 0 {name=Nop l=20n nfin=2}
C {devices/lab_pin.sym} 920 2150 0 1 {lab=out}
C {devices/lab_pin.sym} 880 2180 0 0 {lab=qb}
C {devices/lab_pin.sym} 920 2210 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 2180 0 1 {lab=vdd}
T {output, qb holds the inverse of b2} 945 2220 0 0 0.15 0.15 {}
C {nfet.sym} 0 2400 0 0 {name=Non l=20n nfin=2}
C {devices/lab_pin.sym} 20 2370 0 1 {lab=out}
C {devices/lab_pin.sym} -20 2400 0 0 {lab=qb}
C {devices/lab_pin.sym} 20 2430 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {lab=vss}
C {pfet.sym} 300 2400 0 0 {name=Nkp l=100n nfin=1}
C {devices/lab_pin.sym} 320 2370 0 1 {lab=qb}
C {devices/lab_pin.sym} 280 2400 0 0 {lab=out}
C {devices/lab_pin.sym} 320 2430 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 2400 0 1 {lab=vdd}
T {weak keeper, qb is otherwise dynamic through clk low} 345 2440 0 0 0.15 0.15 {}
C {nfet.sym} 600 2400 0 0 {name=Nkn l=100n nfin=1}
C {devices/lab_pin.sym} 620 2370 0 1 {lab=qb}
C {devices/lab_pin.sym} 580 2400 0 0 {lab=out}
C {devices/lab_pin.sym} 620 2430 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 2400 0 1 {lab=vss}
C {devices/capa.sym} 0 2760 0 0 {name=Cw1 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 2730 0 0 {lab=c1}
C {devices/lab_pin.sym} 0 2790 0 0 {lab=vss}
C {devices/capa.sym} 160 2760 0 0 {name=Cw2 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 2730 0 0 {lab=c2}
C {devices/lab_pin.sym} 160 2790 0 0 {lab=vss}
C {devices/capa.sym} 320 2760 0 0 {name=Cw3 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 2730 0 0 {lab=c3}
C {devices/lab_pin.sym} 320 2790 0 0 {lab=vss}
C {devices/capa.sym} 480 2760 0 0 {name=Cw4 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 2730 0 0 {lab=c4}
C {devices/lab_pin.sym} 480 2790 0 0 {lab=vss}
C {devices/capa.sym} 640 2760 0 0 {name=Cw5 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 2730 0 0 {lab=c5}
C {devices/lab_pin.sym} 640 2790 0 0 {lab=vss}
C {devices/capa.sym} 800 2760 0 0 {name=Cw6 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 2730 0 0 {lab=c6}
C {devices/lab_pin.sym} 800 2790 0 0 {lab=vss}
C {devices/capa.sym} 960 2760 0 0 {name=Cw7 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 2730 0 0 {lab=c7}
C {devices/lab_pin.sym} 960 2790 0 0 {lab=vss}
C {devices/capa.sym} 1120 2760 0 0 {name=Cw8 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1120 2730 0 0 {lab=ck}
C {devices/lab_pin.sym} 1120 2790 0 0 {lab=vss}
C {devices/capa.sym} 0 2880 0 0 {name=Cw9 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 2850 0 0 {lab=z1m}
C {devices/lab_pin.sym} 0 2910 0 0 {lab=vss}
C {devices/capa.sym} 160 2880 0 0 {name=Cw10 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 2850 0 0 {lab=z1}
C {devices/lab_pin.sym} 160 2910 0 0 {lab=vss}
C {devices/capa.sym} 320 2880 0 0 {name=Cw11 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 2850 0 0 {lab=z1b}
C {devices/lab_pin.sym} 320 2910 0 0 {lab=vss}
C {devices/capa.sym} 480 2880 0 0 {name=Cw12 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 2850 0 0 {lab=top}
C {devices/lab_pin.sym} 480 2910 0 0 {lab=vss}
C {devices/capa.sym} 640 2880 0 0 {name=Cw13 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 2850 0 0 {lab=a1}
C {devices/lab_pin.sym} 640 2910 0 0 {lab=vss}
C {devices/capa.sym} 800 2880 0 0 {name=Cw14 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 2850 0 0 {lab=b1}
C {devices/lab_pin.sym} 800 2910 0 0 {lab=vss}
C {devices/capa.sym} 960 2880 0 0 {name=Cw15 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 2850 0 0 {lab=a2}
C {devices/lab_pin.sym} 960 2910 0 0 {lab=vss}
C {devices/capa.sym} 1120 2880 0 0 {name=Cw16 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1120 2850 0 0 {lab=b2}
C {devices/lab_pin.sym} 1120 2910 0 0 {lab=vss}
C {devices/capa.sym} 0 3000 0 0 {name=Cw17 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 2970 0 0 {lab=f1}
C {devices/lab_pin.sym} 0 3030 0 0 {lab=vss}
C {devices/capa.sym} 160 3000 0 0 {name=Cw18 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 2970 0 0 {lab=x}
C {devices/lab_pin.sym} 160 3030 0 0 {lab=vss}
C {devices/capa.sym} 320 3000 0 0 {name=Cw19 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 2970 0 0 {lab=y}
C {devices/lab_pin.sym} 320 3030 0 0 {lab=vss}
C {devices/capa.sym} 480 3000 0 0 {name=Cw20 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 2970 0 0 {lab=f2}
C {devices/lab_pin.sym} 480 3030 0 0 {lab=vss}
C {devices/capa.sym} 640 3000 0 0 {name=Cw21 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 2970 0 0 {lab=qb}
C {devices/lab_pin.sym} 640 3030 0 0 {lab=vss}
C {devices/capa.sym} 800 3000 0 0 {name=Cw22 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 2970 0 0 {lab=f3}
C {devices/lab_pin.sym} 800 3030 0 0 {lab=vss}
T {wire load, one per internal net} 0 2690 0 0 0.2 0.2 {}

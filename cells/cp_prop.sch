v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cp_prop.sch: proportional charge pump with replica-amplifier mirror
------------------------------------------------------------} -560 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -300 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -520 -280 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -520 -260 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -520 -240 0 0 {name=p4 lab=dnb}
C {devices/opin.sym} -520 -220 0 0 {name=p5 lab=iprop}
C {devices/ipin.sym} -520 -200 0 0 {name=p6 lab=en}
C {devices/ipin.sym} -520 -180 0 0 {name=p7 lab=pump[2:0]}
C {devices/ipin.sym} -520 -160 0 0 {name=p8 lab=pbias}
C {devices/ipin.sym} -520 -140 0 0 {name=p9 lab=nbias}
C {devices/iopin.sym} -520 -120 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -520 -100 0 0 {name=p11 lab=vss}
T {Pump current about 10 uA times (3 + pump code), so code 2 gives 50 uA.} -560 -20 0 0 0.2 0.2 {}
T {up draws the current out of iprop, dn pushes it in.} -560 10 0 0 0.2 0.2 {}
C {nfet.sym} 0 -240 0 0 {name=Nleg0 l=40n nfin=3}
C {devices/lab_pin.sym} 20 -270 0 1 {lab=ref}
C {devices/lab_pin.sym} -20 -240 0 0 {lab=nbias}
C {devices/lab_pin.sym} 20 -210 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 -240 0 1 {lab=vss}
T {base leg, three 5 uA units} 45 -200 0 0 0.15 0.15 {}
C {nfet.sym} 300 -240 0 0 {name=Nleg1 l=40n nfin=1}
C {devices/lab_pin.sym} 320 -270 0 1 {lab=leg1}
C {devices/lab_pin.sym} 280 -240 0 0 {lab=nbias}
C {devices/lab_pin.sym} 320 -210 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 -240 0 1 {lab=vss}
T {one unit, 5 uA} 345 -200 0 0 0.15 0.15 {}
C {nfet.sym} 600 -240 0 0 {name=Nleg2 l=40n nfin=2}
C {devices/lab_pin.sym} 620 -270 0 1 {lab=leg2}
C {devices/lab_pin.sym} 580 -240 0 0 {lab=nbias}
C {devices/lab_pin.sym} 620 -210 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 -240 0 1 {lab=vss}
T {two units} 645 -200 0 0 0.15 0.15 {}
C {nfet.sym} 900 -240 0 0 {name=Nleg3 l=40n nfin=4}
C {devices/lab_pin.sym} 920 -270 0 1 {lab=leg3}
C {devices/lab_pin.sym} 880 -240 0 0 {lab=nbias}
C {devices/lab_pin.sym} 920 -210 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 -240 0 1 {lab=vss}
T {four units} 945 -200 0 0 0.15 0.15 {}
C {nfet.sym} 0 -20 0 0 {name=Nsel1 l=20n nfin=2}
C {devices/lab_pin.sym} 20 -50 0 1 {lab=ref}
C {devices/lab_pin.sym} -20 -20 0 0 {lab=pump[0]}
C {devices/lab_pin.sym} 20 10 0 1 {lab=leg1}
C {devices/lab_pin.sym} 20 -20 0 1 {lab=vss}
T {code switches, two fins a unit for a low drop} 45 20 0 0 0.15 0.15 {}
C {nfet.sym} 300 -20 0 0 {name=Nsel2 l=20n nfin=4}
C {devices/lab_pin.sym} 320 -50 0 1 {lab=ref}
C {devices/lab_pin.sym} 280 -20 0 0 {lab=pump[1]}
C {devices/lab_pin.sym} 320 10 0 1 {lab=leg2}
C {devices/lab_pin.sym} 320 -20 0 1 {lab=vss}
C {nfet.sym} 600 -20 0 0 {name=Nsel3 l=20n nfin=8}
C {devices/lab_pin.sym} 620 -50 0 1 {lab=ref}
C {devices/lab_pin.sym} 580 -20 0 0 {lab=pump[2]}
C {devices/lab_pin.sym} 620 10 0 1 {lab=leg3}
C {devices/lab_pin.sym} 620 -20 0 1 {lab=vss}
C {nfet.sym} 900 -20 0 0 {name=Nen l=20n nfin=12}
C {devices/lab_pin.sym} 920 -50 0 1 {lab=vp}
C {devices/lab_pin.sym} 880 -20 0 0 {lab=en}
C {devices/lab_pin.sym} 920 10 0 1 {lab=ref}
C {devices/lab_pin.sym} 920 -20 0 1 {lab=vss}
T {en low stops the reference; as wide as all legs} 945 20 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=Nref l=40n nfin=12}
C {devices/lab_pin.sym} 20 170 0 1 {lab=vp}
C {devices/lab_pin.sym} -20 200 0 0 {lab=vp}
C {devices/lab_pin.sym} 20 230 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {lab=vdd}
T {25 uA at code 2, wide to keep the legs saturated} 45 240 0 0 0.15 0.15 {}
C {pfet.sym} 300 200 0 0 {name=Noff l=20n nfin=1}
C {devices/lab_pin.sym} 320 170 0 1 {lab=vp}
C {devices/lab_pin.sym} 280 200 0 0 {lab=en}
C {devices/lab_pin.sym} 320 230 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 200 0 1 {lab=vdd}
T {holds the source off while en is low, one fin} 345 240 0 0 0.15 0.15 {}
C {pfet.sym} 600 200 0 0 {name=Nenbp l=20n nfin=1}
C {devices/lab_pin.sym} 620 170 0 1 {lab=enb}
C {devices/lab_pin.sym} 580 200 0 0 {lab=en}
C {devices/lab_pin.sym} 620 230 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 200 0 1 {lab=vdd}
T {en inverter, one fin} 645 240 0 0 0.15 0.15 {}
C {nfet.sym} 900 200 0 0 {name=Nenbn l=20n nfin=1}
C {devices/lab_pin.sym} 920 170 0 1 {lab=enb}
C {devices/lab_pin.sym} 880 200 0 0 {lab=en}
C {devices/lab_pin.sym} 920 230 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 200 0 1 {lab=vss}
C {nfet.sym} 0 420 0 0 {name=Nvnoff l=20n nfin=1}
C {devices/lab_pin.sym} 20 390 0 1 {lab=vn}
C {devices/lab_pin.sym} -20 420 0 0 {lab=enb}
C {devices/lab_pin.sym} 20 450 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 420 0 1 {lab=vss}
T {holds the sink off while en is low; the replica loop has no current then} 45 460 0 0 0.15 0.15 {}
C {nfet.sym} 300 420 0 0 {name=Nrepoff l=20n nfin=1}
C {devices/lab_pin.sym} 320 390 0 1 {lab=rep}
C {devices/lab_pin.sym} 280 420 0 0 {lab=enb}
C {devices/lab_pin.sym} 320 450 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 420 0 1 {lab=vss}
T {parks the replica node, which floats while en is low} 345 460 0 0 0.15 0.15 {}
C {pfet.sym} 600 420 0 0 {name=Nsrc l=40n nfin=25}
C {devices/lab_pin.sym} 620 390 0 1 {lab=src}
C {devices/lab_pin.sym} 580 420 0 0 {lab=vp}
C {devices/lab_pin.sym} 620 450 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 420 0 1 {lab=vdd}
T {25/12 of the reference} 645 460 0 0 0.15 0.15 {}
C {nfet.sym} 900 420 0 0 {name=Nsnk l=40n nfin=25}
C {devices/lab_pin.sym} 920 390 0 1 {lab=snk}
C {devices/lab_pin.sym} 880 420 0 0 {lab=vn}
C {devices/lab_pin.sym} 920 450 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 420 0 1 {lab=vss}
T {as the source; gate set by the replica loop} 945 460 0 0 0.15 0.15 {}
C {pfet.sym} 0 640 0 0 {name=Nsw1 l=20n nfin=25}
C {devices/lab_pin.sym} 20 610 0 1 {lab=src}
C {devices/lab_pin.sym} -20 640 0 0 {lab=dnb}
C {devices/lab_pin.sym} 20 670 0 1 {lab=iprop}
C {devices/lab_pin.sym} 20 640 0 1 {lab=vdd}
T {dn pushes current into iprop; as wide as the source for headroom} 45 680 0 0 0.15 0.15 {}
C {pfet.sym} 300 640 0 0 {name=Nsw2 l=20n nfin=25}
C {devices/lab_pin.sym} 320 610 0 1 {lab=src}
C {devices/lab_pin.sym} 280 640 0 0 {lab=dn}
C {devices/lab_pin.sym} 320 670 0 1 {lab=dum}
C {devices/lab_pin.sym} 320 640 0 1 {lab=vdd}
T {steers to the dummy} 345 680 0 0 0.15 0.15 {}
C {nfet.sym} 600 640 0 0 {name=Nsw3 l=20n nfin=25}
C {devices/lab_pin.sym} 620 610 0 1 {lab=iprop}
C {devices/lab_pin.sym} 580 640 0 0 {lab=up}
C {devices/lab_pin.sym} 620 670 0 1 {lab=snk}
C {devices/lab_pin.sym} 620 640 0 1 {lab=vss}
T {up draws current out of iprop} 645 680 0 0 0.15 0.15 {}
C {nfet.sym} 900 640 0 0 {name=Nsw4 l=20n nfin=25}
C {devices/lab_pin.sym} 920 610 0 1 {lab=dum}
C {devices/lab_pin.sym} 880 640 0 0 {lab=upb}
C {devices/lab_pin.sym} 920 670 0 1 {lab=snk}
C {devices/lab_pin.sym} 920 640 0 1 {lab=vss}
T {steers to the dummy} 945 680 0 0 0.15 0.15 {}
C {pfet.sym} 0 860 0 0 {name=Nrsrc l=40n nfin=5}
C {devices/lab_pin.sym} 20 830 0 1 {lab=rsrc}
C {devices/lab_pin.sym} -20 860 0 0 {lab=vp}
C {devices/lab_pin.sym} 20 890 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 860 0 1 {lab=vdd}
T {replica, 1/5 of the output branch} 45 900 0 0 0.15 0.15 {}
C {pfet.sym} 300 860 0 0 {name=Nrsw1 l=20n nfin=5}
C {devices/lab_pin.sym} 320 830 0 1 {lab=rsrc}
C {devices/lab_pin.sym} 280 860 0 0 {lab=vss}
C {devices/lab_pin.sym} 320 890 0 1 {lab=rep}
C {devices/lab_pin.sym} 320 860 0 1 {lab=vdd}
T {always on, matches the steering drop} 345 900 0 0 0.15 0.15 {}
C {nfet.sym} 600 860 0 0 {name=Nrsw2 l=20n nfin=5}
C {devices/lab_pin.sym} 620 830 0 1 {lab=rep}
C {devices/lab_pin.sym} 580 860 0 0 {lab=vdd}
C {devices/lab_pin.sym} 620 890 0 1 {lab=rsnk}
C {devices/lab_pin.sym} 620 860 0 1 {lab=vss}
T {always on} 645 900 0 0 0.15 0.15 {}
C {nfet.sym} 900 860 0 0 {name=Nrsnk l=40n nfin=5}
C {devices/lab_pin.sym} 920 830 0 1 {lab=rsnk}
C {devices/lab_pin.sym} 880 860 0 0 {lab=vn}
C {devices/lab_pin.sym} 920 890 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 860 0 1 {lab=vss}
T {replica sink} 945 900 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1080 0 0 {name=Cvn m=1 value="\{200f*cfac\}"}
C {devices/lab_pin.sym} 0 1050 0 0 {lab=vn}
C {devices/lab_pin.sym} 0 1110 0 0 {lab=vss}
T {dominant pole of the replica loop} 45 1120 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 1080 0 0 {name=Cdum m=1 value="\{200f*cfac\}"}
C {devices/lab_pin.sym} 300 1050 0 0 {lab=dum}
C {devices/lab_pin.sym} 300 1110 0 0 {lab=vss}
T {the buffer sources only 10 uA, so this holds the dummy through long pulses} 345 1120 0 0 0.15 0.15 {}
C {nfet.sym} 600 1080 0 0 {name=NAtn l=40n nfin=2}
C {devices/lab_pin.sym} 620 1050 0 1 {lab=Atn}
C {devices/lab_pin.sym} 580 1080 0 0 {lab=nbias}
C {devices/lab_pin.sym} 620 1110 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 1080 0 1 {lab=vss}
T {replica amplifier: rep follows the output, so sink matches source; 10 uA tail} 645 1120 0 0 0.15 0.15 {}
C {nfet.sym} 900 1080 0 0 {name=NAnp l=40n nfin=4}
C {devices/lab_pin.sym} 920 1050 0 1 {lab=Adn}
C {devices/lab_pin.sym} 880 1080 0 0 {lab=rep}
C {devices/lab_pin.sym} 920 1110 0 1 {lab=Atn}
C {devices/lab_pin.sym} 920 1080 0 1 {lab=vss}
T {4 fins, weak inversion; this pair serves inputs above mid-rail} 945 1120 0 0 0.15 0.15 {}
C {nfet.sym} 0 1300 0 0 {name=NAnm l=40n nfin=4}
C {devices/lab_pin.sym} 20 1270 0 1 {lab=vn}
C {devices/lab_pin.sym} -20 1300 0 0 {lab=iprop}
C {devices/lab_pin.sym} 20 1330 0 1 {lab=Atn}
C {devices/lab_pin.sym} 20 1300 0 1 {lab=vss}
C {pfet.sym} 300 1300 0 0 {name=NAld l=40n nfin=2}
C {devices/lab_pin.sym} 320 1270 0 1 {lab=Adn}
C {devices/lab_pin.sym} 280 1300 0 0 {lab=Adn}
C {devices/lab_pin.sym} 320 1330 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 1300 0 1 {lab=vdd}
T {mirror load, 5 uA a side} 345 1340 0 0 0.15 0.15 {}
C {pfet.sym} 600 1300 0 0 {name=NAlo l=40n nfin=2}
C {devices/lab_pin.sym} 620 1270 0 1 {lab=vn}
C {devices/lab_pin.sym} 580 1300 0 0 {lab=Adn}
C {devices/lab_pin.sym} 620 1330 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 1300 0 1 {lab=vdd}
C {pfet.sym} 900 1300 0 0 {name=NAtp l=40n nfin=2}
C {devices/lab_pin.sym} 920 1270 0 1 {lab=Atp}
C {devices/lab_pin.sym} 880 1300 0 0 {lab=pbias}
C {devices/lab_pin.sym} 920 1330 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 1300 0 1 {lab=vdd}
T {10 uA from pbias; this pair serves inputs below mid-rail} 945 1340 0 0 0.15 0.15 {}
C {pfet.sym} 0 1520 0 0 {name=NApp l=40n nfin=4}
C {devices/lab_pin.sym} 20 1490 0 1 {lab=Adp}
C {devices/lab_pin.sym} -20 1520 0 0 {lab=rep}
C {devices/lab_pin.sym} 20 1550 0 1 {lab=Atp}
C {devices/lab_pin.sym} 20 1520 0 1 {lab=vdd}
T {4 fins, as the n pair} 45 1560 0 0 0.15 0.15 {}
C {pfet.sym} 300 1520 0 0 {name=NApm l=40n nfin=4}
C {devices/lab_pin.sym} 320 1490 0 1 {lab=vn}
C {devices/lab_pin.sym} 280 1520 0 0 {lab=iprop}
C {devices/lab_pin.sym} 320 1550 0 1 {lab=Atp}
C {devices/lab_pin.sym} 320 1520 0 1 {lab=vdd}
C {nfet.sym} 600 1520 0 0 {name=NAmd l=40n nfin=2}
C {devices/lab_pin.sym} 620 1490 0 1 {lab=Adp}
C {devices/lab_pin.sym} 580 1520 0 0 {lab=Adp}
C {devices/lab_pin.sym} 620 1550 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 1520 0 1 {lab=vss}
T {mirror load, 5 uA a side} 645 1560 0 0 0.15 0.15 {}
C {nfet.sym} 900 1520 0 0 {name=NAmo l=40n nfin=2}
C {devices/lab_pin.sym} 920 1490 0 1 {lab=vn}
C {devices/lab_pin.sym} 880 1520 0 0 {lab=Adp}
C {devices/lab_pin.sym} 920 1550 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 1520 0 1 {lab=vss}
C {nfet.sym} 0 1740 0 0 {name=NBtn l=40n nfin=2}
C {devices/lab_pin.sym} 20 1710 0 1 {lab=Btn}
C {devices/lab_pin.sym} -20 1740 0 0 {lab=nbias}
C {devices/lab_pin.sym} 20 1770 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1740 0 1 {lab=vss}
T {unity-gain buffer holds the dummy branch at the output; 10 uA tail} 45 1780 0 0 0.15 0.15 {}
C {nfet.sym} 300 1740 0 0 {name=NBnp l=40n nfin=4}
C {devices/lab_pin.sym} 320 1710 0 1 {lab=Bdn}
C {devices/lab_pin.sym} 280 1740 0 0 {lab=iprop}
C {devices/lab_pin.sym} 320 1770 0 1 {lab=Btn}
C {devices/lab_pin.sym} 320 1740 0 1 {lab=vss}
T {4 fins, weak inversion; this pair serves inputs above mid-rail} 345 1780 0 0 0.15 0.15 {}
C {nfet.sym} 600 1740 0 0 {name=NBnm l=40n nfin=4}
C {devices/lab_pin.sym} 620 1710 0 1 {lab=dum}
C {devices/lab_pin.sym} 580 1740 0 0 {lab=dum}
C {devices/lab_pin.sym} 620 1770 0 1 {lab=Btn}
C {devices/lab_pin.sym} 620 1740 0 1 {lab=vss}
C {pfet.sym} 900 1740 0 0 {name=NBld l=40n nfin=2}
C {devices/lab_pin.sym} 920 1710 0 1 {lab=Bdn}
C {devices/lab_pin.sym} 880 1740 0 0 {lab=Bdn}
C {devices/lab_pin.sym} 920 1770 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 1740 0 1 {lab=vdd}
T {mirror load, 5 uA a side} 945 1780 0 0 0.15 0.15 {}
C {pfet.sym} 0 1960 0 0 {name=NBlo l=40n nfin=2}
C {devices/lab_pin.sym} 20 1930 0 1 {lab=dum}
C {devices/lab_pin.sym} -20 1960 0 0 {lab=Bdn}
C {devices/lab_pin.sym} 20 1990 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 1960 0 1 {lab=vdd}
C {pfet.sym} 300 1960 0 0 {name=NBtp l=40n nfin=2}
C {devices/lab_pin.sym} 320 1930 0 1 {lab=Btp}
C {devices/lab_pin.sym} 280 1960 0 0 {lab=pbias}
C {devices/lab_pin.sym} 320 1990 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 1960 0 1 {lab=vdd}
T {10 uA from pbias; this pair serves inputs below mid-rail} 345 2000 0 0 0.15 0.15 {}
C {pfet.sym} 600 1960 0 0 {name=NBpp l=40n nfin=4}
C {devices/lab_pin.sym} 620 1930 0 1 {lab=Bdp}
C {devices/lab_pin.sym} 580 1960 0 0 {lab=iprop}
C {devices/lab_pin.sym} 620 1990 0 1 {lab=Btp}
C {devices/lab_pin.sym} 620 1960 0 1 {lab=vdd}
T {4 fins, as the n pair} 645 2000 0 0 0.15 0.15 {}
C {pfet.sym} 900 1960 0 0 {name=NBpm l=40n nfin=4}
C {devices/lab_pin.sym} 920 1930 0 1 {lab=dum}
C {devices/lab_pin.sym} 880 1960 0 0 {lab=dum}
C {devices/lab_pin.sym} 920 1990 0 1 {lab=Btp}
C {devices/lab_pin.sym} 920 1960 0 1 {lab=vdd}
C {nfet.sym} 0 2180 0 0 {name=NBmd l=40n nfin=2}
C {devices/lab_pin.sym} 20 2150 0 1 {lab=Bdp}
C {devices/lab_pin.sym} -20 2180 0 0 {lab=Bdp}
C {devices/lab_pin.sym} 20 2210 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 2180 0 1 {lab=vss}
T {mirror load, 5 uA a side} 45 2220 0 0 0.15 0.15 {}
C {nfet.sym} 300 2180 0 0 {name=NBmo l=40n nfin=2}
C {devices/lab_pin.sym} 320 2150 0 1 {lab=dum}
C {devices/lab_pin.sym} 280 2180 0 0 {lab=Bdp}
C {devices/lab_pin.sym} 320 2210 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 2180 0 1 {lab=vss}
C {devices/capa.sym} 0 2540 0 0 {name=Cw1 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 2510 0 0 {lab=ref}
C {devices/lab_pin.sym} 0 2570 0 0 {lab=vss}
C {devices/capa.sym} 160 2540 0 0 {name=Cw2 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 2510 0 0 {lab=leg1}
C {devices/lab_pin.sym} 160 2570 0 0 {lab=vss}
C {devices/capa.sym} 320 2540 0 0 {name=Cw3 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 2510 0 0 {lab=leg2}
C {devices/lab_pin.sym} 320 2570 0 0 {lab=vss}
C {devices/capa.sym} 480 2540 0 0 {name=Cw4 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 2510 0 0 {lab=leg3}
C {devices/lab_pin.sym} 480 2570 0 0 {lab=vss}
C {devices/capa.sym} 640 2540 0 0 {name=Cw5 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 2510 0 0 {lab=vp}
C {devices/lab_pin.sym} 640 2570 0 0 {lab=vss}
C {devices/capa.sym} 800 2540 0 0 {name=Cw6 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 2510 0 0 {lab=enb}
C {devices/lab_pin.sym} 800 2570 0 0 {lab=vss}
C {devices/capa.sym} 960 2540 0 0 {name=Cw7 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 2510 0 0 {lab=vn}
C {devices/lab_pin.sym} 960 2570 0 0 {lab=vss}
C {devices/capa.sym} 1120 2540 0 0 {name=Cw8 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1120 2510 0 0 {lab=rep}
C {devices/lab_pin.sym} 1120 2570 0 0 {lab=vss}
C {devices/capa.sym} 0 2660 0 0 {name=Cw9 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 2630 0 0 {lab=src}
C {devices/lab_pin.sym} 0 2690 0 0 {lab=vss}
C {devices/capa.sym} 160 2660 0 0 {name=Cw10 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 2630 0 0 {lab=snk}
C {devices/lab_pin.sym} 160 2690 0 0 {lab=vss}
C {devices/capa.sym} 320 2660 0 0 {name=Cw11 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 2630 0 0 {lab=dum}
C {devices/lab_pin.sym} 320 2690 0 0 {lab=vss}
C {devices/capa.sym} 480 2660 0 0 {name=Cw12 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 2630 0 0 {lab=rsrc}
C {devices/lab_pin.sym} 480 2690 0 0 {lab=vss}
C {devices/capa.sym} 640 2660 0 0 {name=Cw13 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 2630 0 0 {lab=rsnk}
C {devices/lab_pin.sym} 640 2690 0 0 {lab=vss}
C {devices/capa.sym} 800 2660 0 0 {name=Cw14 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 2630 0 0 {lab=Atn}
C {devices/lab_pin.sym} 800 2690 0 0 {lab=vss}
C {devices/capa.sym} 960 2660 0 0 {name=Cw15 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 2630 0 0 {lab=Adn}
C {devices/lab_pin.sym} 960 2690 0 0 {lab=vss}
C {devices/capa.sym} 1120 2660 0 0 {name=Cw16 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1120 2630 0 0 {lab=Atp}
C {devices/lab_pin.sym} 1120 2690 0 0 {lab=vss}
C {devices/capa.sym} 0 2780 0 0 {name=Cw17 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 2750 0 0 {lab=Adp}
C {devices/lab_pin.sym} 0 2810 0 0 {lab=vss}
C {devices/capa.sym} 160 2780 0 0 {name=Cw18 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 2750 0 0 {lab=Btn}
C {devices/lab_pin.sym} 160 2810 0 0 {lab=vss}
C {devices/capa.sym} 320 2780 0 0 {name=Cw19 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 2750 0 0 {lab=Bdn}
C {devices/lab_pin.sym} 320 2810 0 0 {lab=vss}
C {devices/capa.sym} 480 2780 0 0 {name=Cw20 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 2750 0 0 {lab=Btp}
C {devices/lab_pin.sym} 480 2810 0 0 {lab=vss}
C {devices/capa.sym} 640 2780 0 0 {name=Cw21 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 2750 0 0 {lab=Bdp}
C {devices/lab_pin.sym} 640 2810 0 0 {lab=vss}
T {wire load, one per internal net} 0 2470 0 0 0.2 0.2 {}

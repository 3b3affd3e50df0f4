v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
d2c.sch: differential-to-CMOS converter, gated output
------------------------------------------------------------} -560 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -520 -280 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -520 -260 0 0 {name=p3 lab=tap}
C {devices/opin.sym} -520 -240 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -520 -220 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -520 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -520 -180 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 -240 0 0 {name=Ni1ap l=20n nfin=2}
C {devices/lab_pin.sym} 20 -270 0 1 {lab=s1a}
C {devices/lab_pin.sym} -20 -240 0 0 {lab=g1a}
C {devices/lab_pin.sym} 20 -210 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 -240 0 1 {lab=vdd}
T {input, ring load one stage} 70 -210 0 0 0.17 0.17 {}
C {nfet.sym} 300 -240 0 0 {name=Ni1an l=20n nfin=3}
C {devices/lab_pin.sym} 320 -270 0 1 {lab=s1a}
C {devices/lab_pin.sym} 280 -240 0 0 {lab=g1a}
C {devices/lab_pin.sym} 320 -210 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 -240 0 1 {lab=vss}
T {wide to pull the trip point toward the starved swing} 370 -210 0 0 0.17 0.17 {}
C {pfet.sym} 600 -240 0 0 {name=Ni1bp l=20n nfin=2}
C {devices/lab_pin.sym} 620 -270 0 1 {lab=s1b}
C {devices/lab_pin.sym} 580 -240 0 0 {lab=g1b}
C {devices/lab_pin.sym} 620 -210 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 -240 0 1 {lab=vdd}
T {twin of the inp inverter, equal ring load} 670 -210 0 0 0.17 0.17 {}
C {nfet.sym} 900 -240 0 0 {name=Ni1bn l=20n nfin=3}
C {devices/lab_pin.sym} 920 -270 0 1 {lab=s1b}
C {devices/lab_pin.sym} 880 -240 0 0 {lab=g1b}
C {devices/lab_pin.sym} 920 -210 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 -240 0 1 {lab=vss}
T {sized with Ni1bp} 970 -210 0 0 0.17 0.17 {}
C {pfet.sym} 0 -80 0 0 {name=Ni2ap l=20n nfin=2}
C {devices/lab_pin.sym} 20 -110 0 1 {lab=s2a}
C {devices/lab_pin.sym} -20 -80 0 0 {lab=s1a}
C {devices/lab_pin.sym} 20 -50 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 -80 0 1 {lab=vdd}
T {restores full swing} 70 -50 0 0 0.17 0.17 {}
C {nfet.sym} 300 -80 0 0 {name=Ni2an l=20n nfin=2}
C {devices/lab_pin.sym} 320 -110 0 1 {lab=s2a}
C {devices/lab_pin.sym} 280 -80 0 0 {lab=s1a}
C {devices/lab_pin.sym} 320 -50 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 -80 0 1 {lab=vss}
T {sized with Ni2ap} 370 -50 0 0 0.17 0.17 {}
C {pfet.sym} 600 -80 0 0 {name=Ni2bp l=20n nfin=2}
C {devices/lab_pin.sym} 620 -110 0 1 {lab=s2b}
C {devices/lab_pin.sym} 580 -80 0 0 {lab=s1b}
C {devices/lab_pin.sym} 620 -50 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 -80 0 1 {lab=vdd}
T {twin, loads s1b like s1a} 670 -50 0 0 0.17 0.17 {}
C {nfet.sym} 900 -80 0 0 {name=Ni2bn l=20n nfin=2}
C {devices/lab_pin.sym} 920 -110 0 1 {lab=s2b}
C {devices/lab_pin.sym} 880 -80 0 0 {lab=s1b}
C {devices/lab_pin.sym} 920 -50 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 -80 0 1 {lab=vss}
T {sized with Ni2bp} 970 -50 0 0 0.17 0.17 {}
C {pfet.sym} 0 80 0 0 {name=Nk2ap l=20n nfin=1}
C {devices/lab_pin.sym} 20 50 0 1 {lab=s2b}
C {devices/lab_pin.sym} -20 80 0 0 {lab=s2a}
C {devices/lab_pin.sym} 20 110 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 80 0 1 {lab=vdd}
T {second keeper pair, light} 70 110 0 0 0.17 0.17 {}
C {nfet.sym} 300 80 0 0 {name=Nk2an l=20n nfin=1}
C {devices/lab_pin.sym} 320 50 0 1 {lab=s2b}
C {devices/lab_pin.sym} 280 80 0 0 {lab=s2a}
C {devices/lab_pin.sym} 320 110 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 80 0 1 {lab=vss}
T {sized with Nk2ap} 370 110 0 0 0.17 0.17 {}
C {pfet.sym} 600 80 0 0 {name=Nk2bp l=20n nfin=1}
C {devices/lab_pin.sym} 620 50 0 1 {lab=s2a}
C {devices/lab_pin.sym} 580 80 0 0 {lab=s2b}
C {devices/lab_pin.sym} 620 110 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 80 0 1 {lab=vdd}
T {twin keeper} 670 110 0 0 0.17 0.17 {}
C {nfet.sym} 900 80 0 0 {name=Nk2bn l=20n nfin=1}
C {devices/lab_pin.sym} 920 50 0 1 {lab=s2a}
C {devices/lab_pin.sym} 880 80 0 0 {lab=s2b}
C {devices/lab_pin.sym} 920 110 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 80 0 1 {lab=vss}
T {sized with Nk2bp} 970 110 0 0 0.17 0.17 {}
C {pfet.sym} 0 240 0 0 {name=Nupp1 l=20n nfin=1}
C {devices/lab_pin.sym} 20 210 0 1 {lab=upper}
C {devices/lab_pin.sym} -20 240 0 0 {lab=set_n}
C {devices/lab_pin.sym} 20 270 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 240 0 1 {lab=vdd}
T {upper input latch, holds en while s2b is low} 70 270 0 0 0.17 0.17 {}
C {pfet.sym} 300 240 0 0 {name=Nupp2 l=20n nfin=1}
C {devices/lab_pin.sym} 320 210 0 1 {lab=upper}
C {devices/lab_pin.sym} 280 240 0 0 {lab=lower}
C {devices/lab_pin.sym} 320 270 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 240 0 1 {lab=vdd}
T {sized with Nupp1} 370 270 0 0 0.17 0.17 {}
C {nfet.sym} 600 240 0 0 {name=Nupn1 l=20n nfin=1}
C {devices/lab_pin.sym} 620 210 0 1 {lab=upper}
C {devices/lab_pin.sym} 580 240 0 0 {lab=set_n}
C {devices/lab_pin.sym} 620 270 0 1 {lab=upper_x}
C {devices/lab_pin.sym} 620 240 0 1 {lab=vss}
T {sized with Nupp1} 670 270 0 0 0.17 0.17 {}
C {nfet.sym} 900 240 0 0 {name=Nupn2 l=20n nfin=1}
C {devices/lab_pin.sym} 920 210 0 1 {lab=upper_x}
C {devices/lab_pin.sym} 880 240 0 0 {lab=lower}
C {devices/lab_pin.sym} 920 270 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 240 0 1 {lab=vss}
T {sized with Nupp1} 970 270 0 0 0.17 0.17 {}
C {pfet.sym} 1200 240 0 0 {name=Nsetp1 l=20n nfin=1}
C {devices/lab_pin.sym} 1220 210 0 1 {lab=set_n}
C {devices/lab_pin.sym} 1180 240 0 0 {lab=s2b}
C {devices/lab_pin.sym} 1220 270 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 240 0 1 {lab=vdd}
T {falls at the s2b rise when en is high} 1270 270 0 0 0.17 0.17 {}
C {pfet.sym} 1500 240 0 0 {name=Nsetp2 l=20n nfin=1}
C {devices/lab_pin.sym} 1520 210 0 1 {lab=set_n}
C {devices/lab_pin.sym} 1480 240 0 0 {lab=upper}
C {devices/lab_pin.sym} 1520 270 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1520 240 0 1 {lab=vdd}
T {sized with Nsetp1} 1570 270 0 0 0.17 0.17 {}
C {nfet.sym} 1800 240 0 0 {name=Nsetn1 l=20n nfin=1}
C {devices/lab_pin.sym} 1820 210 0 1 {lab=set_n}
C {devices/lab_pin.sym} 1780 240 0 0 {lab=s2b}
C {devices/lab_pin.sym} 1820 270 0 1 {lab=set_x}
C {devices/lab_pin.sym} 1820 240 0 1 {lab=vss}
T {clock on top of the stack} 1870 270 0 0 0.17 0.17 {}
C {nfet.sym} 0 400 0 0 {name=Nsetn2 l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 1 {lab=set_x}
C {devices/lab_pin.sym} -20 400 0 0 {lab=upper}
C {devices/lab_pin.sym} 20 430 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {lab=vss}
T {sized with Nsetp1} 70 430 0 0 0.17 0.17 {}
C {pfet.sym} 300 400 0 0 {name=Nrstp1 l=20n nfin=1}
C {devices/lab_pin.sym} 320 370 0 1 {lab=reset_n}
C {devices/lab_pin.sym} 280 400 0 0 {lab=s2b}
C {devices/lab_pin.sym} 320 430 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 400 0 1 {lab=vdd}
T {falls at the s2b rise when en is low} 370 430 0 0 0.17 0.17 {}
C {pfet.sym} 600 400 0 0 {name=Nrstp2 l=20n nfin=1}
C {devices/lab_pin.sym} 620 370 0 1 {lab=reset_n}
C {devices/lab_pin.sym} 580 400 0 0 {lab=set_n}
C {devices/lab_pin.sym} 620 430 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 400 0 1 {lab=vdd}
T {sized with Nrstp1} 670 430 0 0 0.17 0.17 {}
C {pfet.sym} 900 400 0 0 {name=Nrstp3 l=20n nfin=1}
C {devices/lab_pin.sym} 920 370 0 1 {lab=reset_n}
C {devices/lab_pin.sym} 880 400 0 0 {lab=lower}
C {devices/lab_pin.sym} 920 430 0 1 {lab=vdd}
C {devices/lab_pin.sym} 920 400 0 1 {lab=vdd}
T {sized with Nrstp1} 970 430 0 0 0.17 0.17 {}
C {nfet.sym} 1200 400 0 0 {name=Nrstn1 l=20n nfin=1}
C {devices/lab_pin.sym} 1220 370 0 1 {lab=reset_n}
C {devices/lab_pin.sym} 1180 400 0 0 {lab=s2b}
C {devices/lab_pin.sym} 1220 430 0 1 {lab=reset_x1}
C {devices/lab_pin.sym} 1220 400 0 1 {lab=vss}
T {clock on top of the stack} 1270 430 0 0 0.17 0.17 {}
C {nfet.sym} 1500 400 0 0 {name=Nrstn2 l=20n nfin=1}
C {devices/lab_pin.sym} 1520 370 0 1 {lab=reset_x1}
C {devices/lab_pin.sym} 1480 400 0 0 {lab=set_n}
C {devices/lab_pin.sym} 1520 430 0 1 {lab=reset_x2}
C {devices/lab_pin.sym} 1520 400 0 1 {lab=vss}
T {sized with Nrstp1} 1570 430 0 0 0.17 0.17 {}
C {nfet.sym} 1800 400 0 0 {name=Nrstn3 l=20n nfin=1}
C {devices/lab_pin.sym} 1820 370 0 1 {lab=reset_x2}
C {devices/lab_pin.sym} 1780 400 0 0 {lab=lower}
C {devices/lab_pin.sym} 1820 430 0 1 {lab=vss}
C {devices/lab_pin.sym} 1820 400 0 1 {lab=vss}
T {sized with Nrstp1} 1870 430 0 0 0.17 0.17 {}
C {pfet.sym} 0 560 0 0 {name=Nlowp1 l=20n nfin=1}
C {devices/lab_pin.sym} 20 530 0 1 {lab=lower}
C {devices/lab_pin.sym} -20 560 0 0 {lab=reset_n}
C {devices/lab_pin.sym} 20 590 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 560 0 1 {lab=vdd}
T {lower input latch, minimum, enable is slow} 70 590 0 0 0.17 0.17 {}
C {pfet.sym} 300 560 0 0 {name=Nlowp2 l=20n nfin=1}
C {devices/lab_pin.sym} 320 530 0 1 {lab=lower}
C {devices/lab_pin.sym} 280 560 0 0 {lab=en}
C {devices/lab_pin.sym} 320 590 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 560 0 1 {lab=vdd}
T {sized with Nlowp1} 370 590 0 0 0.17 0.17 {}
C {nfet.sym} 600 560 0 0 {name=Nlown1 l=20n nfin=1}
C {devices/lab_pin.sym} 620 530 0 1 {lab=lower}
C {devices/lab_pin.sym} 580 560 0 0 {lab=reset_n}
C {devices/lab_pin.sym} 620 590 0 1 {lab=lower_x}
C {devices/lab_pin.sym} 620 560 0 1 {lab=vss}
T {sized with Nlowp1} 670 590 0 0 0.17 0.17 {}
C {nfet.sym} 900 560 0 0 {name=Nlown2 l=20n nfin=1}
C {devices/lab_pin.sym} 920 530 0 1 {lab=lower_x}
C {devices/lab_pin.sym} 880 560 0 0 {lab=en}
C {devices/lab_pin.sym} 920 590 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 560 0 1 {lab=vss}
T {sized with Nlowp1} 970 590 0 0 0.17 0.17 {}
C {pfet.sym} 1200 560 0 0 {name=Negp1 l=20n nfin=1}
C {devices/lab_pin.sym} 1220 530 0 1 {lab=eg}
C {devices/lab_pin.sym} 1180 560 0 0 {lab=set_n}
C {devices/lab_pin.sym} 1220 590 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 560 0 1 {lab=vdd}
T {output latch, static, so no node is fought} 1270 590 0 0 0.17 0.17 {}
C {pfet.sym} 1500 560 0 0 {name=Negp2 l=20n nfin=1}
C {devices/lab_pin.sym} 1520 530 0 1 {lab=eg}
C {devices/lab_pin.sym} 1480 560 0 0 {lab=egb}
C {devices/lab_pin.sym} 1520 590 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1520 560 0 1 {lab=vdd}
T {sized with Negp1} 1570 590 0 0 0.17 0.17 {}
C {nfet.sym} 1800 560 0 0 {name=Negn1 l=20n nfin=1}
C {devices/lab_pin.sym} 1820 530 0 1 {lab=eg}
C {devices/lab_pin.sym} 1780 560 0 0 {lab=set_n}
C {devices/lab_pin.sym} 1820 590 0 1 {lab=eg_x}
C {devices/lab_pin.sym} 1820 560 0 1 {lab=vss}
T {sized with Negp1} 1870 590 0 0 0.17 0.17 {}
C {nfet.sym} 0 720 0 0 {name=Negn2 l=20n nfin=1}
C {devices/lab_pin.sym} 20 690 0 1 {lab=eg_x}
C {devices/lab_pin.sym} -20 720 0 0 {lab=egb}
C {devices/lab_pin.sym} 20 750 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {lab=vss}
T {sized with Negp1} 70 750 0 0 0.17 0.17 {}
C {pfet.sym} 300 720 0 0 {name=Negbp1 l=20n nfin=1}
C {devices/lab_pin.sym} 320 690 0 1 {lab=egb}
C {devices/lab_pin.sym} 280 720 0 0 {lab=reset_n}
C {devices/lab_pin.sym} 320 750 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 720 0 1 {lab=vdd}
T {twin of the eg nand} 370 750 0 0 0.17 0.17 {}
C {pfet.sym} 600 720 0 0 {name=Negbp2 l=20n nfin=1}
C {devices/lab_pin.sym} 620 690 0 1 {lab=egb}
C {devices/lab_pin.sym} 580 720 0 0 {lab=eg}
C {devices/lab_pin.sym} 620 750 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 720 0 1 {lab=vdd}
T {sized with Negbp1} 670 750 0 0 0.17 0.17 {}
C {nfet.sym} 900 720 0 0 {name=Negbn1 l=20n nfin=1}
C {devices/lab_pin.sym} 920 690 0 1 {lab=egb}
C {devices/lab_pin.sym} 880 720 0 0 {lab=reset_n}
C {devices/lab_pin.sym} 920 750 0 1 {lab=egb_x}
C {devices/lab_pin.sym} 920 720 0 1 {lab=vss}
T {sized with Negbp1} 970 750 0 0 0.17 0.17 {}
C {nfet.sym} 1200 720 0 0 {name=Negbn2 l=20n nfin=1}
C {devices/lab_pin.sym} 1220 690 0 1 {lab=egb_x}
C {devices/lab_pin.sym} 1180 720 0 0 {lab=eg}
C {devices/lab_pin.sym} 1220 750 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 720 0 1 {lab=vss}
T {sized with Negbp1} 1270 750 0 0 0.17 0.17 {}
C {pfet.sym} 0 880 0 0 {name=Ngp1 l=20n nfin=2}
C {devices/lab_pin.sym} 20 850 0 1 {lab=outb}
C {devices/lab_pin.sym} -20 880 0 0 {lab=s2a}
C {devices/lab_pin.sym} 20 910 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 880 0 1 {lab=vdd}
T {gate, clock input on the top} 70 910 0 0 0.17 0.17 {}
C {pfet.sym} 300 880 0 0 {name=Ngp2 l=20n nfin=2}
C {devices/lab_pin.sym} 320 850 0 1 {lab=outb}
C {devices/lab_pin.sym} 280 880 0 0 {lab=eg}
C {devices/lab_pin.sym} 320 910 0 1 {lab=vdd}
C {devices/lab_pin.sym} 320 880 0 1 {lab=vdd}
T {sized with Ngp1} 370 910 0 0 0.17 0.17 {}
C {nfet.sym} 600 880 0 0 {name=Ngn1 l=20n nfin=4}
C {devices/lab_pin.sym} 620 850 0 1 {lab=outb}
C {devices/lab_pin.sym} 580 880 0 0 {lab=s2a}
C {devices/lab_pin.sym} 620 910 0 1 {lab=gx}
C {devices/lab_pin.sym} 620 880 0 1 {lab=vss}
T {double width for the stack} 670 910 0 0 0.17 0.17 {}
C {nfet.sym} 900 880 0 0 {name=Ngn2 l=20n nfin=4}
C {devices/lab_pin.sym} 920 850 0 1 {lab=gx}
C {devices/lab_pin.sym} 880 880 0 0 {lab=eg}
C {devices/lab_pin.sym} 920 910 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 880 0 1 {lab=vss}
T {sized with Ngn1} 970 910 0 0 0.17 0.17 {}
C {pfet.sym} 0 1040 0 0 {name=Nop l=20n nfin=6}
C {devices/lab_pin.sym} 20 1010 0 1 {lab=out}
C {devices/lab_pin.sym} -20 1040 0 0 {lab=outb}
C {devices/lab_pin.sym} 20 1070 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 1 {lab=vdd}
T {drives the 2 fF clock load} 70 1070 0 0 0.17 0.17 {}
C {nfet.sym} 300 1040 0 0 {name=Non l=20n nfin=5}
C {devices/lab_pin.sym} 320 1010 0 1 {lab=out}
C {devices/lab_pin.sym} 280 1040 0 0 {lab=outb}
C {devices/lab_pin.sym} 320 1070 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 1040 0 1 {lab=vss}
T {ratio sets output duty} 370 1070 0 0 0.17 0.17 {}
C {pfet.sym} 600 1040 0 0 {name=Ntp l=20n nfin=2}
C {devices/lab_pin.sym} 620 1010 0 1 {lab=tap}
C {devices/lab_pin.sym} 580 1040 0 0 {lab=s2b}
C {devices/lab_pin.sym} 620 1070 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 1040 0 1 {lab=vdd}
T {ungated, drives one divider input} 670 1070 0 0 0.17 0.17 {}
C {nfet.sym} 900 1040 0 0 {name=Ntn l=20n nfin=2}
C {devices/lab_pin.sym} 920 1010 0 1 {lab=tap}
C {devices/lab_pin.sym} 880 1040 0 0 {lab=s2b}
C {devices/lab_pin.sym} 920 1070 0 1 {lab=vss}
C {devices/lab_pin.sym} 920 1040 0 1 {lab=vss}
T {sized with Ntp} 970 1070 0 0 0.17 0.17 {}
C {devices/capa.sym} 0 1280 0 0 {name=C1 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 1250 0 0 {lab=g1a}
C {devices/lab_pin.sym} 0 1310 0 0 {lab=vss}
T {wire} 20 1315 0 0 0.17 0.17 {}
C {devices/capa.sym} 160 1280 0 0 {name=C2 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 1250 0 0 {lab=g1b}
C {devices/lab_pin.sym} 160 1310 0 0 {lab=vss}
C {devices/capa.sym} 320 1280 0 0 {name=C3 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 1250 0 0 {lab=s1a}
C {devices/lab_pin.sym} 320 1310 0 0 {lab=vss}
C {devices/capa.sym} 480 1280 0 0 {name=C4 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 1250 0 0 {lab=s1b}
C {devices/lab_pin.sym} 480 1310 0 0 {lab=vss}
C {devices/capa.sym} 640 1280 0 0 {name=C5 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 1250 0 0 {lab=s2a}
C {devices/lab_pin.sym} 640 1310 0 0 {lab=vss}
C {devices/capa.sym} 800 1280 0 0 {name=C6 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 1250 0 0 {lab=s2b}
C {devices/lab_pin.sym} 800 1310 0 0 {lab=vss}
C {devices/capa.sym} 960 1280 0 0 {name=C7 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 1250 0 0 {lab=upper}
C {devices/lab_pin.sym} 960 1310 0 0 {lab=vss}
C {devices/capa.sym} 1120 1280 0 0 {name=C8 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1120 1250 0 0 {lab=set_n}
C {devices/lab_pin.sym} 1120 1310 0 0 {lab=vss}
C {devices/capa.sym} 0 1420 0 0 {name=C9 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 1390 0 0 {lab=reset_n}
C {devices/lab_pin.sym} 0 1450 0 0 {lab=vss}
C {devices/capa.sym} 160 1420 0 0 {name=C10 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 1390 0 0 {lab=lower}
C {devices/lab_pin.sym} 160 1450 0 0 {lab=vss}
C {devices/capa.sym} 320 1420 0 0 {name=C11 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 1390 0 0 {lab=egb}
C {devices/lab_pin.sym} 320 1450 0 0 {lab=vss}
C {devices/capa.sym} 480 1420 0 0 {name=C12 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 1390 0 0 {lab=eg}
C {devices/lab_pin.sym} 480 1450 0 0 {lab=vss}
C {devices/capa.sym} 640 1420 0 0 {name=C13 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 1390 0 0 {lab=upper_x}
C {devices/lab_pin.sym} 640 1450 0 0 {lab=vss}
C {devices/capa.sym} 800 1420 0 0 {name=C14 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 800 1390 0 0 {lab=set_x}
C {devices/lab_pin.sym} 800 1450 0 0 {lab=vss}
C {devices/capa.sym} 960 1420 0 0 {name=C15 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 960 1390 0 0 {lab=outb}
C {devices/lab_pin.sym} 960 1450 0 0 {lab=vss}
C {devices/capa.sym} 1120 1420 0 0 {name=C16 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1120 1390 0 0 {lab=gx}
C {devices/lab_pin.sym} 1120 1450 0 0 {lab=vss}
C {devices/capa.sym} 0 1560 0 0 {name=C17 m=1 value="\{4f*cfac\}"}
C {devices/lab_pin.sym} 0 1530 0 0 {lab=inp}
C {devices/lab_pin.sym} 0 1590 0 0 {lab=g1a}
T {coupling, large against the inverter gate} 20 1595 0 0 0.17 0.17 {}
C {devices/capa.sym} 160 1560 0 0 {name=C18 m=1 value="\{4f*cfac\}"}
C {devices/lab_pin.sym} 160 1530 0 0 {lab=inn}
C {devices/lab_pin.sym} 160 1590 0 0 {lab=g1b}
T {twin coupling} 180 1595 0 0 0.17 0.17 {}
C {devices/res.sym} -400 600 0 0 {name=R1 m=1 value="\{400k*rfac\}"}
C {devices/lab_pin.sym} -400 570 0 0 {lab=g1a}
C {devices/lab_pin.sym} -400 630 0 0 {lab=s1a}
T {feedback biases the inverter at its own trip point, so its threshold offset cancels} -380 635 0 0 0.17 0.17 {}
C {devices/res.sym} -240 600 0 0 {name=R2 m=1 value="\{400k*rfac\}"}
C {devices/lab_pin.sym} -240 570 0 0 {lab=g1b}
C {devices/lab_pin.sym} -240 630 0 0 {lab=s1b}
T {twin feedback} -220 635 0 0 0.17 0.17 {}
C {devices/capa.sym} 0 1700 0 0 {name=C19 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 0 1670 0 0 {lab=reset_x1}
C {devices/lab_pin.sym} 0 1730 0 0 {lab=vss}
C {devices/capa.sym} 160 1700 0 0 {name=C20 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 160 1670 0 0 {lab=reset_x2}
C {devices/lab_pin.sym} 160 1730 0 0 {lab=vss}
C {devices/capa.sym} 320 1700 0 0 {name=C21 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 320 1670 0 0 {lab=lower_x}
C {devices/lab_pin.sym} 320 1730 0 0 {lab=vss}
C {devices/capa.sym} 480 1700 0 0 {name=C22 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 480 1670 0 0 {lab=eg_x}
C {devices/lab_pin.sym} 480 1730 0 0 {lab=vss}
C {devices/capa.sym} 640 1700 0 0 {name=C23 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 640 1670 0 0 {lab=egb_x}
C {devices/lab_pin.sym} 640 1730 0 0 {lab=vss}

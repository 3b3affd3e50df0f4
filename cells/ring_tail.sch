v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ring_tail.sch: ring supply current from band, legs, vctrl and iprop
------------------------------------------------------------} -560 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -520 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -520 -400 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -520 -380 0 0 {name=p3 lab=vtop}
C {devices/ipin.sym} -520 -360 0 0 {name=p4 lab=band[3:0]}
C {devices/ipin.sym} -520 -340 0 0 {name=p5 lab=therm[30:0]}
C {devices/ipin.sym} -520 -320 0 0 {name=p6 lab=ramp}
C {devices/ipin.sym} -520 -300 0 0 {name=p7 lab=fast}
C {devices/ipin.sym} -520 -280 0 0 {name=p8 lab=ref_en}
C {devices/ipin.sym} -520 -260 0 0 {name=p9 lab=vctrl}
C {devices/iopin.sym} -520 -240 0 0 {name=p10 lab=iprop}
C {devices/ipin.sym} -520 -220 0 0 {name=p11 lab=pbias}
C {devices/ipin.sym} -520 -200 0 0 {name=p12 lab=en}
C {devices/opin.sym} -520 -180 0 0 {name=p13 lab=hold}
C {devices/opin.sym} -520 -160 0 0 {name=p14 lab=holdb}
T {Enable and start-up hold} 0 -300 0 0 0.25 0.25 {}
C {pfet.sym} 0 -200 0 0 {name=Npe l=20n nfin=2}
C {devices/lab_pin.sym} 20 -230 0 1 {lab=enb}
C {devices/lab_pin.sym} -20 -200 0 0 {lab=en}
C {devices/lab_pin.sym} 20 -170 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {lab=vdd}
T {small inverter, static control} 120 -210 0 0 0.17 0.17 {}
C {nfet.sym} 0 -100 0 0 {name=Nne l=20n nfin=2}
C {devices/lab_pin.sym} 20 -130 0 1 {lab=enb}
C {devices/lab_pin.sym} -20 -100 0 0 {lab=en}
C {devices/lab_pin.sym} 20 -70 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {lab=vss}
C {devices/res.sym} 0 0 0 0 {name=Rdly m=1 value="\{100k*rfac\}"}
C {devices/lab_pin.sym} 0 -30 0 0 {lab=enb}
C {devices/lab_pin.sym} 0 30 0 0 {lab=endly}
T {with Cdly, holds the stage 1 outputs apart for about 0.7 ns after en rises, while vtop settles} 60 -10 0 0 0.17 0.17 {}
C {devices/capa.sym} 0 100 0 0 {name=Cdly m=1 value="\{10f*cfac\}"}
C {devices/lab_pin.sym} 0 70 0 0 {lab=endly}
C {devices/lab_pin.sym} 0 130 0 0 {lab=vss}
T {see Rdly} 60 90 0 0 0.17 0.17 {}
C {pfet.sym} 0 200 0 0 {name=Npd1 l=20n nfin=8}
C {devices/lab_pin.sym} 20 170 0 1 {lab=holdb}
C {devices/lab_pin.sym} -20 200 0 0 {lab=endly}
C {devices/lab_pin.sym} 20 230 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {lab=vdd}
T {drives the hold pmos gates of four stages and Npd2} 120 190 0 0 0.17 0.17 {}
C {nfet.sym} 0 300 0 0 {name=Nnd1 l=20n nfin=8}
C {devices/lab_pin.sym} 20 270 0 1 {lab=holdb}
C {devices/lab_pin.sym} -20 300 0 0 {lab=endly}
C {devices/lab_pin.sym} 20 330 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {lab=vss}
C {pfet.sym} 0 400 0 0 {name=Npd2 l=20n nfin=8}
C {devices/lab_pin.sym} 20 370 0 1 {lab=hold}
C {devices/lab_pin.sym} -20 400 0 0 {lab=holdb}
C {devices/lab_pin.sym} 20 430 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {lab=vdd}
T {fast release, so all four stages let go together} 120 390 0 0 0.17 0.17 {}
C {nfet.sym} 0 500 0 0 {name=Nnd2 l=20n nfin=8}
C {devices/lab_pin.sym} 20 470 0 1 {lab=hold}
C {devices/lab_pin.sym} -20 500 0 0 {lab=holdb}
C {devices/lab_pin.sym} 20 530 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {lab=vss}
T {drives the hold gates of all four stages} 120 490 0 0 0.17 0.17 {}
C {devices/capa.sym} 300 -200 0 0 {name=Cw1 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 300 -230 0 0 {lab=enb}
C {devices/lab_pin.sym} 300 -170 0 0 {lab=vss}
C {devices/capa.sym} 300 0 0 0 {name=Cw2 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 300 -30 0 0 {lab=endly}
C {devices/lab_pin.sym} 300 30 0 0 {lab=vss}
T {Local sink bias} 0 700 0 0 0.25 0.25 {}
C {pfet.sym} 0 800 0 0 {name=Npref l=40n nfin=37}
C {devices/lab_pin.sym} 20 770 0 1 {lab=nref}
C {devices/lab_pin.sym} -20 800 0 0 {lab=pbf}
C {devices/lab_pin.sym} 20 830 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {lab=vdd}
T {18.5 copies of the bias unit on the filtered pbf, 184 uA at tt, so the reference stays over a third of the ring current and the gain to vtop under three even at ss, -40 C and passives high (126 uA against 375 uA there); 40 fins would leave pbf more than 0.1 mV off pbias at ss through its gate current} 120 790 0 0 0.17 0.17 {}
C {nfet.sym} 0 1000 0 0 {name=Nndia l=160n nfin=185}
C {devices/lab_pin.sym} 20 970 0 1 {lab=nbl}
C {devices/lab_pin.sym} -20 1000 0 0 {lab=nbl}
C {devices/lab_pin.sym} 20 1030 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {lab=vss}
C {pfet.sym} 0 900 0 0 {name=Npen l=20n nfin=64}
C {devices/lab_pin.sym} 20 870 0 1 {lab=nbl}
C {devices/lab_pin.sym} -20 900 0 0 {lab=refb}
C {devices/lab_pin.sym} 20 930 0 1 {lab=nref}
C {devices/lab_pin.sym} 20 900 0 1 {lab=vdd}
T {cuts the reference while ref_en is low; with Nnen, about 23 mV at 184 uA} 120 890 0 0 0.17 0.17 {}
C {nfet.sym} 600 900 0 0 {name=Nnen l=20n nfin=64}
C {devices/lab_pin.sym} 620 870 0 1 {lab=nbl}
C {devices/lab_pin.sym} 580 900 0 0 {lab=ref_en}
C {devices/lab_pin.sym} 620 930 0 1 {lab=nref}
C {devices/lab_pin.sym} 620 900 0 1 {lab=vss}
T {nmos half, since nref sits too low for the pmos alone} 720 890 0 0 0.17 0.17 {}
T {diode of every sink; 1 uA a fin as before keeps the temperature slope that the bias correction was set for, and l=160n lowers gm/I and flicker} 120 990 0 0 0.17 0.17 {}
C {nfet.sym} 0 1100 0 0 {name=Nnoff l=20n nfin=8}
C {devices/lab_pin.sym} 20 1070 0 1 {lab=nbl}
C {devices/lab_pin.sym} -20 1100 0 0 {lab=refb}
C {devices/lab_pin.sym} 20 1130 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {lab=vss}
T {holds the diode off while ref_en is low} 120 1090 0 0 0.17 0.17 {}
C {devices/capa.sym} 300 800 0 0 {name=Cw3 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 300 770 0 0 {lab=nref}
C {devices/lab_pin.sym} 300 830 0 0 {lab=vss}
C {devices/capa.sym} 300 1000 0 0 {name=Cw4 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 300 970 0 0 {lab=nbl}
C {devices/lab_pin.sym} 300 1030 0 0 {lab=vss}
C {nfet.sym} 600 1000 0 0 {name=Nnsg l=20n nfin=16}
C {devices/lab_pin.sym} 620 970 0 1 {lab=nbs}
C {devices/lab_pin.sym} 580 1000 0 0 {lab=en}
C {devices/lab_pin.sym} 620 1030 0 1 {lab=nbl}
C {devices/lab_pin.sym} 620 1000 0 1 {lab=vss}
T {passes the diode's gate to the sinks while en is high; it carries no current, and it is wide so its noise stays below the diode's} 720 990 0 0 0.17 0.17 {}
C {pfet.sym} 600 1100 0 0 {name=Npsg l=20n nfin=16}
C {devices/lab_pin.sym} 620 1070 0 1 {lab=nbs}
C {devices/lab_pin.sym} 580 1100 0 0 {lab=enb}
C {devices/lab_pin.sym} 620 1130 0 1 {lab=nbl}
C {devices/lab_pin.sym} 620 1100 0 1 {lab=vdd}
T {pmos half of the same switch} 720 1090 0 0 0.17 0.17 {}
C {nfet.sym} 600 1200 0 0 {name=Nnsoff l=20n nfin=8}
C {devices/lab_pin.sym} 620 1170 0 1 {lab=nbs}
C {devices/lab_pin.sym} 580 1200 0 0 {lab=enb}
C {devices/lab_pin.sym} 620 1230 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 1200 0 1 {lab=vss}
T {turns every sink off while en is low, so the reference stays on in standby without a current into iprop} 720 1190 0 0 0.17 0.17 {}
C {pfet.sym} 0 1200 0 0 {name=Nprfi l=20n nfin=1}
C {devices/lab_pin.sym} 20 1170 0 1 {lab=refb}
C {devices/lab_pin.sym} -20 1200 0 0 {lab=ref_en}
C {devices/lab_pin.sym} 20 1230 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {lab=vdd}
T {minimum inverter, static control} 120 1190 0 0 0.17 0.17 {}
C {nfet.sym} 300 1250 0 0 {name=Nnrfi l=20n nfin=1}
C {devices/lab_pin.sym} 320 1220 0 1 {lab=refb}
C {devices/lab_pin.sym} 280 1250 0 0 {lab=ref_en}
C {devices/lab_pin.sym} 320 1280 0 1 {lab=vss}
C {devices/lab_pin.sym} 320 1250 0 1 {lab=vss}
T {see Nprfi} 420 1240 0 0 0.17 0.17 {}
C {devices/capa.sym} 900 1000 0 0 {name=Cw32 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 900 970 0 0 {lab=nbs}
C {devices/lab_pin.sym} 900 1030 0 0 {lab=vss}
C {devices/capa.sym} 900 1200 0 0 {name=Cw33 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 900 1170 0 0 {lab=refb}
C {devices/lab_pin.sym} 900 1230 0 0 {lab=vss}
T {Summing diode at iprop} 0 1300 0 0 0.25 0.25 {}
C {pfet.sym} 0 1400 0 0 {name=Npsum l=40n nfin=64}
C {devices/lab_pin.sym} 20 1370 0 1 {lab=iprop}
C {devices/lab_pin.sym} -20 1400 0 0 {lab=iprop}
C {devices/lab_pin.sym} 20 1430 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 1 {lab=vdd}
T {carries base, legs and fine current, about 0.21 mA at mid-scale; the band legs mirror it} 120 1390 0 0 0.17 0.17 {}
C {pfet.sym} 0 1500 0 0 {name=Npup l=20n nfin=4}
C {devices/lab_pin.sym} 20 1470 0 1 {lab=iprop}
C {devices/lab_pin.sym} -20 1500 0 0 {lab=en}
C {devices/lab_pin.sym} 20 1530 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {lab=vdd}
T {turns the band mirror off while en is low} 120 1490 0 0 0.17 0.17 {}
C {nfet.sym} 0 1600 0 0 {name=Nnbase l=160n nfin=149}
C {devices/lab_pin.sym} 20 1570 0 1 {lab=iprop}
C {devices/lab_pin.sym} -20 1600 0 0 {lab=nbs}
C {devices/lab_pin.sym} 20 1630 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {lab=vss}
T {standing current, 149 uA, keeps the diode on with 100 uA pushed into iprop; this level balances the fixed-code drift of the 3.2 and 4.0 GHz bands} 120 1590 0 0 0.17 0.17 {}
C {nfet.sym} 0 1700 0 0 {name=Nnfine l=40n nfin=32}
C {devices/lab_pin.sym} 20 1670 0 1 {lab=iprop}
C {devices/lab_pin.sym} -20 1700 0 0 {lab=vctrl}
C {devices/lab_pin.sym} 20 1730 0 1 {lab=nfs}
C {devices/lab_pin.sym} 20 1700 0 1 {lab=vss}
T {fine transconductor, positive gain; 28k degeneration keeps the gain within 1.6x across the window, which holds 2.3 legs} 120 1690 0 0 0.17 0.17 {}
C {devices/res.sym} 20 1800 0 0 {name=Rfine m=1 value="\{28k*rfac\}"}
C {devices/lab_pin.sym} 20 1770 0 0 {lab=nfs}
C {devices/lab_pin.sym} 20 1830 0 0 {lab=vss}
T {see Nnfine} 80 1790 0 0 0.17 0.17 {}
C {devices/capa.sym} 300 1730 0 0 {name=Cw5 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 300 1700 0 0 {lab=nfs}
C {devices/lab_pin.sym} 300 1760 0 0 {lab=vss}
T {Thermometer legs} 0 2000 0 0 0.25 0.25 {}
C {nfet.sym} 0 2100 0 0 {name=Nnleg[30:0] l=160n nfin=4}
C {devices/lab_pin.sym} 20 2070 0 1 {lab=tleg[30:0]}
C {devices/lab_pin.sym} -20 2100 0 0 {lab=nbs}
C {devices/lab_pin.sym} 20 2130 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 2100 0 1 {lab=vss}
T {one leg, 4 uA, a fortieth of the reference} 120 2090 0 0 0.17 0.17 {}
C {nfet.sym} 0 2200 0 0 {name=Nnsw[30:0] l=20n nfin=2}
C {devices/lab_pin.sym} 20 2170 0 1 {lab=tsum}
C {devices/lab_pin.sym} -20 2200 0 0 {lab=therm[30:0]}
C {devices/lab_pin.sym} 20 2230 0 1 {lab=tleg[30:0]}
C {devices/lab_pin.sym} 20 2200 0 1 {lab=vss}
T {leg switch, a few mV at 4 uA} 120 2190 0 0 0.17 0.17 {}
C {devices/capa.sym} 300 2130 0 0 {name=Cw6[30:0] m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 300 2100 0 0 {lab=tleg[30:0]}
C {devices/lab_pin.sym} 300 2160 0 0 {lab=vss}
C {nfet.sym} 600 2100 0 0 {name=Nnlegz l=160n nfin=4}
C {devices/lab_pin.sym} 620 2070 0 1 {lab=tlegz}
C {devices/lab_pin.sym} 580 2100 0 0 {lab=nbs}
C {devices/lab_pin.sym} 620 2130 0 1 {lab=vss}
C {devices/lab_pin.sym} 620 2100 0 1 {lab=vss}
T {always-on leg, so the sum mirror never runs dry when the code is 0} 720 2090 0 0 0.17 0.17 {}
C {nfet.sym} 600 2200 0 0 {name=Nnswz l=20n nfin=2}
C {devices/lab_pin.sym} 620 2170 0 1 {lab=tsum}
C {devices/lab_pin.sym} 580 2200 0 0 {lab=vdd}
C {devices/lab_pin.sym} 620 2230 0 1 {lab=tlegz}
C {devices/lab_pin.sym} 620 2200 0 1 {lab=vss}
T {matches the other legs' switch} 720 2190 0 0 0.17 0.17 {}
C {devices/capa.sym} 900 2130 0 0 {name=Cw7 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 900 2100 0 0 {lab=tlegz}
C {devices/lab_pin.sym} 900 2160 0 0 {lab=vss}
C {pfet.sym} 0 2300 0 0 {name=Nptdia l=40n nfin=32}
C {devices/lab_pin.sym} 20 2270 0 1 {lab=tsum}
C {devices/lab_pin.sym} -20 2300 0 0 {lab=tsum}
C {devices/lab_pin.sym} 20 2330 0 1 {lab=sdia}
C {devices/lab_pin.sym} 20 2300 0 1 {lab=vdd}
T {sums the legs, up to 128 uA} 120 2290 0 0 0.17 0.17 {}
C {pfet.sym} 0 2400 0 0 {name=Nptmir l=40n nfin=32}
C {devices/lab_pin.sym} 20 2370 0 1 {lab=nsum}
C {devices/lab_pin.sym} -20 2400 0 0 {lab=tsum}
C {devices/lab_pin.sym} 20 2430 0 1 {lab=smir}
C {devices/lab_pin.sym} 20 2400 0 1 {lab=vdd}
T {1:1 copy of the sum} 120 2390 0 0 0.17 0.17 {}
C {pfet.sym} 600 2300 0 0 {name=Nptdsw l=40n nfin=32}
C {devices/lab_pin.sym} 620 2270 0 1 {lab=sdia}
C {devices/lab_pin.sym} 580 2300 0 0 {lab=vss}
C {devices/lab_pin.sym} 620 2330 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 2300 0 1 {lab=vdd}
T {always on, a twelfth of Nptbsw, so the diode and its mirror see the booster's source drop} 720 2290 0 0 0.17 0.17 {}
C {pfet.sym} 600 2400 0 0 {name=Nptmsw l=40n nfin=32}
C {devices/lab_pin.sym} 620 2370 0 1 {lab=smir}
C {devices/lab_pin.sym} 580 2400 0 0 {lab=vss}
C {devices/lab_pin.sym} 620 2430 0 1 {lab=vdd}
C {devices/lab_pin.sym} 620 2400 0 1 {lab=vdd}
T {see Nptdsw} 720 2390 0 0 0.17 0.17 {}
C {devices/capa.sym} 900 2330 0 0 {name=Cw27 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 900 2300 0 0 {lab=sdia}
C {devices/lab_pin.sym} 900 2360 0 0 {lab=vss}
C {devices/capa.sym} 900 2430 0 0 {name=Cw28 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 900 2400 0 0 {lab=smir}
C {devices/lab_pin.sym} 900 2460 0 0 {lab=vss}
C {nfet.sym} 0 2500 0 0 {name=Nnsdia l=160n nfin=24}
C {devices/lab_pin.sym} 20 2470 0 1 {lab=nsum}
C {devices/lab_pin.sym} -20 2500 0 0 {lab=nsum}
C {devices/lab_pin.sym} 20 2530 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 2500 0 1 {lab=vss}
T {diode of the sum; l=160n as the sinks} 120 2490 0 0 0.17 0.17 {}
C {devices/res.sym} 20 2600 0 0 {name=Rramp m=1 value="\{1Meg*rfac\}"}
C {devices/lab_pin.sym} 20 2570 0 0 {lab=nsum}
C {devices/lab_pin.sym} 20 2630 0 0 {lab=nramp}
T {with Cramp, a 1.5 us time constant on the leg sum while ramp is high; a small resistor on a large capacitor puts little noise on nramp, and 1.5 pF keeps the 10 to 90% time at ff above 1.92 us} 80 2590 0 0 0.17 0.17 {}
C {devices/capa.sym} 20 2700 0 0 {name=Cramp m=1 value="\{1.5p*cfac\}"}
C {devices/lab_pin.sym} 20 2670 0 0 {lab=nramp}
C {devices/lab_pin.sym} 20 2730 0 0 {lab=vss}
T {see Rramp} 80 2690 0 0 0.17 0.17 {}
C {nfet.sym} 0 2800 0 0 {name=Nnbyp l=20n nfin=96}
C {devices/lab_pin.sym} 20 2770 0 1 {lab=nramp}
C {devices/lab_pin.sym} -20 2800 0 0 {lab=rampb}
C {devices/lab_pin.sym} 20 2830 0 1 {lab=nsum}
C {devices/lab_pin.sym} 20 2800 0 1 {lab=vss}
T {bypass, so legs switch at once while ramp is low} 120 2790 0 0 0.17 0.17 {}
C {pfet.sym} 0 2900 0 0 {name=Npbyp l=20n nfin=96}
C {devices/lab_pin.sym} 20 2870 0 1 {lab=nramp}
C {devices/lab_pin.sym} -20 2900 0 0 {lab=rampp}
C {devices/lab_pin.sym} 20 2930 0 1 {lab=nsum}
C {devices/lab_pin.sym} 20 2900 0 1 {lab=vdd}
T {with Nnbyp, wide enough that the booster, not the switch, sets how fast Cramp follows; its gate is rampp alone, so it opens just after Nnbyp and before the booster is cut} 120 2890 0 0 0.17 0.17 {}
C {pfet.sym} 0 3000 0 0 {name=Npri l=20n nfin=2}
C {devices/lab_pin.sym} 20 2970 0 1 {lab=rampb}
C {devices/lab_pin.sym} -20 3000 0 0 {lab=ramp}
C {devices/lab_pin.sym} 20 3030 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 3000 0 1 {lab=vdd}
T {small, so ramp sees a light load; drives Nnbyp and the rampp inverter} 120 2990 0 0 0.17 0.17 {}
C {nfet.sym} 0 3100 0 0 {name=Nnri l=20n nfin=2}
C {devices/lab_pin.sym} 20 3070 0 1 {lab=rampb}
C {devices/lab_pin.sym} -20 3100 0 0 {lab=ramp}
C {devices/lab_pin.sym} 20 3130 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 3100 0 1 {lab=vss}
C {nfet.sym} 0 3200 0 0 {name=Nnsink l=160n nfin=24}
C {devices/lab_pin.sym} 20 3170 0 1 {lab=iprop}
C {devices/lab_pin.sym} -20 3200 0 0 {lab=nramp}
C {devices/lab_pin.sym} 20 3230 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 3200 0 1 {lab=vss}
T {sinks the leg sum from iprop; matched to Nnsdia, since a larger sink makes a ramped leg larger than a switched one and its phase step larger} 120 3190 0 0 0.17 0.17 {}
C {pfet.sym} 0 3300 0 0 {name=Nprp l=20n nfin=4}
C {devices/lab_pin.sym} 20 3270 0 1 {lab=rampp}
C {devices/lab_pin.sym} -20 3300 0 0 {lab=rampb}
C {devices/lab_pin.sym} 20 3330 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 3300 0 1 {lab=vdd}
T {drives Npbyp alone; 4 fins on its 96 put rampp 19 ps behind rampb at tt, so the bypass is open before boostb moves} 120 3290 0 0 0.17 0.17 {}
C {nfet.sym} 0 3400 0 0 {name=Nnrp l=20n nfin=4}
C {devices/lab_pin.sym} 20 3370 0 1 {lab=rampp}
C {devices/lab_pin.sym} -20 3400 0 0 {lab=rampb}
C {devices/lab_pin.sym} 20 3430 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 3400 0 1 {lab=vss}
C {devices/capa.sym} 300 3330 0 0 {name=Cw35 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 300 3300 0 0 {lab=rampp}
C {devices/lab_pin.sym} 300 3360 0 0 {lab=vss}
C {pfet.sym} 0 3500 0 0 {name=Nprb l=20n nfin=2}
C {devices/lab_pin.sym} 20 3470 0 1 {lab=boostb}
C {devices/lab_pin.sym} -20 3500 0 0 {lab=rampp}
C {devices/lab_pin.sym} 20 3530 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 3500 0 1 {lab=vdd}
T {2 fins, a light load on rampp; drives the booster's nmos switches, Npbgpo and Nprd, Nnrd, 16 ps after rampp at tt} 120 3490 0 0 0.17 0.17 {}
C {nfet.sym} 0 3600 0 0 {name=Nnrb l=20n nfin=2}
C {devices/lab_pin.sym} 20 3570 0 1 {lab=boostb}
C {devices/lab_pin.sym} -20 3600 0 0 {lab=rampp}
C {devices/lab_pin.sym} 20 3630 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 3600 0 1 {lab=vss}
C {devices/capa.sym} 300 3530 0 0 {name=Cw36 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 300 3500 0 0 {lab=boostb}
C {devices/lab_pin.sym} 300 3560 0 0 {lab=vss}
C {pfet.sym} 0 3700 0 0 {name=Nprd l=20n nfin=4}
C {devices/lab_pin.sym} 20 3670 0 1 {lab=boostd}
C {devices/lab_pin.sym} -20 3700 0 0 {lab=boostb}
C {devices/lab_pin.sym} 20 3730 0 1 {lab=vdd}
C {devices/lab_pin.sym} 20 3700 0 1 {lab=vdd}
T {4 fins on the booster's pmos switches and the 384-fin Nptbsw, as before; boostd moves about 0.1 ns after boostb} 120 3690 0 0 0.17 0.17 {}
C {nfet.sym} 0 3800 0 0 {name=Nnrd l=20n nfin=4}
C {devices/lab_pin.sym} 20 3770 0 1 {lab=boostd}
C {devices/lab_pin.sym} -20 3800 0 0 {lab=boostb}
C {devices/lab_pin.sym} 20 3830 0 1 {lab=vss}
C {devices/lab_pin.sym} 20 3800 0 1 {lab=vss}
C {devices/capa.sym} 300 3730 0 0 {name=Cw25 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 300 3700 0 0 {lab=boostd}
C {devices/lab_pin.sym} 300 3760 0 0 {lab=vss}
C {devices/capa.sym} 300 2330 0 0 {name=Cw8 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 300 2300 0 0 {lab=tsum}
C {devices/lab_pin.sym} 300 2360 0 0 {lab=vss}
C {devices/capa.sym} 300 2530 0 0 {name=Cw9 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 300 2500 0 0 {lab=nsum}
C {devices/lab_pin.sym} 300 2560 0 0 {lab=vss}
C {devices/capa.sym} 300 2730 0 0 {name=Cw10 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 300 2700 0 0 {lab=nramp}
C {devices/lab_pin.sym} 300 2760 0 0 {lab=vss}
C {devices/capa.sym} 300 2930 0 0 {name=Cw11 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 300 2900 0 0 {lab=rampb}
C {devices/lab_pin.sym} 300 2960 0 0 {lab=vss}
T {Band mirror into vtop} 1200 -300 0 0 0.25 0.25 {}
C {pfet.sym} 1200 -200 0 0 {name=Npmbase l=40n nfin=46}
C {devices/lab_pin.sym} 1220 -230 0 1 {lab=bmbase}
C {devices/lab_pin.sym} 1180 -200 0 0 {lab=iprop}
C {devices/lab_pin.sym} 1220 -170 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 1 {lab=vdd}
T {band 0 current, 2.9 units, sets the lowest frequency} 1320 -210 0 0 0.17 0.17 {}
C {pfet.sym} 1200 -100 0 0 {name=Npsbase l=20n nfin=46}
C {devices/lab_pin.sym} 1220 -130 0 1 {lab=vtop}
C {devices/lab_pin.sym} 1180 -100 0 0 {lab=enb}
C {devices/lab_pin.sym} 1220 -70 0 1 {lab=bmbase}
C {devices/lab_pin.sym} 1220 -100 0 1 {lab=vdd}
T {switch as wide as its leg, about 45 mV across it at vtop 0.4 V} 1320 -110 0 0 0.17 0.17 {}
C {devices/capa.sym} 1500 -170 0 0 {name=Cw12 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1500 -200 0 0 {lab=bmbase}
C {devices/lab_pin.sym} 1500 -140 0 0 {lab=vss}
C {pfet.sym} 1200 0 0 0 {name=Npms0 l=40n nfin=16}
C {devices/lab_pin.sym} 1220 -30 0 1 {lab=bms0}
C {devices/lab_pin.sym} 1180 0 0 0 {lab=iprop}
C {devices/lab_pin.sym} 1220 30 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {lab=vdd}
T {one unit, one band step at the bottom of the range} 1320 -10 0 0 0.17 0.17 {}
C {pfet.sym} 1200 100 0 0 {name=Npss0 l=20n nfin=16}
C {devices/lab_pin.sym} 1220 70 0 1 {lab=vtop}
C {devices/lab_pin.sym} 1180 100 0 0 {lab=gb0}
C {devices/lab_pin.sym} 1220 130 0 1 {lab=bms0}
C {devices/lab_pin.sym} 1220 100 0 1 {lab=vdd}
T {switch as wide as its leg, about 45 mV across it at vtop 0.4 V} 1320 90 0 0 0.17 0.17 {}
C {devices/capa.sym} 1500 30 0 0 {name=Cw13 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1500 0 0 0 {lab=bms0}
C {devices/lab_pin.sym} 1500 60 0 0 {lab=vss}
C {pfet.sym} 1200 200 0 0 {name=Npms1 l=40n nfin=32}
C {devices/lab_pin.sym} 1220 170 0 1 {lab=bms1}
C {devices/lab_pin.sym} 1180 200 0 0 {lab=iprop}
C {devices/lab_pin.sym} 1220 230 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 1 {lab=vdd}
C {pfet.sym} 1200 300 0 0 {name=Npss1 l=20n nfin=32}
C {devices/lab_pin.sym} 1220 270 0 1 {lab=vtop}
C {devices/lab_pin.sym} 1180 300 0 0 {lab=gb1}
C {devices/lab_pin.sym} 1220 330 0 1 {lab=bms1}
C {devices/lab_pin.sym} 1220 300 0 1 {lab=vdd}
T {switch as wide as its leg, about 45 mV across it at vtop 0.4 V} 1320 290 0 0 0.17 0.17 {}
C {devices/capa.sym} 1500 230 0 0 {name=Cw14 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1500 200 0 0 {lab=bms1}
C {devices/lab_pin.sym} 1500 260 0 0 {lab=vss}
C {pfet.sym} 1200 400 0 0 {name=Npmu1 l=40n nfin=80}
C {devices/lab_pin.sym} 1220 370 0 1 {lab=bmu1}
C {devices/lab_pin.sym} 1180 400 0 0 {lab=iprop}
C {devices/lab_pin.sym} 1220 430 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 1 {lab=vdd}
T {upper bits as three unary segments of five units, which stretch the top of the range} 1320 390 0 0 0.17 0.17 {}
C {pfet.sym} 1200 500 0 0 {name=Npsu1 l=20n nfin=80}
C {devices/lab_pin.sym} 1220 470 0 1 {lab=vtop}
C {devices/lab_pin.sym} 1180 500 0 0 {lab=gu1}
C {devices/lab_pin.sym} 1220 530 0 1 {lab=bmu1}
C {devices/lab_pin.sym} 1220 500 0 1 {lab=vdd}
T {switch as wide as its leg, about 45 mV across it at vtop 0.4 V} 1320 490 0 0 0.17 0.17 {}
C {devices/capa.sym} 1500 430 0 0 {name=Cw15 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1500 400 0 0 {lab=bmu1}
C {devices/lab_pin.sym} 1500 460 0 0 {lab=vss}
C {pfet.sym} 1200 600 0 0 {name=Npmu2 l=40n nfin=80}
C {devices/lab_pin.sym} 1220 570 0 1 {lab=bmu2}
C {devices/lab_pin.sym} 1180 600 0 0 {lab=iprop}
C {devices/lab_pin.sym} 1220 630 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 1 {lab=vdd}
C {pfet.sym} 1200 700 0 0 {name=Npsu2 l=20n nfin=80}
C {devices/lab_pin.sym} 1220 670 0 1 {lab=vtop}
C {devices/lab_pin.sym} 1180 700 0 0 {lab=gu2}
C {devices/lab_pin.sym} 1220 730 0 1 {lab=bmu2}
C {devices/lab_pin.sym} 1220 700 0 1 {lab=vdd}
T {switch as wide as its leg, about 45 mV across it at vtop 0.4 V} 1320 690 0 0 0.17 0.17 {}
C {devices/capa.sym} 1500 630 0 0 {name=Cw16 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1500 600 0 0 {lab=bmu2}
C {devices/lab_pin.sym} 1500 660 0 0 {lab=vss}
C {pfet.sym} 1200 800 0 0 {name=Npmu3 l=40n nfin=80}
C {devices/lab_pin.sym} 1220 770 0 1 {lab=bmu3}
C {devices/lab_pin.sym} 1180 800 0 0 {lab=iprop}
C {devices/lab_pin.sym} 1220 830 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 1 {lab=vdd}
C {pfet.sym} 1200 900 0 0 {name=Npsu3 l=20n nfin=80}
C {devices/lab_pin.sym} 1220 870 0 1 {lab=vtop}
C {devices/lab_pin.sym} 1180 900 0 0 {lab=gu3}
C {devices/lab_pin.sym} 1220 930 0 1 {lab=bmu3}
C {devices/lab_pin.sym} 1220 900 0 1 {lab=vdd}
T {switch as wide as its leg, about 45 mV across it at vtop 0.4 V} 1320 890 0 0 0.17 0.17 {}
C {devices/capa.sym} 1500 830 0 0 {name=Cw17 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1500 800 0 0 {lab=bmu3}
C {devices/lab_pin.sym} 1500 860 0 0 {lab=vss}
T {Segment drivers, fast turn-on and slow turn-off} 1200 1000 0 0 0.25 0.25 {}
T {Weak long pmos and strong nmos make each step make-before-break.} 1200 1030 0 0 0.17 0.17 {}
C {pfet.sym} 1200 1100 0 0 {name=Npdr0 l=60n nfin=1}
C {devices/lab_pin.sym} 1220 1070 0 1 {lab=gb0}
C {devices/lab_pin.sym} 1180 1100 0 0 {lab=band[0]}
C {devices/lab_pin.sym} 1220 1130 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 1100 0 1 {lab=vdd}
T {weak l=60n pull-up, the segment turns off slowly} 1320 1090 0 0 0.17 0.17 {}
C {nfet.sym} 1200 1200 0 0 {name=Nndr0 l=20n nfin=4}
C {devices/lab_pin.sym} 1220 1170 0 1 {lab=gb0}
C {devices/lab_pin.sym} 1180 1200 0 0 {lab=band[0]}
C {devices/lab_pin.sym} 1220 1230 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {lab=vss}
T {strong pull-down, the segment turns on at once} 1320 1190 0 0 0.17 0.17 {}
C {pfet.sym} 1200 1300 0 0 {name=Npdr1 l=60n nfin=1}
C {devices/lab_pin.sym} 1220 1270 0 1 {lab=gb1}
C {devices/lab_pin.sym} 1180 1300 0 0 {lab=band[1]}
C {devices/lab_pin.sym} 1220 1330 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 1300 0 1 {lab=vdd}
T {weak l=60n pull-up, the segment turns off slowly} 1320 1290 0 0 0.17 0.17 {}
C {nfet.sym} 1200 1400 0 0 {name=Nndr1 l=20n nfin=4}
C {devices/lab_pin.sym} 1220 1370 0 1 {lab=gb1}
C {devices/lab_pin.sym} 1180 1400 0 0 {lab=band[1]}
C {devices/lab_pin.sym} 1220 1430 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 1400 0 1 {lab=vss}
T {strong pull-down, the segment turns on at once} 1320 1390 0 0 0.17 0.17 {}
C {pfet.sym} 1200 1500 0 0 {name=Npdr2 l=60n nfin=1}
C {devices/lab_pin.sym} 1220 1470 0 1 {lab=gu2}
C {devices/lab_pin.sym} 1180 1500 0 0 {lab=band[3]}
C {devices/lab_pin.sym} 1220 1530 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 1500 0 1 {lab=vdd}
T {weak l=60n pull-up, the segment turns off slowly} 1320 1490 0 0 0.17 0.17 {}
C {nfet.sym} 1200 1600 0 0 {name=Nndr2 l=20n nfin=4}
C {devices/lab_pin.sym} 1220 1570 0 1 {lab=gu2}
C {devices/lab_pin.sym} 1180 1600 0 0 {lab=band[3]}
C {devices/lab_pin.sym} 1220 1630 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 1 {lab=vss}
T {strong pull-down, the segment turns on at once} 1320 1590 0 0 0.17 0.17 {}
C {pfet.sym} 1200 1700 0 0 {name=Npnr1 l=60n nfin=2}
C {devices/lab_pin.sym} 1220 1670 0 1 {lab=nr}
C {devices/lab_pin.sym} 1180 1700 0 0 {lab=band[2]}
C {devices/lab_pin.sym} 1220 1730 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 1700 0 1 {lab=vdd}
T {nor for segment u1; stacked pull-up doubled to match the inverters} 1320 1690 0 0 0.17 0.17 {}
C {pfet.sym} 1200 1800 0 0 {name=Npnr2 l=60n nfin=2}
C {devices/lab_pin.sym} 1220 1770 0 1 {lab=gu1}
C {devices/lab_pin.sym} 1180 1800 0 0 {lab=band[3]}
C {devices/lab_pin.sym} 1220 1830 0 1 {lab=nr}
C {devices/lab_pin.sym} 1220 1800 0 1 {lab=vdd}
C {nfet.sym} 1200 1900 0 0 {name=Nnnr1 l=20n nfin=4}
C {devices/lab_pin.sym} 1220 1870 0 1 {lab=gu1}
C {devices/lab_pin.sym} 1180 1900 0 0 {lab=band[2]}
C {devices/lab_pin.sym} 1220 1930 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 1900 0 1 {lab=vss}
C {nfet.sym} 1200 2000 0 0 {name=Nnnr2 l=20n nfin=4}
C {devices/lab_pin.sym} 1220 1970 0 1 {lab=gu1}
C {devices/lab_pin.sym} 1180 2000 0 0 {lab=band[3]}
C {devices/lab_pin.sym} 1220 2030 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 2000 0 1 {lab=vss}
C {pfet.sym} 1200 2100 0 0 {name=Npnd1 l=60n nfin=1}
C {devices/lab_pin.sym} 1220 2070 0 1 {lab=gu3}
C {devices/lab_pin.sym} 1180 2100 0 0 {lab=band[2]}
C {devices/lab_pin.sym} 1220 2130 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 2100 0 1 {lab=vdd}
T {nand for segment u3} 1320 2090 0 0 0.17 0.17 {}
C {pfet.sym} 1200 2200 0 0 {name=Npnd2 l=60n nfin=1}
C {devices/lab_pin.sym} 1220 2170 0 1 {lab=gu3}
C {devices/lab_pin.sym} 1180 2200 0 0 {lab=band[3]}
C {devices/lab_pin.sym} 1220 2230 0 1 {lab=vdd}
C {devices/lab_pin.sym} 1220 2200 0 1 {lab=vdd}
C {nfet.sym} 1200 2300 0 0 {name=Nnnd1 l=20n nfin=8}
C {devices/lab_pin.sym} 1220 2270 0 1 {lab=gu3}
C {devices/lab_pin.sym} 1180 2300 0 0 {lab=band[2]}
C {devices/lab_pin.sym} 1220 2330 0 1 {lab=nd}
C {devices/lab_pin.sym} 1220 2300 0 1 {lab=vss}
T {double width for the stack} 1320 2290 0 0 0.17 0.17 {}
C {nfet.sym} 1200 2400 0 0 {name=Nnnd2 l=20n nfin=8}
C {devices/lab_pin.sym} 1220 2370 0 1 {lab=nd}
C {devices/lab_pin.sym} 1180 2400 0 0 {lab=band[3]}
C {devices/lab_pin.sym} 1220 2430 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 2400 0 1 {lab=vss}
C {devices/capa.sym} 1800 1100 0 0 {name=Cw18 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1800 1070 0 0 {lab=gb0}
C {devices/lab_pin.sym} 1800 1130 0 0 {lab=vss}
C {devices/capa.sym} 1800 1200 0 0 {name=Cw19 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1800 1170 0 0 {lab=gb1}
C {devices/lab_pin.sym} 1800 1230 0 0 {lab=vss}
C {devices/capa.sym} 1800 1300 0 0 {name=Cw20 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1800 1270 0 0 {lab=gu1}
C {devices/lab_pin.sym} 1800 1330 0 0 {lab=vss}
C {devices/capa.sym} 1800 1400 0 0 {name=Cw21 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1800 1370 0 0 {lab=gu2}
C {devices/lab_pin.sym} 1800 1430 0 0 {lab=vss}
C {devices/capa.sym} 1800 1500 0 0 {name=Cw22 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1800 1470 0 0 {lab=gu3}
C {devices/lab_pin.sym} 1800 1530 0 0 {lab=vss}
C {devices/capa.sym} 1800 1600 0 0 {name=Cw23 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1800 1570 0 0 {lab=nr}
C {devices/lab_pin.sym} 1800 1630 0 0 {lab=vss}
C {devices/capa.sym} 1800 1700 0 0 {name=Cw24 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 1800 1670 0 0 {lab=nd}
C {devices/lab_pin.sym} 1800 1730 0 0 {lab=vss}
T {Starved supply} 1200 2700 0 0 0.25 0.25 {}
C {nfet.sym} 1200 2800 0 0 {name=Nnvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 2770 0 1 {lab=vtop}
C {devices/lab_pin.sym} 1180 2800 0 0 {lab=enb}
C {devices/lab_pin.sym} 1220 2830 0 1 {lab=vss}
C {devices/lab_pin.sym} 1220 2800 0 1 {lab=vss}
T {discharges the ring while en is low} 1320 2790 0 0 0.17 0.17 {}
C {devices/capa.sym} 1220 2900 0 0 {name=Cvtop m=1 value="\{200f*cfac\}"}
C {devices/lab_pin.sym} 1220 2870 0 0 {lab=vtop}
C {devices/lab_pin.sym} 1220 2930 0 0 {lab=vss}
T {smooths the supply ripple of eight edges a cycle} 1280 2890 0 0 0.17 0.17 {}
T {pbias filter} 2400 -300 0 0 0.25 0.25 {}
C {devices/res.sym} 2420 -200 0 0 {name=Rpf m=1 value="\{1.5Meg*rfac\}"}
C {devices/lab_pin.sym} 2420 -230 0 0 {lab=pbias}
C {devices/lab_pin.sym} 2420 -170 0 0 {lab=pbf}
T {with Cpf, 10.5 us and a pole near 15 kHz, so the noise of the bias cell no longer reaches the reference; 1.5 Mohm, since the reference gates draw 22 pA at tt and 46 pA at ss, which gave 0.2 mV across 10 Mohm; 7 pF, since pbias charges Cpf through the bypass during the start wait} 2480 -210 0 0 0.17 0.17 {}
C {devices/capa.sym} 2420 -100 0 0 {name=Cpf m=1 value="\{7p*cfac\}"}
C {devices/lab_pin.sym} 2420 -130 0 0 {lab=pbf}
C {devices/lab_pin.sym} 2420 -70 0 0 {lab=vdd}
T {to vdd, so pbf follows supply steps as pbias does} 2480 -110 0 0 0.17 0.17 {}
C {nfet.sym} 2400 0 0 0 {name=Nnfb l=20n nfin=4}
C {devices/lab_pin.sym} 2420 -30 0 1 {lab=pbf}
C {devices/lab_pin.sym} 2380 0 0 0 {lab=fast}
C {devices/lab_pin.sym} 2420 30 0 1 {lab=pbias}
C {devices/lab_pin.sym} 2420 0 0 1 {lab=vss}
T {bypass of Rpf while fast is high, for the counted start wait after reset and at no other time} 2520 -10 0 0 0.17 0.17 {}
C {pfet.sym} 2400 100 0 0 {name=Npfb l=20n nfin=4}
C {devices/lab_pin.sym} 2420 70 0 1 {lab=pbf}
C {devices/lab_pin.sym} 2380 100 0 0 {lab=fastb}
C {devices/lab_pin.sym} 2420 130 0 1 {lab=pbias}
C {devices/lab_pin.sym} 2420 100 0 1 {lab=vdd}
T {pmos half, for pbias near vdd at the start} 2520 90 0 0 0.17 0.17 {}
C {pfet.sym} 2400 200 0 0 {name=Npfi l=20n nfin=1}
C {devices/lab_pin.sym} 2420 170 0 1 {lab=fastb}
C {devices/lab_pin.sym} 2380 200 0 0 {lab=fast}
C {devices/lab_pin.sym} 2420 230 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2420 200 0 1 {lab=vdd}
T {minimum inverter, static control} 2520 190 0 0 0.17 0.17 {}
C {nfet.sym} 2400 300 0 0 {name=Nnfi l=20n nfin=1}
C {devices/lab_pin.sym} 2420 270 0 1 {lab=fastb}
C {devices/lab_pin.sym} 2380 300 0 0 {lab=fast}
C {devices/lab_pin.sym} 2420 330 0 1 {lab=vss}
C {devices/lab_pin.sym} 2420 300 0 1 {lab=vss}
T {see Npfi} 2520 290 0 0 0.17 0.17 {}
C {devices/capa.sym} 3300 0 0 0 {name=Cw31 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 3300 -30 0 0 {lab=pbf}
C {devices/lab_pin.sym} 3300 30 0 0 {lab=vss}
C {devices/capa.sym} 3300 200 0 0 {name=Cw26 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 3300 170 0 0 {lab=fastb}
C {devices/lab_pin.sym} 3300 230 0 0 {lab=vss}
T {Ramp booster} 2400 1000 0 0 0.25 0.25 {}
T {While ramp is low, twelve more copies of the sum mirror and its diode drive nsum, so Cramp follows a leg step in about 1 ns.} 2400 1030 0 0 0.17 0.17 {}
T {Their gates are switched. Nptbst also sits on a source switch whose drop Nptdsw and Nptmsw repeat at 1:12, so the ratio holds.} 2400 1050 0 0 0.17 0.17 {}
T {The switches follow boostb and boostd, two inverters behind the bypass. Cut first, the booster pulled nsum down by 0.4 V while the bypass was still closed, and Cramp lost 3.4 mV.} 2400 1070 0 0 0.17 0.17 {}
C {pfet.sym} 2400 1150 0 0 {name=Nptbst l=40n nfin=384}
C {devices/lab_pin.sym} 2420 1120 0 1 {lab=nsum}
C {devices/lab_pin.sym} 2380 1150 0 0 {lab=gbp}
C {devices/lab_pin.sym} 2420 1180 0 1 {lab=sbst}
C {devices/lab_pin.sym} 2420 1150 0 1 {lab=vdd}
T {twelve times Nptmir, sized for 1.5 pF} 2520 1140 0 0 0.17 0.17 {}
C {nfet.sym} 2400 1250 0 0 {name=Nnbst l=160n nfin=288}
C {devices/lab_pin.sym} 2420 1220 0 1 {lab=nsum}
C {devices/lab_pin.sym} 2380 1250 0 0 {lab=gbn}
C {devices/lab_pin.sym} 2420 1280 0 1 {lab=vss}
C {devices/lab_pin.sym} 2420 1250 0 1 {lab=vss}
T {twelve times Nnsdia} 2520 1240 0 0 0.17 0.17 {}
C {nfet.sym} 2400 1350 0 0 {name=Nnbgp l=20n nfin=32}
C {devices/lab_pin.sym} 2420 1320 0 1 {lab=gbp}
C {devices/lab_pin.sym} 2380 1350 0 0 {lab=boostb}
C {devices/lab_pin.sym} 2420 1380 0 1 {lab=tsum}
C {devices/lab_pin.sym} 2420 1350 0 1 {lab=vss}
T {gate switch, tsum to Nptbst while ramp is low} 2520 1340 0 0 0.17 0.17 {}
C {pfet.sym} 2400 1450 0 0 {name=Npbgp l=20n nfin=32}
C {devices/lab_pin.sym} 2420 1420 0 1 {lab=gbp}
C {devices/lab_pin.sym} 2380 1450 0 0 {lab=boostd}
C {devices/lab_pin.sym} 2420 1480 0 1 {lab=tsum}
C {devices/lab_pin.sym} 2420 1450 0 1 {lab=vdd}
T {pmos half of the same switch} 2520 1440 0 0 0.17 0.17 {}
C {pfet.sym} 2400 1550 0 0 {name=Npbgpo l=20n nfin=2}
C {devices/lab_pin.sym} 2420 1520 0 1 {lab=gbp}
C {devices/lab_pin.sym} 2380 1550 0 0 {lab=boostb}
C {devices/lab_pin.sym} 2420 1580 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2420 1550 0 1 {lab=vdd}
T {holds Nptbst off while ramp is high} 2520 1540 0 0 0.17 0.17 {}
C {nfet.sym} 2400 1650 0 0 {name=Nnbgn l=20n nfin=32}
C {devices/lab_pin.sym} 2420 1620 0 1 {lab=gbn}
C {devices/lab_pin.sym} 2380 1650 0 0 {lab=boostb}
C {devices/lab_pin.sym} 2420 1680 0 1 {lab=nsum}
C {devices/lab_pin.sym} 2420 1650 0 1 {lab=vss}
T {gate switch, nsum to Nnbst while ramp is low} 2520 1640 0 0 0.17 0.17 {}
C {pfet.sym} 2400 1750 0 0 {name=Npbgn l=20n nfin=32}
C {devices/lab_pin.sym} 2420 1720 0 1 {lab=gbn}
C {devices/lab_pin.sym} 2380 1750 0 0 {lab=boostd}
C {devices/lab_pin.sym} 2420 1780 0 1 {lab=nsum}
C {devices/lab_pin.sym} 2420 1750 0 1 {lab=vdd}
T {pmos half of the same switch} 2520 1740 0 0 0.17 0.17 {}
C {nfet.sym} 2400 1850 0 0 {name=Nnbgno l=20n nfin=2}
C {devices/lab_pin.sym} 2420 1820 0 1 {lab=gbn}
C {devices/lab_pin.sym} 2380 1850 0 0 {lab=boostd}
C {devices/lab_pin.sym} 2420 1880 0 1 {lab=vss}
C {devices/lab_pin.sym} 2420 1850 0 1 {lab=vss}
T {holds Nnbst off while ramp is high} 2520 1840 0 0 0.17 0.17 {}
C {pfet.sym} 2400 1950 0 0 {name=Nptbsw l=40n nfin=384}
C {devices/lab_pin.sym} 2420 1920 0 1 {lab=sbst}
C {devices/lab_pin.sym} 2380 1950 0 0 {lab=boostd}
C {devices/lab_pin.sym} 2420 1980 0 1 {lab=vdd}
C {devices/lab_pin.sym} 2420 1950 0 1 {lab=vdd}
T {stacked under Nptbst and off while ramp is high, which cuts the leakage into nsum at ss and 125 C from 0.82 to 0.40 uA. The rest roughly balances what the gate switches and Nnbst draw out of nsum. A narrower or shorter switch drops more and shrinks the legs at ss.} 2520 1940 0 0 0.17 0.17 {}
C {devices/capa.sym} 3300 1350 0 0 {name=Cw34 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 3300 1320 0 0 {lab=sbst}
C {devices/lab_pin.sym} 3300 1380 0 0 {lab=vss}
C {devices/capa.sym} 3300 1150 0 0 {name=Cw29 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 3300 1120 0 0 {lab=gbp}
C {devices/lab_pin.sym} 3300 1180 0 0 {lab=vss}
C {devices/capa.sym} 3300 1250 0 0 {name=Cw30 m=1 value="\{cwire*cfac\}"}
C {devices/lab_pin.sym} 3300 1220 0 0 {lab=gbn}
C {devices/lab_pin.sym} 3300 1280 0 0 {lab=vss}

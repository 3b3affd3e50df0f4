v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
thresholds.sch: comparator thresholds, ideal resistor ladder
------------------------------------------------------------} -560 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -520 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -520 -280 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -520 -260 0 0 {name=p3 lab=vhigh}
C {devices/opin.sym} -520 -240 0 0 {name=p4 lab=vmid}
C {devices/opin.sym} -520 -220 0 0 {name=p5 lab=vlow}
T {Source resistance 29 k at vhigh, 26 k at vlow, 35 k at vmid.} -560 -140 0 0 0.2 0.2 {}
T {Without the bypass a plate kick of about 0.03 fC moved vlow by 20 mV.} -560 -110 0 0 0.2 0.2 {}
C {devices/res.sym} 0 -240 0 0 {name=R1 m=1 value="\{42k*rfac\}"}
C {devices/lab_pin.sym} 0 -270 0 0 {lab=vdd}
C {devices/lab_pin.sym} 0 -210 0 0 {lab=vhigh}
T {0.30 of 140k, 5 uA through the ladder} 45 -200 0 0 0.15 0.15 {}
C {devices/res.sym} 300 -240 0 0 {name=R2 m=1 value="\{31.5k*rfac\}"}
C {devices/lab_pin.sym} 300 -270 0 0 {lab=vhigh}
C {devices/lab_pin.sym} 300 -210 0 0 {lab=vmid}
T {0.225 of 140k} 345 -200 0 0 0.15 0.15 {}
C {devices/res.sym} 600 -240 0 0 {name=R3 m=1 value="\{31.5k*rfac\}"}
C {devices/lab_pin.sym} 600 -270 0 0 {lab=vmid}
C {devices/lab_pin.sym} 600 -210 0 0 {lab=vlow}
T {0.225 of 140k, vmid = 0.475 vdd} 645 -200 0 0 0.15 0.15 {}
C {devices/res.sym} 900 -240 0 0 {name=R4 m=1 value="\{35k*rfac\}"}
C {devices/lab_pin.sym} 900 -270 0 0 {lab=vlow}
C {devices/lab_pin.sym} 900 -210 0 0 {lab=vss}
T {0.25 of 140k} 945 -200 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 -20 0 0 {name=C1 m=1 value="\{200f*cfac\}"}
C {devices/lab_pin.sym} 0 -50 0 0 {lab=vhigh}
C {devices/lab_pin.sym} 0 10 0 0 {lab=vss}
T {bypass: the comparator plate kick stays under 0.2 mV} 45 20 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 -20 0 0 {name=C2 m=1 value="\{200f*cfac\}"}
C {devices/lab_pin.sym} 300 -50 0 0 {lab=vmid}
C {devices/lab_pin.sym} 300 10 0 0 {lab=vss}
C {devices/capa.sym} 600 -20 0 0 {name=C3 m=1 value="\{200f*cfac\}"}
C {devices/lab_pin.sym} 600 -50 0 0 {lab=vlow}
C {devices/lab_pin.sym} 600 10 0 0 {lab=vss}

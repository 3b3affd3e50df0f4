v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 170 80 170 {}
L 4 -80 -10 -80 170 {}
L 4 80 -10 80 170 {}
B 5 97.5 7.5 102.5 12.5 {name=vdd dir=inout}
L 7 80 10 100 10 {}
T {vdd} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
L 7 80 30 100 30 {}
T {vss} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vtop dir=inout}
L 7 80 50 100 50 {}
T {vtop} 75 44 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=band[3:0] dir=in}
L 7 -100 10 -80 10 {}
T {band[3:0]} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=therm[30:0] dir=in}
L 7 -100 30 -80 30 {}
T {therm[30:0]} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=ramp dir=in}
L 7 -100 50 -80 50 {}
T {ramp} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=fast dir=in}
L 7 -100 70 -80 70 {}
T {fast} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=ref_en dir=in}
L 7 -100 90 -80 90 {}
T {ref_en} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vctrl dir=in}
L 7 -100 110 -80 110 {}
T {vctrl} -75 104 0 0 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=iprop dir=inout}
L 7 80 70 100 70 {}
T {iprop} 75 64 0 1 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=pbias dir=in}
L 7 -100 130 -80 130 {}
T {pbias} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=en dir=in}
L 7 -100 150 -80 150 {}
T {en} -75 144 0 0 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=hold dir=out}
L 7 80 90 100 90 {}
T {hold} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=holdb dir=out}
L 7 80 110 100 110 {}
T {holdb} 75 104 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 175 0 0 0.2 0.2 {hcenter=true}

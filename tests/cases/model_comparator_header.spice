* tt: corner header of the comparator deck's test, with no cwire
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param rfac=1.0
.param cfac=1.0

* d2c edge sensitivity to device threshold offsets
* ------------------------------------------------------------------------------
* d2c_mismatch_tb.sp: converter edge shift for 15 mV per device
* ------------------------------------------------------------------------------
* Needs the corner header: models, .temp, vdd, rfac, cfac and cwire.

.include ../../build/cells/d2c.spice
.include ../../build/cells/div2_tspc.spice
.include ../../build/cells/div2_static.spice

.param period=312.5p vtop=0.50 cring=2.2f tedge=20p
.option method=trap

* At ff the transient stops with "timestep too small" once the divider loads
* the tap. A shunt of 0.01 fF on every node, small against the 0.15 fF wire
* load, lets it run.
.option cshunt=1e-17

* ------------------------------------------------------------------------------
* Ring stand-in and loads, as in d2c_tb
* ------------------------------------------------------------------------------

.subckt stand_in in out vdd vtop vss
Nap mid in vdd vdd pmos_lvt l=20n nfin=2
Nan mid in vss vss nmos_lvt l=20n nfin=2
Nbp out mid vtop vtop pmos_lvt l=20n nfin=2
Nbn out mid vss vss nmos_lvt l=20n nfin=2
Cmid mid vss {cwire*cfac}
.ends

vdd   vdd  0 {vdd}
vss   vss  0 0
vtop  vtop 0 {vtop}
vphp  php  0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})
vphn  phn  0 pulse({vdd} 0 0 {tedge} {tedge} {period/2-tedge} {period})
xsp   php  inp vdd vtop vss stand_in
xsn   phn  inn vdd vtop vss stand_in
cinp  inp  vss {cring*cfac}
cinn  inn  vss {cring*cfac}

xdut  inp inn tap out vdd vdd vss d2c
xdiv  tap vdd q qb vdd vss div2_tspc
xdiv2 q   vdd q2 q2b vdd vss div2_static
cwq   q   vss {cwire*cfac}
cwq2  q2  vss {cwire*cfac}
cout  out vss {2f*cfac}
cwo   out vss {cwire*cfac}
cwt   tap vss {cwire*cfac}

* ------------------------------------------------------------------------------
* One device at a time
* ------------------------------------------------------------------------------
* Each transistor's threshold is moved by 15 mV (delvtrand) in turn, and the
* shifts of the first rising and falling edges of out after 0.8 ns are summed
* in quadrature. The device names follow the netlist of d2c. The dividers are
* held in reset, so the operating point converges and the input bias starts
* settled, offsets included.

.control
let vsup = @vdd[dc]
let vmid = vsup/2
tran 1p 1.4n 0 1p
meas tran rise0 when v(out)=vmid rise=1 from=0.8n
meas tran fall0 when v(out)=vmid fall=1 from=0.8n
let base_rise = rise0
let base_fall = fall0
setplot const
let sum_rise = 0
let sum_fall = 0
let worst_edge = 0
foreach dev ni1ap ni1an ni1bp ni1bn ni2ap ni2an ni2bp ni2bn nk2ap nk2an nk2bp nk2bn nupp1 nupp2 nupn1 nupn2 nsetp1 nsetp2 nsetn1 nsetn2 nrstp1 nrstp2 nrstp3 nrstn1 nrstn2 nrstn3 nlowp1 nlowp2 nlown1 nlown2 negp1 negp2 negn1 negn2 negbp1 negbp2 negbn1 negbn2 ngp1 ngp2 ngn1 ngn2 nop non ntp ntn
  alter n.xdut.$dev delvtrand = 0.015
  tran 1p 1.4n 0 1p
  meas tran rk when v(out)=vmid rise=1 from=0.8n
  meas tran fk when v(out)=vmid fall=1 from=0.8n
  let const.sum_rise = const.sum_rise + (rk - tran1.base_rise)^2
  let const.sum_fall = const.sum_fall + (fk - tran1.base_fall)^2
  let shift_ps = 1e12*(rk - tran1.base_rise)
  echo "device $dev rise_shift_ps=$&shift_ps"
  if abs(shift_ps) > const.worst_edge
    let const.worst_edge = abs(shift_ps)
  end
  alter n.xdut.$dev delvtrand = 0
  destroy
end
setplot const
let rise_sigma_ps = 1e12*sqrt(sum_rise)
let fall_sigma_ps = 1e12*sqrt(sum_fall)
let rise_sigma_deg = rise_sigma_ps*3.2e9*360e-12
echo "rise_sigma_ps = $&rise_sigma_ps"
echo "fall_sigma_ps = $&fall_sigma_ps"
echo "rise_sigma_deg_at_3g2 = $&rise_sigma_deg"
echo "worst_device_ps = $&worst_edge"
.endc
.end

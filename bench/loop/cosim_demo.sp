ctrl_cosim demonstration: one thermometer step and its hold-off
* ------------------------------------------------------------------------------
* cosim_demo.sp: controller in d_cosim, one step and hold-off
* ------------------------------------------------------------------------------
* Run from the project root after bench/loop/build_ctrl_cosim.sh.

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

.param vdd=0.70

vclk    clk_a    0  pulse(0 {vdd} 1n 20p 20p 1.23n 2.5n)
vrst    rst_a    0  pwl(0 0 0.4n 0 0.42n {vdd})
vabove  above_a  0  pwl(0 0 20n 0 20.1n {vdd} 480n {vdd} 480.1n 0)
vbelow  below_a  0  0
vinside inside_a 0  0
vfb     fb_a     0  pulse(0 {vdd} 1.1n 20p 20p 1.23n 2.5n)

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* Every XSPICE delay is set, since bridges and d_cosim default to 1 ns.

aadc [clk_a fb_a rst_a above_a below_a inside_a] [clk fb rst_n above below inside] adc
.model adc adc_bridge in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p

actrl [clk fb rst_n above below inside] [b3 b2 b1 b0 t30 t29 t28 t27 t26 t25
+ t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5
+ t4 t3 t2 t1 t0 p2 p1 p0 ramp locked out_en pfd_rst pump_en park cal_fail
+ osc_en bias_en fast ref_en ref_lost] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/ctrl_cosim.vvp"]
+ delay=1p

adac [t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14
+ t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 pfd_rst park cal_fail
+ osc_en] [th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18
+ th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2
+ th1 th0 pfd_rst_a park_a cal_fail_a osc_en_a] dac
.model dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=20p t_fall=20p

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.control
tran 10p 800n
let legs = 0
let leg = 0
while leg < 31
  let legs = legs + v(th$&leg)
  let leg = leg + 1
end
let therm_count = legs / 0.7
meas tran release  when v(pfd_rst_a)=0.35 fall=1
meas tran step_1   when v(th16)=0.35 rise=1
meas tran step_2   when v(th17)=0.35 rise=1
meas tran count_0  find therm_count at=10n
meas tran count_1  find therm_count at=200n
meas tran count_2  find therm_count at=600n
let holdoff_cycles = (step_2 - step_1) / 2.5n
print holdoff_cycles
.endc

.end

range_step: output disturbance when RANGE changes while running

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.include benches/mode_drive.sp
.param code=8 range=0 step=20u

* RANGE starts at {range} and toggles at {step}
vsupply   SRC    0   pwl(0 0 1u {vdd})
xfeed     SRC    VDD  supply_feed
vpdlogic  PDLOGIC     0  0
vrgelogic RANGELOGIC  0  pwl(0 {range} {step} {range} {step+1n} {1-range})
xdrive    SRC  PDLOGIC  RANGELOGIC  TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  mode_drive  code={code}
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout0     IOUT0  0   0.9
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9

* the step time, as a column for the measure
bt0       T0     0   v={step}

* The range column holds the range after the step, because the measure
* judges the final current against it.
brange    RNG    0   v={1-range}

* The 1 ns RANGE edge reaches the outputs through the switched cascode
* gates, so gear is used. Checked once at tt: with the default integration
* the outputs settle 3.92 us after RANGE rises (gear 2.18 us), and after it
* falls they alternate between 8.4 and 11.7 uA to the end of the run (gear
* 2.23 us). The dip after the edge needs the 1 ns step limit: with 20 ns it
* reads 19.4 % below the final current, with 1 ns and with 0.25 ns 18.5 %.
.options method=gear
.tran 1n {step+30u} 0 1n uic

.control
set num_threads=1
save v(T0) v(RNG) v(xdut.x) i(vout0) i(vout1) i(vout2) i(vout3)
run
let last = length(time) - 1
let x_end = v(xdut.x)[last]
print x_end

let t0 = v(T0)
let range = v(RNG)
let iout0 = -i(vout0)
let iout1 = -i(vout1)
let iout2 = -i(vout2)
let iout3 = -i(vout3)
set wr_singlescale
set wr_vecnames
wrdata range_step.dat t0 range iout0 iout1 iout2 iout3
.endc
.end

pd_midramp: power-down released halfway up the supply ramp

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.include benches/mode_drive.sp
.param code=8 ramp=1u range=0
.param release={ramp/2}

vsupply   SRC    0   pwl(0 0 {ramp} {vdd})
xfeed     SRC    VDD  supply_feed
vpdlogic  PDLOGIC     0  pwl(0 1 {release} 1 {release+1n} 0)
vrgelogic RANGELOGIC  0  {range}
xdrive    SRC  PDLOGIC  RANGELOGIC  TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  mode_drive  code={code}
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout0     IOUT0  0   0.9
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9

* the moment the source ramp passes 1.62 V and the output range, as columns
* for the measure
bt0       T0     0   v={ramp*1.62/vdd}
brange    RNG    0   v={range}

* The 1 ns PD edge reaches the outputs through the gate-line switches, so
* gear is used.
.options method=gear
.tran 10n {ramp+50u} 0 50n uic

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
wrdata pd_midramp.dat t0 range iout0 iout1 iout2 iout3
.endc
.end

wake: output settling after PD falls, PD high through the supply ramp

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.param code=8 range=0 release=10u

vsupply   SRC    0   pwl(0 0 1u {vdd})
xfeed     SRC    VDD  supply_feed
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={code}  range={range}  pd=1  pd_final=0  pd_time={release}  level={vdd}  rise=1  edge=1u
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout0     IOUT0  0   0.9
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9

* the moment PD starts to fall and the output range, as columns for the measure
bt0       T0     0   v={release}
brange    RNG    0   v={range}
.csparam range_high={range}

* PD falls in 1 ns through 1 kohm. Checked once with method=gear at tt,
* 85 C, on commit 064e56b: settle_us 5.519 against 5.514 with RANGE low and
* 5.274 against 5.253 with RANGE high.
.tran 10n {release+30u} 0 50n uic

.control
set num_threads=1
save v(T0) v(RNG) v(xdut.x) v(xdut.icas) v(xdut.xdist.vc0) v(xdut.xdist.vc1) v(xdut.xdist.vc2) v(xdut.xdist.vc3) i(vout0) i(vout1) i(vout2) i(vout3)
run
let last = length(time) - 1
let x_end = v(xdut.x)[last]
print x_end

* with RANGE high, each second cascode gate must have reached VNC
if range_high > 0.5
  foreach k 0 1 2 3
    let gate_gap_mv = 1000*abs(v(xdut.icas)[last] - v(xdut.xdist.vc$k)[last])
    print gate_gap_mv
  end
end

let t0 = v(T0)
let range = v(RNG)
let iout0 = -i(vout0)
let iout1 = -i(vout1)
let iout2 = -i(vout2)
let iout3 = -i(vout3)
set wr_singlescale
set wr_vecnames
wrdata wake.dat t0 range iout0 iout1 iout2 iout3
.endc
.end

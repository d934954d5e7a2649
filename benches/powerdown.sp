powerdown: supply and output currents with PD high, entered from the running state

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.param code=15 range=1

vsupply   SRC    0   pwl(0 0 1u {vdd})
xfeed     SRC    VDD  supply_feed
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={code}  range={range}  pd=0  pd_final=1  pd_time=12u  level={vdd}  rise=1  edge=1u
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout0     IOUT0  0   0.9
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9

* PD rises at 12 us, with the macro running. The currents are averaged over
* the last ten ripple periods, because the ripple drives about 60 nA peak
* per pF of capacitance to VDD. The gate lines pull the output pairs' inner
* nodes about 20 mV below VSS as they fall, and the output leakage decays
* from 2.7 nA to 0.3 nA over the next 20 us, so the window starts 38 us
* after PD. The supply figure is good to about 0.5 nA: checked once with
* method=gear at tt on commit 064e56b, supply_na 0.265 against 0.519 and
* output_na 0.1402 against 0.1402.
.tran 10n 60u 0 20n uic

.control
set num_threads=1
save v(xdut.x) v(xdut.icas) i(vsupply) i(vout0) i(vout1) i(vout2) i(vout3)
run
meas tran x_running find v(xdut.x) at=11u
meas tran x_off find v(xdut.x) at=60u
meas tran idd_running avg i(vsupply) from=6u to=11u
meas tran idd_off avg i(vsupply) from=50u to=60u
let running_ua = -1e6*idd_running
let supply_na = -1e9*idd_off
print running_ua
print supply_na
foreach k 0 1 2 3
  meas tran iout_off avg i(vout$k) from=50u to=60u
  let output_na = -1e9*iout_off
  print output_na
end
.endc
.end

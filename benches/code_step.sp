code_step: output disturbance when the trim word changes while running

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.param code=0 ramp=1u step=20u

* every bit of the starting code toggles, so code 0 steps to 15 and 8 to 7
.subckt trim_step TRIM0 TRIM1 TRIM2 TRIM3 code=0 level=1.8 ramp=1u step=20u edge=1n
.param high0={level*(code - 2*floor(code/2))}
.param high1={level*(floor(code/2) - 2*floor(code/4))}
.param high2={level*(floor(code/4) - 2*floor(code/8))}
.param high3={level*floor(code/8)}
vbit0     B0   0    pwl(0 0 {ramp} {high0} {step} {high0} {step+edge} {level-high0})
vbit1     B1   0    pwl(0 0 {ramp} {high1} {step} {high1} {step+edge} {level-high1})
vbit2     B2   0    pwl(0 0 {ramp} {high2} {step} {high2} {step+edge} {level-high2})
vbit3     B3   0    pwl(0 0 {ramp} {high3} {step} {high3} {step+edge} {level-high3})
rpin0     B0   TRIM0  1k
rpin1     B1   TRIM1  1k
rpin2     B2   TRIM2  1k
rpin3     B3   TRIM3  1k
.ends trim_step

vsupply   SRC    0   pwl(0 0 {ramp} {vdd})
xfeed     SRC    VDD  supply_feed  ripple=0
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  trim_step  code={code}  level={vdd}  ramp={ramp}  step={step}
rpd       PD     0   1k
rrange    RANGE  0   1k
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout0     IOUT0  0   0.9
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9

* the step time and the output range (RANGE is held low), as columns for the
* settle measure
bt0       T0     0   v={step}
brange    RNG    0   v=0

* The 1 ns trim edges reach the core through the switch gates, so gear is used.
.options method=gear
.tran 10n {step+25u} 0 20n uic

.control
set num_threads=1
save v(T0) v(RNG) v(xdut.x) i(vout0) i(vout1) i(vout2) i(vout3)
run
let t_step = v(T0)[0]
let t_end = time[length(time) - 1]
let t_before = t_step - 2u
let t_final = t_end - 2u
set step = $&t_step
set before = $&t_before
set final = $&t_final
set end = $&t_end

* core node X around the step
meas tran x_before avg v(xdut.x) from=$before to=$step
meas tran x_final avg v(xdut.x) from=$final to=$end
meas tran x_least min v(xdut.x) from=$step to=$end
let x_low = x_before - (x_before gt x_final)*(x_before - x_final)
let x_dip_pct = 100*(x_low - x_least)/x_low
print x_dip_pct

* dip below both the starting and the final current, and rise above both
foreach k 0 1 2 3
  let iout$k = -i(vout$k)
  meas tran before$k avg iout$k from=$before to=$step
  meas tran final$k avg iout$k from=$final to=$end
  meas tran least$k min iout$k from=$step to=$end
  meas tran most$k max iout$k from=$step to=$end
  let start_ua = 1e6*before$k
  let final_ua = 1e6*final$k
  let low = before$k - (before$k gt final$k)*(before$k - final$k)
  let high = before$k + final$k - low
  let dip_pct = 100*(low - least$k)/low
  let rise_pct = 100*(most$k - high)/high
  print start_ua final_ua dip_pct rise_pct
end

let t0 = v(T0)
let range = v(RNG)
set wr_singlescale
set wr_vecnames
wrdata code_step.dat t0 range iout0 iout1 iout2 iout3
.endc
.end

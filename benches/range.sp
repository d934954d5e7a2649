range: output ratio and compliance with RANGE high

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.param code=8 range=0

vsupply   SRC    0   {vdd}
xfeed     SRC    VDD  supply_feed
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={code}  range={range}  level={vdd}
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias

* one load source, an ammeter for each output
vload     LOAD   0      0.9
vout0     LOAD   IOUT0  0
vout1     LOAD   IOUT1  0
vout2     LOAD   IOUT2  0
vout3     LOAD   IOUT3  0

.control
set num_threads=1

* RANGE low
op
print v(xdut.x)
let low0 = i(vout0)
let low1 = i(vout1)
let low2 = i(vout2)
let low3 = i(vout3)
set lowplot = $curplot

* RANGE high
alterparam range=1
reset
op
print v(xdut.x)
foreach k 0 1 2 3
  let ratio = i(vout$k)/{$lowplot}.low$k
  let gate_gap_mv = 1000*(v(xdut.icas) - v(xdut.xdist.vc$k))
  print ratio gate_gap_mv
end

* compliance, RANGE high
let vtop = v(vdd)
dc vload 0.4 $&vtop 0.01
foreach k 0 1 2 3
  let iout = i(vout$k)
  meas dc inom find iout at=0.9
  let change_pct = 100*vecmax(abs(iout/inom - 1))
  print change_pct
end
.endc
.end

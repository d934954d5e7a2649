range_mismatch: output pair error with RANGE high, code 8, before trim

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.param code=8 range=1

vsupply   SRC    0   {vdd}
xfeed     SRC    VDD  supply_feed
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={code}  range={range}  level={vdd}
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout0     IOUT0  0   0.9
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9

.control
set num_threads=1
op
print v(xdut.x)
let pair_pct = 200*(i(vout0) - i(vout3))/(i(vout0) + i(vout3))
print pair_pct
foreach k 0 1 2 3
  let gate_gap_mv = 1000*(v(xdut.icas) - v(xdut.xdist.vc$k))
  print gate_gap_mv
end
.endc
.end

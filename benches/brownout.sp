brownout: output current with the supply held below its range, PD low or high

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.param code=8 range=0 pd=0 hold=1.2

vsupply   SRC    0   pwl(0 0 1u {hold})
xfeed     SRC    VDD  supply_feed
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={code}  range={range}  pd={pd}  pd_final={pd}  level={hold}  rise=1  edge=1u
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout0     IOUT0  0   0.9
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9

* {vdd} names the corner's supply only; the source holds {hold}
bcorner   CORNER 0   v={vdd}

.tran 10n 40u 0 50n uic

.control
set num_threads=1
save v(xdut.x) i(vout0) i(vout1) i(vout2) i(vout3)
run
meas tran x_end find v(xdut.x) at=40u
foreach k 0 1 2 3
  meas tran iout avg i(vout$k) from=30u to=40u
  let iout_ua = -1e6*iout
  print iout_ua
end
.endc
.end

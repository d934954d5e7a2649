pushing: VCO frequency against supply, on this macro and on a divider

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.include benches/vco_ring.sp
.include benches/divider_bias.sp
.param code=8

vsupply   SRC    0   {vdd}
xfeed     SRC    VDD  supply_feed
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={code}  level={vdd}
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9

* one VCO on output 0, its twin on the divider bias
xvco      VDD 0 IOUT0 OUTB  vco_ring
xdiv      VDD 0 DIVB  divider_bias
xvcodiv   VDD 0 DIVB  OUTD  vco_ring

* The fast edges are inside the rings, not on an ideal source. Checked once
* with method=gear at tt: ratio 0.01037 against 0.01026.
.tran 20p 2u 0 50p

.control
set num_threads=1
save v(xdut.x) v(OUTB) v(OUTD) v(VDD)
echo "vdd f_bias f_divider" > pushing.dat
foreach supply 1.62 1.8 1.98
  alter vsupply dc=$supply
  run
  let mid = $supply/2
  meas tran tb_first when v(OUTB)=mid rise=3
  meas tran tb_last when v(OUTB)=mid rise=11
  meas tran td_first when v(OUTD)=mid rise=3
  meas tran td_last when v(OUTD)=mid rise=11
  let f_bias = 8/(tb_last - tb_first)
  let f_divider = 8/(td_last - td_first)
  echo "$supply $&f_bias $&f_divider" >> pushing.dat
  destroy all
end
.endc
.end

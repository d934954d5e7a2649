trim: output current at every trim code, for the code search

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.param code=8

vsupply   SRC    0   {vdd}
xfeed     SRC    VDD  supply_feed
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={code}  level={vdd}
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout0     IOUT0  0   0.9
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9

.control
set num_threads=1
echo "code iout0 iout1 iout2 iout3" > trim.dat
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$k
  reset
  op
  print v(xdut.x)
  let sink0 = -i(vout0)
  let sink1 = -i(vout1)
  let sink2 = -i(vout2)
  let sink3 = -i(vout3)
  echo "$k $&sink0 $&sink1 $&sink2 $&sink3" >> trim.dat
end
.endc
.end

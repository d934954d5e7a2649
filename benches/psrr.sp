psrr: output current sensitivity to supply ripple at 1 MHz

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.param code=8

vsupply   SRC    0   {vdd}
xfeed     SRC    VDD  supply_feed  ripple_ac=1
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={code}  level={vdd}
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout0     IOUT0  0   0.9
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9

.control
set num_threads=1

* codes 0, 8 and 15, ripple taken at the VDD pin after the source impedance
foreach code 0 8 15
  alterparam code=$code
  reset
  op
  print v(xdut.x)
  let idc0 = -i(vout0)
  let idc1 = -i(vout1)
  let idc2 = -i(vout2)
  let idc3 = -i(vout3)
  set dcplot = $curplot
  ac lin 1 1meg 1meg
  foreach k 0 1 2 3
    let sensitivity_pct_v = 100*mag(i(vout$k))/abs({$dcplot}.idc$k)/mag(v(vdd))
    print sensitivity_pct_v
  end
end
.endc
.end

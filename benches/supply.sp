supply: output current against the supply, 1.62 to 1.98 V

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

* A sweep point that fails its Newton iterations falls back to a transient
* operating point, which left single points 0.2 % off. 500 iterations keep
* every point on Newton from the one before.
option reltol=1e-5 itl2=500
save v(xdut.x) v(xdut.d) i(vout0) i(vout1) i(vout2) i(vout3)
op
print v(xdut.x)
print v(xdut.d)-v(xdut.x)

* sweep from well below the range, to find the least working supply
dc vsupply 1.0 1.98 0.01
let vdd_min_v = 0
foreach k 0 1 2 3
  let iout = -i(vout$k)
  meas dc inom find iout at=1.8
  meas dc imax max iout from=1.62 to=1.98
  meas dc imin min iout from=1.62 to=1.98
  let change_pct = 100*(imax - imin)/inom
  print change_pct
  let err = abs(iout/inom - 1)
  meas dc vmin when err=0.01 fall=last
  if vmin > vdd_min_v
    let vdd_min_v = vmin
  end
end
print vdd_min_v
.endc
.end

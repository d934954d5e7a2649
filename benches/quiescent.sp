quiescent: supply current with the outputs delivered, after start-up

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.param code=8

vsupply   SRC    0   pwl(0 0 1u {vdd})
xfeed     SRC    VDD  supply_feed
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={code}  level={vdd}  rise=1  edge=1u
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout0     IOUT0  0   0.9
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9

* The output currents return through VSS, so the source current holds the
* core, start-up, trim and cascode bias legs alone.
* No fast edge on an ideal source, so the default integration stays. Checked
* once with method=gear at tt, code 15, on commit 064e56b: idd_ua 39.710
* against 39.709.
.tran 10n 30u 0 50n uic

.control
set num_threads=1
save v(xdut.x) i(vsupply)
run
meas tran x_end find v(xdut.x) at=29u
meas tran idd_avg avg i(vsupply) from=20u to=30u
let idd_ua = -1e6*idd_avg
print idd_ua
.endc
.end

noise: output current noise density at 100 kHz

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.param code=8 range=0

vsupply   SRC    0   dc {vdd}  ac 1
xfeed     SRC    VDD  supply_feed
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={code}  range={range}  level={vdd}
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout0     IOUT0  0   0.9
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9

* current probes, 1 V per A
hprobe0   N0  0  vout0  1
hprobe1   N1  0  vout1  1
hprobe2   N2  0  vout2  1
hprobe3   N3  0  vout3  1

.control
set num_threads=1
op
print v(xdut.x)
foreach k 0 1 2 3
  noise v(N$k) vsupply lin 1 100k 100k
  let in_pa_rthz = 1e12*onoise_spectrum
  print in_pa_rthz
end
.endc
.end

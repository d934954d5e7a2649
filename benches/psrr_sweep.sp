psrr_sweep: output current sensitivity to supply ripple, 1 kHz to 300 MHz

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
op
print v(xdut.x)
let idc0 = -i(vout0)
let idc1 = -i(vout1)
let idc2 = -i(vout2)
let idc3 = -i(vout3)

* ripple taken at the VDD pin, after the source impedance
ac dec 40 1k 300meg
let frequency_hz = real(frequency)
foreach k 0 1 2 3
  let sensitivity$k = 100*mag(i(vout$k))/abs(op1.idc$k)/mag(v(vdd))
  unlet at_1meg_pct_v band_pct_v
  let curve = sensitivity$k
  meas ac at_1meg_pct_v find curve at=1meg
  meas ac band_pct_v max curve from=10k to=100meg
  let peak_pct_v = vecmax(curve)
  let index = 0
  let best = 0
  while index < length(curve)
    if curve[index] > curve[best]
      let best = index
    end
    let index = index + 1
  end
  let peak_mhz = 1e-6*frequency_hz[best]
  print at_1meg_pct_v band_pct_v peak_pct_v peak_mhz
end

set wr_singlescale
set wr_vecnames
wrdata psrr_sweep.dat sensitivity0 sensitivity1 sensitivity2 sensitivity3
.endc
.end

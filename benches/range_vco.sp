range_vco: each output at RANGE high biasing its own ring VCO

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.include benches/vco_ring.sp
.param code=8 range=1

vsupply   SRC    0   {vdd}
xfeed     SRC    VDD  supply_feed
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={code}  range={range}  level={vdd}
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias

* ammeters between each VCO input and its output pin
vam0      BIAS0  IOUT0  0
vam1      BIAS1  IOUT1  0
vam2      BIAS2  IOUT2  0
vam3      BIAS3  IOUT3  0
* loads sized for 27.6 uA, IOUT at 0.5 V or more at ss_cold_rlow
xvco0     VDD 0 BIAS0 OUT0  vco_ring  load=2
xvco1     VDD 0 BIAS1 OUT1  vco_ring  load=2
xvco2     VDD 0 BIAS2 OUT2  vco_ring  load=2
xvco3     VDD 0 BIAS3 OUT3  vco_ring  load=2

* The fast edges are inside the rings, not on an ideal source. Checked once
* with method=gear at tt on commit 064e56b: fosc_mhz 61.371 against 61.385,
* iout_ua 20.085 in both.
.tran 20p 1.2u 0 50p

.control
set num_threads=1
save v(xdut.x) v(xdut.icas) v(xdut.xdist.vc0) v(xdut.xdist.vc1) v(xdut.xdist.vc2) v(xdut.xdist.vc3) v(IOUT0) v(IOUT1) v(IOUT2) v(IOUT3) v(OUT0) v(OUT1) v(OUT2) v(OUT3) i(vam0) i(vam1) i(vam2) i(vam3) v(VDD)
op
print v(xdut.x)
let half = v(VDD)/2
set mid = $&half
run

* whole VCO periods from the 10th to the 40th rising edge
foreach k 0 1 2 3
  meas tran t_first when v(OUT$k)=$mid rise=10
  meas tran t_last when v(OUT$k)=$mid rise=40
  meas tran iavg avg i(vam$k) from=t_first to=t_last
  meas tran vavg avg v(IOUT$k) from=t_first to=t_last
  let fosc_mhz = 30/(t_last - t_first)/1e6
  let iout_ua = 1e6*iavg
  let v_iout = vavg
  print fosc_mhz iout_ua v_iout
  let gap = v(xdut.icas) - v(xdut.xdist.vc$k)
  meas tran gate_gap avg gap from=t_first to=t_last
  let gate_gap_mv = 1000*gate_gap
  print gate_gap_mv
end
.endc
.end

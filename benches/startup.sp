startup: output settling after a supply ramp from zero

.include cells/bias_core.sp
.include cells/bias_startup.sp
.include cells/bias_trim.sp
.include cells/bias_distribution.sp
.include cells/dapple_bias.sp
.include benches/fixture.sp
.param code=8 ramp=1u range=0

vsupply   SRC    0   pwl(0 0 {ramp} {vdd})
xfeed     SRC    VDD  supply_feed
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={code}  range={range}  level={vdd}  rise=1  edge={ramp}
vout0     IOUT0  0   0.9
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9

* The macro is wired here as in dapple_bias, so that the start-up's injector
* lines can carry ammeters. Its port currents are read instead of device
* currents, which an extracted start-up renames.
xcore     VDD  0  VPB    VPC   X      Y      D      PD     PDB                  bias_core
xstart    VDD  0  KICK   X     SEED   DRAIN  PD     PDB                         bias_startup
xtrim     VDD  0  VPB    VPC   TRIM0  TRIM1  TRIM2  TRIM3  ITRIM  ICAS          bias_trim
xdist     VDD  0  ITRIM  ICAS  PD     RANGE  IOUT0  IOUT1  IOUT2  IOUT3         bias_distribution
vkick     VPC    KICK   0
vseed     SEED   Y      0
vdrain    D      DRAIN  0

* the moment the source ramp passes 1.62 V and the output range, as columns
* for the measure
bt0       T0     0   v={ramp*1.62/vdd}
brange    RNG    0   v={range}
.csparam range_high={range}

* No fast edge on an ideal source, so the default integration stays. Checked
* once with method=gear at tt, 85 C, 1 us ramp, on commit 064e56b: settle_us
* 4.472 against 4.406, and 4.128 against 4.123 with RANGE high.
.tran 10n {ramp+50u} 0 50n uic

.control
set num_threads=1
save v(T0) v(RNG) v(x) v(xdist.vnb) v(icas) v(xdist.vc0) v(xdist.vc1) v(xdist.vc2) v(xdist.vc3) i(vout0) i(vout1) i(vout2) i(vout3) i(vkick) i(vseed) i(vdrain)
run
let last = length(time) - 1
let x_end = v(x)[last]
let vnb_end = v(xdist.vnb)[last]
let vnc_end = v(icas)[last]
print x_end vnb_end vnc_end

* with RANGE high, each second cascode gate must have reached VNC
if range_high > 0.5
  foreach k 0 1 2 3
    let gate_gap_mv = 1000*abs(v(icas)[last] - v(xdist.vc$k)[last])
    print gate_gap_mv
  end
end

* injector current after release, kick, seed and drain lines together
* Each line is averaged over the last five ripple periods, because the supply
* ripple drives displacement current through the port capacitance.
let window_stop = time[last]
let window_start = window_stop - 5e-6
set from = $&window_start
set to = $&window_stop
meas tran kick_avg avg i(vkick) from=$from to=$to
meas tran seed_avg avg i(vseed) from=$from to=$to
meas tran drain_avg avg i(vdrain) from=$from to=$to
let release_na = 1e9*(abs(kick_avg) + abs(seed_avg) + abs(drain_avg))
print release_na
let t0 = v(T0)
let range = v(RNG)
let iout0 = -i(vout0)
let iout1 = -i(vout1)
let iout2 = -i(vout2)
let iout3 = -i(vout3)
set wr_singlescale
set wr_vecnames
wrdata startup.dat t0 range iout0 iout1 iout2 iout3
.endc
.end

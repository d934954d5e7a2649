budget_devices: threshold and gm/I of the matched devices at code 8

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

* M1's vth is BSIM4's own threshold at its operating point, so the
* difference between process corners at one temperature is the kit's
* threshold spread at M1's size and bias. gm/I is read from the model's
* gm and id, in the device's polarity.

.control
set num_threads=1
set nfet = msky130_fd_pr__nfet_01v8
set pfet = msky130_fd_pr__pfet_01v8
op
print v(xdut.x)
let m1_vth_mv = 1000*@m.xdut.xcore.xm1.{$nfet}[vth]
print m1_vth_mv

* gm/I of the mirror devices
let core_mirror_gm_id = @m.xdut.xcore.xpd.{$pfet}[gm]/abs(@m.xdut.xcore.xpd.{$pfet}[id])
let trim_fixed_gm_id = @m.xdut.xtrim.xmf1.{$pfet}[gm]/abs(@m.xdut.xtrim.xmf1.{$pfet}[id])
let output_gm_id = @m.xdut.xdist.xbottom0.{$nfet}[gm]/abs(@m.xdut.xdist.xbottom0.{$nfet}[id])
print core_mirror_gm_id
print trim_fixed_gm_id
print output_gm_id
.endc
.end

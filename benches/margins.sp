margins: BSIM4 state of every MOS at the operating point, for Vds - Vdsat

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

* The extraction renumbers every finger, so the deck names no device. It
* writes the state of all of them, and measure.margins reads the table
* against the netlist that was simulated. show cuts each device name to a
* fixed column, whatever the width.

.control
set num_threads=1
set width=1000
op
print v(xdut.x) v(xdut.y) v(xdut.d) v(xdut.vpb) v(xdut.vpc) v(xdut.itrim) v(xdut.icas)
show m : vds vgs vdsat id > margins_show.txt
.endc
.end

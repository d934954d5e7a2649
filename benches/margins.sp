margins: Vds - Vdsat of each core, trim and distribution MOS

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

* The margin is BSIM4's own vds less its vdsat. vdsat is the model's
* saturation voltage, about (Vgsteff + 2 kT/q)/Abulk with velocity
* saturation, so it stays near 50 mV in weak inversion. The model reports
* both in the device's polarity, so a conducting pfet gives magnitudes.
* A series stack counts as one device, listed under its source-end device:
* its vds is the sum over the stack, and its vdsat is that of the
* source-end device, which has the whole gate drive. Inside a stack each
* device is listed alone and sits in triode by design. Off legs and the
* steering switches are listed and not counted.

.control
set num_threads=1
set nfet = msky130_fd_pr__nfet_01v8
set lvt  = msky130_fd_pr__nfet_01v8_lvt
set pfet = msky130_fd_pr__pfet_01v8
op
print v(xdut.x) v(xdut.y) v(xdut.d) v(xdut.vpb) v(xdut.vpc) v(xdut.itrim)
echo "margins: device, vds, vdsat, vds - vdsat in V"

* core
let core_count = 0
foreach device xcore.xm1.{$nfet} xcore.xms.{$nfet} xcore.xm2.{$lvt} xcore.xmf.{$lvt} xcore.xpy.{$pfet} xcore.xcy.{$pfet} xcore.xpd.{$pfet} xcore.xcd.{$pfet}
  unlet vds vdsat margin
  let vds    = @m.xdut.{$device}[vds]
  let vdsat  = @m.xdut.{$device}[vdsat]
  let margin = vds - vdsat
  echo "margins: $device $&vds $&vdsat $&margin"
  if core_count = 0
    let core_least_v = margin
    set core_least = $device
  end
  if margin < core_least_v
    let core_least_v = margin
    set core_least = $device
  end
  let core_count = core_count + 0*margin + 1
end

* trim, the fixed leg's three parallel units and the cascode-bias leg
let trim_count = 0
foreach device xtrim.xmf1.{$pfet} xtrim.xcf1.{$pfet} xtrim.xmf2.{$pfet} xtrim.xcf2.{$pfet} xtrim.xmf3.{$pfet} xtrim.xcf3.{$pfet} xtrim.xma.{$pfet} xtrim.xca.{$pfet}
  unlet vds vdsat margin
  let vds    = @m.xdut.{$device}[vds]
  let vdsat  = @m.xdut.{$device}[vdsat]
  let margin = vds - vdsat
  echo "margins: $device $&vds $&vdsat $&margin"
  if trim_count = 0
    let trim_least_v = margin
    set trim_least = $device
  end
  if margin < trim_least_v
    let trim_least_v = margin
    set trim_least = $device
  end
  let trim_count = trim_count + 0*margin + 1
end

* trim, the fixed leg's six-unit stack, always conducting
foreach stack m c
  unlet vds vdsat margin
  let vds = 0
  let stack_count = 0
  foreach i 1 2 3 4 5 6
    set device = xtrim.x{$stack}fs_{$i}.{$pfet}
    unlet device_vds device_vdsat
    let device_vds   = @m.xdut.{$device}[vds]
    let device_vdsat = @m.xdut.{$device}[vdsat]
    let vds = vds + device_vds
    let stack_count = stack_count + 0*device_vds + 1
    echo "margins: $device $&device_vds $&device_vdsat in a stack"
  end
  set first = xtrim.x{$stack}fs_1.{$pfet}
  let vdsat  = @m.xdut.{$first}[vdsat]
  let margin = vds - vdsat
  if stack_count < 6
    unlet margin
  end
  echo "margins: $first and its stack $&vds $&vdsat $&margin"
  if margin < trim_least_v
    let trim_least_v = margin
    set trim_least = $first
  end
  let trim_count = trim_count + 0*margin + 1
end

* trim, switched legs, counted where their pin is high
let legs_on = 0
foreach leg 3 2 1 0
  if $leg = 3
    set index = ( 0 )
  end
  if $leg = 2
    set index = ( 1 2 )
  end
  if $leg = 1
    set index = ( 1 2 3 4 )
  end
  if $leg = 0
    set index = ( 1 2 3 4 5 6 7 8 )
  end
  let pin_high = v(trim$leg) gt v(vdd)/2
  let legs_on = legs_on + pin_high
  foreach stack m c
    unlet vds vdsat margin
    let vds = 0
    let stack_count = 0
    foreach i $index
      if $i = 0
        set device = xtrim.x{$stack}{$leg}.{$pfet}
      else
        set device = xtrim.x{$stack}{$leg}_{$i}.{$pfet}
      end
      if $i < 2
        set first = $device
      end
      unlet device_vds device_vdsat
      let device_vds   = @m.xdut.{$device}[vds]
      let device_vdsat = @m.xdut.{$device}[vdsat]
      let vds = vds + device_vds
      let stack_count = stack_count + 0*device_vds + 1
      if $i > 0
        echo "margins: $device $&device_vds $&device_vdsat in a stack"
      end
    end
    let vdsat  = @m.xdut.{$first}[vdsat]
    let margin = vds - vdsat
    if stack_count < $#index
      unlet margin
    end
    set label = $first
    if $#index > 1
      set label = "$first and its stack"
    end
    if pin_high
      echo "margins: $label $&vds $&vdsat $&margin"
      if margin < trim_least_v
        let trim_least_v = margin
        set trim_least = $first
      end
      let trim_count = trim_count + 0*margin + 1
    else
      echo "margins: $label $&vds $&vdsat $&margin off, not counted"
    end
  end
end

* trim, steering switches
foreach device xtrim.xn0.{$nfet} xtrim.xn1.{$nfet} xtrim.xn2.{$nfet} xtrim.xn3.{$nfet} xtrim.xp0.{$pfet} xtrim.xp1.{$pfet} xtrim.xp2.{$pfet} xtrim.xp3.{$pfet}
  unlet vds vdsat margin
  let vds    = @m.xdut.{$device}[vds]
  let vdsat  = @m.xdut.{$device}[vdsat]
  let margin = vds - vdsat
  echo "margins: $device $&vds $&vdsat $&margin switch, not counted"
end

* distribution
let distribution_count = 0
foreach device xdist.xref_cascode.{$nfet} xdist.xref_bottom.{$nfet} xdist.xcas_diode.{$nfet} xdist.xcascode0.{$nfet} xdist.xbottom0.{$nfet} xdist.xcascode1.{$nfet} xdist.xbottom1.{$nfet} xdist.xcascode2.{$nfet} xdist.xbottom2.{$nfet} xdist.xcascode3.{$nfet} xdist.xbottom3.{$nfet}
  unlet vds vdsat margin
  let vds    = @m.xdut.{$device}[vds]
  let vdsat  = @m.xdut.{$device}[vdsat]
  let margin = vds - vdsat
  echo "margins: $device $&vds $&vdsat $&margin"
  if distribution_count = 0
    let distribution_least_v = margin
    set distribution_least = $device
  end
  if margin < distribution_least_v
    let distribution_least_v = margin
    set distribution_least = $device
  end
  let distribution_count = distribution_count + 0*margin + 1
end

* A device whose vectors failed is not counted, which leaves its block's
* figure unprinted, so that its row fails rather than reads a stale value.
echo "margins: least of core $core_least $&core_least_v"
echo "margins: least of trim $trim_least $&trim_least_v"
echo "margins: least of distribution $distribution_least $&distribution_least_v"
if core_count = 8
  print core_least_v
end
if trim_count = 10 + 2*legs_on
  print trim_least_v
end
if distribution_count = 11
  print distribution_least_v
end
.endc
.end

* run at tt, 1.8 V, 27 C
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.temp 27
.param vdd=1.8
.param code=8
.include cells.spice
.subckt dapple_bias VDD VSS PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3
xcore   VDD  VSS  VPB    VPC   X      Y      D      PD     PDB                  bias_core
xstart  VDD  VSS  VPC    X     Y      D      PD     PDB                         bias_startup
xtrim   VDD  VSS  VPB    VPC   TRIM0  TRIM1  TRIM2  TRIM3  ITRIM  ICAS          bias_trim
xdist   VDD  VSS  ITRIM  ICAS  PD     RANGE  IOUT0  IOUT1  IOUT2  IOUT3         bias_distribution
.ends dapple_bias
vsupply   VDD    0   {vdd}
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout0     IOUT0  0   0.9
.control
set num_threads=1
set width=1000
op
show m : vds vgs vdsat id > margins_show.txt
.endc
.end

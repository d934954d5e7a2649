* ---------------------------------------------------------------
* dapple_bias.sp   bias macro top, wires the four blocks
* ---------------------------------------------------------------

.subckt dapple_bias VDD VSS PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3

xcore   VDD  VSS  VPB    VPC   X      Y      D      PD     PDB                  bias_core
xstart  VDD  VSS  VPC    X     Y      D      PD     PDB                         bias_startup
xtrim   VDD  VSS  VPB    VPC   TRIM0  TRIM1  TRIM2  TRIM3  ITRIM  ICAS          bias_trim
xdist   VDD  VSS  ITRIM  ICAS  PD     RANGE  IOUT0  IOUT1  IOUT2  IOUT3         bias_distribution

.ends dapple_bias

* ---------------------------------------------------------------
* fixture.sp   supply feed and trim pin drive for every bench
* ---------------------------------------------------------------

* source impedance and ripple between the ideal source and the VDD pin
.subckt supply_feed SRC VDD ripple=10m ripple_ac=0
vripple   SRC  NR   dc 0  ac {ripple_ac}  sin(0 {ripple} 1meg)
rsource   NR   NL   5
lsource   NL   VDD  2n
.ends supply_feed

* trim code, PD and RANGE through 1 kohm; with rise=1 each pin ramps from 0
* over {edge}, and PD moves from {pd} to {pd_final} at {pd_time}
.subckt pin_drive TRIM0 TRIM1 TRIM2 TRIM3 PD RANGE code=8 pd=0 pd_final=0 pd_time=1 range=0 level=1.8 rise=0 edge=1n
.param high0={level*(code - 2*floor(code/2))}
.param high1={level*(floor(code/2) - 2*floor(code/4))}
.param high2={level*(floor(code/4) - 2*floor(code/8))}
.param high3={level*floor(code/8)}
.param high_pd={level*pd}
.param final_pd={level*pd_final}
.param high_range={level*range}
vbit0     B0   0    dc {high0}  pwl(0 {(1-rise)*high0} {edge} {high0})
vbit1     B1   0    dc {high1}  pwl(0 {(1-rise)*high1} {edge} {high1})
vbit2     B2   0    dc {high2}  pwl(0 {(1-rise)*high2} {edge} {high2})
vbit3     B3   0    dc {high3}  pwl(0 {(1-rise)*high3} {edge} {high3})
vpd       BPD  0    dc {high_pd}  pwl(0 {(1-rise)*high_pd} {edge} {high_pd} {pd_time} {high_pd} {pd_time+1n} {final_pd})
vrange    BRG  0    dc {high_range}  pwl(0 {(1-rise)*high_range} {edge} {high_range})
rpin0     B0   TRIM0  1k
rpin1     B1   TRIM1  1k
rpin2     B2   TRIM2  1k
rpin3     B3   TRIM3  1k
rpinpd    BPD  PD     1k
rpinrange BRG  RANGE  1k
.ends pin_drive

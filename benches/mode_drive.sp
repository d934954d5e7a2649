* ---------------------------------------------------------------
* mode_drive.sp   pin drive that follows the supply ramp
* ---------------------------------------------------------------

* A high pin sits at the ideal source's voltage, so a pin held high rises
* with the supply ramp, as from logic on the same supply. PDLOGIC and
* RANGELOGIC are 0 or 1, with the 1 ns edges written in the deck.
.subckt mode_drive SRC PDLOGIC RANGELOGIC TRIM0 TRIM1 TRIM2 TRIM3 PD RANGE code=8
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8)}
bbit0     B0   0    v={bit0}*v(SRC)
bbit1     B1   0    v={bit1}*v(SRC)
bbit2     B2   0    v={bit2}*v(SRC)
bbit3     B3   0    v={bit3}*v(SRC)
bpd       BPD  0    v=v(PDLOGIC)*v(SRC)
brange    BRG  0    v=v(RANGELOGIC)*v(SRC)
rpin0     B0   TRIM0  1k
rpin1     B1   TRIM1  1k
rpin2     B2   TRIM2  1k
rpin3     B3   TRIM3  1k
rpinpd    BPD  PD     1k
rpinrange BRG  RANGE  1k
.ends mode_drive

# ---------------------------------------------------------------
# blocks.py   block runs of one corner and the model's parameters
# ---------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.table import MeasureError, read_table
from model import core, noise, output, trim

SUPPLY_RANGE = (1.62, 1.98)
FREQUENCY = "100k"
LEAST_VX = 0.3

# The decks take the leaf cells from the netlist that signoff hands over, so
# the drawn core is simulated as extracted. Its devices are flattened and
# renamed there, so every block run forces the cell's ports and reads the
# currents of the forcing sources, never a device by name.

HEAD = """{title}
.include {header}
.include {netlist}
{temperature}
"""

# ----------------------------------------------------------------------------
# Core: closed loop, resistor chain, M1 transfer
# ----------------------------------------------------------------------------

# The core alone has a zero-current solution as well. Its own start-up is
# wired to it as in the macro, which leaves only the running state, and the
# node sets start it near there. Each row is still checked.
CORE_LOOP = """.param vsup={vdd}
vdd       VDD  0   {{vsup}}
xloop     VDD  0   CPB  CPC  CX  CY  CD  0  CPDB  bias_core
xstart    VDD  0   CPC  CX   CY  CD  0  CPDB  bias_startup
.nodeset v(cx)=0.55 v(cy)=1.0 v(cd)={{vsup-0.65}} v(cpb)={{vsup-1.15}} v(cpc)={{vsup-1.4}}

* resistor chain from X: mirror legs off (VPB = VPC = VDD), Y at 0 so M1 is
* off, and D on X so that M2 has no drain-source voltage
xchain    VDD  0   VDD  VDD  RX  0   RX  0  VDD  bias_core
vrx       RX   0   0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "vdd vx vy vd vpb vpc" > core_loop.dat
{rows}
dc vrx 0.2 1.0 0.005
let vx = v(rx)
let ix = -i(vrx)
wrdata core_resistor.dat vx ix
.endc
.end
"""

CORE_LOOP_ROW = """alterparam vsup={vdd}
reset
op
let vx = v(cx)
let vy = v(cy)
let vd = v(cd)
let vpb = v(cpb)
let vpc = v(cpc)
echo "{vdd} $&vx $&vy $&vd $&vpb $&vpc" >> core_loop.dat
"""

# M1 alone: gate X swept, drain Y held at the closed loop's V(Y), mirror legs
# off and D on X, so the Y source carries M1's current only
CORE_M1 = """vdd       VDD  0   {vdd}
xm1       VDD  0   VDD  VDD  MX  MY  MX  0  VDD  bias_core
vmx       MX   0   0.5
vmy       MY   0   {vy}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vmx 0.3 1.0 0.002
let vgs = v(mx)
let id = -i(vmy)
wrdata core_m1.dat vgs id
.endc
.end
"""

# ----------------------------------------------------------------------------
# Trim DAC and the core's unit leg at the core's gate voltages
# ----------------------------------------------------------------------------

# The unit leg is the core's own leg into D, read in a second bias_core with
# X and Y on ground (M1, M2 and the follower sink off) and D held at the
# closed loop's V(D). In the running core this leg carries I exactly.
TRIM = """.param vsup={vdd} vpb=0.7 vpc=0.45 vd=1.15 vitrim=0.7 vicas=1.0 b0=0 b1=0 b2=0 b3=0
vdd       VDD  0   {{vsup}}
vpb       PB   0   {{vpb}}
vpc       PC   0   {{vpc}}
vb0       T0   0   {{b0}}
vb1       T1   0   {{b1}}
vb2       T2   0   {{b2}}
vb3       T3   0   {{b3}}
xtrim     VDD  0   PB  PC  T0  T1  T2  T3  ITRIM  ICAS  bias_trim
vitrim    ITRIM  0  {{vitrim}}
vicas     ICAS   0  {{vicas}}
xunit     VDD  0   PB  PC  0   0   UD  0  VDD  bias_core
vud       UD   0   {{vd}}

.control
set num_threads=1
echo "vdd code itrim icas iunit" > trim.dat
{rows}
.endc
.end
"""

TRIM_ROW = """alterparam vsup={vdd}
alterparam vpb={vpb}
alterparam vpc={vpc}
alterparam vd={vd}
alterparam vitrim={vitrim}
alterparam vicas={vicas}
alterparam b0={b0}
alterparam b1={b1}
alterparam b2={b2}
alterparam b3={b3}
reset
op
let itrim = i(vitrim)
let icas = i(vicas)
let iunit = i(vud)
echo "{vdd} {code} $&itrim $&icas $&iunit" >> trim.dat
"""

# ----------------------------------------------------------------------------
# Distribution with its reference currents held
# ----------------------------------------------------------------------------

DISTRIBUTION = """.param itrim=10u icas=2.5u range_pin=0
vdd       VDD  0   {vdd}
vrange    RANGE  0  {{{vdd}*range_pin}}
iitrim    0    ITRIM  {{itrim}}
iicas     0    ICAS   {{icas}}
xdist     VDD  0    ITRIM  ICAS  0  RANGE  O0  O1  O2  O3  bias_distribution
vo0       O0   0   0.9
vo1       O1   0   0.9
vo2       O2   0   0.9
vo3       O3   0   0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "vdd code itrim icas vitrim vicas iout0 iout1 iout2 iout3" > distribution.dat
{rows}
* one output swept, the references held at code 8 and the corner's supply
alterparam itrim={itrim_c}
alterparam icas={icas_c}
reset
dc vo0 0.4 {vdd} 0.01
let vout = v(o0)
let iout = -i(vo0)
wrdata distribution_lambda.dat vout iout
* both ranges at the same held references
echo "range iout0 iout1 iout2 iout3" > distribution_range.dat
foreach pin 0 1
  alterparam range_pin=$pin
  reset
  op
  let sink0 = -i(vo0)
  let sink1 = -i(vo1)
  let sink2 = -i(vo2)
  let sink3 = -i(vo3)
  echo "$pin $&sink0 $&sink1 $&sink2 $&sink3" >> distribution_range.dat
end
.endc
.end
"""

DISTRIBUTION_ROW = """alterparam itrim={itrim}
alterparam icas={icas}
reset
op
let vitrim = v(itrim)
let vicas = v(icas)
let sink0 = -i(vo0)
let sink1 = -i(vo1)
let sink2 = -i(vo2)
let sink3 = -i(vo3)
echo "{vdd} {code} {itrim} {icas} $&vitrim $&vicas $&sink0 $&sink1 $&sink2 $&sink3" >> distribution.dat
"""

# ----------------------------------------------------------------------------
# Noise of each block at 100 kHz, code 8, the corner's supply
# ----------------------------------------------------------------------------

# The three blocks share only ideal sources, so each noise output sees its
# own block's devices alone. The core, with its start-up, starts from every
# node of the closed loop's solution. The core's share is its gate-line noise, which
# the DAC turns into ITRIM noise through its transconductance.
NOISE = """.param acpb=0 acpc=0 acin=0
vdd       VDD  0   dc {vdd}  ac 0
xloop     VDD  0   CPB  CPC  CX  CY  CD  0  CPDB  bias_core
xstart    VDD  0   CPC  CX   CY  CD  0  CPDB  bias_startup
.nodeset v(cx)={vx} v(cy)={vy} v(cd)={vd} v(cpb)={vpb} v(cpc)={vpc}

vpb       PB   0   dc {vpb}  ac {{acpb}}
vpc       PC   0   dc {vpc}  ac {{acpc}}
vb0       T0   0   {b0}
vb1       T1   0   {b1}
vb2       T2   0   {b2}
vb3       T3   0   {b3}
xtrim     VDD  0   PB  PC  T0  T1  T2  T3  ITRIM  ICAS  bias_trim
vitrim    ITRIM  0  {vitrim}
vicas     ICAS   0  {vicas}
htrim     NT   0   vitrim  1

iitrim    0    DTRIM  dc {itrim}  ac {{acin}}
iicas     0    DCAS   {icas}
xdist     VDD  0    DTRIM  DCAS  0  0  O0  O1  O2  O3  bias_distribution
vo0       O0   0   0.9
vo1       O1   0   0.9
vo2       O2   0   0.9
vo3       O3   0   0.9
hout0     N0   0   vo0  1
hout1     N1   0   vo1  1
hout2     N2   0   vo2  1
hout3     N3   0   vo3  1

.control
set num_threads=1
op
let vx = v(cx)
set vx = "$&vx"
noise v(cpb) vdd lin 1 {frequency} {frequency}
set core_vpb = "$&onoise_spectrum"
noise v(cpc) vdd lin 1 {frequency} {frequency}
set core_vpc = "$&onoise_spectrum"
noise v(nt) vdd lin 1 {frequency} {frequency}
set trim_own = "$&onoise_spectrum"
noise v(n0) vdd lin 1 {frequency} {frequency}
set own0 = "$&onoise_spectrum"
noise v(n1) vdd lin 1 {frequency} {frequency}
set own1 = "$&onoise_spectrum"
noise v(n2) vdd lin 1 {frequency} {frequency}
set own2 = "$&onoise_spectrum"
noise v(n3) vdd lin 1 {frequency} {frequency}
set own3 = "$&onoise_spectrum"
alterparam acpb=1
reset
ac lin 1 {frequency} {frequency}
let gm = mag(i(vitrim))
set gm_vpb = "$&gm"
alterparam acpb=0
alterparam acpc=1
reset
ac lin 1 {frequency} {frequency}
let gm = mag(i(vitrim))
set gm_vpc = "$&gm"
alterparam acpc=0
alterparam acin=1
reset
ac lin 1 {frequency} {frequency}
let gain0 = mag(i(vo0))
let gain1 = mag(i(vo1))
let gain2 = mag(i(vo2))
let gain3 = mag(i(vo3))
echo "vx core_vpb core_vpc trim_own trim_gm_vpb trim_gm_vpc own0 own1 own2 own3 gain0 gain1 gain2 gain3" > noise.dat
echo "$vx $core_vpb $core_vpc $trim_own $gm_vpb $gm_vpc $own0 $own1 $own2 $own3 $&gain0 $&gain1 $&gain2 $&gain3" >> noise.dat
.endc
.end
"""

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def run_deck(deck):
    """ngspice on one deck in its own folder; any error fails the run."""
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or re.search(r"\berror\b", log.read_text(), re.IGNORECASE):
        raise MeasureError(f"ngspice failed on {deck.name}, see {log}")


def simulate(folder, name, title, body, header, netlist, temp):
    temperature = "" if temp is None else f".temp {temp:g}"
    deck = folder / f"{name}.sp"
    deck.write_text(HEAD.format(title=title, header=header, netlist=netlist, temperature=temperature) + body)
    run_deck(deck)


def supplies(vdd):
    return sorted({SUPPLY_RANGE[0], round(float(vdd), 6), SUPPLY_RANGE[1]})


def bits(code, level):
    return [level * ((code >> bit) & 1) for bit in range(4)]


def closed_loop(folder):
    table = read_table(folder / "core_loop.dat", ["vdd", "vx", "vy", "vd", "vpb", "vpc"])
    if np.any(table["vx"] < LEAST_VX):
        raise MeasureError(f"core block: V(X) below {LEAST_VX} V, the core is not running")
    return {round(float(v), 6): {name: float(table[name][k]) for name in table}
            for k, v in enumerate(table["vdd"])}


def run_blocks(folder, header, netlist, vdd, temp=None):
    """Run every block of one corner in folder; temp overrides the header's."""
    folder = Path(folder)
    rails = supplies(vdd)
    vdd_c = round(float(vdd), 6)

    # core
    rows = "".join(CORE_LOOP_ROW.format(vdd=v) for v in rails)
    simulate(folder, "core_loop", "core block: closed loop and resistor chain",
             CORE_LOOP.format(vdd=vdd_c, rows=rows), header, netlist, temp)
    loop = closed_loop(folder)
    simulate(folder, "core_m1", "core block: M1 transfer",
             CORE_M1.format(vdd=vdd_c, vy=loop[vdd_c]["vy"]), header, netlist, temp)

    # trim and distribution, twice so that each holds the other's voltages
    held = {(v, code): (0.7, 1.0) for v in rails for code in range(trim.CODES)}
    for _ in range(2):
        rows = ""
        for v in rails:
            for code in range(trim.CODES):
                b0, b1, b2, b3 = bits(code, v)
                rows += TRIM_ROW.format(vdd=v, code=code, vitrim=held[v, code][0], vicas=held[v, code][1],
                                        b0=b0, b1=b1, b2=b2, b3=b3, **{k: loop[v][k] for k in ("vpb", "vpc", "vd")})
        simulate(folder, "trim", "trim block: DAC legs and the core's unit leg",
                 TRIM.format(vdd=vdd_c, rows=rows), header, netlist, temp)
        legs = trim_table(folder)

        rows = "".join(DISTRIBUTION_ROW.format(vdd=v, code=code, itrim=f"{legs[v, code][0]:.9e}",
                                               icas=f"{legs[v, code][1]:.9e}")
                       for v in rails for code in range(trim.CODES))
        simulate(folder, "distribution", "distribution block: references held",
                 DISTRIBUTION.format(vdd=vdd_c, rows=rows, itrim_c=f"{legs[vdd_c, 8][0]:.9e}",
                                     icas_c=f"{legs[vdd_c, 8][1]:.9e}"), header, netlist, temp)
        mirror = distribution_table(folder)
        held = {key: (mirror[key]["vitrim"], mirror[key]["vicas"]) for key in held}

    # noise
    b0, b1, b2, b3 = bits(8, vdd_c)
    point = loop[vdd_c]
    simulate(folder, "noise", "block noise at 100 kHz",
             NOISE.format(vdd=vdd_c, vx=point["vx"], vy=point["vy"], vd=point["vd"],
                          vpb=point["vpb"], vpc=point["vpc"],
                          b0=b0, b1=b1, b2=b2, b3=b3, vitrim=held[vdd_c, 8][0], vicas=held[vdd_c, 8][1],
                          itrim=f"{legs[vdd_c, 8][0]:.9e}", icas=f"{legs[vdd_c, 8][1]:.9e}",
                          frequency=FREQUENCY), header, netlist, temp)


# ----------------------------------------------------------------------------
# Tables to parameters
# ----------------------------------------------------------------------------


def trim_table(folder):
    table = read_table(folder / "trim.dat", ["vdd", "code", "itrim", "icas", "iunit"], min_rows=trim.CODES)
    legs = {}
    for k in range(len(table["vdd"])):
        # the forcing sources take the sunk leg currents in at their + node
        key = (round(float(table["vdd"][k]), 6), int(table["code"][k]))
        if key in legs:
            raise MeasureError(f"trim block: repeated row for {key}")
        legs[key] = (float(table["itrim"][k]), float(table["icas"][k]), float(table["iunit"][k]))
    return legs


def distribution_table(folder):
    names = ["vdd", "code", "itrim", "icas", "vitrim", "vicas"] + [f"iout{k}" for k in range(output.OUTPUTS)]
    table = read_table(folder / "distribution.dat", names, min_rows=trim.CODES)
    rows = {}
    for k in range(len(table["vdd"])):
        key = (round(float(table["vdd"][k]), 6), int(table["code"][k]))
        if key in rows:
            raise MeasureError(f"distribution block: repeated row for {key}")
        rows[key] = {name: float(table[name][k]) for name in names}
    return rows


def range_table(folder):
    """Output currents with RANGE low and with RANGE high, each row once."""
    names = ["range"] + [f"iout{k}" for k in range(output.OUTPUTS)]
    table = read_table(folder / "distribution_range.dat", names, min_rows=2)
    if sorted(table["range"].tolist()) != [0, 1]:
        raise MeasureError("distribution block: the range run needs one row with RANGE low and one with it high")
    rows = {int(pin): [float(table[f"iout{k}"][n]) for k in range(output.OUTPUTS)]
            for n, pin in enumerate(table["range"])}
    return rows[0], rows[1]


def complete(table, rails, block):
    missing = [key for key in ((v, code) for v in rails for code in range(trim.CODES)) if key not in table]
    if missing:
        raise MeasureError(f"{block} block: no run at supply {missing[0][0]} V, code {missing[0][1]}")
    return table


def parameters(folder, vdd, temp=27.0):
    """Parameter set of one corner from the block-run tables in folder."""
    folder = Path(folder)
    rails = supplies(vdd)
    vdd_c = round(float(vdd), 6)

    # core current from I R = Vgs1(I)
    chain = read_table(folder / "core_resistor.dat", ["vx", "ix"], min_rows=10)
    m1 = read_table(folder / "core_m1.dat", ["vgs", "id"], min_rows=10)
    current, vgs1, ohms, gm1_r = core.core_current(m1["vgs"], m1["id"], chain["vx"], chain["ix"])

    # core supply coefficient, I = V(X) / R in the closed loop
    loop = closed_loop(folder)
    missing = [v for v in rails if v not in loop]
    if missing:
        raise MeasureError(f"core block: no closed-loop run at {missing} V")
    resistance = core.resistance(chain["vx"], chain["ix"])
    loop_current = [loop[v]["vx"] / float(resistance(loop[v]["vx"])) for v in rails]
    s_core = output.supply_coefficient(rails, loop_current, vdd_c)

    # trim code transfer and step errors against the unit leg
    legs = complete(trim_table(folder), rails, "trim")
    itrim = [legs[vdd_c, code][0] for code in range(trim.CODES)]
    iunit = [legs[vdd_c, code][2] for code in range(trim.CODES)]
    e_code = trim.step_errors(range(trim.CODES), itrim, iunit)
    ratio = [legs[v, 8][0] / legs[v, 8][2] for v in rails]
    s_trim = output.supply_coefficient(rails, ratio, vdd_c)

    # output mirrors and their supply coefficient through ICAS
    mirror = complete(distribution_table(folder), rails, "distribution")
    nominal = mirror[vdd_c, 8]
    e_mirror = [nominal[f"iout{k}"] / nominal["itrim"] - 1 for k in range(output.OUTPUTS)]
    gain = [np.mean([mirror[v, 8][f"iout{k}"] for k in range(output.OUTPUTS)])
            / mirror[v, 8]["itrim"] for v in rails]
    s_dist = output.supply_coefficient(rails, gain, vdd_c)

    # channel-length modulation of one output
    swept = read_table(folder / "distribution_lambda.dat", ["vout", "iout"], min_rows=20)
    if swept["vout"].max() < vdd_c - 0.02:
        raise MeasureError("distribution block: the output sweep stops short of VDD")
    lam = output.channel_length_modulation(swept["vout"], swept["iout"])

    # second-range pairs at the same held references
    e_range = output.range_errors(*range_table(folder))

    # noise shares
    names = (["vx", "core_vpb", "core_vpc", "trim_own", "trim_gm_vpb", "trim_gm_vpc"]
             + [f"own{k}" for k in range(output.OUTPUTS)] + [f"gain{k}" for k in range(output.OUTPUTS)])
    table = read_table(folder / "noise.dat", names)
    if table["vx"][0] < LEAST_VX:
        raise MeasureError("noise run: the closed-loop core is not running")
    noise_parts = {name: float(table[name][0]) for name in names[1:6]}
    noise_parts["distribution_own"] = [float(table[f"own{k}"][0]) for k in range(output.OUTPUTS)]
    noise_parts["distribution_gain"] = [float(table[f"gain{k}"][0]) for k in range(output.OUTPUTS)]

    return output.Parameters(
        current=current, vdd_c=vdd_c, e_code=e_code.tolist(), e_mirror=e_mirror, e_range=e_range, lam=lam,
        s=s_core + s_trim + s_dist, temp=float(temp),
        detail={"vgs1_v": vgs1, "resistance_ohm": ohms, "gm1_r": gm1_r,
                "loop_factor": core.loop_factor(gm1_r),
                "s_core": s_core, "s_trim": s_trim, "s_distribution": s_dist,
                "noise": noise_parts})


def model_noise(p, k):
    return noise.output_noise(p.detail["noise"], k)

# ---------------------------------------------------------------
# model_generate.py   block-run tables of an ideal corner
# ---------------------------------------------------------------
import math
from pathlib import Path

FOLDER = Path(__file__).resolve().parent / "model_ideal"
SUPPLIES = (1.62, 1.8, 1.98)
VDD_C = 1.8

# known answers
RESISTANCE = 50e3
SLOPE_V = 0.04                  # M1 exponential, I = 10 uA at 0.5 V
S_CORE, S_TRIM, S_DIST = 0.002, 0.003, -0.001
LAMBDA = 0.004
E_MIRROR = (0.002, -0.001, 0.0, 0.0005)
E_RANGE = (0.004, -0.003, 0.0, 0.001)


def e_code(code):
    return 0.001 * (code % 3 - 1)


def write(name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12g}" for value in row) for row in rows]
    (FOLDER / name).write_text("\n".join(lines) + "\n")


def main():
    FOLDER.mkdir(exist_ok=True)

    # core
    write("core_resistor.dat", ["v-sweep", "vx", "ix"],
          [(v, v, v / RESISTANCE) for v in [0.2 + 0.005 * n for n in range(161)]])
    write("core_m1.dat", ["v-sweep", "vgs", "id"],
          [(v, v, 10e-6 * math.exp((v - 0.5) / SLOPE_V)) for v in [0.3 + 0.002 * n for n in range(351)]])
    write("core_loop.dat", ["vdd", "vx", "vy", "vd", "vpb", "vpc"],
          [(v, 0.5 * (1 + S_CORE * (v - VDD_C)), 1.0, v - 0.65, v - 1.15, v - 1.4) for v in SUPPLIES])

    # trim DAC against a 10 uA unit leg
    trim_rows, distribution_rows = [], []
    for v in SUPPLIES:
        for code in range(16):
            itrim = 10e-6 * (0.76 + 0.03 * code + e_code(code)) * (1 + S_TRIM * (v - VDD_C))
            trim_rows.append((v, code, itrim, 2.5e-6, 10e-6))
            outputs = [itrim * (1 + error) * (1 + S_DIST * (v - VDD_C)) for error in E_MIRROR]
            distribution_rows.append((v, code, itrim, 2.5e-6, 0.7, 1.0, *outputs))
    write("trim.dat", ["vdd", "code", "itrim", "icas", "iunit"], trim_rows)
    write("distribution.dat", ["vdd", "code", "itrim", "icas", "vitrim", "vicas",
                               "iout0", "iout1", "iout2", "iout3"], distribution_rows)
    write("distribution_lambda.dat", ["v-sweep", "vout", "iout"],
          [(v, v, 10e-6 * (1 + LAMBDA * (v - 0.9))) for v in [0.4 + 0.01 * n for n in range(141)]])

    # both ranges at code 8 and the corner's supply
    low = [10e-6 * (1 + e_code(8)) * (1 + error) for error in E_MIRROR]
    write("distribution_range.dat", ["range", "iout0", "iout1", "iout2", "iout3"],
          [(0, *low), (1, *[current * (2 + error) for current, error in zip(low, E_RANGE)])])

    # noise: 3 pA own, 2 pA DAC, 1e-8 V/rtHz on VPB into 100 uS, gain 0.9
    write("noise.dat", ["vx", "core_vpb", "core_vpc", "trim_own", "trim_gm_vpb", "trim_gm_vpc",
                        "own0", "own1", "own2", "own3", "gain0", "gain1", "gain2", "gain3"],
          [(0.5, 1e-8, 5e-7, 2e-12, 1e-4, 0.0, 3e-12, 3e-12, 3e-12, 3e-12, 0.9, 0.9, 0.9, 0.9)])


if __name__ == "__main__":
    main()

# ---------------------------------------------------------------
# noise.py   output noise at 100 kHz from each block's share
# ---------------------------------------------------------------
import numpy as np


def shares(p_noise, k):
    """Each share at output k in A/rtHz: the distribution's own, the DAC's
    ITRIM noise and the core's gate-line noise through the DAC, both
    carried through the distribution's gain at 100 kHz."""
    gain = p_noise["distribution_gain"][k]
    core = np.hypot(p_noise["trim_gm_vpb"] * p_noise["core_vpb"],
                    p_noise["trim_gm_vpc"] * p_noise["core_vpc"])
    return {
        "distribution": p_noise["distribution_own"][k],
        "trim": gain * p_noise["trim_own"],
        "core": gain * core,
    }


def output_noise(p_noise, k):
    return float(np.sqrt(sum(value ** 2 for value in shares(p_noise, k).values())))

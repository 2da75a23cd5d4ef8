"""Trim rules of cspll_ctrl, in the form the benches and the model use them."""

import math

F_REF = 50e6
RC_COUNT_VALID = (24, 66)
# largest count of each cs code, 7 down to 1; larger counts give code 0
CS_COUNT_LIMITS = (28, 31, 34, 38, 43, 49, 58)
RD_CODES = 32
TRIM_GAIN = 819.2


def rc_count(tau_s, f_ref=F_REF):
    """Reference edges from rc_start up to the first one that sees rc_done."""
    if not tau_s > 0:
        raise ValueError(f"RC time {tau_s} is not positive")
    cycles = tau_s * f_ref
    whole = int(cycles)
    return whole if cycles == whole else whole + 1


def rc_count_valid(count):
    return RC_COUNT_VALID[0] <= count <= RC_COUNT_VALID[1]


def cs_from_count(count):
    for code, limit in zip(range(7, 0, -1), CS_COUNT_LIMITS):
        if count <= limit:
            return code
    return 0


def rd_from_counts(count_low, count_high, n):
    """R_D code from two 128-cycle ring counts at the trim taps, R_D in proportion to N/K_VCO."""
    difference = count_high - count_low
    if difference <= 0:
        raise ValueError(f"trim counts {count_low}, {count_high} do not rise with vctrl")
    code = math.floor(TRIM_GAIN * n / difference + 0.5) - 20
    return min(max(code, 0), RD_CODES - 1)


def rd_rescaled(code, count_before, count_after):
    """R_D code after a band step, from two 32-cycle counts at the same vctrl."""
    code = math.floor((code + 20) * count_before / count_after + 0.5) - 20
    return min(max(code, 0), RD_CODES - 1)

import math


def open_drain_gain(cc_f, cgg_f, gm_s, ro_ohm, rload_ohm):
    """Midband gain of an AC-coupled open-drain stage, coupling divider included."""
    for name, value in (("cc_f", cc_f), ("cgg_f", cgg_f), ("gm_s", gm_s), ("ro_ohm", ro_ohm), ("rload_ohm", rload_ohm)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r} must be a positive number")
    load = rload_ohm * ro_ohm / (rload_ohm + ro_ohm)
    return cc_f / (cc_f + cgg_f) * gm_s * load


def gate_capacitance_f(cgg_f, cgs_overlap_f, cgd_overlap_f, gain):
    """Gate capacitance seen at midband, the drain overlap multiplied by the stage gain (Miller)."""
    return cgg_f + cgs_overlap_f + cgd_overlap_f * (1 + gain)


def db(ratio):
    return 20 * math.log10(ratio)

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


def triode_vds_v(current_a, beta_a_per_v2, overdrive_v):
    """Drain-source voltage at which a device in triode carries the current at the gate overdrive."""
    for name, value in (("current_a", current_a), ("beta_a_per_v2", beta_a_per_v2), ("overdrive_v", overdrive_v)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r} must be a positive number")
    saturated_a = beta_a_per_v2 * overdrive_v ** 2 / 2
    if current_a >= saturated_a:
        raise ValueError(f"{current_a:.3g} A needs saturation at {overdrive_v} V of overdrive "
                         f"(triode carries less than {saturated_a:.3g} A)")
    return overdrive_v - math.sqrt(overdrive_v ** 2 - 2 * current_a / beta_a_per_v2)


def stack_headroom_v(vdd_v, drop_v, vds1_v, vdsat2_v):
    """What the cascode keeps above its saturation edge: vdd less the load drop, M1's vds and M2's vdsat."""
    for name, value in (("vdd_v", vdd_v), ("drop_v", drop_v), ("vds1_v", vds1_v), ("vdsat2_v", vdsat2_v)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} = {value!r} must be a number of at least 0")
    return vdd_v - drop_v - vds1_v - vdsat2_v


def cascode_triode_gm_s(beta1_a_per_v2, overdrive1_v, vds1_v, gm2_s):
    """Transconductance of M1 in triode under a cascode of gm2: gm1 / (1 + gds1 / gm2)."""
    if not (0 < vds1_v < overdrive1_v):
        raise ValueError(f"vds1 = {vds1_v} V is not inside triode at {overdrive1_v} V of overdrive")
    gm1 = beta1_a_per_v2 * vds1_v
    gds1 = beta1_a_per_v2 * (overdrive1_v - vds1_v)
    return gm1 / (1 + gds1 / gm2_s)


def db(ratio):
    return 20 * math.log10(ratio)

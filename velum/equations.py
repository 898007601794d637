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


def _require_positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r} must be a positive number")


def tail_current_ma(amplitude_v, rload_ohm):
    """Tail current that a fully switched pair steers into rload_ohm on each side for a given
    differential peak amplitude, the output moving between +amplitude_v and -amplitude_v."""
    _require_positive(amplitude_v=amplitude_v, rload_ohm=rload_ohm)
    return amplitude_v / rload_ohm * 1e3


def single_pole_bandwidth_ghz(cin_f, cout_f, rload_ohm, rout_ohm):
    """-3 dB frequency of a stage whose output node holds its own capacitance and the next input."""
    _require_positive(cin_f=cin_f, cout_f=cout_f, rload_ohm=rload_ohm, rout_ohm=rout_ohm)
    resistance = rload_ohm * rout_ohm / (rload_ohm + rout_ohm)
    return 1 / (2 * math.pi * (cin_f + cout_f) * resistance) / 1e9


def cherry_hooper_gain(gm1_s, gm2_s, rf_ohm, rl_ohm):
    """Low-frequency gain of the Cherry-Hooper stage, first stage on a current-source load."""
    _require_positive(gm1_s=gm1_s, gm2_s=gm2_s, rf_ohm=rf_ohm, rl_ohm=rl_ohm)
    # at gm2 RF <= 1 the current fed forward through RF cancels the gain of the second stage
    if gm2_s * rf_ohm <= 1:
        raise ValueError(f"gm2_s * rf_ohm = {gm2_s * rf_ohm:g} must exceed 1")
    return (gm2_s * rf_ohm - 1) * gm1_s * rl_ohm / (1 + gm2_s * rl_ohm)


def cherry_hooper_bandwidth_ghz(gm2_s, rl_ohm, cl_f):
    """Output pole of the Cherry-Hooper stage, the node between its stages taken as fast."""
    _require_positive(gm2_s=gm2_s, rl_ohm=rl_ohm, cl_f=cl_f)
    return (1 + gm2_s * rl_ohm) / (2 * math.pi * rl_ohm * cl_f) / 1e9


def modified_cherry_hooper_gain(gm1_s, rf_ohm, r1_ohm, r2_ohm):
    """Gain of the Cherry-Hooper stage that feeds back the tap of an R2 over R1 divider, for gm2 R1 >> 1."""
    _require_positive(gm1_s=gm1_s, rf_ohm=rf_ohm, r1_ohm=r1_ohm, r2_ohm=r2_ohm)
    return gm1_s * rf_ohm * (1 + r2_ohm / r1_ohm)


def modified_cherry_hooper_bandwidth_ghz(gm2_s, cl_f, r1_ohm, r2_ohm):
    """-3 dB frequency of the divider-fed Cherry-Hooper stage, for gm2 R1 >> 1."""
    _require_positive(gm2_s=gm2_s, cl_f=cl_f, r1_ohm=r1_ohm, r2_ohm=r2_ohm)
    return gm2_s / (2 * math.pi * cl_f * (1 + r2_ohm / r1_ohm)) / 1e9

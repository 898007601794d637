import math

# sg13_lv_nmos mismatch, one sigma per instance (the kit's mismatch sections)
NMOS_DELVTO_V_UM = 3.9e-3
NMOS_FACTUO_UM = 0.005
NMOS_DL_UM = 0.002
NMOS_DW_UM = 0.004


def _require_finite(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} must be a finite number")


def _require_positive(**values):
    _require_finite(**values)
    for name, value in values.items():
        if value <= 0:
            raise ValueError(f"{name} = {value!r} must be positive")


def _triode_cascode_current_a(vin_v, gate_v, cascode_gate_v, beta1_a_per_v2, vt1_v, theta1_per_v,
                              beta2_a_per_v2, vt2_v):
    overdrive = gate_v + vin_v - vt1_v
    if overdrive <= 0:
        raise ValueError(f"the input device is off at {vin_v:+.4g} V of input")
    cascode = cascode_gate_v - vt2_v
    slope = beta1_a_per_v2 / (1 + theta1_per_v * overdrive)

    # triode current equals the cascode's square-law current; smaller root of the quadratic in vds1
    half_sum = slope * overdrive + beta2_a_per_v2 * cascode
    product = beta2_a_per_v2 * cascode ** 2
    discriminant = half_sum ** 2 - (slope + beta2_a_per_v2) * product
    vds1 = product / (half_sum + math.sqrt(discriminant)) if discriminant >= 0 else math.inf
    if vds1 >= overdrive:
        raise ValueError(f"the input device leaves triode at {vin_v:+.4g} V of input "
                         f"(overdrive {overdrive:.4g} V)")
    return beta2_a_per_v2 / 2 * (cascode - vds1) ** 2


def triode_cascode_hd3_percent(amplitude_v, gate_v, cascode_gate_v, beta1_a_per_v2, vt1_v, beta2_a_per_v2, vt2_v,
                               theta1_per_v=0.0):
    """Third harmonic of the drain current, in percent of the fundamental, of a cascoded common-source stage
    whose input device works in triode, for a sine of the given amplitude on its gate.

    The input device follows beta1 ((Vgs - Vt1) Vds - Vds^2 / 2) / (1 + theta1 (Vgs - Vt1)) and the cascode
    the square law seen from its source, so beta2 and vt2 include its body effect. The current is expanded to
    third order about the operating point, by central differences of the solved current, and
    HD3 = |a3| A^2 / (4 |a1|). Voltages are taken from the source of the input device, and the cascode is taken
    to stay in saturation. Raises ValueError where either device is off or the input device leaves triode within
    the swing.
    """
    _require_finite(gate_v=gate_v, cascode_gate_v=cascode_gate_v, vt1_v=vt1_v, vt2_v=vt2_v,
                    theta1_per_v=theta1_per_v)
    _require_positive(amplitude_v=amplitude_v, beta1_a_per_v2=beta1_a_per_v2, beta2_a_per_v2=beta2_a_per_v2)
    if theta1_per_v < 0:
        raise ValueError(f"theta1_per_v = {theta1_per_v!r} must not be negative")
    if cascode_gate_v <= vt2_v:
        raise ValueError(f"the cascode is off (gate {cascode_gate_v:g} V, threshold {vt2_v:g} V)")

    def current(vin_v):
        return _triode_cascode_current_a(vin_v, gate_v, cascode_gate_v, beta1_a_per_v2, vt1_v, theta1_per_v,
                                         beta2_a_per_v2, vt2_v)

    # both peaks must stay in triode, not only the operating point
    current(amplitude_v)
    current(-amplitude_v)

    step = min(1e-3, amplitude_v / 2)
    samples = [current(index * step) for index in (-2, -1, 1, 2)]
    a1 = (samples[2] - samples[1]) / (2 * step)
    a3 = (samples[3] - 2 * samples[2] + 2 * samples[1] - samples[0]) / (12 * step ** 3)
    return 100 * abs(a3) * amplitude_v ** 2 / (4 * abs(a1))


def current_mismatch_sigma_percent(w_um, l_um, gm_over_id_per_v, instances=1, length_sensitivity=1.0):
    """Sigma of dI/I of a current source made of parallel sg13_lv_nmos instances, each W by L, in percent.

    Every instance draws its own threshold, current factor, length and width (the kit's mismatch sections), so
    all four terms average over the instances. Note that the kit draws one length and one width for an instance
    whatever its m, so parallel devices must be separate instances to average the length term. The threshold
    term is gm/Id times its shift, the width term assumes I proportional to W, and length_sensitivity is
    |(L / I) dI/dL| (1 for the square law, often larger at short L and low overdrive, where the threshold
    depends on L).
    """
    _require_finite(instances=instances, length_sensitivity=length_sensitivity)
    _require_positive(w_um=w_um, l_um=l_um, gm_over_id_per_v=gm_over_id_per_v)
    if length_sensitivity < 0:
        raise ValueError(f"length_sensitivity = {length_sensitivity!r} must not be negative")
    if isinstance(instances, float) and not instances.is_integer() or instances < 1:
        raise ValueError(f"instances = {instances!r} must be a whole number of at least 1")
    if l_um < 0.13 or w_um < 0.15:
        raise ValueError(f"W {w_um} um by L {l_um} um is below the kit's minimum of 0.15 um by 0.13 um")

    area_root = math.sqrt(w_um * l_um)
    threshold = gm_over_id_per_v * NMOS_DELVTO_V_UM / area_root
    factor = NMOS_FACTUO_UM / area_root
    length = length_sensitivity * NMOS_DL_UM / l_um
    width = NMOS_DW_UM / w_um
    return 100 * math.sqrt(threshold ** 2 + factor ** 2 + length ** 2 + width ** 2) / math.sqrt(instances)


def open_drain_gain(cc_f, cgg_f, gm_s, ro_ohm, rload_ohm):
    """Midband gain of an AC-coupled open-drain stage, coupling divider included.

    A neutralised gate can present a negative capacitance, which lifts the divider above one; the coupling
    capacitor must still outweigh it.
    """
    _require_positive(cc_f=cc_f, gm_s=gm_s, ro_ohm=ro_ohm, rload_ohm=rload_ohm)
    _require_finite(cgg_f=cgg_f)
    if cc_f + cgg_f <= 0:
        raise ValueError(f"cgg_f = {cgg_f!r} cancels the coupling capacitor of {cc_f!r} F")
    load = rload_ohm * ro_ohm / (rload_ohm + ro_ohm)
    return cc_f / (cc_f + cgg_f) * gm_s * load


def gate_capacitance_f(cgg_f, cgs_overlap_f, cgd_overlap_f, gain, neutralising_f=0.0):
    """Gate capacitance seen at midband, the drain overlap multiplied by the stage gain (Miller).

    A neutralising capacitor to the opposite output sees that output swing in phase with the gate, so it counts
    (1 - gain) times and cancels part of the Miller term.
    """
    return cgg_f + cgs_overlap_f + cgd_overlap_f * (1 + gain) + neutralising_f * (1 - gain)


def triode_vds_v(current_a, beta_a_per_v2, overdrive_v):
    """Drain-source voltage at which a device in triode carries the current at the gate overdrive."""
    _require_positive(current_a=current_a, beta_a_per_v2=beta_a_per_v2, overdrive_v=overdrive_v)
    saturated_a = beta_a_per_v2 * overdrive_v ** 2 / 2
    if current_a >= saturated_a:
        raise ValueError(f"{current_a:.3g} A needs saturation at {overdrive_v} V of overdrive "
                         f"(triode carries less than {saturated_a:.3g} A)")
    return overdrive_v - math.sqrt(overdrive_v ** 2 - 2 * current_a / beta_a_per_v2)


def stack_headroom_v(vdd_v, drop_v, vds1_v, vdsat2_v):
    """What the cascode keeps above its saturation edge: vdd less the load drop, M1's vds and M2's vdsat."""
    _require_finite(vdd_v=vdd_v, drop_v=drop_v, vds1_v=vds1_v, vdsat2_v=vdsat2_v)
    for name, value in (("vdd_v", vdd_v), ("drop_v", drop_v), ("vds1_v", vds1_v), ("vdsat2_v", vdsat2_v)):
        if value < 0:
            raise ValueError(f"{name} = {value!r} must not be negative")
    return vdd_v - drop_v - vds1_v - vdsat2_v


def cascode_triode_gm_s(beta1_a_per_v2, overdrive1_v, vds1_v, gm2_s):
    """Transconductance of M1 in triode under a cascode of gm2: gm1 / (1 + gds1 / gm2)."""
    _require_positive(beta1_a_per_v2=beta1_a_per_v2, overdrive1_v=overdrive1_v, vds1_v=vds1_v, gm2_s=gm2_s)
    if not vds1_v < overdrive1_v:
        raise ValueError(f"vds1 = {vds1_v} V is not inside triode at {overdrive1_v} V of overdrive")
    gm1 = beta1_a_per_v2 * vds1_v
    gds1 = beta1_a_per_v2 * (overdrive1_v - vds1_v)
    return gm1 / (1 + gds1 / gm2_s)


def db(ratio):
    return 20 * math.log10(ratio)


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

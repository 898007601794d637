import math

# sg13_lv_nmos mismatch, one sigma per instance (the kit's mismatch sections)
NMOS_DELVTO_V_UM = 3.9e-3
NMOS_FACTUO_UM = 0.005
NMOS_DL_UM = 0.002
NMOS_DW_UM = 0.004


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
    values = {"amplitude_v": amplitude_v, "gate_v": gate_v, "cascode_gate_v": cascode_gate_v,
              "beta1_a_per_v2": beta1_a_per_v2, "vt1_v": vt1_v, "beta2_a_per_v2": beta2_a_per_v2, "vt2_v": vt2_v,
              "theta1_per_v": theta1_per_v}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} must be a finite number")
    for name in ("amplitude_v", "beta1_a_per_v2", "beta2_a_per_v2"):
        if values[name] <= 0:
            raise ValueError(f"{name} = {values[name]!r} must be positive")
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
    for name, value in (("w_um", w_um), ("l_um", l_um), ("gm_over_id_per_v", gm_over_id_per_v),
                        ("instances", instances), ("length_sensitivity", length_sensitivity)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} must be a finite number")
    for name, value in (("w_um", w_um), ("l_um", l_um), ("gm_over_id_per_v", gm_over_id_per_v)):
        if value <= 0:
            raise ValueError(f"{name} = {value!r} must be positive")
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

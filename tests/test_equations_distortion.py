import shutil
import statistics
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest
from scipy.optimize import least_squares

from conftest import CASES
from velum import equations, ngspice, spec

# triode cascode stage, close to the fit of the deep case below
STAGE = dict(amplitude_v=0.04, gate_v=1.2, cascode_gate_v=0.8, beta1_a_per_v2=0.086, vt1_v=0.62,
             theta1_per_v=0.94, beta2_a_per_v2=0.041, vt2_v=0.45)

# gate and cascode gate of each stack in triode_cascode.sp
BIAS_V = {"deep": (1.2, 0.8), "shallow": (1.2, 1.0), "edge": (0.9, 0.9)}
SWEEP_V = numpy.linspace(-0.04, 0.04, 5)
SAMPLES = 80


def stage(**changes):
    return STAGE | changes


# amplitudes on both sides of 2 mV, where the difference step stops following the amplitude
@pytest.mark.parametrize("small_v, large_v", [(0.0005, 0.001), (0.0015, 0.003), (0.01, 0.02)])
def test_hd3_grows_with_the_square_of_the_amplitude(small_v, large_v):
    small = equations.triode_cascode_hd3_percent(**stage(amplitude_v=small_v))
    large = equations.triode_cascode_hd3_percent(**stage(amplitude_v=large_v))
    assert large / small == pytest.approx(4, rel=1e-3)


def test_square_law_stage_distorts_through_the_cascode_alone():
    assert equations.triode_cascode_hd3_percent(**stage(theta1_per_v=0)) > 0


@pytest.mark.parametrize("name", sorted(STAGE))
@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.2", None, True])
def test_stage_refuses_a_value_that_is_not_a_finite_number(name, value):
    with pytest.raises(ValueError, match=name):
        equations.triode_cascode_hd3_percent(**stage(**{name: value}))


@pytest.mark.parametrize("changes", [{"amplitude_v": 0}, {"beta1_a_per_v2": -0.05}, {"beta2_a_per_v2": 0},
                                     {"theta1_per_v": -0.1}])
def test_stage_refuses_values_out_of_range(changes):
    with pytest.raises(ValueError, match=next(iter(changes))):
        equations.triode_cascode_hd3_percent(**stage(**changes))


def test_stage_refuses_an_off_device():
    with pytest.raises(ValueError, match="cascode is off"):
        equations.triode_cascode_hd3_percent(**stage(cascode_gate_v=0.45))
    # a cascode gate just above its threshold keeps the input device in triode down to a small overdrive
    equations.triode_cascode_hd3_percent(**stage(gate_v=0.68, cascode_gate_v=0.46))
    with pytest.raises(ValueError, match="input device is off at -0.04 V"):
        equations.triode_cascode_hd3_percent(**stage(gate_v=0.65, cascode_gate_v=0.46))


def triode_limit_v():
    """Cascode gate above which the swing takes the input device out of triode."""
    low, high = 0.6, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        try:
            equations.triode_cascode_hd3_percent(**stage(cascode_gate_v=middle))
            low = middle
        except ValueError:
            high = middle
    return low


def test_stage_refuses_a_swing_that_leaves_triode():
    limit = triode_limit_v()
    assert 1.0 < limit < 2.0
    equations.triode_cascode_hd3_percent(**stage(cascode_gate_v=limit - 1e-3))
    with pytest.raises(ValueError, match="leaves triode at -0.04 V"):
        equations.triode_cascode_hd3_percent(**stage(cascode_gate_v=limit + 1e-3))


def run_case(name, folder, seed=None):
    text = (CASES / name).read_text()
    values, _ = ngspice.run(ngspice.deck(text.split("\n", 1)[0], spec.corner("tt"), text, seed=seed), folder)
    return {figure: numbers[0] for figure, numbers in values.items()}


# one run for every test of the stage, since the module-scoped fixture cannot take ngspice_present
@pytest.fixture(scope="module")
def cascode(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    return run_case("triode_cascode.sp", tmp_path_factory.mktemp("triode_cascode"))


def fitted_stage(values, stack, amplitude_v, theta=True):
    """Model inputs from the run: the input device from its gate sweep at the stack's own drain voltage, and
    the cascode from its operating point as seen from its source."""
    gate_v, cascode_gate_v = BIAS_V[stack]
    vds = values[f"vds_{stack}"]
    swept = numpy.array([values[f"{stack}_{index}"] for index in range(len(SWEEP_V))])

    def residuals(parameters):
        beta, threshold, degradation = parameters if theta else (*parameters, 0.0)
        overdrive = gate_v + SWEEP_V - threshold
        return beta * (overdrive * vds - vds ** 2 / 2) / (1 + degradation * overdrive) / swept - 1

    fit = least_squares(residuals, [0.05, 0.6, 0.5] if theta else [0.05, 0.6]).x
    beta1, vt1, theta1 = (*fit, 0.0)[:3]
    current, conductance = values[f"id_{stack}"], values[f"gm2_{stack}"]
    return dict(amplitude_v=amplitude_v, gate_v=gate_v, cascode_gate_v=cascode_gate_v,
                beta1_a_per_v2=float(beta1), vt1_v=float(vt1), theta1_per_v=float(theta1),
                beta2_a_per_v2=conductance ** 2 / (2 * current),
                vt2_v=cascode_gate_v - vds - 2 * current / conductance)


def simulated_hd3_percent(values, run):
    return 100 * values[f"h3_{run}"] / values[f"h1_{run}"]


def hd3_ratio(values, run, stack, amplitude_v, theta=True):
    model = equations.triode_cascode_hd3_percent(**fitted_stage(values, stack, amplitude_v, theta))
    return model / simulated_hd3_percent(values, run)


@pytest.mark.parametrize("run, stack, amplitude_v", [
    ("deepsmall", "deep", 0.02), ("deep", "deep", 0.04), ("shallow", "shallow", 0.04),
    pytest.param("edge", "edge", 0.04, marks=pytest.mark.xfail(strict=True, reason=(
        "at 0.9 V of gate and 130 mV of drain the input device's own third-order terms cancel part of the "
        "cascode's, and the model overestimates HD3 1.7 times")))])
def test_triode_cascode_hd3_matches_ngspice(cascode, run, stack, amplitude_v):
    assert hd3_ratio(cascode, run, stack, amplitude_v) == pytest.approx(1, abs=0.35)


def test_square_law_alone_underestimates_hd3(cascode):
    # without mobility degradation the deep case comes out near 0.4 of ngspice
    assert hd3_ratio(cascode, "deep", "deep", 0.04, theta=False) < 0.65


def test_hd3_scales_with_the_square_of_the_amplitude_in_ngspice(cascode):
    assert simulated_hd3_percent(cascode, "deep") / simulated_hd3_percent(cascode, "deepsmall") == \
        pytest.approx(4, rel=0.05)


def test_deeper_triode_gives_lower_hd3(cascode):
    assert simulated_hd3_percent(cascode, "deep") < simulated_hd3_percent(cascode, "shallow")
    deep, shallow = (equations.triode_cascode_hd3_percent(**fitted_stage(cascode, stack, 0.04))
                     for stack in ("deep", "shallow"))
    assert deep < shallow



# current source mismatch
def test_mismatch_by_hand():
    # W 2 um by L 1 um at gm/Id 10/V: 2.758 % threshold, 0.354 % current factor, 0.2 % length, 0.2 % width
    assert equations.current_mismatch_sigma_percent(2, 1, 10) == pytest.approx(2.795, abs=0.001)
    assert equations.current_mismatch_sigma_percent(2, 1, 10, instances=4) == pytest.approx(2.795 / 2, abs=0.001)


def test_length_term_grows_at_short_length():
    long, short = (equations.current_mismatch_sigma_percent(20, length, 1, length_sensitivity=sensitivity)
                   - equations.current_mismatch_sigma_percent(20, length, 1, length_sensitivity=0)
                   for length, sensitivity in ((1, 1), (0.13, 1)))
    assert short > 10 * long


@pytest.mark.parametrize("name", ["w_um", "l_um", "gm_over_id_per_v", "instances", "length_sensitivity"])
@pytest.mark.parametrize("value", [float("nan"), float("inf"), "2", None, True])
def test_mismatch_refuses_a_value_that_is_not_a_finite_number(name, value):
    arguments = dict(w_um=2, l_um=1, gm_over_id_per_v=10, instances=1, length_sensitivity=1) | {name: value}
    with pytest.raises(ValueError, match=name):
        equations.current_mismatch_sigma_percent(**arguments)


@pytest.mark.parametrize("changes, allowed", [
    ({"w_um": 0.149}, {"w_um": 0.15}), ({"l_um": 0.129}, {"l_um": 0.13}), ({"gm_over_id_per_v": 0}, {}),
    ({"instances": 0}, {"instances": 1}), ({"instances": 1.5}, {"instances": 2.0}),
    ({"length_sensitivity": -0.1}, {"length_sensitivity": 0})])
def test_mismatch_refuses_values_out_of_range(changes, allowed):
    arguments = dict(w_um=2, l_um=1, gm_over_id_per_v=10)
    equations.current_mismatch_sigma_percent(**arguments | allowed)
    with pytest.raises(ValueError):
        equations.current_mismatch_sigma_percent(**arguments | changes)


# width, length and instances of each source in unit_current_source.sp, and its step in length
UNITS = {"long": (2, 1, 1), "short": (100, 0.13, 1), "split": (20, 0.13, 5)}
LENGTH_STEP_UM = 0.002


@pytest.fixture(scope="module")
def unit_sources(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("unit_current_source")
    nominal = run_case("unit_current_source.sp", folder / "nominal")
    with ThreadPoolExecutor(2) as pool:
        samples = list(pool.map(lambda seed: run_case("unit_current_source.sp", folder / f"seed_{seed}", seed),
                                range(1, SAMPLES + 1)))
    return nominal, samples


def modelled_sigma_percent(nominal, unit, with_length=True):
    w_um, l_um, instances = UNITS[unit]
    device = "long" if unit == "long" else "short"
    gm_over_id = nominal[f"gm_{device}"] / nominal[f"id_{device}"]
    sensitivity = abs(nominal[f"id_{device}_step"] / nominal[f"id_{device}"] - 1) / (LENGTH_STEP_UM / l_um)
    return equations.current_mismatch_sigma_percent(w_um, l_um, gm_over_id, instances,
                                                    sensitivity if with_length else 0)


def sampled_sigma_percent(samples, unit):
    currents = [sample[f"id_{unit}"] for sample in samples]
    return 100 * statistics.stdev(currents) / statistics.mean(currents)


@pytest.mark.parametrize("unit", sorted(UNITS))
def test_current_mismatch_matches_ngspice(unit_sources, unit):
    nominal, samples = unit_sources
    ratio = modelled_sigma_percent(nominal, unit) / sampled_sigma_percent(samples, unit)
    assert ratio == pytest.approx(1, abs=0.2)


@pytest.mark.parametrize("unit", ["short", "split"])
def test_short_units_need_the_length_term(unit_sources, unit):
    nominal, samples = unit_sources
    assert modelled_sigma_percent(nominal, unit, with_length=False) < 0.8 * sampled_sigma_percent(samples, unit)


def test_separate_instances_average_the_length_term(unit_sources):
    nominal, samples = unit_sources
    assert sampled_sigma_percent(samples, "split") < 0.8 * sampled_sigma_percent(samples, "short")
    assert modelled_sigma_percent(nominal, "split") < 0.8 * modelled_sigma_percent(nominal, "short")

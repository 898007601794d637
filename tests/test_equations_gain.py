import math

import pytest

from conftest import CASES
from velum import equations, ngspice, spec

BAD = [0, -1e-3, float("nan"), float("inf"), None]
FUNCTIONS = [
    (equations.tail_current_ma, (0.4, 50)),
    (equations.single_pole_bandwidth_ghz, (20e-15, 12e-15, 1000, 5000)),
    (equations.cherry_hooper_gain, (0.01, 0.02, 500, 200)),
    (equations.cherry_hooper_bandwidth_ghz, (0.02, 200, 1e-12)),
    (equations.modified_cherry_hooper_gain, (0.04, 100, 100, 100)),
    (equations.modified_cherry_hooper_bandwidth_ghz, (0.04, 100e-15, 100, 100)),
]


def run_case(name, folder, **parameters):
    """One bench of tests/cases at tt, its parameters set after the title; the printed figures by name."""
    title, body = (CASES / f"{name}.sp").read_text().split("\n", 1)
    lines = "".join(f".param {key}={value!r}\n" for key, value in parameters.items())
    values, _ = ngspice.run(ngspice.deck(title, spec.corner("tt"), f"{title}\n{lines}{body}"), folder)
    return {key: numbers[0] for key, numbers in values.items()}


def device(values, name, key):
    return values[f"@n.{name}.nsg13_lv_nmos[{key}]"]


def drain_capacitance_f(values, name):
    # with gate and source at AC ground the intrinsic cdd, the gate overlap and the junction all load the drain
    return sum(device(values, name, key) for key in ("cdd", "cgdol", "cjd"))


@pytest.mark.parametrize("function, arguments", FUNCTIONS, ids=[entry[0].__name__ for entry in FUNCTIONS])
@pytest.mark.parametrize("bad", BAD)
def test_bad_values_fail(function, arguments, bad):
    for position in range(len(arguments)):
        changed = list(arguments)
        changed[position] = bad
        with pytest.raises(ValueError):
            function(*changed)


# tail current

def test_tail_current_of_the_thesis():
    assert equations.tail_current_ma(0.75, 50) == pytest.approx(15)


def test_pair_steers_the_requested_amplitude(tmp_path, ngspice_present):
    tail_ma = equations.tail_current_ma(0.4, 50)
    assert tail_ma == pytest.approx(8)
    values = run_case("tail_steering", tmp_path, rload=50, itail=tail_ma * 1e-3)
    assert values["amplitude_v"] == pytest.approx(0.4, rel=0.02)


# single pole

def test_single_pole_by_hand():
    # 100 fF on 100 ohm
    assert equations.single_pole_bandwidth_ghz(50e-15, 50e-15, 200, 200) == pytest.approx(1 / (2 * math.pi * 1e-11) / 1e9)


def test_single_pole_either_resistance_first():
    assert equations.single_pole_bandwidth_ghz(20e-15, 12e-15, 1000, 5000) == \
        pytest.approx(equations.single_pole_bandwidth_ghz(20e-15, 12e-15, 5000, 1000))


def test_common_source_pole_against_ngspice(tmp_path, ngspice_present):
    cin, rload = 20e-15, 1000
    values = run_case("common_source_pole", tmp_path, cin=cin, rload=rload)
    rout = 1 / device(values, "xm1", "gds")
    cout = drain_capacitance_f(values, "xm1")
    simulated = values["bw_hz"] / 1e9

    assert equations.single_pole_bandwidth_ghz(cin, cout, rload, rout) == pytest.approx(simulated, rel=0.10)

    # the bench keeps each term large enough that leaving it out fails
    assert equations.single_pole_bandwidth_ghz(cin, 1e-21, rload, rout) != pytest.approx(simulated, rel=0.10)
    assert equations.single_pole_bandwidth_ghz(cin, cout, rload, 1e12) != pytest.approx(simulated, rel=0.10)


# cherry-hooper

def test_cherry_hooper_limits_by_hand():
    # large gm2 RL and gm2 RF leave gm1 RF and gm2 / CL
    assert equations.cherry_hooper_gain(0.01, 100, 500, 200) == pytest.approx(0.01 * 500, rel=1e-3)
    assert equations.cherry_hooper_bandwidth_ghz(100, 200, 1e-12) == pytest.approx(100 / (2 * math.pi * 1e-12) / 1e9,
                                                                                    rel=1e-3)
    # a large RL leaves gm1 (RF - 1 / gm2)
    assert equations.cherry_hooper_gain(0.01, 0.02, 500, 1e9) == pytest.approx(0.01 * (500 - 50), rel=1e-6)


def test_cherry_hooper_needs_gm2_rf_above_one():
    with pytest.raises(ValueError):
        equations.cherry_hooper_gain(0.01, 0.02, 49.5, 200)
    assert equations.cherry_hooper_gain(0.01, 0.02, 50.5, 200) > 0


@pytest.mark.parametrize("r1, gm2, bandwidth_ghz", [(100, 0.04, 31), (50, 0.08, 62)])
def test_modified_cherry_hooper_table(r1, gm2, bandwidth_ghz):
    # the table gives the gain in whole dB and rounds the bandwidth down from 31.8 and 63.7 GHz
    gain = equations.modified_cherry_hooper_gain(0.04, 100, r1, r1)
    assert equations.db(gain) == pytest.approx(18, abs=0.5)
    assert equations.modified_cherry_hooper_bandwidth_ghz(gm2, 100e-15, r1, r1) == pytest.approx(bandwidth_ghz,
                                                                                                  rel=0.03)


def test_cherry_hooper_against_ngspice(tmp_path, ngspice_present):
    rf, rl, cl = 500, 200, 1e-12
    values = run_case("cherry_hooper", tmp_path, i1=2e-3, rf=rf, rl=rl, cl=cl)
    gm1, gm2 = device(values, "xm1", "gm"), device(values, "xm2", "gm")
    load = cl + drain_capacitance_f(values, "xm2")

    # output conductance of m1 and m2 lowers the simulated gain by about 10 %
    gain = equations.cherry_hooper_gain(gm1, gm2, rf, rl)
    assert gain == pytest.approx(10 ** (values["gain_db"] / 20), rel=0.15)
    bandwidth = equations.cherry_hooper_bandwidth_ghz(gm2, rl, load)
    assert bandwidth == pytest.approx(values["bw_hz"] / 1e9, rel=0.25)


def test_cherry_hooper_bandwidth_misses_on_a_light_load(tmp_path, ngspice_present):
    # at 200 fF node x is about as slow as the output and the single pole reads nearly twice the bandwidth
    rl, cl = 200, 200e-15
    values = run_case("cherry_hooper", tmp_path, i1=2e-3, rf=500, rl=rl, cl=cl)
    load = cl + drain_capacitance_f(values, "xm2")
    bandwidth = equations.cherry_hooper_bandwidth_ghz(device(values, "xm2", "gm"), rl, load)
    assert bandwidth > 1.5 * values["bw_hz"] / 1e9


def test_modified_cherry_hooper_against_ngspice(tmp_path, ngspice_present):
    rf, r1, r2, cl = 1000, 250, 250, 4e-12
    values = run_case("modified_cherry_hooper", tmp_path, i1=1e-3, i2=7.4e-3, rf=rf, r1=r1, r2=r2, cl=cl)
    assert values["v(out)"] < spec.corner("tt").vdd
    gm1, gm2 = device(values, "xm1", "gm"), device(values, "xm2", "gm")
    load = cl + drain_capacitance_f(values, "xm2")

    gain = equations.modified_cherry_hooper_gain(gm1, rf, r1, r2)
    assert gain == pytest.approx(10 ** (values["gain_db"] / 20), rel=0.15)
    bandwidth = equations.modified_cherry_hooper_bandwidth_ghz(gm2, load, r1, r2)
    assert bandwidth == pytest.approx(values["bw_hz"] / 1e9, rel=0.25)

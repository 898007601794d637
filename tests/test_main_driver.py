import copy

import pytest

from conftest import CASES
from velum import equations, netlist, ngspice, spec, stage
from velum.design import load_design


def test_open_drain_gain_by_hand():
    # equal divider halves, 50 ohm against 450 ohm is 45 ohm, 50 mS
    assert equations.open_drain_gain(1e-12, 1e-12, 0.05, 450, 50) == pytest.approx(0.5 * 0.05 * 45)


def test_miller_multiplies_the_drain_overlap_only():
    assert equations.gate_capacitance_f(60e-15, 70e-15, 70e-15, 2.5) == pytest.approx(60e-15 + 70e-15 + 70e-15 * 3.5)


def test_neutralising_capacitor_counts_one_minus_the_gain():
    # 300 fF to the opposite output at a gain of 2.5 takes 450 fF off the gate
    plain = equations.gate_capacitance_f(60e-15, 70e-15, 200e-15, 2.5)
    assert equations.gate_capacitance_f(60e-15, 70e-15, 200e-15, 2.5, 300e-15) == pytest.approx(plain - 450e-15)
    # below unity gain it adds to the gate instead
    assert equations.gate_capacitance_f(60e-15, 70e-15, 200e-15, 0.5, 300e-15) == pytest.approx(
        equations.gate_capacitance_f(60e-15, 70e-15, 200e-15, 0.5) + 150e-15)


@pytest.mark.parametrize("bad", [-1e-12, -1.0, float("nan"), float("inf"), None, True])
def test_open_drain_gain_refuses_bad_values(bad):
    with pytest.raises(ValueError):
        equations.open_drain_gain(1e-12, bad, 0.05, 450, 50)


@pytest.mark.parametrize("gate, divider", [(-0.2e-12, 1.25), (-0.99e-12, 100), (0, 1)])
def test_a_neutralised_gate_lifts_the_divider(gate, divider):
    assert equations.open_drain_gain(1e-12, gate, 0.05, 450, 50) == pytest.approx(divider * 0.05 * 45)


def test_schematic_gain_against_hand_calculation(design, tmp_path, ngspice_present):
    result = stage.main_driver_check(design, spec.corner("tt"), tmp_path)
    # the layout sizes its buses for the stated current
    assert result["id_ma"] == pytest.approx(design["main_driver"]["drain_current_ma"], rel=0.02)
    assert result["sim_gain"] == pytest.approx(result["hand_gain"], rel=0.10)


def test_stage_bench_never_crossing_fails(design, tmp_path, ngspice_present):
    bench = netlist.render_bench("main_driver_ac", design).replace("ac dec 100 1e6 100e9", "ac dec 100 1e6 1e9")
    with pytest.raises(ngspice.SimulationError):
        stage.run_bench("main_driver_ac", design, spec.corner("tt"), tmp_path, bench=bench)


def test_low_cutoff_follows_the_bias_resistor(design, tmp_path, ngspice_present):
    figures = []
    for length in (36, 6):
        point = copy.deepcopy(design)
        point["main_driver"]["rb_l_um"] = length
        values, _ = stage.run_bench("main_driver_ac", point, spec.corner("tt"), tmp_path / f"rb_{length}")
        figures.append(values["low_mhz"][0])
    # 1 / (2 pi Rb (Cc + Cgate)) with Rb near 18.5 kohm and 2.17 - 0.15 pF of gate-side capacitance, since the
    # neutralising capacitor takes more than the Miller term off the gate
    assert figures[0] == pytest.approx(4.24, rel=0.15)
    assert figures[1] > 4 * figures[0]


def test_fast_corner_operating_point(tmp_path, ngspice_present):
    point = load_design(CASES / "false_operating_point.toml")
    values, _ = stage.run_bench("main_driver_dc", point, spec.corner("fast"), tmp_path)
    assert (values["idp_ma"], values["idn_ma"]) == ([pytest.approx(6.81, abs=0.2)],) * 2


def test_missing_operating_point_value_fails(design, tmp_path, monkeypatch):
    groups = design["main_driver"]["groups_per_side"]
    printed = {f"@n.xdut.xm5p_{index}.nsg13_lv_nmos[ids]": [6.5e-3 / groups] for index in range(1, groups + 1)}
    printed |= {"@c.xdut.xccp.c1[capacitance]": [2.17e-12], "@c.xdut.xcnp.c1[capacitance]": [2.96e-13], "gain": [2.1]}
    monkeypatch.setattr(stage, "run_bench", lambda *arguments, **options: (printed, 0.1))
    with pytest.raises(ngspice.SimulationError, match="gm"):
        stage.main_driver_check(design, spec.corner("tt"), tmp_path)


def test_missing_neutralising_capacitance_fails(design, tmp_path, monkeypatch):
    groups = design["main_driver"]["groups_per_side"]
    printed = {f"@n.xdut.xm5p_{index}.nsg13_lv_nmos[{key}]": [value / groups] for index in range(1, groups + 1)
               for key, value in (("ids", 6.5e-3), ("gm", 59.5e-3), ("gds", 2.5e-3), ("cgg", 81e-15),
                                  ("cgsol", 60e-15), ("cgdol", 60e-15))}
    printed |= {"@c.xdut.xccp.c1[capacitance]": [2.17e-12], "gain": [2.1]}
    monkeypatch.setattr(stage, "run_bench", lambda *arguments, **options: (printed, 0.1))
    with pytest.raises(ngspice.SimulationError, match="neutralising"):
        stage.main_driver_check(design, spec.corner("tt"), tmp_path)

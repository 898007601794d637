import math

import pytest

from conftest import CASES, ROOT
from velum import devices, equations, ngspice, screen, spec
from velum.design import DesignError

BUDGET = ROOT / "designs" / "linear_driver.budget.toml"


def run_screen(case):
    return screen.screen(screen.load_candidate(CASES / case), screen.load_budget(BUDGET))


def test_headroom_rejects_the_earlier_point_at_slow():
    figures, rejections = run_screen("vga_earlier_point.toml")
    headroom = [reason for reason in rejections if "headroom" in reason]
    assert headroom and all(reason.startswith("slow:") for reason in headroom)
    assert figures["slow"]["headroom_v"] < 0 < figures["tt"]["headroom_v"]


def test_headroom_accepts_the_planned_drop():
    figures, rejections = run_screen("vga_planned_point.toml")
    assert not [reason for reason in rejections if "headroom" in reason]
    # 0.44 V of drop at tt
    assert spec.corner("tt").vdd - figures["tt"]["vout_v"] == pytest.approx(0.44, abs=0.005)


def test_screen_gain_at_both_codes_and_every_corner():
    figures, rejections = run_screen("vga_planned_point.toml")
    assert rejections == []
    assert set(figures) == {corner.name for corner in spec.corners(spec.load())}
    for corner, values in figures.items():
        assert values["gain_top_db"] > values["gain_bottom_db"], corner
    # the rsil load follows its corner, so the temperature extremes bound the top gain
    assert figures["slow"]["vga_top_db"] > figures["tt"]["vga_top_db"] > figures["fast"]["vga_top_db"]


def test_the_top_gain_limit_is_judged_with_the_margin(monkeypatch):
    candidate = screen.load_candidate(CASES / "vga_planned_point.toml")
    budget = screen.load_budget(BUDGET)
    worst = min(run_screen("vga_planned_point.toml")[0].values(), key=lambda values: values["gain_top_db"])
    # lower every corner until the worst one sits just inside and just past 13 dB
    for shift, rejected in ((13.0 - worst["gain_top_db"] + 0.01, False), (13.0 - worst["gain_top_db"] - 0.01, True)):
        moved = {corner: value + shift for corner, value in budget.items()}
        reasons = [reason for reason in screen.screen(candidate, moved)[1] if "gain_top" in reason]
        assert bool(reasons) is rejected


@pytest.mark.parametrize("current, leaves", [(2.0, False), (2.3, True)])
def test_m1_leaving_triode_is_a_rejection(current, leaves):
    # the planned M1 reaches the edge of triode near 2.1 mA at every corner, since its gate comes from a replica
    candidate = screen.load_candidate(CASES / "vga_planned_point.toml")
    moved = screen.VgaCandidate(**(candidate.__dict__ | {"current_top_ma": current}))
    rejections = screen.screen(moved, screen.load_budget(BUDGET))[1]
    assert any("saturation" in reason for reason in rejections) is leaves


@pytest.mark.parametrize("text", ["[vga]\ncurrent_top_ma = 2.0\n", "[vga\n", "",
                                  "[vga]\ncurrent_top_ma = 1.0\ncurrent_bottom_ma = 1.1\nm1_w_um = 1\nm1_l_um = 0.13\n"
                                  "m2_w_um = 1\nm2_l_um = 0.13\nm1_overdrive_v = 0.15\nload_squares = 30\n"])
def test_bad_candidates_fail(tmp_path, text):
    path = tmp_path / "candidate.toml"
    path.write_text(text)
    with pytest.raises(DesignError):
        screen.load_candidate(path)


def test_budget_without_a_corner_fails(tmp_path):
    path = tmp_path / "budget.toml"
    path.write_text('[[line]]\nname = "driver"\nsource = "estimate"\ntt = 6.3\n')
    with pytest.raises(DesignError, match="slow"):
        screen.load_budget(path)


def stack_at(case, corner, tmp_path, bench="vga_stack.sp", bottom=False, extra=None):
    candidate = screen.load_candidate(CASES / case)
    code_ma = candidate.current_bottom_ma if bottom else candidate.current_top_ma
    load_w = 2.0
    parameters = (extra or {}) | {
        "w1": f"{candidate.m1_w_um}u", "l1": f"{candidate.m1_l_um}u", "w2": f"{candidate.m2_w_um}u",
        "l2": f"{candidate.m2_l_um}u", "icode": f"{code_ma}m",
        # the diode's current that gives M1 its overdrive at tt
        "ibias": f"{devices.id_a_per_um('tt', candidate.m1_overdrive_v) * candidate.m1_w_um / 10}",
        "load_w": f"{load_w}u", "load_l": f"{round(candidate.load_squares * load_w, 2)}u",
    }
    text = (CASES / bench).read_text()
    lines = text.split("\n", 1)
    bench = lines[0] + "\n" + "".join(f".param {name}={value}\n" for name, value in parameters.items()) + lines[1]
    values, _ = ngspice.run(ngspice.deck("vga stack", spec.corner(corner), bench), tmp_path)
    return {name: numbers[0] for name, numbers in values.items()}, screen.vga_at(candidate, spec.corner(corner),
                                                                               code_ma)


def test_headroom_against_ngspice_at_slow(tmp_path, ngspice_present):
    simulated, predicted = stack_at("vga_planned_point.toml", "slow", tmp_path / "planned")
    assert simulated["vout"] == pytest.approx(predicted["vout_v"], abs=0.06)
    assert predicted["headroom_v"] > 0 and simulated["vds2"] > simulated["vdsat2"]

    simulated, predicted = stack_at("vga_earlier_point.toml", "slow", tmp_path / "earlier")
    assert simulated["vout"] == pytest.approx(predicted["vout_v"], abs=0.06)
    # the cascode runs out of drain voltage in the simulation too
    assert predicted["headroom_v"] < 0 and simulated["vds2"] < simulated["vdsat2"]


@pytest.mark.parametrize("corner", ["tt", "slow_lowres"])
def test_vga_gain_against_ngspice(corner, tmp_path, ngspice_present):
    simulated, predicted = stack_at("vga_planned_point.toml", corner, tmp_path)
    assert predicted["gain_db"] == pytest.approx(simulated["gain_db"], abs=1.2)


@pytest.mark.xfail(strict=True, reason="the square law fitted at the triode edge puts M1's drain about 0.09 V low "
                                       "at the planned point (0.116 against 0.208 V at tt), so the screen's "
                                       "headroom there is optimistic by about that much")
def test_m1_drain_voltage_against_ngspice(tmp_path, ngspice_present):
    simulated, predicted = stack_at("vga_planned_point.toml", "tt", tmp_path)
    assert predicted["vds1_v"] == pytest.approx(simulated["vds1"], rel=0.25)


# HD3 at the bottom code
def test_bottom_input_and_hd3_by_hand():
    figures = run_screen("vga_planned_point.toml")[0]["tt"]
    # 0.4 V pp differential is 0.1 V peak a side, divided by the chain's gain at the bottom code
    assert figures["input_bottom_v"] == pytest.approx(0.1 / 10 ** (figures["gain_bottom_db"] / 20))
    candidate = screen.load_candidate(CASES / "vga_planned_point.toml")
    point = screen.vga_at(candidate, spec.corner("tt"), candidate.current_bottom_ma)
    current = candidate.current_bottom_ma / 1000
    # the same stack drawn from thresholds of 0.4 V, which the model must leave out of the result
    by_hand = equations.triode_cascode_hd3_percent(
        figures["input_bottom_v"], gate_v=0.4 + point["overdrive1_v"],
        cascode_gate_v=0.4 + point["vds1_v"] + point["vdsat2_v"], beta1_a_per_v2=point["beta1_a_per_v2"], vt1_v=0.4,
        beta2_a_per_v2=2 * current / point["vdsat2_v"] ** 2, vt2_v=0.4)
    assert figures["hd3_bottom_pct"] == pytest.approx(by_hand, rel=1e-3)
    assert 0.5 < figures["hd3_bottom_pct"] < 5


def test_hd3_not_estimated_is_none_with_its_reason():
    figures, rejections = run_screen("vga_planned_point.toml")
    # at fast the square law puts M1 out of triode at the low peak; nothing is rejected for it
    assert figures["fast"]["hd3_bottom_pct"] is None
    assert "leaves triode" in figures["fast"]["hd3_bottom_note"]
    assert not [reason for reason in rejections if "thd" in reason]


def cut_off_ratios():
    candidate = screen.load_candidate(CASES / "vga_planned_point.toml")
    figures = run_screen("vga_planned_point.toml")[0]
    return {corner: values["input_bottom_v"] / screen.vga_at(candidate, spec.corner(corner),
                                                            candidate.current_bottom_ma)["overdrive1_v"]
            for corner, values in figures.items()}


@pytest.mark.parametrize("past", [False, True])
def test_m1_cut_off_by_the_input_is_a_rejection(past):
    ratios = cut_off_ratios()
    worst = max(ratios, key=ratios.get)
    # lower the gain after the VGA until the worst corner's input peak sits just short of and just past M1's
    # overdrive
    shift = 20 * math.log10(1 / ratios[worst]) + (0.01 if past else -0.01)
    budget = {corner: value - shift for corner, value in screen.load_budget(BUDGET).items()}
    rejections = screen.screen(screen.load_candidate(CASES / "vga_planned_point.toml"), budget)[1]
    thd = [reason for reason in rejections if "thd" in reason]
    assert [reason.split(":")[0] for reason in thd] == ([worst] if past else [])


def test_bottom_code_far_below_0_db_is_rejected_for_thd():
    # the bottom-code spread of an absolute control voltage, -7 dB at slow_lowres (design review R3)
    candidate = screen.load_candidate(CASES / "vga_planned_point.toml")
    budget = screen.load_budget(BUDGET)
    gain = screen.screen(candidate, budget)[0]["slow_lowres"]["gain_bottom_db"]
    budget["slow_lowres"] -= gain + 7
    rejections = screen.screen(candidate, budget)[1]
    assert any(reason.startswith("slow_lowres: thd") for reason in rejections)


@pytest.mark.xfail(strict=True, reason="at M1's overdrive of 0.15 V the square-law triode model overestimates the "
                                       "VGA's HD3 at the bottom code, 7 times at tt (2.39 against 0.34 %) and 18 "
                                       "times at slow (1.46 against 0.08 %)")
@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_bottom_hd3_against_ngspice(corner, tmp_path, ngspice_present):
    figures = run_screen("vga_planned_point.toml")[0][corner]
    simulated, _ = stack_at("vga_planned_point.toml", corner, tmp_path, bench="vga_stack_hd3.sp", bottom=True,
                            extra={"amp": f"{figures['input_bottom_v']:.6g}"})
    print(f"{corner}: screen {figures['hd3_bottom_pct']:.3f} %, ngspice {100 * simulated['h3'] / simulated['h1']:.3f} %")
    assert figures["hd3_bottom_pct"] == pytest.approx(100 * simulated["h3"] / simulated["h1"], rel=0.35)


@pytest.mark.xfail(strict=True, reason="the screen puts the VGA's top-code gain of the first hand sizing (M1 at "
                                       "0.15 V of overdrive) 2.6 dB under the chain schematic at tt (10.9 against "
                                       "13.5 dB), with M1 near the edge of triode, so it rejects that sizing at fast "
                                       "for gain_top (12.8 dB against 16.2 dB on the schematic)")
def test_screen_accepts_the_hand_sizing():
    assert run_screen("vga_hand_sizing.toml")[1] == []


def test_triode_vds_by_hand():
    # 1 mA at 0.2 V of overdrive and 0.1 A/V2: 0.2 - sqrt(0.04 - 0.02)
    assert equations.triode_vds_v(1e-3, 0.1, 0.2) == pytest.approx(0.2 - math.sqrt(0.02))


@pytest.mark.parametrize("current, refused", [(1.999e-3, False), (2.001e-3, True)])
def test_triode_vds_at_the_edge_of_saturation(current, refused):
    # 0.1 A/V2 at 0.2 V saturates at 2 mA
    if refused:
        with pytest.raises(ValueError, match="saturation"):
            equations.triode_vds_v(current, 0.1, 0.2)
    else:
        assert equations.triode_vds_v(current, 0.1, 0.2) < 0.2


def test_stack_headroom_by_hand_and_its_sign():
    assert equations.stack_headroom_v(1.2, 0.44, 0.12, 0.15) == pytest.approx(0.49)
    assert equations.stack_headroom_v(1.2, 0.74, 0.3, 0.3) < 0


@pytest.mark.parametrize("values", [(1.2, -0.01, 0.1, 0.1), (1.2, 0.4, float("nan"), 0.1), (1.2, 0.4, 0.1, True)])
def test_stack_headroom_refuses_bad_inputs(values):
    with pytest.raises(ValueError):
        equations.stack_headroom_v(*values)


def test_cascode_triode_gm_by_hand():
    # gm1 = 0.1 x 0.1 = 10 mS, gds1 = 0.1 x 0.1 = 10 mS, under 20 mS of cascode: 10 / 1.5
    assert equations.cascode_triode_gm_s(0.1, 0.2, 0.1, 0.02) == pytest.approx(0.01 / 1.5)


@pytest.mark.parametrize("vds1", [0.2, 0.2001, 0, -0.01])
def test_cascode_triode_gm_outside_triode_fails(vds1):
    with pytest.raises(ValueError):
        equations.cascode_triode_gm_s(0.1, 0.2, vds1, 0.02)


def test_current_between_table_overdrives_by_hand():
    overdrives = devices.sizing_overdrives_v("tt")
    low, high = overdrives[0], overdrives[1]
    # at a table point the table's own current, halfway the mean of the square roots, squared
    assert screen.current_a_per_um("tt", low) == pytest.approx(devices.id_a_per_um("tt", low), rel=1e-12)
    middle = (math.sqrt(devices.id_a_per_um("tt", low)) + math.sqrt(devices.id_a_per_um("tt", high))) / 2
    assert screen.current_a_per_um("tt", (low + high) / 2) == pytest.approx(middle ** 2, rel=1e-12)
    assert screen.overdrive_v("tt", middle ** 2) == pytest.approx((low + high) / 2, rel=1e-9)


@pytest.mark.parametrize("side", [0, -1])
def test_current_outside_the_table_is_refused(side):
    overdrives = devices.sizing_overdrives_v("tt")
    with pytest.raises(ValueError, match="outside"):
        screen.current_a_per_um("tt", overdrives[side] + (-0.01 if side == 0 else 0.01))

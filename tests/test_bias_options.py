import pytest

from conftest import CASES, ROOT
from velum import bias_options, margins, netlist
from velum.design import DesignError


def test_variants_change_the_bias_on_the_base(design):
    base, variants = bias_options.load_variants(ROOT / "designs" / "bias.options.toml", design)
    assert (base["vga"]["m2_fingers"], base["vga"]["load_l_um"]) == (20, 53.6)
    assert design["vga"]["load_l_um"] != base["vga"]["load_l_um"]
    named = dict(variants)
    assert variants[0][0] == "design point" and named["design point"] == base
    # twice the 3.8 um unit of the design point that the study was run on
    assert named["units 2 wide"]["bias"]["dac_unit_w_um"] == pytest.approx(2 * 3.8)
    # a variant changes [bias] only
    for _, point in variants:
        assert {table: values for table, values in point.items() if table != "bias"} == \
            {table: values for table, values in base.items() if table != "bias"}


@pytest.mark.parametrize("case", ["variants_unknown_key.toml", "variants_twice.toml", "variants_garbled.toml",
                                  "missing.toml", "bias_variants_unknown_table.toml",
                                  "bias_variants_odd_replica.toml"])
def test_bad_variant_files_fail(design, case):
    with pytest.raises(DesignError):
        bias_options.load_variants(CASES / case, design)


def entries(dac_margin, cascode_margin):
    values = {}
    for code in netlist.MARGIN_CODES:
        for name, *_ in netlist.MARGIN_DEVICES:
            values |= {f"vds_{name}_{code}": 0.5, f"vdsat_{name}_{code}": 0.2, f"margin_{name}_{code}": 0.3,
                       f"ids_{name}_{code}": 1e-4, f"gm_{name}_{code}": 1e-3}
    values |= {"margin_mpdac1_7": dac_margin, "margin_m2_7": cascode_margin}
    return margins.entries(values)


def found(order=("slow", "fast"), supply=None):
    supply = supply or {"slow": [20.0] * 7 + [21.0], "fast": [22.0, 23.5] + [23.0] * 6}
    gains = {"slow_lowres": [2.0 * code for code in range(7)] + [12.5],
             "fast_highres": [2.0 * code for code in range(6)] + [10.2, 11.0]}
    margins_by_corner = {"slow": entries(-0.05, 0.12), "fast": entries(0.01, 0.2)}
    return {"margins": {corner: margins_by_corner[corner] for corner in order},
            "dc": {corner: supply[corner] for corner in order},
            "ac": {corner: {"gains_db": gains[corner], "bw_ghz": 4.0} for corner in gains},
            "bias_um2": 310.0}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_summary_takes_the_worst_in_either_order(order):
    summary = bias_options.summary(found(order))
    assert summary["dac_mv"] == pytest.approx(-50) and summary["dac_device"] == "mpdac1"
    assert summary["cascode_mv"] == pytest.approx(120)
    assert (summary["worst_dac_mv"], summary["worst_dac_corner"]) == (pytest.approx(-50), "slow")
    # the most current is at fast, code 1, not at the top code
    assert (summary["supply_ma"], summary["supply_corner"], summary["supply_code"]) == (23.5, "fast", 1)
    assert summary["steps_db"]["slow_lowres"] == pytest.approx(0.5)
    assert summary["steps_db"]["fast_highres"] == pytest.approx(0.2)


@pytest.mark.parametrize("kind, corner", [("margins", "slow"), ("ac", "fast_highres")])
def test_summary_fails_without_a_corner_it_judges(kind, corner):
    figures = found()
    del figures[kind][corner]
    with pytest.raises(margins.MarginError, match=corner):
        bias_options.summary(figures)


def test_gain_by_code_agrees_with_the_stage_bench(design, tmp_path, ngspice_present):
    from velum import chain, spec
    figures = bias_options._job(("ac", design, "tt", tmp_path / "ac"))
    stages = chain.stages(design, spec.corner("tt"), tmp_path / "stages")
    # the stage bench measures the same chain through its own sweep and meas
    assert figures["gains_db"][0] == pytest.approx(stages[0]["chain"][0], abs=0.02)
    assert figures["gains_db"][7] == pytest.approx(stages[7]["chain"][0], abs=0.02)
    assert len(figures["gains_db"]) == 8 and 3 < figures["bw_ghz"] < 20


def test_evaluate_files_each_run_under_its_variant_and_corner(design, tmp_path, monkeypatch):
    from velum import spec
    wider = {**design, "bias": design["bias"] | {"switch_w_um": 8}}
    # each run returns what it was asked for, so a result filed under the wrong variant or corner shows
    monkeypatch.setattr(bias_options, "_job", lambda job: (job[0], job[1]["bias"]["switch_w_um"], job[2]))
    results = bias_options.evaluate([("narrow", design), ("wide", wider)], tmp_path, workers=2)
    corners = [corner.name for corner in spec.corners(spec.load())]
    for name, width in (("narrow", 2), ("wide", 8)):
        assert set(results[name]["margins"]) == set(results[name]["dc"]) == set(corners)
        assert set(results[name]["ac"]) == set(bias_options.GAIN_CORNERS)
        for kind in ("margins", "dc", "ac"):
            assert all(value == (kind, width, corner) for corner, value in results[name][kind].items())
    assert results["wide"]["bias_um2"] > results["narrow"]["bias_um2"]

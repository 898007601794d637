import math

import pytest

from conftest import CASES
from velum import options
from velum.design import DesignError, load_design


def test_variants_change_the_design_point(design):
    variants = options.load_variants(CASES.parent.parent / "designs" / "main_driver.options.toml", design)
    names = [name for name, _ in variants]
    assert names[0] == "design point" and variants[0][1] == design
    landed = dict(variants)["landed"]["main_driver"]
    assert (landed["cc_w_um"], landed["groups_per_side"], landed["ibias_ua"]) == (30, 2, 166)
    assert design["main_driver"]["cc_w_um"] == 38


@pytest.mark.parametrize("case", ["variants_unknown_key.toml", "variants_twice.toml", "variants_garbled.toml",
                                  "missing.toml", "garbled_design.toml"])
def test_bad_variant_files_fail(design, case):
    with pytest.raises(DesignError):
        options.load_variants(CASES / case, design)


def test_bad_variant_value_fails(design, tmp_path):
    path = tmp_path / "odd.toml"
    path.write_text('[[variant]]\nname = "negative"\nrb_l_um = -36\n')
    with pytest.raises(DesignError, match="negative"):
        options.load_variants(path, design)


def sample(vos, idp=6.5, idn=6.5):
    return {"vos_mv": vos, "idp_ma": idp, "idn_ma": idn}


@pytest.mark.parametrize("offsets", [[2.0, 4.0], [4.0, 2.0], [-2.0, -4.0], [-4.0, -2.0]])
def test_offset_takes_the_worse_side_of_the_mean(offsets):
    # mean 3, sigma sqrt(2): 3 + 3 sqrt(2) whichever the sign or order
    assert options.offset_summary([sample(value) for value in offsets])["vos_3sigma_mv"] == \
        pytest.approx(3 + 3 * math.sqrt(2))


@pytest.mark.parametrize("first, second", [((6.1, 6.9), (6.4, 6.6)), ((6.4, 6.6), (6.1, 6.9))])
def test_current_extremes_in_either_order(first, second):
    summary = options.offset_summary([sample(0.0, *first), sample(1.0, *second)])
    assert (summary["id_low_ma"], summary["id_high_ma"]) == (6.1, 6.9)


@pytest.mark.parametrize("samples", [[sample(1.0)], [sample(1.0), sample(float("nan"))],
                                     [sample(1.0), {"vos_mv": 2.0, "idp_ma": 6.5}]])
def test_too_few_or_broken_samples_fail(samples):
    with pytest.raises(ValueError):
        options.offset_summary(samples)


def test_seeds_reproduce_signoff_on_the_schematic(tmp_path, ngspice_present):
    point = load_design(CASES / "main_driver_point.toml")
    result = options.evaluate([("point", point)], tmp_path, samples=40, workers=2)["point"]["mismatch"]
    assert result["vos_3sigma_mv"] == pytest.approx(9.381, rel=0.01)
    assert (result["id_low_ma"], result["id_high_ma"]) == (pytest.approx(6.2296, abs=0.002),
                                                           pytest.approx(6.8345, abs=0.002))

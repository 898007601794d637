import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from velum import extracted
from velum.extracted import ExtractionError

# the halves of the drawn main driver, each gate and output against its mirror image
PAIRS = [("gp", "gn"), ("outp", "outn")]
BALANCE = 0.05


def test_pieces_and_couplings_sum_by_hand():
    figures = extracted.net_capacitance_ff((CASES / "extracted_pieces.spice").read_text(),
                                           ["gp", "gn", "outp", "outn", "vss"])
    # gp 10 + 2.5 + 1.5 to outn, gn 12 + 1.5 to outp on a continued line, outp 40 + 1.5 + 2, outn 40 + 1.5 + 2
    expected = {"gp": 14.0, "gn": 13.5, "outp": 43.5, "outn": 43.5, "vss": 104.5}
    assert figures == {net: pytest.approx(value) for net, value in expected.items()}


def test_every_net_without_a_list():
    figures = extracted.net_capacitance_ff((CASES / "extracted_pieces.spice").read_text())
    assert sorted(figures) == ["gn", "gp", "outn", "outp", "vss"]


def test_garbled_capacitor_fails():
    with pytest.raises(ExtractionError, match="line 5"):
        extracted.net_capacitance_ff((CASES / "extracted_garbled.spice").read_text())


@pytest.mark.parametrize("word", ["1.5x", "f", "1e-15e3", ""])
def test_garbled_value_fails(word):
    with pytest.raises(ExtractionError):
        extracted.spice_value(word)


@pytest.mark.parametrize("word, value", [("2.2f", 2.2e-15), ("1e-15", 1e-15), ("3MEG", 3e6), ("4m", 4e-3),
                                         ("0.04pF", 4e-14)])
def test_spice_values(word, value):
    assert extracted.spice_value(word) == pytest.approx(value)


# the nets that the wiring estimate compares
COMPARED = ["gp", "gn", "outp", "outn", "inp", "inn", "ibias"]


def test_file_sums_pieces_and_couplings_and_skips_a_net_to_itself():
    # C2 joins two pieces of gp and loads nothing; gpx is a net of its own
    found = extracted.read_capacitance_ff(CASES / "extracted_small.spice", COMPARED)
    assert found == pytest.approx({"gp": 12, "gn": 6, "outp": 21, "outn": 31, "inp": 7.5, "inn": 6.5, "ibias": 3.25})


def test_garbled_capacitor_line_in_a_file_fails():
    with pytest.raises(ExtractionError, match=r"extracted_cut_short\.spice:8: cannot read"):
        extracted.read_capacitance_ff(CASES / "extracted_cut_short.spice", COMPARED)


def test_net_missing_from_the_file_fails():
    with pytest.raises(ExtractionError, match=r"extracted_missing_net\.spice: no capacitor on ibias$"):
        extracted.read_capacitance_ff(CASES / "extracted_missing_net.spice", COMPARED)


def test_unreadable_capacitance_fails(tmp_path):
    path = tmp_path / "main_driver.spice"
    path.write_text((CASES / "extracted_small.spice").read_text().replace("C1 gp vss 10f", "C1 gp vss ten"))
    with pytest.raises(ExtractionError, match=r":6: 'ten' is not a capacitance"):
        extracted.read_capacitance_ff(path, COMPARED)


@pytest.mark.parametrize("word, fails", [("0", False), ("-1e-21", True), ("-0.001f", True), ("1e999", True),
                                         ("1e-21", False)])
def test_negative_or_infinite_capacitance_fails(word, fails):
    text = f"C0 gp vss 1f\nC1 gp__a outp {word}\n"
    if fails:
        with pytest.raises(ExtractionError, match=f"line 2: '{re.escape(word)}' is not a capacitance"):
            extracted.net_capacitance_ff(text)
    else:
        assert extracted.net_capacitance_ff(text)["gp"] == pytest.approx(1 + extracted.spice_value(word) * 1e15)


def test_node_names_are_case_insensitive():
    found = extracted.net_capacitance_ff("C0 GP vss 1f\nC1 gp__A OUTP 2f\nC2 Gp__b gp 4f\n", ["gp", "OUTP"])
    assert found == pytest.approx({"gp": 3.0, "OUTP": 2.0})


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(ExtractionError, match="main_driver.spice"):
        extracted.read_capacitance_ff(tmp_path / "main_driver.spice", COMPARED)


def test_missing_net_fails():
    with pytest.raises(ExtractionError, match="ibias"):
        extracted.net_capacitance_ff((CASES / "extracted_pieces.spice").read_text(), ["gp", "ibias"])


@pytest.mark.parametrize("first, second, flagged", [(100.0, 95.1, False), (100.0, 94.9, True),
                                                    (94.9, 100.0, True), (95.1, 100.0, False)])
def test_balance_just_inside_and_past_its_bound(first, second, flagged):
    found = extracted.unbalanced({"a": first, "b": second}, [("a", "b")], BALANCE)
    assert bool(found) == flagged
    if flagged:
        assert found[0][2] == pytest.approx(5.1 / 100)


def test_balance_refuses_zero():
    with pytest.raises(ExtractionError):
        extracted.imbalance(0.0, 0.0)


def test_drawn_driver_halves_balance(capsys):
    """Both gates and both outputs of the main driver that make build drew, from sign-off's extraction."""
    gds = ROOT / "build" / "gds" / "main_driver.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run make build")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    out = ROOT / "build" / "extracted" / "main_driver.spice"
    out.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", "signoff/linear_driver.toml", "main_driver"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    figures = extracted.net_capacitance_ff(out.read_text(), [net for pair in PAIRS for net in pair])
    with capsys.disabled():
        print("\nextracted main_driver: " + ", ".join(f"{net} {value:.1f} fF" for net, value in figures.items()))
    assert extracted.unbalanced(figures, PAIRS, BALANCE) == []

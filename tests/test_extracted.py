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

import pytest

from velum import ngspice, spec
from velum.spec import SpecError

TT = spec.Corner("tt", "tt", 1.2, 27)

DIVIDER = """divider
v1 a 0 {vdd}
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
print half
.endc
.end
"""


def test_parse_reads_figures_and_probes():
    output = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngain_db = 5.6\n" \
             "@n.xdut.xm5p_1.nsg13_lv_nmos[gm] = 2.7e-02\nbw_hz              =  9.0e+09 at= 1e8\nnote = words\n"
    values = ngspice.parse(output)
    assert values == {"gain_db": [5.6], "@n.xdut.xm5p_1.nsg13_lv_nmos[gm]": [0.027], "bw_hz": [9e9]}


def test_run_divider(tmp_path, ngspice_present):
    values, seconds = ngspice.run(ngspice.deck("divider", TT, DIVIDER), tmp_path)
    assert values["half"] == [pytest.approx(0.9)]
    assert seconds > 0


def test_syntax_error_fails(tmp_path, ngspice_present):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(ngspice.deck("broken", TT, DIVIDER.replace("r2 b 0 3k", "r2 b 0 3k ohms what")
                                 .replace("print half", "print nothere")), tmp_path)


def test_failed_measure_fails(tmp_path, ngspice_present):
    bench = DIVIDER.replace("op\n", "dc v1 0 1 0.1\nmeas dc crossing when v(b)=5 cross=1\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(ngspice.deck("never crosses", TT, bench), tmp_path)


def test_nothing_printed_fails(tmp_path, ngspice_present):
    with pytest.raises(ngspice.SimulationError, match="no figure"):
        ngspice.run(ngspice.deck("silent", TT, DIVIDER.replace("print half\n", "")), tmp_path)


def test_a_deck_that_writes_only_files_may_print_nothing(tmp_path, ngspice_present):
    values, _ = ngspice.run(ngspice.deck("silent", TT, DIVIDER.replace("print half\n", "")), tmp_path, files_only=True)
    assert values == {}
    # its errors still fail it
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(ngspice.deck("broken", TT, DIVIDER.replace("print half\n", "nosuchcommand\n")), tmp_path,
                    files_only=True)


def test_not_a_number_fails(tmp_path, ngspice_present):
    bench = DIVIDER.replace("print half", "print half\necho gain_db = nan")
    with pytest.raises(ngspice.SimulationError, match="gain_db not finite"):
        ngspice.run(ngspice.deck("nan", TT, bench), tmp_path)


def test_complex_figure_is_not_read(tmp_path, ngspice_present):
    bench = DIVIDER.replace("let half = v(b)", "let half = sqrt(-1 * v(b))")
    with pytest.raises(ngspice.SimulationError, match="no figure"):
        ngspice.run(ngspice.deck("complex", TT, bench), tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.header(TT)


def test_corners_of_the_specification():
    corners = spec.corners(spec.load())
    assert [corner.name for corner in corners] == ["tt", "slow", "fast", "slow_lowres", "fast_highres"]
    slow_lowres = spec.corner("slow_lowres")
    assert (slow_lowres.process, slow_lowres.res, slow_lowres.cap, slow_lowres.temp) == ("ss", "bcs", "wcs", 85)


def test_corner_header_names_the_sections():
    text = ngspice.header(spec.corner("fast_highres"))
    assert "cornerMOSlv.lib mos_ff" in text and "cornerRES.lib res_wcs" in text and "cornerCAP.lib cap_bcs" in text
    assert ".temp 0" in text and ".param vdd=1.2" in text


@pytest.mark.parametrize("table", [{}, {"corner": [{"name": "odd", "process": "xx", "vdd": 1.2, "temp": 27}]},
                                   {"corner": [{"name": "cool", "process": "tt", "vdd": 1.2}]},
                                   {"corner": [{"name": "damp", "process": "tt", "vdd": 1.2, "temp": 27, "res": "wet"}]}])
def test_bad_corners_fail(table):
    with pytest.raises(SpecError):
        spec.corners(table)


def test_unknown_corner_fails():
    with pytest.raises(SpecError):
        spec.corner("warm")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(SpecError):
        spec.load(path)

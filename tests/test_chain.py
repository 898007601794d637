import copy
import math
import re

import pytest

from conftest import ROOT
from velum import cells, chain, design as designs, measure, netlist
from velum.design import DesignError


def changed(design, table, **values):
    point = copy.deepcopy(design)
    point[table].update(values)
    return point


# design points of the rest of the chain
@pytest.mark.parametrize("table, key, value", [("vga", "m1_fingers", 20.5), ("vga", "load_l_um", 61.5001),
                                               ("predriver", "cc_w_um", "30"), ("bias", "m5_units", True),
                                               ("bias", "iref_ua", 0)])
def test_bad_chain_values_fail(design, table, key, value):
    with pytest.raises(DesignError, match=re.escape(f"[{table}] {key}")):
        netlist.render_cell("linear_driver", changed(design, table, **{key: value}))


def test_missing_and_unknown_chain_keys_fail(design):
    point = copy.deepcopy(design)
    del point["predriver"]["m4_fingers"]
    point["predriver"]["m5_fingers"] = 2
    with pytest.raises(DesignError, match=r"missing \['m4_fingers'\], unknown \['m5_fingers'\]"):
        netlist.render_cell("predriver", point)


@pytest.mark.parametrize("fingers, refused", [(20, False), (21, True), (25, True)])
def test_replica_needs_whole_fingers(design, fingers, refused):
    point = changed(design, "vga", m1_fingers=fingers)
    if refused:
        with pytest.raises(DesignError, match="replica_ratio"):
            cells.point(point, "bias")
    else:
        cells.point(point, "bias")


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("x") and ("sg13_lv_" in line):
            name, *nodes = line.split()
            sizes = dict(field.split("=") for field in line.split() if "=" in field)
            found[name] = (nodes, sizes)
    return found


def test_top_cell_ports_and_stages(design):
    text = netlist.render_cell("linear_driver", design)
    assert ".subckt linear_driver inp inn outp outn gain[2] gain[1] gain[0] iref vdd vss" in text
    for cell in ("vga", "predriver", "main_driver", "bias"):
        assert text.count(f".subckt {cell} ") == 1


def test_replica_is_the_vga_half_scaled(design):
    text = netlist.render_cell("linear_driver", design)
    found = devices(text)
    vga, bias = design["vga"], design["bias"]
    for device, replica in (("xm1p", "xm1r"), ("xm2p", "xm2r")):
        full, scaled = found[device][1], found[replica][1]
        assert scaled["l"] == full["l"]
        assert int(full["ng"]) == bias["replica_ratio"] * int(scaled["ng"])
        assert float(full["w"].rstrip("u")) == pytest.approx(bias["replica_ratio"] * float(scaled["w"].rstrip("u")))
    assert vga["m1_fingers"] // bias["replica_ratio"] == int(found["xm1r"][1]["ng"])


def test_dac_bit_weights(design):
    found = devices(netlist.render_cell("bias", design))
    unit = design["bias"]["dac_unit_w_um"]
    for bit in range(3):
        assert float(found[f"xmpdac{bit}"][1]["w"].rstrip("u")) == pytest.approx(unit * 2 ** bit)
        # the switch takes the inverted bit
        assert found[f"xmsw{bit}"][0][1] == f"gainb{bit}"
        assert found[f"xmin{bit}"][0][1] == f"gain[{bit}]"


# benches
def code_blocks(text):
    return re.findall(r"alter vbit2 dc = (\d)\nalter vbit1 dc = (\d)\nalter vbit0 dc = (\d)\n", text)


@pytest.mark.parametrize("bench", ["ac", "dc"])
def test_every_code_once_in_order(design, bench):
    blocks = code_blocks(netlist.render_bench(bench, design))
    assert [int(high) * 4 + int(middle) * 2 + int(low) for high, middle, low in blocks] == list(range(8))


def test_ac_bench_writes_one_sweep_a_code(design):
    text = netlist.render_bench("ac", design)
    assert [int(code) for code in re.findall(r"wrdata ac_code(\d)\.txt gain", text)] == list(range(8))
    assert "ac dec 100 1e6 20e9" in text


def test_dc_bench_prints_the_current_drawn(design):
    text = netlist.render_bench("dc", design)
    # the supply source carries the drawn current from + to -, so its own current is negative
    assert text.count("let idd_ma = -i(vsup) * 1000") == 8


# chain table
def write_corner(folder, corner, gains, supply, pole_hz=5e9):
    ac = folder / "ac" / corner
    ac.mkdir(parents=True)
    frequencies = [1e6 * 10 ** (step / 100) for step in range(431)]
    for code, gain in enumerate(gains):
        lines = [" frequency       gain"]
        for frequency in frequencies:
            value = gain - 10 * math.log10(1 + (frequency / pole_hz) ** 2) - \
                10 * math.log10(1 + (5e6 / frequency) ** 2)
            lines.append(f" {frequency:.8e} {value:.8e}")
        (ac / f"ac_code{code}.txt").write_text("\n".join(lines) + "\n")
    dc = folder / "dc" / corner
    dc.mkdir(parents=True)
    (dc / "run.log").write_text("".join(f"idd_ma = {value}\n" for value in supply))


GAINS = [3.0 + 2 * code for code in range(8)]


def test_chain_table_reads_sign_off_runs(tmp_path):
    write_corner(tmp_path, "tt", GAINS, [20 + code / 10 for code in range(8)])
    found = chain.table(tmp_path, ["tt"])["tt"]
    assert found["gains_db"] == pytest.approx(GAINS, abs=0.02)
    assert found["step_db"] == pytest.approx(2, abs=1e-3)
    assert found["bw_ghz"] == pytest.approx(5 * math.sqrt(10 ** 0.3 - 1), rel=0.01)
    assert found["idd_ma"][-1] == pytest.approx(20.7)


@pytest.mark.parametrize("order", [("tt", "slow"), ("slow", "tt")])
def test_margins_take_the_worst_corner_in_either_order(tmp_path, order):
    write_corner(tmp_path, "tt", GAINS, [21] * 8, pole_hz=6e9)
    # slow has the better gain at both ends, and the least step and the most current
    write_corner(tmp_path, "slow", [2, 4, 6, 8, 10, 12, 17.5, 18], [24] * 8, pole_hz=4e9)
    margins = chain.margins(chain.table(tmp_path, list(order)))
    assert margins["gain_top"]["corner"] == "tt" and margins["gain_top"]["margin"] == pytest.approx(3, abs=0.02)
    assert margins["gain_bottom"]["corner"] == "tt" and margins["gain_bottom"]["margin"] == pytest.approx(3, abs=0.02)
    assert margins["supply"]["corner"] == "slow" and margins["supply"]["margin"] == pytest.approx(1)
    assert margins["bandwidth"]["corner"] == "slow"
    assert margins["gain_step"]["corner"] == "slow"


@pytest.mark.parametrize("damage", ["no sweep", "seven currents", "no log", "nan current"])
def test_chain_table_fails_on_missing_runs(tmp_path, damage):
    write_corner(tmp_path, "tt", GAINS, [20] * 8)
    if damage == "no sweep":
        (tmp_path / "ac" / "tt" / "ac_code3.txt").unlink()
    elif damage == "seven currents":
        (tmp_path / "dc" / "tt" / "run.log").write_text("idd_ma = 20\n" * 7)
    elif damage == "nan current":
        (tmp_path / "dc" / "tt" / "run.log").write_text("idd_ma = 20\n" * 7 + "idd_ma = nan\n")
    else:
        (tmp_path / "dc" / "tt" / "run.log").unlink()
    with pytest.raises((chain.ChainError, measure.MeasureError)):
        chain.table(tmp_path, ["tt"])


def test_chain_table_command_fails_on_a_missing_folder(tmp_path, capsys):
    from velum import cli
    assert cli.main(["chain-table", "--runs", str(tmp_path / "none"), "--source", "nothing"]) == 1
    assert "ac_code0.txt" in capsys.readouterr().err


@pytest.fixture(scope="module")
def chain_at_tt(tmp_path_factory):
    from velum import ngspice, spec
    if not __import__("shutil").which("ngspice"):
        pytest.fail("ngspice is not installed")
    point = designs.load_design(ROOT / "designs" / "linear_driver.toml")
    folder = tmp_path_factory.mktemp("chain")
    cell = folder / "linear_driver.spice"
    cell.write_text(netlist.render_cell("linear_driver", point))
    results = {}
    for bench in ("ac", "dc"):
        text = netlist.render_bench(bench, point)
        results[bench], _ = ngspice.run(ngspice.deck(bench, spec.corner("tt"), text, [cell]), folder / bench,
                                        repeated=True, files_only=bench == "ac")
    return folder, results


def test_chain_ac_post_script_prints_the_figures_of_the_table(chain_at_tt, capsys):
    folder, _ = chain_at_tt
    assert measure.main(["ac", str(folder / "ac")]) == 0
    names = {line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()}
    assert names == set(netlist.CHAIN_BENCHES["ac"])


def test_chain_supply_rises_with_the_code(chain_at_tt):
    supply = chain_at_tt[1]["dc"]["idd_ma"]
    assert len(supply) == 8 and all(value > 0 for value in supply)
    assert all(high > low for low, high in zip(supply, supply[1:]))


@pytest.mark.parametrize("code", [0, 7])
def test_stage_gains_add_up_to_the_chain(tmp_path, code, ngspice_present):
    from velum import spec
    point = designs.load_design(ROOT / "designs" / "linear_driver.toml")
    found = chain.stages(point, spec.corner("tt"), tmp_path)[code]
    parts = [found[stage][0] for stage in netlist.STAGES if stage != "chain"]
    assert sum(parts) == pytest.approx(found["chain"][0], abs=0.01)
    falls = [found[stage][1] for stage in netlist.STAGES if stage != "chain"]
    assert sum(falls) == pytest.approx(found["chain"][1], abs=0.01)


def test_thd_bench_runs_every_code_with_the_top_code_capped(design):
    text = netlist.render_bench("thd", design)
    blocks = code_blocks(text)
    assert [int(high) * 4 + int(middle) * 2 + int(low) for high, middle, low in blocks] == list(range(8))
    assert [int(code) for code in re.findall(r"wrdata thd_code(\d)\.txt out", text)] == list(range(8))
    # the 80 mV pp cap stands only in the top code's block
    top = text.split("* code 7:")[1]
    assert top.count(f"> {netlist.THD['top_cap_vpp']}") == 2
    assert text.split("* code 7:")[0].count(f"> {netlist.THD['top_cap_vpp']}") == 0
    assert "tran 5p 6n 2n" in text and text.count("repeat 4") == 8


def test_thd_window_is_whole_periods():
    settle, stop = (float(netlist.THD[key].rstrip("n")) * 1e-9 for key in ("settle", "stop"))
    periods = (stop - settle) * netlist.THD["hz"]
    assert periods == pytest.approx(round(periods)) and round(periods) == 4


def test_offset_bench_prints_one_value_a_sample(design):
    text = netlist.render_bench("offset", design)
    assert [int(code) for code in re.findall(r"print vos_code(\d)_mv", text)] == list(range(8))
    assert text.count("print vos_mv\n") == 1
    assert text.index("print vos_mv\n") > text.index("print vos_code7_mv")


@pytest.mark.parametrize("weights, expected", [((3, -5, 1), -5.0), ((-3, 5, -1), 5.0), ((4, 1, -2), 5.0)])
def test_offset_bench_keeps_the_largest_magnitude_with_its_sign(design, tmp_path, weights, expected,
                                                                ngspice_present):
    from velum import ngspice, spec
    text = netlist.render_bench("offset", design)
    # the chain is replaced by an output that moves by a known amount with each gain bit
    low, middle, high = weights
    stand_in = (f"boutp outp 0 v = 1e-3 * ({low} * v(g0) + {middle} * v(g1) + {high} * v(g2)) / {{vdd}}\n"
                "voutn outn 0 0\nriref iref 0 1k\nrinp inp 0 1k\nrinn inn 0 1k\n")
    lines = [stand_in if line.startswith("xdut ") else line for line in text.splitlines(keepends=True)]
    values, _ = ngspice.run(ngspice.deck("offset", spec.corner("tt"), "".join(lines)), tmp_path)
    by_code = [values[f"vos_code{code}_mv"][0] for code in range(8)]
    assert by_code[1] == pytest.approx(low, abs=1e-6) and by_code[2] == pytest.approx(middle, abs=1e-6)
    assert values["vos_mv"][0] == pytest.approx(expected, abs=1e-4)


# the chain replaced by controlled sources of known gain; the gain bits set the code
CODE_OF_BITS = "(v(g0) + 2 * v(g1) + 4 * v(g2)) / {vdd}"


def with_stand_in(text, stand_in):
    lines = [stand_in if line.startswith("xdut ") else line for line in text.splitlines(keepends=True)]
    return "".join(lines)


def test_noise_bench_integrates_the_sources_over_the_band(design, tmp_path, ngspice_present):
    from velum import ngspice, spec
    stand_in = (f"boutp outp 0 v = (1 + 0.25 * {CODE_OF_BITS}) * v(inp)\n"
                f"boutn outn 0 v = (1 + 0.25 * {CODE_OF_BITS}) * v(inn)\n"
                "riref iref 0 1k\n")
    text = with_stand_in(netlist.render_bench("noise", design), stand_in)
    values, _ = ngspice.run(ngspice.deck("noise", spec.corner("tt"), text), tmp_path)

    # both 50 ohm sources, each seen through a gain of 2.75 at code 7, over 10 MHz to 10 GHz
    kelvin = spec.corner("tt").temp + 273.15
    density = 4 * 1.380649e-23 * kelvin * netlist.HARNESS["rsource_ohm"]
    band = netlist.NOISE["stop_hz"] - netlist.NOISE["start_hz"]
    expected_mv = 2.75 * math.sqrt(2 * density * band) * 1000
    assert values["vn_out_mv"][0] == pytest.approx(expected_mv, rel=0.01)


def test_cmrr_bench_takes_the_least_ratio_over_the_band_at_each_code(design, tmp_path, ngspice_present):
    from velum import ngspice, spec
    # each output takes the opposite input through a 1 GHz high-pass, so the ratio falls with frequency
    stand_in = ("ebufp bp 0 inp 0 1\nebufn bn 0 inn 0 1\n"
                "cxp bp xp 1p\nrxp xp 0 159.155\ncxn bn xn 1p\nrxn xn 0 159.155\n"
                f"boutp outp 0 v = 2 * v(inp) + 0.2 * (1 + {CODE_OF_BITS}) * v(xn)\n"
                f"boutn outn 0 v = 2 * v(inn) + 0.2 * (1 + {CODE_OF_BITS}) * v(xp)\n"
                "riref iref 0 1k\n")
    text = with_stand_in(netlist.render_bench("cmrr", design), stand_in)
    values, _ = ngspice.run(ngspice.deck("cmrr", spec.corner("tt"), text), tmp_path, repeated=True)

    # differential gain 2 - b H and common-mode gain 2 + b H, least at the top of the band
    top = netlist.CMRR["stop_hz"] / 1e9
    high_pass = 1j * top / (1 + 1j * top)
    expected = [20 * math.log10(abs(2 - 0.2 * (1 + code) * high_pass) / abs(2 + 0.2 * (1 + code) * high_pass))
                for code in range(8)]
    assert values["cmrr_db"] == pytest.approx(expected, abs=0.01)


# distortion of each stage
def cubic_stage(gain, cubic, amplitude=0.1, phase=0.3, periods=4, per_period=200, hz=1e9):
    """gain * (x + cubic * x^3) of a sine x, sampled over whole periods."""
    times = [2e-9 + index / (hz * per_period) for index in range(periods * per_period + 1)]
    inputs = [amplitude * math.sin(2 * math.pi * hz * (time - times[0]) + phase) for time in times]
    return times, inputs, [gain * (x + cubic * x ** 3) for x in inputs]


def hand_hd3_percent(cubic, amplitude):
    # x^3 of a sine of amplitude A holds 3 A^3 / 4 at the fundamental and A^3 / 4 at the third harmonic
    return 100 * cubic * amplitude ** 3 / 4 / (amplitude + 3 * cubic * amplitude ** 3 / 4)


@pytest.mark.parametrize("gain", [3.0, -3.0])
@pytest.mark.parametrize("cubic", [2.0, -2.0])
def test_signed_third_harmonic_against_the_hand_value(gain, cubic):
    times, _, values = cubic_stage(gain, cubic)
    found = measure.signed_hd3_percent(measure.phasors(times, values, 1e9))
    # an expanding stage reads positive, a compressing one negative, whether it inverts or not
    assert found == pytest.approx(hand_hd3_percent(cubic, 0.1), rel=1e-6)


def test_stage_shares_are_the_changes_of_the_third_harmonic():
    times, inputs, vga = cubic_stage(-2.0, 3.0)
    # the second stage compresses its own input, the vga's output of 0.2 V amplitude (0.2 x 1.0075)
    _, _, predriver = cubic_stage(0.8, -0.5, amplitude=0.2 * (1 + 3 * 3.0 * 0.01 / 4))
    shares = chain.distortion_shares({"input": (times, inputs), "vga": (times, vga),
                                      "predriver": (times, [-value for value in predriver]),
                                      "output": (times, [2 * value for value in predriver])})
    assert shares["input"]["hd3_pct"] == pytest.approx(0, abs=1e-9)
    assert shares["vga"]["share_pct"] == pytest.approx(hand_hd3_percent(3.0, 0.1), rel=1e-6)
    assert shares["output"]["share_pct"] == pytest.approx(0, abs=1e-9)
    assert shares["predriver"]["share_pct"] < 0
    assert shares["vga"]["vppd"] == pytest.approx(2 * 2.0 * 0.1 * (1 + 3 * 3.0 * 0.01 / 4), rel=1e-6)


def test_stage_shares_fail_on_a_missing_or_broken_waveform():
    times, inputs, vga = cubic_stage(2.0, 1.0)
    whole = {"input": (times, inputs), "vga": (times, vga), "predriver": (times, vga), "output": (times, vga)}
    with pytest.raises(chain.ChainError, match="predriver"):
        chain.distortion_shares({name: wave for name, wave in whole.items() if name != "predriver"})
    with pytest.raises(chain.ChainError, match="vga.*whole number"):
        chain.distortion_shares(whole | {"vga": (times[:-37], vga[:-37])})
    with pytest.raises(chain.ChainError, match="output.*fundamental"):
        chain.distortion_shares(whole | {"output": (times, [0.0] * len(times))})


def test_thd_stages_bench_writes_every_node_at_both_codes(tmp_path, ngspice_present):
    from velum import spec
    point = designs.load_design(ROOT / "designs" / "linear_driver.toml")
    found = chain.thd_stages(point, spec.corner("tt"), tmp_path)
    for code in (0, 7):
        assert [name for name in found[code] if name != "drive_mvpp"] == [name for name, _ in netlist.STAGE_NODES]
        assert found[code]["drive_mvpp"] > 0
    # the first level aims at 0.41 V pp without corrections, and the top code's drive is capped
    assert found[7]["drive_mvpp"] <= 1000 * netlist.THD["top_cap_vpp"]

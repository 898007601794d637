import tomllib

import pytest

from conftest import CASES, ROOT
from velum import netlist, ngspice, spec, stage
from velum.design import DesignError


@pytest.mark.parametrize("bench", netlist.STAGE_BENCHES)
def test_bench_prints_the_figures_of_the_table(design, tmp_path, bench, ngspice_present):
    values, _ = stage.run_bench(bench, design, spec.corner("tt"), tmp_path)
    # device probes are not in the table
    printed = {name for name in values if not name.startswith("@")}
    assert printed == set(netlist.BENCHES[bench])


@pytest.mark.parametrize("bench", netlist.BENCHES)
def test_every_bench_has_the_harness_once(design, bench):
    lines = netlist.render_bench(bench, design).splitlines()
    source, load, pad = (netlist.HARNESS[key] for key in ("rsource_ohm", "rload_ohm", "cpad_ff"))
    reference = "iiref vdd iref " if bench in netlist.CHAIN_BENCHES else "iref vdd ibias "
    expected = [f"rsp sp inp {source}", f"rsn sn inn {source}", f"rlp vdd outp {load}", f"rln vdd outn {load}",
                f"clp vdd outp {pad}f", f"cln vdd outn {pad}f", "xdut ", "vsup ", reference, ".option noopiter",
                "vsp sp 0 ", "vsn sn 0 "]
    for start in expected:
        assert sum(line.startswith(start) for line in lines) == 1, start


def test_benches_written_are_those_of_the_table(design, tmp_path):
    written = netlist.write_benches(design, tmp_path)
    assert sorted(path.name for path in written) == sorted(f"{name}.sp" for name in netlist.BENCHES)


def test_unknown_bench_fails(design):
    with pytest.raises(DesignError):
        netlist.render_bench("driver_ac", design)


def test_signoff_names_benches_and_figures_of_the_table():
    table = tomllib.loads((ROOT / "signoff" / "linear_driver.toml").read_text())
    listed = set()
    for bench in table["bench"]:
        assert bench["name"] in netlist.BENCHES
        assert bench["deck"] == f"build/benches/{bench['name']}.sp"
        listed.add(bench["name"])
    assert table["spec"]
    for row in table["spec"]:
        bench, figure = row["figure"].split(".", 1)
        assert bench in listed, row["name"]
        assert figure in netlist.BENCHES[bench], row["name"]


def test_figure_printed_twice_fails():
    with pytest.raises(ngspice.SimulationError, match="id_ma"):
        ngspice.figures((CASES / "current_printed_twice.out").read_text())


def test_print_after_meas_of_the_same_name_fails(design, tmp_path, ngspice_present):
    bench = netlist.render_bench("main_driver_ac", design).replace("print bw_ghz", "print gain_db bw_ghz")
    with pytest.raises(ngspice.SimulationError, match="gain_db"):
        stage.run_bench("main_driver_ac", design, spec.corner("tt"), tmp_path, bench=bench)

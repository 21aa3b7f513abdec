from pathlib import Path

import pytest

from zoma import sim
from zoma.cell import liberty, nldm, paths
from zoma.cell.paths import Comparison, PathError

ROOT = Path(__file__).resolve().parents[2]
NS = 1e-9


def comparison(ratio, spice=0.2e-9, clock="clk", port="q1", edge="rise"):
    return Comparison(port, "sky130_fd_sc_hd__dfrtp_2", edge, clock, spice * ratio + paths.launch(clock) * NS, spice)


# the gate

@pytest.mark.parametrize("ratio, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_a_path_just_past_ten_percent_fails_and_just_inside_passes(ratio, passed):
    assert comparison(ratio).passed is passed


def test_the_latch_path_runs_from_the_gate_edge():
    found = comparison(1.05, clock="gate")
    assert found.sta == pytest.approx(1.21e-9) and found.error == pytest.approx(0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_of_two_unequal_errors_in_both_orders(order):
    pair = [comparison(1.03, port="q2"), comparison(0.95, port="q3")]
    assert paths.worst([pair[index] for index in order]).port == "q3"


def test_no_path_to_judge_fails():
    with pytest.raises(PathError, match="no path"):
        paths.worst([])


def test_compare_needs_both_arrivals_and_a_positive_delay():
    arrivals = {(port, edge): (0.2e-9, clock) for port, _, clock in paths.STAGES for edge in paths.EDGES}
    delays = {key: 0.2e-9 for key in arrivals}
    assert len(paths.compare(arrivals, delays)) == 10
    with pytest.raises(PathError, match="q5 fall"):
        paths.compare(arrivals, {key: value for key, value in delays.items() if key != ("q5", "fall")})
    with pytest.raises(PathError, match="not positive"):
        paths.compare(arrivals, {**delays, ("q2", "rise"): 0.0})


# OpenSTA's output

def sta_text(skip=(), extra=()):
    lines = ["pocv scalar 3.0"]
    for port, _, clock in paths.STAGES:
        for edge in paths.EDGES:
            if (port, edge) not in skip:
                lines.append(f"arrival {port} {edge} 2.5e-10 {clock}")
    return "\n".join(lines + list(extra)) + "\n"


def test_sta_lines_are_read():
    mode, quantile, found = paths.parse_arrivals(sta_text())
    assert (mode, quantile, len(found)) == ("scalar", 3.0, 10)
    assert found[("q4", "fall")] == (2.5e-10, "gate")


@pytest.mark.parametrize("extra, says", [
    (["Warning: sky130_fd_sc_hd__dfrtp_2.lib line 12, unknown attribute"], "does not recognise"),
    (["arrival q1 rise 2.5e-10"], "does not recognise"),
    (["arrival q1 rise 2.5e-10 clk"], "twice"),
    (["pocv normal 3.0"], "does not recognise"),
])
def test_an_unparsed_or_repeated_sta_line_fails(extra, says):
    with pytest.raises(PathError, match=says):
        paths.parse_arrivals(sta_text(skip={("q1", "rise")} if "twice" not in says else (), extra=extra))


def test_a_garbled_number_or_a_missing_arrival_fails():
    with pytest.raises(PathError, match="does not parse"):
        paths.parse_arrivals(sta_text().replace("arrival q3 rise 2.5e-10", "arrival q3 rise 2.5e-1O"))
    with pytest.raises(PathError, match="q5 fall"):
        paths.parse_arrivals(sta_text(skip={("q5", "fall")}))
    with pytest.raises(PathError, match="no pocv line"):
        paths.parse_arrivals(sta_text().replace("pocv scalar 3.0\n", ""))


def test_a_missing_liberty_file_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    for _, cell, _ in paths.STAGES[:-1]:
        (tmp_path / "tt" / f"{cell}.lib").write_text("library (x) { }\n")
    with pytest.raises(PathError, match="sky130_fd_sc_hd__dfbbp_1.lib: Liberty file not found"):
        paths.liberty_files("tt", tmp_path)
    with pytest.raises(PathError, match="nokit/sky130_fd_sc_hd__dfrtp_2.lib"):
        paths.liberty_files("nokit", tmp_path)


def test_a_tool_that_fails_or_is_missing_fails():
    with pytest.raises(PathError, match="sta: false exited with status 1"):
        paths.run_tool(["false"], "sta")
    with pytest.raises(PathError, match="yosys: no_such_tool_here is not on PATH"):
        paths.run_tool(["no_such_tool_here"], "yosys")


def test_yosys_prints_only_the_latch_warning():
    warning = ("Warning: Latch inferred for signal `\\shift_register.\\r4' from process "
               "`\\shift_register.$proc$designs/shift_register.v:35$4': $auto$proc_dlatch.cc:547:proc_dlatch$19")
    assert paths.yosys_lines(warning + "\n\n") == [warning]
    with pytest.raises(PathError, match="does not recognise"):
        paths.yosys_lines(warning.replace("r4", "r2"))
    with pytest.raises(PathError, match="does not recognise"):
        paths.yosys_lines("ERROR: Module `sky130_fd_sc_hd__sdfxtp_1' is not part of the design.")


# the mapped netlist

@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return paths.synthesize(paths.liberty_files("tt", ROOT / "lib"), build)


def test_yosys_maps_one_of_each_cell_in_chain_order(mapped):
    _, instances, warnings = mapped
    assert sorted(instance.cell for instance in instances) == sorted(cell for _, cell, _ in paths.STAGES)
    assert len(warnings) == 1


def test_a_miswired_or_missing_stage_fails(mapped):
    netlist, instances, _ = mapped
    text = netlist.read_text()
    swapped = [paths.Instance(i.cell, i.name, {**i.pins, "D": "q1"} if i.cell.endswith("sdfxtp_1") else i.pins)
               for i in instances]
    with pytest.raises(PathError, match="sdfxtp_1 is wired D q1"):
        paths.check_chain(swapped)
    start = text.index("sky130_fd_sc_hd__dlxtp_1")
    with pytest.raises(PathError, match="not one of each"):
        paths.read_netlist(text[:start] + text[text.index(");", start) + 2:])


def test_the_data_pattern_moves_every_output_both_ways():
    edges = paths.expected_edges()
    assert [edges[(port, "rise")] for port, _, _ in paths.STAGES] == [4, 5, 6, 6, 7]
    assert [edges[(port, "fall")] for port, _, _ in paths.STAGES] == [7, 8, 9, 9, 10]
    with pytest.raises(PathError, match="does not fall"):
        paths.expected_edges((0, 0, 1, 1, 1, 1, 1, 1))


# the latch

@pytest.mark.parametrize("times, fired", [((1.0, 2.0, 3.0), True), ((2.5, 2.0, 3.0), False), ((1.0, 2.0, 1.5), False)])
def test_the_latch_must_switch_after_its_gate_opens_on_settled_data(times, fired):
    assert paths.latch_at_gate(*times) is fired


@pytest.fixture(scope="module")
def chain_run(kit, mapped, tmp_path_factory):
    build = tmp_path_factory.mktemp("chain")
    corner = nldm.open_corner(kit, "tt")
    netlists = [kit_netlist(kit, cell, build) for _, cell, _ in paths.STAGES]
    job = paths.chain_deck(kit, corner, mapped[1], netlists)
    return job, sim.run(job.deck, build)


def kit_netlist(kit, cell, build):
    from zoma import kit as kitmod
    return kitmod.copy_cell_netlist(kit, cell, build / "netlists")


def test_the_latch_switches_at_its_gate_edge_in_the_ngspice_run(chain_run):
    _, result = chain_run
    checks = paths.latch_checks(result)
    assert checks == {"q4 rise": True, "q4 fall": True}


def test_the_deck_includes_the_characterisers_netlist_copies(chain_run):
    job, _ = chain_run
    includes = [line for line in job.deck.text.splitlines() if line.startswith(".include")]
    assert len(includes) == 5 and all("/netlists/sky130_fd_sc_hd__" in line for line in includes)


# path sigma

def test_pocv_sigma_is_the_quantile_spread_and_none_without_tables():
    scalar = {("q1", "rise"): (2.0e-10, "clk"), ("q2", "rise"): (2.0e-10, "clk")}
    pocv = {("q1", "rise"): (2.0e-10, "clk"), ("q2", "rise"): (2.3e-10, "clk")}
    sigmas = paths.pocv_sigmas(scalar, pocv, 3.0)
    assert sigmas[("q1", "rise")] is None and sigmas[("q2", "rise")] == pytest.approx(1e-11)
    with pytest.raises(PathError, match="earlier"):
        paths.pocv_sigmas(pocv, scalar, 3.0)
    with pytest.raises(PathError, match="quantile"):
        paths.pocv_sigmas(scalar, pocv, 0.0)


def bilinear(table, slew, load):
    """linear in each axis between the points either side, by hand"""
    i = max(k for k in range(len(table.slews) - 1) if table.slews[k] <= slew)
    j = max(k for k in range(len(table.loads) - 1) if table.loads[k] <= load)
    u = (slew - table.slews[i]) / (table.slews[i + 1] - table.slews[i])
    v = (load - table.loads[j]) / (table.loads[j + 1] - table.loads[j])
    corners = table.values[i:i + 2, j:j + 2]
    return float((1 - u) * (1 - v) * corners[0, 0] + u * (1 - v) * corners[1, 0] + (1 - u) * v * corners[0, 1]
                 + u * v * corners[1, 1])


def test_pocv_sigma_of_the_last_stage_equals_its_liberty_table_by_hand(mapped, tmp_path):
    """q5 is dfbbp_1's Q with the port's load alone, at the clock transition: OpenSTA's late sigma there"""
    netlist, _, _ = mapped
    files = paths.liberty_files("tt", ROOT / "lib")
    _, _, scalar = paths.timing(files, netlist, tmp_path, pocv=False)
    _, quantile, pocv = paths.timing(files, netlist, tmp_path, pocv=True)
    sigmas = paths.pocv_sigmas(scalar, pocv, quantile)
    tables = liberty.read_sigma(ROOT / "lib" / "tt" / "sky130_fd_sc_hd__dfbbp_1.lib", "sky130_fd_sc_hd__dfbbp_1",
                                "CLK", "Q")
    for edge in paths.EDGES:
        table = tables[f"cell_{edge}"]["late"]
        assert sigmas[("q5", edge)] == pytest.approx(bilinear(table, paths.CLOCK_SLEW, paths.LOAD) * NS, rel=0.01)
    assert abs(sigmas[("q5", "rise")] / sigmas[("q5", "fall")] - 1) > 0.05


# the chain's Monte Carlo

def test_monte_carlo_decks_carry_their_own_seed_and_copies(kit, mapped):
    corner = nldm.open_corner(kit, "tt")
    netlists = [Path("build/netlists") / f"{cell}.spice" for _, cell, _ in paths.STAGES]
    first = paths.chain_deck(kit, corner, mapped[1], netlists, 2, "tt_mm", 0)
    again = paths.chain_deck(kit, corner, mapped[1], netlists, 2, "tt_mm", 0)
    second = paths.chain_deck(kit, corner, mapped[1], netlists, 2, "tt_mm", 1)
    assert first.deck.text == again.deck.text and first.seed != second.seed
    lines = first.deck.text.splitlines()
    assert f".options seed={first.seed}" in lines and any(line.startswith(".lib") and line.endswith(" tt_mm")
                                                          for line in lines)
    assert sum(line.startswith("x") for line in lines) == 10
    assert {line.split()[1] for line in lines if line.startswith("cq")} == {f"q{k}_{c}" for k in range(1, 6)
                                                                            for c in (0, 1)}


def fake_result(copies, delay=2e-10):
    edges = paths.expected_edges()
    values = {}
    for port, _, clock in paths.STAGES:
        for edge in paths.EDGES:
            start = (paths.FIRST_EDGE + edges[(port, edge)] * paths.PERIOD + paths.launch(clock)) * NS
            values[f"{clock}_{edges[(port, edge)]}"] = start
            for copy in range(copies):
                values[f"t_{port}_{edge}_{copy}"] = start + delay * (1 + copy)
    return sim.Result("fake", values, {}, Path("."), True, 3.0)


def test_monte_carlo_samples_are_read_copy_by_copy():
    found = paths.MonteCarlo()
    found.add(paths.ChainDeck(None, 2, 17), fake_result(2))
    assert found.count == 2 and found.seeds == [17] and found.cpu == 3.0
    assert found.delays[("q4", "fall")] == pytest.approx([2e-10, 4e-10])
    with pytest.raises(PathError, match="t_q1_rise_2 was not printed"):
        paths.read_delays(fake_result(2), 2)

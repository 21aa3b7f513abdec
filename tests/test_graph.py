import threading
import time

import pytest

from zoma import graph, sim
from zoma.graph import GraphError

# a deck that loads no kit: a divider whose output ngspice prints
DIVIDER = """* divider {name}
v1 a 0 {volts}
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
print half
quit
.endc
.end
"""


def divider(name, volts, tag=""):
    return sim.Deck(name=name, text=DIVIDER.format(name=tag or name, volts=volts))


BROKEN = sim.Deck(name="broken", text="* broken\nv1 a 0 1\nr1 a b 1k\n.control\nop\nprint v(nowhere)\nquit\n.endc\n.end\n")


def run(steps, jobs, build):
    with graph.Pool(jobs, build) as pool:
        done = steps.run()
    return done, pool


def test_a_step_runs_after_the_steps_it_waits_for(tmp_path):
    order = []
    lock = threading.Lock()

    def step(name, decks):
        def body(inputs):
            results = sim.run_all(decks, build=tmp_path)
            with lock:
                order.append(name)
            return {result.name: result.values["half"] for result in results} | dict(inputs)
        return body

    steps = graph.Graph()
    steps.add("first", step("first", [divider("a", 2.0)]))
    steps.add("second", step("second", [divider("b", 4.0)]), after=("first",))
    steps.add("third", step("third", [divider("c", 6.0)]), after=("second",))
    done, _ = run(steps, 2, tmp_path)
    assert order == ["first", "second", "third"]
    assert done["third"].value["c"] == pytest.approx(3.0)
    assert done["third"].value["second"]["b"] == pytest.approx(2.0)
    assert done["second"].finished <= done["third"].started


def test_a_step_that_reads_what_it_did_not_wait_for_fails(tmp_path):
    steps = graph.Graph()
    steps.add("fits", lambda inputs: 1.0)
    steps.add("sigma", lambda inputs: inputs["fits"] * 2)
    done, _ = run(steps, 1, tmp_path)
    assert done["sigma"].status == "failed"
    assert "step sigma reads fits, which it does not wait for" in done["sigma"].error


def test_two_decks_with_equal_text_run_once(tmp_path):
    same = [divider("one", 2.0, tag="x"), divider("two", 2.0, tag="x")]
    steps = graph.Graph()
    steps.add("left", lambda inputs: sim.run_all(same[:1], build=tmp_path))
    steps.add("right", lambda inputs: sim.run_all(same, build=tmp_path))
    done, pool = run(steps, 2, tmp_path)
    names = [result.name for result in done["right"].value]
    assert names == ["one", "two"]
    assert sum(usage.simulated for usage in pool.usage.values()) == 1
    assert sum(usage.decks for usage in pool.usage.values()) == 3


def test_a_failed_deck_stops_its_dependants_and_names_itself_while_the_others_finish(tmp_path):
    steps = graph.Graph()
    steps.add("broken", lambda inputs: sim.run_all([BROKEN], build=tmp_path))
    steps.add("after", lambda inputs: "ran", after=("broken",))
    steps.add("later", lambda inputs: "ran", after=("after",))
    steps.add("apart", lambda inputs: sim.run_all([divider("apart", 1.0)], build=tmp_path)[0].values["half"])
    done, _ = run(steps, 2, tmp_path)
    assert done["broken"].status == "failed" and "broken.sp" in done["broken"].error
    assert (done["after"].status, done["later"].status) == ("not run", "not run")
    assert "after broken" in done["after"].error
    assert done["apart"].status == "done" and done["apart"].value == pytest.approx(0.5)


def test_a_missing_or_circular_dependency_fails_before_anything_runs(tmp_path):
    steps = graph.Graph()
    steps.add("a", lambda inputs: 1, after=("nothing",))
    with pytest.raises(GraphError, match="waits for nothing, which no step is"):
        steps.run()
    steps = graph.Graph()
    steps.add("a", lambda inputs: 1, after=("b",))
    steps.add("b", lambda inputs: 1, after=("a",))
    with pytest.raises(GraphError, match="wait for each other"):
        steps.run()
    with pytest.raises(GraphError, match="added twice"):
        steps.add("a", lambda inputs: 1)


def table_run(jobs, build):
    decks = [divider(f"d{k}", float(k)) for k in range(1, 7)]
    seen = {}

    def body(inputs):
        results = sim.run_all(decks, build=build)
        return "\n".join(f"{result.name},{result.values['half']:.6g}" for result in results)

    steps = graph.Graph()
    steps.add("table", body)
    original = graph.Pool.submit

    def record(self, deck):
        seen[deck.name] = deck.text
        return original(self, deck)

    graph.Pool.submit = record
    try:
        done, _ = run(steps, jobs, build)
    finally:
        graph.Pool.submit = original
    return done["table"].value, seen


def test_two_worker_counts_render_equal_decks_and_write_equal_tables(tmp_path):
    one, decks_one = table_run(1, tmp_path / "one")
    three, decks_three = table_run(3, tmp_path / "three")
    assert one == three and decks_one == decks_three


def test_the_step_lines_give_each_step_its_decks_cpu_and_budget(tmp_path):
    steps = graph.Graph()
    steps.add("small", lambda inputs: sim.run_all([divider("s", 1.0)], build=tmp_path))
    done, pool = run(steps, 1, tmp_path)
    (line,) = graph.stage_lines(done, pool, load_cost={"-": 0.0}, budgets={"small": 0.0})
    assert line.startswith("step small: done") and "1 decks, 1 simulated" in line and "(over)" in line


def test_a_pool_outside_its_build_folder_fails(tmp_path):
    steps = graph.Graph()
    steps.add("elsewhere", lambda inputs: sim.run_all([divider("e", 1.0)], build=tmp_path / "other"))
    done, _ = run(steps, 1, tmp_path)
    assert done["elsewhere"].status == "failed" and "pool works in" in done["elsewhere"].error


def test_one_pool_at_a_time(tmp_path):
    with graph.Pool(1, tmp_path):
        with pytest.raises(GraphError, match="already active"):
            with graph.Pool(1, tmp_path):
                pass
    assert sim.active_pool() is None


# the study's graph takes its inputs from this run, never from reports/

def test_a_garbled_reports_fit_table_leaves_the_cell_sigma_unchanged(tmp_path, monkeypatch, kit):
    from pathlib import Path

    from zoma import cli
    from zoma import kit as kitmod
    from zoma.cell import sources

    root = Path(__file__).parent.parent
    names = ("vt_table.csv", "mismatch.csv", "mismatch_geometries.csv", "vt_gain.csv")
    tables = tmp_path / "build" / "tables"
    reports = tmp_path / "reports"
    for folder in (tables, reports):
        folder.mkdir(parents=True)
    for name in names:
        (reports / name).write_text((root / "reports" / name).read_text())
    (reports / "mismatch.csv").write_text("garbled\n")
    netlist = kitmod.copy_cell_netlist(kit, "sky130_fd_sc_hd__dfrtp_2", tmp_path / "netlists")
    drawn = kitmod.read_transistors(netlist, "sky130_fd_sc_hd__dfrtp_2")
    monkeypatch.chdir(tmp_path)

    def measure(inputs):
        # this run's Monte Carlo writes its tables into the build folder
        for name in names:
            (tables / name).write_text((root / "reports" / name).read_text())
        return tables

    steps = graph.Graph()
    steps.add("mc", measure)
    steps.add("sigma", lambda inputs: cli._sigma_inputs(type("Args", (), {"tables": inputs["mc"]})()),
              after=("mc",))
    done, _ = run(steps, 1, tmp_path / "build")
    assert done["sigma"].status == "done", done["sigma"].error
    _, fits, measured, gains = done["sigma"].value
    here = sources.transistor_sigmas(drawn, fits, measured, gains)

    intact = root / "reports"
    shrinks = sources.read_shrinks(intact / "vt_table.csv")
    expected = sources.transistor_sigmas(drawn, sources.device_fits(sources.read_fits(intact / "mismatch.csv"), shrinks),
                                         sources.read_measured(intact / "mismatch_geometries.csv"),
                                         sources.read_gains(intact / "vt_gain.csv"))
    assert here == expected
    # the same step reading reports/ fails on the garbled file
    with pytest.raises(Exception):
        cli._sigma_inputs(type("Args", (), {"tables": None})())


def test_threads_of_a_step_count_to_that_step(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    def body(inputs):
        with ThreadPoolExecutor(2) as threads:
            return list(threads.map(graph.carry(lambda k: sim.run_all([divider(f"t{k}", float(k))], build=tmp_path)),
                                    (1, 2)))

    steps = graph.Graph()
    steps.add("parent", body)
    done, pool = run(steps, 2, tmp_path)
    assert done["parent"].status == "done"
    assert pool.usage["parent"].decks == 2 and "-" not in pool.usage

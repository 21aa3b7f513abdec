from pathlib import Path

import numpy as np

from zoma.cell import checkpoints, nldm, sensitivity, sigmafiles, sigmagrid
from zoma.cell.cells import load_cells, toggling_states
from zoma.cell.checkpoints import CheckPoint
from zoma.cell.mccheck import McSamples
from zoma.cell.sigmacheck import EdgeCheck, SigmaCheck
from zoma.cell.sources import TransistorSigma

DFRTP = "sky130_fd_sc_hd__dfrtp_2"
CELL = load_cells()[DFRTP]
ARC = CELL.arcs[0]
STATES = {state.output_edge: state for state in toggling_states(CELL, ARC)}
NFET = "sky130_fd_pr__nfet_01v8"
PS = 1e-12
COUNT = 200

# the shipped dfrtp_2 CLK to Q index at tt
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOADS = (0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276)


def exact(sigma, count=COUNT, seed=3):
    """count values whose sample sigma is exactly sigma"""
    values = np.random.default_rng(seed).normal(size=count)
    values = (values - values.mean()) / values.std(ddof=1)
    return 1e-9 + sigma * values


# a synthetic check with one transistor

def synthetic(rise_mc, fall_mc, rise_propagated, fall_propagated, measured_scale=1.0, count=COUNT):
    """MC sigmas and propagated sigmas (winning fit) in s; the measured source is measured_scale times the fit"""
    step = 0.030
    transistors = [TransistorSigma("X1", NFET, 0.42, 0.15, {"winning_fit": step, "other_fit": step,
                                                            "measured": step * measured_scale}, True, 1.0)]
    point = CheckPoint("ci", 0, 6, 0.01, 0.322276, 1.0)
    edges = []
    for edge, mc, propagated in (("rise", rise_mc, rise_propagated), ("fall", fall_mc, fall_propagated)):
        slope = np.array([propagated / step])
        samples = McSamples({"ci": exact(mc, count)}, {"ci": exact(mc, count, seed=4)},
                            np.zeros((count, 1)), [1], 20, 20)
        edges.append(EdgeCheck(ARC, edge, STATES[edge], [point], sensitivities={
            "ci": {"delay": slope, "transition": slope}}, samples=samples))
    return SigmaCheck(CELL, None, "tt_mm", transistors, {}, edges, True)


KNOBS = [sensitivity.Knob("x12", "x12.msky130_fd_pr__nfet_01v8", 0.05313),
         sensitivity.Knob("x23", "x23.msky130_fd_pr__pfet_01v8_hvt", 0.01801),
         sensitivity.Knob("x8", "x8.msky130_fd_pr__special_nfet_01v8", 0.02148)]
NETLIST = Path("build/netlists") / f"{DFRTP}.spice"


# full-grid tables, read back from a written file

GRID_SLEWS = SLEWS
GRID_LOADS = LOADS
SENSITIVITY = {("rise", "delay"): 1.0, ("rise", "transition"): 0.55, ("fall", "delay"): 0.7, ("fall", "transition"): 0.4}


def grid_sigma(edge, quantity, i, j):
    """ps: entries that all differ, rising with slew and load, with the ci point far from the far point"""
    return SENSITIVITY[(edge, quantity)] * (12 + 9 * i + 2.5 * j + 0.3 * i * j)


def grid_edges(states=None):
    """One transistor of unit sigma, so the propagated sigma is the sensitivity itself"""
    edges = []
    for edge in ("rise", "fall"):
        grid_edge = sigmagrid.GridEdge(ARC, edge, STATES[edge], 0, checkpoints.grid_points(GRID_SLEWS, GRID_LOADS))
        for point in grid_edge.points:
            grid_edge.sensitivities[point.key] = {
                quantity: np.array([grid_sigma(edge, quantity, point.slew_index, point.load_index) * PS])
                for quantity in checkpoints.QUANTITIES}
        edges.append(grid_edge)
    return sigmagrid.Grid({("CLK", "Q"): (GRID_SLEWS, GRID_LOADS)}, edges, 14, 14)


DFBBP = load_cells()["sky130_fd_sc_hd__dfbbp_1"]


def written_file(tmp_path, kit, change=None, source="measured"):
    from zoma.cell import liberty
    corner = nldm.open_corner(kit, "tt")
    nominal = {name: np.full((7, 7), 0.3) + 0.01 * index for index, name in enumerate(liberty.TABLES)}
    arc_tables = nldm.ArcTables(ARC, GRID_SLEWS, GRID_LOADS, nominal, {"rise": ["D&RESET_B"], "fall": ["!D&RESET_B"]})
    tables = nldm.CellTables(CELL, corner, 26.28, {pin: {"rise": 0.002, "fall": 0.0021} for pin in CELL.inputs},
                             [arc_tables], 2, 0, 49)
    sigma = grid_edges().tables(np.array([1.0]))
    if change:
        sigma = {key: change(dict(value)) for key, value in sigma.items()}
    path = tmp_path / f"{DFRTP}.lib"
    liberty.write(tables, path, "test", liberty.SigmaTables(source, "test tables", sigma))
    return path


def committed_rows(mc_ps=20.0, sigma_ps=16.0, count="200", slew="0.01", point="ci", ratio="0.8", verdict="miss"):
    rows = []
    for edge in ("rise", "fall"):
        for quantity in checkpoints.QUANTITIES:
            values = [DFRTP, "tt", "CLK>Q", edge, point, slew, "0.322276", quantity, "winning_fit", f"{sigma_ps:g}",
                      f"{mc_ps:g}", count, ratio, "0.811", "1.209", verdict, "0.7", "no"]
            rows.append(sigmafiles.CommittedRow(dict(zip(sigmafiles.HEADER, values)), ",".join(values)))
    return rows

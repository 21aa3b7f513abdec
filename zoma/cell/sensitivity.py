from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zoma import kit as kitmod
from zoma import sim
from zoma.cell import cells as celldefs
from zoma.cell import nldm, orthogonal, sigmadeck, sources
from zoma.cell.checkpoints import NS, QUANTITIES, CheckPoint, SigmaError

# window after the nominal run's last output crossing
MARGIN_FRACTION = 0.25
MARGIN_FLOOR = 0.2


# transistors

@dataclass(frozen=True)
class Knob:
    key: str          # x12
    inner: str        # x12.msky130_fd_pr__nfet_01v8
    step: float       # V, the measured sigma at the transistor's size

    @property
    def path(self) -> str:
        return f"@m.xdut.{self.inner}[delvto]"


def knobs(transistors: list[sources.TransistorSigma]) -> list[Knob]:
    found = []
    for transistor in transistors:
        key = transistor.name.lower()

        # The design steps by the measured sigma(VT) as before the gain, so its decks and cache stand; the
        # sensitivities are per volt of delvto and the gain enters the propagation alone.
        step = transistor.sigmas["measured"]
        if not (math.isfinite(step) and step > 0):
            raise SigmaError(f"{transistor.name}: measured sigma {step} cannot be a step")
        found.append(Knob(key, f"{key}.m{transistor.model}", step))
    if len({knob.key for knob in found}) != len(found):
        raise SigmaError("two transistors share a name")
    return found


@dataclass
class SensJob:
    points: list[CheckPoint]
    design: list[str]                 # run keys of the orthogonal design
    central: dict[str, list[str]]     # by point, the plus and minus runs, transistor by transistor
    deck: sim.Deck

    def runs(self, point_key: str) -> list[str]:
        return self.design + self.central.get(point_key, [])


def _shift(knob: Knob, step: float) -> dict:
    return {"path": knob.path, "key": knob.key, "step": "" if step == 0 else f"{step:+.6e}"}


def sens_deck(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, arc: celldefs.Arc,
              state: celldefs.SideState, netlist: Path, points: list[CheckPoint], knob_list: list[Knob],
              central: set[str] = frozenset(), tag: str | None = None) -> SensJob:
    """The orthogonal-design runs of a few points under one model load, and after them, at the points named
    in central, the central differences."""
    if not points:
        raise SigmaError("a sensitivity deck needs at least one point")
    if len({point.key for point in points}) != len(points):
        raise SigmaError("two points of a sensitivity deck share a key")
    unknown = set(central) - {point.key for point in points}
    if unknown:
        raise SigmaError(f"central differences asked at points not in the deck: {sorted(unknown)}")

    design = []
    levels = orthogonal.two_level(len(knob_list))
    for row, signs in enumerate(levels):
        design.append({"key": f"r{row}",
                       "shifts": [_shift(knob, sign * knob.step) for knob, sign in zip(knob_list, signs)]})
    differences = []
    for index, moved in enumerate(knob_list):
        for label, sign in (("p", 1), ("m", -1)):
            differences.append({"key": f"{label}{index}",
                                "shifts": [_shift(knob, sign * knob.step if knob is moved else 0.0)
                                           for knob in knob_list]})

    per_slew = nldm.ramp_per_slew(corner.header)
    rendered = [{"key": point.key, "slew": f"{point.slew:g}n", "load": f"{point.load:g}p", **point.window(per_slew),
                 "runs": design + (differences if point.key in central else [])} for point in points]
    text = sim.render(
        "cell_sens.sp", **sigmadeck.deck_context(kit, corner, cell, arc, state),
        purpose="orthogonal design" + (" and central differences" if central else ""),
        section=corner.section, netlist=netlist.resolve(), ports=nldm._instance_ports(kit, cell),
        points=rendered, transistors=[{"key": knob.key, "path": knob.path} for knob in knob_list],
        margin_fraction=f"{MARGIN_FRACTION:g}", margin_floor=f"{MARGIN_FLOOR:g}n",
    )
    reads = tuple(kitmod.section_files(kit.model_library, corner.section)) + (netlist.resolve(),)
    name = f"sigma_{cell.name}.{corner.name}.{arc.related}.{arc.output}.{state.output_edge}.{tag or points[0].key}"
    return SensJob(list(points), [run["key"] for run in design],
                   {key: [run["key"] for run in differences] for key in sorted(central)},
                   sim.Deck(name, text, reads))


@dataclass
class Nominal:
    delay: float
    transition: float
    last: float           # s, absolute time of the last output crossing
    edge: float           # s, start of the measured edge


def read_sens(job: SensJob, result: sim.Result, edge: str, vdd: float) -> dict[str, tuple[Nominal, dict]]:
    """By point, the nominal run and the responses of the design runs followed by any central runs."""
    found = {}
    for point in job.points:
        key = point.key
        sigmadeck.start_level(result, f"start_{key}_nominal", edge, vdd)
        sigmadeck.settled(result, f"start_{key}_nominal", f"settled_{key}_nominal", vdd)
        nominal = Nominal(sigmadeck.positive(result, f"delay_{key}_nominal"),
                          sigmadeck.positive(result, f"slew_{key}_nominal"),
                          sigmadeck.positive(result, f"last_{key}_nominal"), point.edge_time)
        responses = {"delay": [], "transition": []}
        for run in job.runs(key):
            sigmadeck.start_level(result, f"start_{key}_{run}", edge, vdd)
            sigmadeck.settled(result, f"start_{key}_{run}", f"settled_{key}_{run}", vdd)
            responses["delay"].append(sigmadeck.positive(result, f"delay_{key}_{run}"))
            responses["transition"].append(sigmadeck.positive(result, f"slew_{key}_{run}"))
        found[key] = (nominal, {name: np.array(values) for name, values in responses.items()})
    return found


def window(nominal: Nominal) -> float:
    """End of a transient, in s: the nominal last crossing plus a margin for the shifted runs."""
    return nominal.last + MARGIN_FRACTION * (nominal.last - nominal.edge) + MARGIN_FLOOR * NS


def effects(job: SensJob, key: str, responses: dict[str, np.ndarray], knob_list: list[Knob]):
    """Main effects of the design runs, and central differences where the point has them, in s/V."""
    steps = np.array([knob.step for knob in knob_list])
    levels = orthogonal.two_level(len(knob_list))
    design = len(job.design)
    main = {quantity: orthogonal.main_effects(levels, responses[quantity][:design], steps) for quantity in QUANTITIES}
    central = {}
    if job.central.get(key):
        central = {quantity: orthogonal.central_differences(responses[quantity][design::2],
                                                            responses[quantity][design + 1::2], steps)
                   for quantity in QUANTITIES}
    return main, central

from __future__ import annotations

from zoma import kit as kitmod
from zoma import sim
from zoma.cell import cells as celldefs
from zoma.cell import nldm
from zoma.cell.checkpoints import SigmaError

# deck context

def deck_context(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, arc: celldefs.Arc,
                 state: celldefs.SideState) -> dict:
    header = corner.header
    vdd = corner.vdd
    waves = nldm.arc_waves(cell, arc, state, vdd, edge="tedge")
    if state.output_edge == "rise":
        slew_from, slew_to = nldm._threshold(header, "slew_lower", "rise"), nldm._threshold(header, "slew_upper", "rise")
    else:
        slew_from, slew_to = nldm._threshold(header, "slew_upper", "fall"), nldm._threshold(header, "slew_lower", "fall")
    return dict(
        cell=cell.name, related=arc.related, output=arc.output, label=nldm._state_label(state),
        library=kit.model_library, temp=f"{corner.temp:g}", vdd=f"{vdd:g}",
        ramp_per_slew=f"{nldm.ramp_per_slew(header):.9g}",
        sources=[{"pin": pin, "pwl": waves.pwl(pin)} for pin in cell.inputs],
        input_edge=state.input_edge, output_edge=state.output_edge,
        delay_in=f"{vdd * nldm._threshold(header, 'input', state.input_edge):g}",
        delay_out=f"{vdd * nldm._threshold(header, 'output', state.output_edge):g}",
        slew_from=f"{vdd * slew_from:g}", slew_to=f"{vdd * slew_to:g}",
    )


# printed values

def read_value(result: sim.Result, key: str) -> float:
    if key not in result.values:
        raise SigmaError(f"{result.name}: {key} was not printed; see {result.run_dir}")
    return result.values[key]


def start_level(result: sim.Result, key: str, edge: str, vdd: float) -> None:
    level = read_value(result, key)
    rail = 0.0 if edge == "rise" else 1.0
    if abs(level / vdd - rail) > nldm.RAIL_TOLERANCE:
        raise SigmaError(f"{result.name}: output at {level:.3f} V at the edge ({key}); see {result.run_dir}")


def positive(result: sim.Result, key: str) -> float:
    value = read_value(result, key)
    if not value > 0:
        raise SigmaError(f"{result.name}: {key} = {value:g} is not positive; see {result.run_dir}")
    return value


def settled(result: sim.Result, start: str, before: str, vdd: float) -> None:
    try:
        nldm.settled(result, start, before, vdd)
    except nldm.CharacterisationError as error:
        raise SigmaError(str(error)) from None

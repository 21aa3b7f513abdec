from __future__ import annotations

from pathlib import Path

from zoma.cell import sigmacheck, sigmafiles
from zoma.cell.checkpoints import SigmaError

PENDING = Path("signoff/pending")


# pending row

def pending_key(cell: str) -> str:
    return f"study:sigma:{cell}"


def pending_keys(path: Path = PENDING) -> set[str]:
    path = Path(path)
    if not path.is_file():
        raise SigmaError(f"{path} not found")
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def row_problems(check: sigmacheck.SigmaCheck, keys: set[str],
                 committed: list[sigmafiles.CommittedRow] | None = None) -> list[str]:
    """The winning fit's row must stand exactly while the fit misses at a point that was run, or, with the committed
    rows of a sample, at a point of the study that the sample did not run."""
    misses = [f"{edge.name} {point.key} {quantity} {verdict.ratio:.2f}"
              for edge, point, quantity, source, verdict in check.verdicts()
              if source == "winning_fit" and not verdict.passed]
    where = ", ".join(sorted({point.key for edge in check.edges for point in edge.points}))
    if committed is not None:
        ran = {(f"{edge.arc.related}>{edge.arc.output}", edge.edge, point.key) for edge in check.edges
               for point in edge.points}
        misses += study_misses(committed, check.cell.name, check.corner.name, ran)
        where += " and the study's other points"
    return pending_problems(check.cell.name, misses, where, keys)


def study_misses(rows: list[sigmafiles.CommittedRow], cell: str, corner: str, ran: set[tuple[str, str, str]],
                 source: str = "winning_fit") -> list[str]:
    """A source's misses in the committed table at the arcs, edges and points that this run did not make."""
    found = []
    for row in rows:
        fields = row.fields
        if (fields["cell"], fields["corner"], fields["source"]) != (cell, corner, source):
            continue
        if (fields["arc"], fields["edge"], fields["point"]) in ran or fields["verdict"] != "miss":
            continue
        try:
            ratio = float(fields["ratio"])
        except ValueError:
            raise SigmaError(f"{sigmafiles.TABLE}: cannot read the ratio of {row.line}") from None
        found.append(f"{fields['arc']} {fields['edge']} {fields['point']} {fields['quantity']} {ratio:.2f} (study)")
    return found


def pending_problems(cell: str, misses: list[str], where: str, keys: set[str]) -> list[str]:
    key = pending_key(cell)
    if misses and key not in keys:
        return [f"the winning fit misses ({', '.join(misses)}) and signoff/pending has no row {key}"]
    if not misses and key in keys:
        return [f"the winning fit passes at every point run ({where}) while signoff/pending still holds {key}"]
    return []

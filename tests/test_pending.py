import re
from pathlib import Path

PENDING = Path(__file__).parent.parent / "signoff" / "pending"

# gates of parts that are built; each fails CI when missed and never waits on the list
BUILT_GATES = ("study:lut:", "study:lut_gate:", "study:variance:", "study:sigma:read_back", "study:sigma:committed_files",
               "study:sigma:transition", "study:gain:", "study:sigma:step", "study:paths ", "study:paths:")


def rows():
    for number, line in enumerate(PENDING.read_text().splitlines(), 1):
        if line.strip() and not line.lstrip().startswith("#"):
            yield number, line


def test_every_row_has_a_key_and_a_reason():
    keys = []
    for number, line in rows():
        match = re.match(r"^(\S+)\s+(\S.*)$", line)
        assert match, f"pending line {number} has no reason: {line!r}"
        keys.append(match.group(1))
    assert len(keys) == len(set(keys))


def test_no_built_gate_waits_on_the_list():
    for number, line in rows():
        assert not line.startswith(BUILT_GATES), f"pending line {number} holds a built gate: {line!r}"

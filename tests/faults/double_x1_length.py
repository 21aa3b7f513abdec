# deliberate test bug: doubles the channel length of X1 (the nfet_01v8 Q pull-down,
# 0.15 to 0.30 um) in the working dfrtp_2 netlist, for the netlist [[fault]] of signoff/zoma.toml
import re
import sys
from pathlib import Path

netlist = Path(sys.argv[1] if len(sys.argv) > 1 else "build/netlists/sky130_fd_sc_hd__dfrtp_2.spice")
lines = netlist.read_text().splitlines(keepends=True)

hits = 0
for number, line in enumerate(lines):
    if not line.startswith("X1 "):
        continue
    match = re.search(r"\bl=([0-9.e+-]+)u\b", line)
    if not match or "sky130_fd_pr__nfet_01v8 " not in line:
        sys.exit(f"{netlist}: X1 is not the nfet_01v8 with a length in u")
    doubled = f"l={float(match.group(1)) * 2:g}u"
    lines[number] = line[:match.start()] + doubled + line[match.end():]
    hits += 1

if hits != 1:
    sys.exit(f"{netlist}: found {hits} X1 lines, expected 1")
netlist.write_text("".join(lines))
print(f"{netlist}: X1 {doubled}")

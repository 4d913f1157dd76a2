#!/usr/bin/env python3
import os
import sys
from pathlib import Path

# stands in for ngspice -b on any deck that ends in wrdata; FAKE_NGSPICE picks a run that stalls on
# "timestep too small" or one that writes its table and stops at 2 ns, before any deck's end
mode = os.environ.get("FAKE_NGSPICE", "stalled")
if mode == "stalled":
    print("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-20: cause unrecorded.")
    sys.exit(0)
deck = Path("run.sp").read_text()
output, names = deck.split("wrdata ", 1)[1].split("\n", 1)[0].split(maxsplit=1)
names = names.split()
rows = [" ".join(["time"] + names)]
for step in range(3):
    rows.append(" ".join([f"{step * 1e-9:.6e}"] + ["0.0"] * len(names)))
Path(output).write_text("\n".join(rows) + "\n")

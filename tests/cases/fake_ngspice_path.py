#!/usr/bin/env python3
import os
import sys
from pathlib import Path

# stands in for ngspice -b on a path bench deck; FAKE_NGSPICE picks a run that stalls on
# "timestep too small" or one that writes its waveforms and stops at 2 ns of the 7 ns asked for
mode = os.environ.get("FAKE_NGSPICE", "stalled")
if mode == "stalled":
    print("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-20: cause unrecorded.")
    sys.exit(0)
deck = Path("run.sp").read_text()
names = deck.split("wrdata waves.txt ", 1)[1].split("\n", 1)[0].split()
rows = [" ".join(["time"] + names)]
for step in range(3):
    rows.append(" ".join([f"{step * 1e-9:.6e}"] + ["0.0"] * len(names)))
Path("waves.txt").write_text("\n".join(rows) + "\n")

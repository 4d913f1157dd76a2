# attune_srpl_in_x1

attune_srpl_in_x1 turns a single-rail signal into the dual-rail pair that the SRPL cells take on their inputs. Y is driven from A through two inverters. Y_N is driven through an always-on transmission gate and one inverter, so both outputs pass through two stages and switch together. The cell holds 8 transistors on the 3.36 um row, 4.80 um wide (16.13 um2).

| device | nMOS (um) | pMOS (um) |
|---|---|---|
| first inverter | 0.30 | 0.45 |
| transmission gate | 0.30 | 0.45 |
| output inverters | 0.50 | 0.74 |

## Ports

| port | direction | function |
|---|---|---|
| A | input | single-rail data |
| Y | output | A |
| Y_N | output | not A |
| VDD | supply | |
| VSS | ground | |

## Function

Y = A and Y_N = !A. The outputs are meant to drive pass and control inputs of SRPL cells, and the pair is loaded in the benches below by two adder pass inputs: CI of an adder whose A and B differ, and A of another adder.

## Skew limit

The skew of the cell is |t50(Y) - t50(Y_N)|. Its limit is half the smallest skew that makes the adder's driven truth bench miss when the skew is injected between ideal sources. In that bench attune_srpl_fa_x1 is driven straight from ideal sources on A, A_N, B, B_N, CI and CI_N, with no input cells. Every complement rail switches a fixed time after its true rail, and in a second run a fixed time before it. The outputs are loaded as in the driven truth bench, and the inputs step through every ordered pair of the 8 states (a de Bruijn sequence of 65 states, 4 ns each). The adder and its loads are read at the end of every state and compared with the switch-level model.

The skew was scanned from 0 to 2000 ps in 100 ps steps in both directions on the extracted netlist at each sign-off corner, and a first miss would have been refined in 10 ps steps from the passing point below it. No state was read wrong at any corner or skew in that range, so the limit is at least 1000 ps.

| corner | smallest missing skew, true rail leading | smallest missing skew, complement rail leading |
|---|---|---|
| tt 1.20 V 27 C | none up to 2000 ps | none up to 2000 ps |
| ss 1.08 V 125 C | none up to 2000 ps | none up to 2000 ps |
| sf 1.08 V -40 C | none up to 2000 ps | none up to 2000 ps |
| ff 1.32 V -40 C | none up to 2000 ps | none up to 2000 ps |

Beyond that range the bench misses from 2500 ps at ss 125 C and from 2800 ps at sf -40 C (100 ps steps, either direction). At those skews the late rail arrives 1.35 ns and 1.05 ns before the read, and the miss is a load adder whose sum has not settled yet. It is a limit of the 4 ns state, not of the adder. While both rails of a pair are equal, the adder outputs can stop between the rails, but they recover once the late rail switches, because an ideal source holds its level against the latches. The limit therefore covers the skew alone. The drive strength of the cell is checked by the driven truth bench with input cells.

The limit was found with the commands below, which take 168 runs and about 45 core-minutes at three runs at a time. Results go to build/skew_limit/results.csv, and a run whose result is already there for the same deck, netlist and kit set-up is not repeated.

```
signoff extract signoff/attune.toml attune_srpl_fa_x1
PYTHONPATH=. build/venv/bin/python -m attune.skew_limit
```

## Measured skew

`in_skew` drives A from an ideal 50 ps edge and loads Y and Y_N as above. The figures are the skew_rise_ps and skew_fall_ps that `signoff run signoff/attune.toml` writes for each sign-off corner under build/signoff/attune/spec/in_skew, from the extracted netlist. The rising output is the late one at every corner.

| corner | skew, A rising (ps) | skew, A falling (ps) | limit (ps) |
|---|---|---|---|
| tt 1.20 V 27 C | 199 | 114 | 1000 or more |
| ss 1.08 V 125 C | 295 | 168 | 1000 or more |
| ss 1.08 V -40 C | 258 | 157 | 1000 (not scanned) |
| sf 1.08 V -40 C | 182 | 86 | 1000 or more |
| ff 1.32 V -40 C | 137 | 72 | 1000 or more |

The worst skew, 295 ps at ss 125 C, is under 1000 ps at every corner. The skew limit was not scanned at ss -40 C, where the limit column gives the bound of the in_skew spec row.

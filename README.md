# attune-srpl

attune-srpl is a cell library for IHP SG13G2 built on swing-restored pass-transistor logic (SRPL). Each cell is generated from a topology and a size table (sizes/CELL.toml) on the project's own 3.36 um row template (template.toml). The circuit technique follows "A Swing Restored Pass-Transistor Logic-Based Multiply and Accumulate Circuit for Multimedia Applications" (Parameswar, Hara and Sakurai, IEEE JSSC 1996).

## Set-up

Python 3.12 is needed (klayout-pex requires it), and PDK_ROOT must point at a folder that holds ihp-sg13g2. The Makefile takes python3.12 from PATH, or else pyenv's 3.12, and installs the package with PDKMaster, c4m-pdk-ihpsg13g2, c4m-flexcell and klayout into build/venv.

    make         # draws every cell that exists into build/, with its CDL, LEF and Verilog
    make test    # unit tests on every core that make may use, as run by .ci/run (JOBS=0 runs them in one process)
    make views   # copies the built CDL, LEF and Verilog over the committed ones
    make wiring  # extracts the SRPL cells, runs the tests marked extracted and writes the wiring report into build/wiring
    make lib     # extracts the cells and characterises them at the five sign-off corners into build/lib
    make lib-install  # copies those five Liberty files over lib/
    make block   # places and routes the four-bit carry-save slice into build/block
    make timing  # times the routed slice in OpenSTA with the path bench and its derates, into build/timing
    make sweep   # sweeps the full adder's default grid of latch ratios into build/sweep (a benchmark, not in CI)
    make grid    # plans every point of that grid, the grid test outside make test (a benchmark, not in CI)
    make plan-times  # the CPU time of each core cell's plan, planned afresh (a benchmark, not in CI)

## Tools

The sign-off command `signoff` must be installed, with the KLayout, Magic, Netgen and ngspice that it calls. `signoff run signoff/attune.toml` judges the library, and only SIGNOFF PASS, its last line, is signed off. Items not met yet stand in signoff/pending.

## Cells

| cell | inputs | outputs | function |
|---|---|---|---|
| attune_srpl_fa_x1 | A A_N B B_N CI CI_N | S S_N CO CO_N | S = A ^ B ^ CI, CO = majority |
| attune_srpl_xor2_x1 | A A_N B B_N | Y Y_N | Y = A ^ B |
| attune_srpl_in_x1 | A | Y Y_N | Y = A, with Y and Y_N aligned |
| attune_inv_x1 | A | Y | Y = ~A |
| attune_tap | | | substrate and NWell ties, one site wide |

The latch nodes of an SRPL cell stay inside it, and each output pin is driven by an inverter from the opposite latch node, because a latch node at a pin is back-driven by the pass inputs that it feeds. The adder restores A ^ B in its own latch, which then controls one pass level each for sum and carry. The input cell passes A to Y through two inverters and to Y_N through an always-on transmission gate and one inverter, so that both outputs switch after two stages.

## Benches

The benches under benches/ are written by `python -m attune.bench decks` and judged by `signoff` at every sign-off corner and temperature. `fa_cascade` is the cascade of the SRPL paper (section II.B), run with A = B and with A different from B. `fa_truth` drives the adder from adders and from input cells through every ordered pair of its input states and compares drivers, adder and loads with the switch-level model. `xor2_cascade` and `xor2_truth` do the same for XOR2, and `chain_truth` runs input cells, XOR2 and adder together as the slice connects them. `in_skew` prints the skew between Y and Y_N of the input cell. The build report gives their figures and cost.

## Wiring

SRPL cells are sensitive to the capacitance of their own wiring, because every latch node carries its pass devices, its latch and its output inverter. `make wiring` extracts the cells with `signoff extract signoff/attune.toml` and runs `python -m attune.wiring core`, which gives each SRPL cell's wiring capacitance per net and per device, the largest coupling between complementary nets, and its cascade bench (the skew bench for the input cell) on the extracted netlist and on the same netlist without its wiring capacitors, at tt 1.20 V 27 C and ss 1.08 V -40 C. The share lost to wiring is (extracted - stripped) / extracted. doc/wiring.rst holds the table, and `python -m attune.wiring rst` writes it from the last report. In sign-off the command bench fa_wiring (`python -m attune.wiring bench attune_srpl_fa_x1`) sums the capacitors of the adder's extracted netlist, and the spec row fa_wiring bounds that total.

The adder is drawn as its A ^ B latch and ring, the two carry pass islands, the sum latch with its ring between its halves (the form of the XOR2), and the carry latch. H and H_N are static while the cascade runs, so they take the long routes. CI and CI_N reach the sum ring on Metal2 over the n band, and CL and CL_N reach the carry latch on Metal2 lanes 0.44 um apart, one above the sum latch and one over the VDD rail.

## Characterisation

`attune char core --corner ss --temp 125` (or `python -m attune.char`) characterises every cell of the core set on the netlist that `signoff extract signoff/attune.toml` wrote, with the kit's models at that process, the supply of spec.toml and that temperature, and writes build/lib/attune_ss_1p08V_125C.lib. Without `--temp` it runs every temperature of spec.toml and writes the slowest one (the fastest for ff), chosen by the largest arc delay of the library. `make lib` runs the five sign-off corners of the locked limits (tt 1.20 V 27 C, ss 1.08 V 125 C, ss 1.08 V -40 C, sf 1.08 V -40 C, ff 1.32 V -40 C), and lib/ holds those five files. Runs are kept under build/char by the hash of their deck and netlists, so an interrupted run loses only its unfinished simulations.

An input that reaches only transistor gates (the inverter's A, and the XOR2's B and B_N, which control its pass network) is driven from an ideal source whose edge is the library's driver waveform (below), scaled to a 20% to 80% slew of 10, 25, 70, 190 or 500 ps, the span of the library's output transitions. Its tables are indexed by that slew, as `signoff` drives it, and its rise and fall capacitance is the charge that its source delivers over VDD, averaged over the table's points and taken over the side states as the largest at a late corner and the least at ff. The kind of each input comes from the devices of its topology, so an input that also reaches a source or drain is a pass input.

Every pass input is driven through a library output stage, because a pass input is no capacitor. The driver is the extracted attune_inv_x1, whose 0.5/0.74 um devices are those of every output stage of the library, so it is both the weakest drive (taken at the late corners) and the strongest (taken at ff). Its own input is a straight ramp of 40, 80, 150, 270 or 500 ps (20% to 80%), a span around the 110 to 270 ps in which the latch nodes that feed an output stage move. A dual-rail pair is driven by two such stages that switch together, and every other input is held at each of its legal states in turn. Each table has five ramps by five output loads (1, 3, 8, 20 and 50 fF), and one ngspice run holds one instance of the cell and its drivers for every point of a table, with a 2 ps print step and a 4 ps largest step.

Each pass input has a rise and a fall capacitance. It is the capacitance into which the driver reaches the pin's 50% point at the time that it reaches it in the real pin, fitted by least squares over the five ramps and the mean of the five loads, and taken over the side states as the largest at a late corner and the least at ff. A rising pass input stalls while its latch node is held low and then jumps, and a falling one reaches 50% fast and ends in a long tail, so no capacitance reproduces both the delay and the slew. The fit therefore follows the delay, and each table is indexed by the slew that the driver gives into the fitted capacitance, which is the slew that OpenSTA computes at the pin. Each delay runs from the real pin's 50% point, so a driver's arc and the receiving arc add up to the simulated path at the characterised ramps. At tt 27 C the adder's CI takes 30.08 fF rising and 6.46 fF falling, the largest over its side states. With A = 1 and B = 0 the fit gives 30.08 and 6.41 fF, where the charge that it draws over VDD is 25.9 and 28.9 fF (build/lib/attune_tt_1p20V_27C.pins.json of `make lib`, whose Liberty is the committed one). Each corner checks one point: the driver into the adder's CI (A = 1, B = 0) at the 150 ps ramp against the driver into its fitted capacitances, simulated, and the capacitor grid's interpolation must agree within 3% or 2 ps. The pins.json file beside each Liberty gives every fit, side state and charge.

Every side state is a timing group of its own under its `when`, so that a minimum analysis can take the fastest, and every complement input has arcs of its own, negative unate where its true pin's arc is positive. Internal energy is given on the true pins only, shared evenly among the outputs that switch, less leakage and the charge of rising loads. The library has one driver waveform, the tt 27 C driver's output into a 10 fF capacitor at the 150 ps ramp, normalized to its 20% to 80% slew. Every Liberty holds it (normalized_driver_waveform), the ideal sources of every corner follow it, and signoff/attune.toml gives the same shape to `signoff` ([models] waveform). Leakage is given for every legal input state. Every SRPL output carries a max_capacitance of 50 fF, the largest load of the tables, and each corner also runs the driven truth benches of the adder and XOR2 with that load on the tested outputs; a state that differs from the switch-level model fails the corner.

`attune verilog core` writes verilog/CELL.v from lib/, with min:typ:max delays from the fast, typical and slow Liberty, the fast and slow corner chosen by the largest arc delay of each library. Each delay is the middle entry of its cell_rise or cell_fall table, the largest of its `when` groups for typ and max and the least for min, complement inputs included. `make` writes the same text into build/verilog from the committed lib/. A run that ngspice does not finish, or an output that does not end within 10% of VDD of its rail, fails with the cell, corner and file named, and no Liberty is written.

## Chain bench

`python -m attune.chain` times chains of library cells as a block connects them, in OpenSTA with lib/ and in ngspice on the extracted netlists, stage by stage and whole. The chains are a carry ripple of four adders from CI to CO (A = 1, B = 0, every sum and the last carry into a further adder's pass input), timed on OpenSTA's latest path and again through CI of every adder (the chain `carry`), four XOR2 through A, three adders each feeding its sum into the next adder's A, and a bit of the slice (input cell, XOR2 through A, adder A to S_N and the output inverter). Each starts at a port that drives a launch inverter, whose output is the first pin timed, and the held inputs reach their cells through input cells. OpenSTA holds the same levels with set_case_analysis, so each stage takes the arc of its own side state. At the late corners ngspice / OpenSTA of every stage and path must lie between 0.80 and 1.05, and at ff -40 C, which serves hold and the Verilog minimum delays, OpenSTA / ngspice must. `signoff` runs the bench at each sign-off corner as the command bench `chain`, with the spec rows chain_ratio_max and chain_ratio_min, and a row that misses is listed in signoff/pending with its ratio. doc/chain.rst holds the tables of the last full run.

## Block

`make block` (`python -m attune.block`) places and routes the four-bit carry-save slice of block/csa4.v in OpenROAD with block/flow.tcl, in build/block. It reads the kit's technology LEF and lef/, builds rows of attune_site with the tracks of template.toml, places attune_tap at each row end, at most 30 um apart and in every gap, joins the Metal1 rails to a Metal4 and Metal5 ring, places the cells, routes them with the detailed router and writes csa4.odb and csa4.def. block/def2gds.py merges the cells' GDS into the DEF as csa4.gds, and build/block/report.md gives the size, utilisation, wire length and run time. A cell of the netlist without a LEF, a LEF on another site and a router that ends with violations each stop the flow with the file named. The block's DRC and LVS are the routed check of `signoff`.

`make timing` (`python -m attune.timing`) times the routed slice in OpenSTA with the Liberty of lib/, the routed netlist and the OpenRCX parasitics of `make block`, at the three slowest sign-off corners by the corner-choice function, against a virtual clock with stated port delays, transitions and loads. For each worst path, the path bench (attune/pathbench.py) simulates the whole routed slice in ngspice, with the extracted cells and the SPEF networks, the start port ramped and the other ports holding the path sensitized, and compares each stage with OpenSTA's arc. Each SRPL cell's late derate is its worst ratio above 1 over the slow corners, and its early derate the least ratio below 1 at ff -40 C; OpenSTA runs again with the derates on those cells only, and the run fails if the derated path is shorter than the bench's. build/timing/timing.rst holds the report, and doc/timing.rst the committed copy.

## Sweep

`attune sweep fa --pratio 0.5:3:6 --nratio 0.5:3:6 --corners tt,ss --temps -40,27,125` (`make sweep`) sweeps the latch ratios of the full adder: latch pMOS and latch nMOS width over the width of the pass nMOS, from START to STOP in COUNT points. It first adds every process and temperature that pick requires (spec.toml [pick]) and says so, and writes build/sweep/fa/manifest.json with the grid, topology, processes, temperatures and the hold of the cascade bench. Each point is a cell of its own (attune_srpl_fa_x1_p050_n100 for ratios 0.5 and 1.0), drawn into build/sweep/fa by the planner. One `signoff run --only drc,lvs,pex` on a generated configuration judges all drawn points, and `signoff extract` writes their netlists. The cascade bench then runs every point that passed at every process and temperature, each state held for the hold of spec.toml, and build/sweep/fa/points.csv gets a row for each point, process and temperature with delay, energy, area and the status ok, noflip, drc, lvs or error (with its reason). A point that does not flip has no delay. Runs are kept by the hash of their deck and netlist, so an interrupted sweep loses only its unfinished runs. Each latch device takes the least finger count that fits its band. The planner has an arrangement for the buffered adder only, and the points of its grid that do not plan end as errors with their reason.

## Template

Rows are 3.36 um high, eight Metal1 tracks of 0.42 um, on the site attune_site of 0.48 um (lef/attune_site.lef). VDD and VSS are Metal1 rails of 0.31 um centred on the top and bottom edges. The NWell and pSD lower edges lie at 1.74 um in every cell, so the nMOS band is the taller one. Logic cells hold no ties, and attune_tap fills any gap of a row. The routing tracks are kept in template.toml [tracks]. The pin-access test reads them, and `python -m attune.tracks tcl` writes them as make_tracks commands for the block flow of `make block` (build/block/tracks.tcl). `python -m attune.pin_access core` runs OpenROAD's pin access on every cell placed unflipped (R0) and flipped (MX), fails on any pin without an access point, and lists as off-grid the pins whose access points all lie off the track crossings.

## Layout writers

The planner (attune/planner.py) turns a topology, its size table and an arrangement into a cell plan. The arrangement (attune/floorplan.py) gives only the islands: the diffusion chains of each band, the n and p devices that share a gate column, and the complementary nets. Every position comes from the rule values of attune/rules.py, template.toml and the device widths. Contact and gate columns are 0.285 um apart, the widest finger is 0.95 um in the n band and 0.75 um in the p band, and a device with `fingers = N` is drawn as N gates with source and drain shared in turn. An even count ends on the net that it starts with, so at the start of an island it turns round and the chain goes on, and further in it turns back onto the contact before it and the next device starts another island. An n and a p device that share a gate column stand in line on the first pair of their fingers that leaves no gates clashing. A device too wide for its fingers is an error that names the least finger count that fits.

Chains that share a column form a unit. The planner orders and turns the units by the least weighted span of their nets (latch nodes weigh 4, other signal nets 1 and the rails nothing), among the orders in which no column is crossed by more nets than it has free lanes. The free lanes of a column are the five Metal2 rows that a via reaches and the Metal1 rows that the unit's own strips, contacts and rails leave open, less two for each pin counted at its net's first column. A near-full column is costed too, so that routes keep room to cross it. Where the orders and turns number at most 5000, every one is tried, and beyond that 3000 moves of a search with seed 1. A cell that no order fits is an error that names the column, its nets and its lanes.

The n contacts sit on the Metal1 row at 1.26 um, the p contacts reach down to the row at 2.10 um, and the gate contacts stand on the channel row at 1.68 um. Where an n island lies under an empty p band, the gates of two nets that alternate along it take their contacts on the channel row and on the band's rows in turn. An n and a p contact of one net in one column are joined by Metal1 across the channel where the gate contacts beside them can stand 60 nm off their columns, and pads of one net that come that close are bridged. Routing then runs on the rows of the template's Metal1 tracks and on the columns and the Metal2 tracks: Metal1 and Metal2 along the rows, Metal1 up the columns and the tracks, Metal2 up the block's Metal2 tracks only. Each net that spans more than 0.6 um first takes a trunk, the cheapest row free along its extent that each of its terminals can reach, in left-edge order with the latch nodes first. A complementary pair chooses its two trunks together and never on neighbouring rows. Links from each terminal to its net are found by a least-cost search, and each pin takes a crossing of a Metal2 track with the outer Metal1 rows (0.84 and 2.52 um) nearest its net, with the Metal2 of its via's minimum area along that track kept free to the cell edge. Every step of a search is checked against every shape near it by the kit's spacing rules. Routes that clash are taken up and routed again at a rising price, with a history price on the steps where they clashed. A gap that a route leaves against its own net is filled. Units stand two free columns apart. Where a width still clashes, the planner tries the routes without trunks, without joins, with the pins first and with shuffled nets (ten tries, two at the placed width), and then widens the cell, once in every gap and then in the gaps where room was needed, up to a quarter of its placed width. The plan ends with the minimum area of every piece of metal and a rule check of its own. Each plan carries a report: each net's span, its wiring estimate from the merged shapes by layer (the area and edge capacitance of the kit's Magic extraction rules, gates over Activ left out), the columns and the worst cut.

The plan of a cell is kept in build/plans under a hash of the planner's sources, the template and the size table. Each size table names the writer that draws its cell: PDKMaster with c4m-pdk-ihpsg13g2, or klayout.db with a written reason. A unit test draws every cell with both writers and compares the GDS layer by layer. Without PDKMaster the build stops rather than letting klayout.db stand in for it. The table below is written by `make views`.

<!-- writer table: written by attune views -->
| cell | layout writer | why | area (um2) |
|---|---|---|---|
| attune_inv_x1 | pdkmaster | PDKMaster drew every device of the cell | 4.84 |
| attune_tap | pdkmaster | PDKMaster drew every device of the cell | 1.61 |
| attune_srpl_xor2_x1 | pdkmaster | PDKMaster drew every device of the cell | 25.80 |
| attune_srpl_fa_x1 | pdkmaster | PDKMaster drew every device of the cell | 77.41 |
| attune_srpl_in_x1 | pdkmaster | PDKMaster drew every device of the cell | 17.74 |
<!-- end of writer table -->

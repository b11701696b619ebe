# pollen-audit

A Python QA kit that gates releases of SKY130 standard-cell libraries, proved on `pollen_sc`, a small
library of our own (dual-Vt domino logic with a sleep switch, after Kursun and Friedman; see
`../shared/refs/INDEX.md`).

## The two commands

```
make audit    # rebuild every cell from source, sign it off, run every check; writes reports/
make test     # the CI test suite (pytest -m "not slow"), what .ci/run calls
make block    # place and route pollen_block with our own ORFS platform; DRC, LVS, STA (part of make audit)
make adder-kit  # the paper's 8-bit adder as the kit's static adder, routed on sky130hs and sky130hd: reports/adder_kit.md
make adder    # the paper's three domino adders measured in ngspice (reports/adder_sim.md), routed on our platform, DRC, LVS, STA, function tests: reports/adder.md (part of make audit)
make audit-kit  # every applicable check on SkyWater's whole hd, hdll and hs: reports/kit/ (the three in parallel)
make targets  # the figures we aim at, from views/lib and reports/: TARGETS.md lists the unmet ones
make char-vs-kit  # our characterizer on kit cells whose Liberty is known: reports/char_vs_kit.md
make bench    # characterization throughput (ngspice wall and CPU seconds per cell-corner, per kind): reports/bench.md
make resim    # two arcs per cell re-simulated against the committed Liberty at its three corners
make release  # refused while TARGETS.md has a row; else a tarball of views/ and the GDS in build/release
```

Both create the virtual environments when they are missing (`make setup`):

- `.venv/` (Python 3.11): this package, `klayout` (Python module), `gdstk`, `pytest`.
- `.venv-hdl21/`: `sky130-hdl21` and `hdl21`, kept apart as the library owner asked; only
  `python -m pollen_audit.flow.schematic` runs in it.

Tools used from the machine (not installed by the Makefile): Magic, netgen, KLayout, ngspice, Icarus
Verilog, and the PDK at `$PDK_ROOT` (`sky130A`) and OpenROAD-flow-scripts at `$FLOW_HOME`; both variables must be set (a check that needs one and finds it unset exits 2 naming it). `.ci/run` checks that they are on
`PATH`, calls `make test` with `CI=true` (a skipped or xfailed test is then a failure: nothing is skipped in
CI) and prints the targets table at the end (it does not fail CI by itself).

Tests never read what an earlier run left in `build/`: each pytest session builds into a fresh folder of its
own (`$POLLEN_BUILD`, set by `tests/conftest.py`; `POLLEN_KEEP_BUILD=1` keeps it). Cached results are reused
only under a key that covers what made them (`pollen_audit/buildkey.py`): an extraction (`build/pex`) its
stick, the converter and Magic code, Magic's tech files and version; a characterized cell (`build/char`) its
sources, netlist, grid, the kit model files the decks read, the ngspice version and the code.

`make test` runs every test not marked `slow`: the support cells' full sign-off (both DRC decks, LVS, PEX
tt/ss, abutment array), every check's clean and damaged cases, the flop and domino simulations on one
or two cells, the routed block, the committed LEF against the regenerated one, and the support cells' Liberty
regenerated from source and diffed against the committed text. `make test-full` adds the `slow` tests: the whole library's sign-off, the whole Liberty
regeneration diff (about 24 min on 8 jobs), and kit-wide runs.

## What is here

The package has two products with one seam between them. `pollen_audit/checks/` take any SKY130 library and
learn what they need from their inputs (and the kit's own files); they never import the proving library's
flow (`tests/test_structure.py` holds them to it): site, rows, tracks and tap pitch come from a tech LEF,
the LEF or options with stated defaults. `pollen_audit/flow/` builds and measures our library. Both use the
shared layers below them.

| path | what |
|---|---|
| `pollen_audit/cli.py`, `report.py`, `env.py`, `buildkey.py` | the CLI (one subcommand per check), the report shape and exit codes, `$PDK_ROOT`/`$FLOW_HOME`/the build folder, cache keys (file bytes, tool versions, the code that made a result) |
| `pollen_audit/sky130.py` | the process kit's facts both sides share: GDS layer numbers, rule values (ids as the kit's deck) |
| `pollen_audit/formats/` | readers and writers: `lef.py` (LEF 5.8 as the SKY130 libraries use it, checked against OpenROAD's odb), `liberty.py` (strict, `file:line` errors, `.lib.gz`; `LibertyFile` scans a whole file and parses cells on demand), `verilog.py` (module ports), `gds.py` (cells at any depth, boundaries, labels, connectivity) |
| `pollen_audit/tools/` | drivers of the external tools: `magic.py` (GDS, LEF, full DRC, extraction), `kdrc.py` (the kit's KLayout deck), `lvs.py` (netgen, the one LVS pass rule), `vmodel.py` (Verilog truth tables with Icarus), `render.py` (KLayout pictures) |
| `pollen_audit/checks/` | **the kit**: `yieldcheck.py`, `lefgds.py`, `abut.py`, `pinaccess.py`, `unique.py`, `viewscheck.py` (`pollen-audit yield|lefgds|abut|pinaccess|unique|views-check`) and `kitreport.py` (`pollen-audit kit-report`, the summary of `make audit-kit`) |
| `pollen_audit/flow/` | **the proving library's flow**: below |
| `pollen_audit/flow/template.py`, `TEMPLATE.md` | the cell template: one definition read by every generator |
| `cells/<name>/` | one folder per cell: `<name>.stick` (layout source), `netlist.py` (Hdl21 schematic, with the sizing and the sweep that chose it), `<name>.v` (Verilog model), `cell.toml` (kind, kit's nearest cell, role) |
| `cells/STICK.md`, `pollen_audit/flow/stick.py`, `cellroute.py` | the stick diagram format, the stick -> Magic `.mag` converter, and the in-cell router that turns a skeleton (`.skel`) into a stick |
| `pollen_audit/flow/sizing.py` | inv_1 (and its Vt variants inv_1_dvt, inv_1_lvt), inv_4 and buf_4 drawn from their sizes, and the sweep that sized them: each point extracted (R+C) and measured at P1/P2 beside sky130_fd_sc_hs (`python -m pollen_audit.flow.sizing inv_1`) |
| `pollen_audit/flow/sweep_static.py` | the sizing sweeps of issue 16's static cells (nand2_1, dly_1, dly_1_lvt): each point drawn as a stick, extracted and measured as `characterize` does; `--write` writes the committed stick |
| `pollen_audit/flow/signoff.py`, `extraction.py`, `pexsim.py`, `seqsim.py`, `dominosim.py` | `pollen-audit signoff`: per-cell DRC, LVS, extracted simulation (logic, flops, domino) and the abutment array; extractions kept current by key |
| `pollen_audit/flow/characterize.py`, `domino_char.py`, `views.py` | Liberty at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 from ngspice on the R+C extraction (one ngspice session per cell-corner for the cheap arcs, one per flop arc, each with a CPU and a wall-clock guard naming cell, corner and arc; wall and CPU seconds per unit in `reports/characterize.md`; `--bench` for `make bench`), Verilog with specify blocks, datasheets with committed pictures (`views/`, `reports/datasheets/`) |
| `pollen_audit/flow/charkit.py` | `pollen-audit char-vs-kit`: the characterizer on sky130_fd_sc_hd cells (their SPICE, their layouts extracted as ours) against the kit's Liberty, table by table (`reports/char_vs_kit.md`) |
| `pollen_audit/flow/margins.py` | domino margins (sleep entry, leakage, noise immunity, break-even, delay/energy) |
| `pollen_audit/flow/domino_sweep.py` | pre-layout sizing sweep of a domino cell (`python -m pollen_audit.flow.domino_sweep CELL --set key=v1,v2`): delay at P1/P2 as the targets read it, noise immunity as margins defines it, sleep entry |
| `pollen_audit/flow/block.py`, `block/` | `pollen_block` (uses every row cell) and `pollen-audit block`: ORFS to GDS, Magic + KLayout DRC, density, netgen LVS, OpenSTA at every committed Liberty corner (tt, ss, ff) with the timing gate (`reports/block.md`) |
| `pollen_audit/flow/adder.py`, `block/adder/` | issue 16's 8-bit adder: the Verilog reference, the exhaustive gate-level function test (`adder_tb.v`, Icarus), the domino adders' design (`block/adder/README.md`) and `pollen-audit adder-kit`: the kit's static adder through ORFS on sky130hs and sky130hd, STA, area, energy and leakage (`reports/adder_kit.md`) |
| `pollen_audit/flow/adder_domino.py`, `adder_route.py` | the three domino adders' generator, and `pollen-audit adder`: each routed on our platform with pollen_block's sign-off stages (`block.route_and_sign_off`), the routed netlist's function test and the sleep/wake sequence (`reports/adder.md`) |
| `pollen_audit/flow/addersim.py` | `pollen-audit adder-sim`: the three domino adders in ngspice on any netlist of the adder top (pre-route: each instance its cell's R+C extraction; or a routed GDS through Magic R+C): leakage of the six vectors at 25 and 100 C, carry-chain delay, energy per cycle, sleep entry and wake-up, break-even, noise immunity, function at tt and ss (`reports/adder_sim.md`, `build/adder/measure.json` for `reports/adder.md`) |
| `pollen_audit/flow/targets.py`, `TARGETS.md` | `pollen-audit targets`: every figure we aim at (vs sky130_fd_sc_hs at P1/P2, characterizer accuracy, run times) and the table of unmet ones |
| `platform/pollen_sc/` | our OpenROAD-flow-scripts platform (tech LEF and tracks generated from `template.py` at run time, tap columns, met1 rail power grid) |
| `docs/report-format.md` | the JSON report shape shared by every check |
| `reports/` | the reports `make audit` writes (summary table first); `reports/kit/` what `make audit-kit` writes on SkyWater's libraries (Markdown committed, JSON regenerated), with `reports/kit/README.md` and the defects reviewed by hand (`reports/kit/defects.toml`) |
| `build/` | everything generated (mag, GDS, LEF, extractions, simulations); never committed |

## The library today

| group | cells | state |
|---|---|---|
| support | inv_1, inv_4, buf_4, tiehilo_1, welltap, fill_1, fill_2, decap_4 | signed off (both DRC decks, LVS, PEX tt/ss), Liberty and datasheets; inv_1, inv_4, buf_4 sized by simulation against sky130_fd_sc_hs (`python -m pollen_audit.flow.sizing`, the sweep in each `netlist.py`): shared-diffusion fingers at a 0.43 um contacted pitch, the hs cell's area (3, 5, 7 sites) |
| domino | dand2_1, dand4_1, dor4_1, dao21_1, dao22_1, dand4_1_lvt, dand4_1_dvt, dao21_1_lvt, dao21_1_dvt, dand2_1_lvt, dand2_1_dvt, dao22_1_lvt, dao22_1_dvt | signed off; margins report; abutment clean in alternate rows (hvtp/lvtn kept 0.19 um off the rails); every pin 2+ on-track access points; sized by simulation per function (`cells/_hdl.py` DOMINO_SIZING, the sweep in each cell's `netlist.py`), one n-diffusion row per cell: the sleep-switch cells 7-10 sites, 1.29x-1.43x the hs cell of the same function; the low-Vt (`_lvt`) and standard dual-Vt (`_dvt`) comparison cells (the paper's Fig. 2; issue 16 adds AND2 and AO22 for the adders) share their sleep cell's sizes, 6-8 sites |
| flops | dffr_1, dffr_2, dffs_1, dffs_2, dffsr_1, dffsr_2 | layouts routed by `cellroute` from `.skel` skeletons; all six signed off (both DRC decks, LVS, PEX function test with clk-Q/setup/hold by bisection at tt and ss), Liberty (clk-Q, async arcs, setup/hold/recovery/removal, min pulse width) and datasheets; the router keeps two on-track access points per pin |
| static, issue 16 | nand2_1 (the adder's clock gate), dly_1 (dual-Vt clock delay element), dly_1_lvt (low-Vt), inv_1_dvt and inv_1_lvt (the adders' inverters on the P / C domino outputs: inv_1's widths, low-Vt nfet with a high-Vt / low-Vt pfet; 3 / 4 sites) | signed off (both DRC decks, LVS, PEX tt/ss); abutment clean; every pin 2+ on-track access points; sized by `python -m pollen_audit.flow.sweep_static` (the sweep in each `netlist.py`): nand2_1 1.17x hs nand2_1's delay at equal area (P1), the delay elements 0.55 / 0.34 ns rising at tt; inv_1_dvt leaks 186x less than inv_1 with its input high (the sleep state) at tt |

The flops are 23-27 sites, each no wider than its hs cell: dffr_1 / dffs_1 23 (hs dfrtp_1, dfstp_1), dffr_2 /
dffs_2 24 (dfrtp_2 24, dfstp_2 25), dffsr_1 / dffsr_2 27 (dfbbp_1). All six have the issue-15 core: a clocked
input inverter (D drives two gates), a static master gate driving the slave transmission gate, widths per
diffusion strip from a simulated sweep (`cells/_flopsweep.py`; figures in each `netlist.py`), crossed gates (a
gate column cut between the rows, n and p halves contacted at y 1.11 and 1.85) placed by `cellroute`. The
reset sits in the master's clocked feedback NAND and the slave's forward NAND; the set, polarity swapped, in
the master's forward NAND and the slave's clocked feedback NAND (dffs: the slave's forward gate is then an
inverter); dffsr has both (`cells/_hdl.py` flop_* builders shared by the three).
The tap cell is 3 sites (its implant ring matches the bands, see TEMPLATE.md).

## The CLI

`pollen-audit <check> [--out reports] ...` writes `<out>/<check>.md` and `.json` and exits 0 when clean,
1 on findings, 2 on bad input (a message naming the file and the problem, e.g. a Liberty `file:line`, or a
`--cells` pattern that names no cell), 3 when a tool (Magic, netgen, KLayout, ngspice, OpenROAD) crashed; never
a traceback, never a half-written report. `--report-only` changes only the exit code (0): the findings keep
their real severity and the counts stay true. `pollen-audit --help` lists the checks.

What each check catches that a weaker one would pass (issue 12, `tests/test_gate.py` and each check's tests):
LVS compares port lists and nets from netgen's text and JSON (`lvs.verdict`, one rule for cells and the block),
so a tap or fill cell with VPWR shorted to VGND is a mismatch; `unique` calls a cell equal to a kit cell
within 1 % XOR per layer after trying mirrors and offsets, against hd and hs by default; `lefgds` checks
both directions (every labelled GDS pin is a LEF pin and back) and pin sets and directions against Verilog
and Liberty; `characterize --resim` needs every library cell in the file and re-simulates two arcs per cell
at 3 x 3 table points; `views` publishes nothing unless the whole run is clean; the block's STA gate (setup
and hold slack >= 0, no max slew or capacitance violation) is asserted at every corner.

## SkyWater's libraries, audited whole (`make audit-kit`)

Every applicable check runs on every cell of sky130_fd_sc_hd (GDS, LEF, tt/ss/ff Liberty, Verilog, CDL),
sky130_fd_sc_hdll (`$PDK_ROOT/sky130_fd_sc_hdll`, its merged LEF with the hd tech LEF, `.lib.gz`) and
sky130_fd_sc_hs (`$FLOW_HOME/platforms/sky130hs`, its tech LEF, tracks and `tapcell.tcl`), `--report-only`.
`reports/kit/README.md` gives the counts and times per library and check, then the defects of the libraries'
own files that were reviewed by hand (each with the cell, the place and a picture), then every rule's count.
Findings that came from our own assumptions were fixed in the checks, not listed.

## Sign-off per cell (`pollen-audit signoff`)

1. Magic full DRC (`drc(full)`) of the cell between two tap cells, and of an abutment array in which every
   ordered pair stands side by side in the 8 orientation pairs of R0 and MX rows (R0|R0, R0|MY, MY|R0, MY|MY;
   MX|MX, MX|R180, R180|MX, R180|R180) and stacked in the 8 alternate-row combinations (R0/MY under MX/R180,
   MX/R180 under R0/MY), with tap columns every 26.88 um; coverage is counted from the placements
   (pairs wider than the space between two tap columns, which no placer makes, are listed, not placed).
2. The kit's KLayout deck `sky130A_mr.drc` on the GDS of the same layouts.
3. netgen LVS (`sky130A_setup.tcl`) of the Magic extraction against the Hdl21 schematic.
4. ngspice on the R+C extraction (`extresist`, `cthresh 0`, `rthresh 0`) at tt/1.80 V/25 C and
   ss/1.60 V/100 C, against the Verilog model for every input vector (delay and swing reported);
   tie cell: output levels with 10 uA drawn towards the opposite rail (pass mark) and with 10 kOhm to the
   opposite rail (stress figure, reported); decap: capacitance and leakage; tap and fill cells: DRC, LVS
   and abutment only.
5. LEF per cell (Magic `lef write`) and a library LEF with the `pollen_site` definition
   (`build/lef/pollen_sc.lef`).

### DRC rule groups

The KLayout deck runs with every rule group it has: `feol`, `beol`, `offgrid`, `seal` and `floating_met`
(the deck runs none of them unless its variable is passed). Density rules (`met_min_ca_density.lydrc`,
minimum local density of metals over a window) are a chip-level check: a single cell or a short array
cannot fill a density window, so they are run on the routed block, not on cells. Magic's full style also flags tap reach (nwell.4, LU.2, LU.3)
on a lone cell, which is why each cell is checked between taps.

## The characterizer against the kit (`make char-vs-kit`)

`pollen-audit char-vs-kit` runs our characterizer on sky130_fd_sc_hd cells whose Liberty is known (inv_1,
nand2_1, and4_1, a21o_1, dfrtp_1, dfstp_1) at tt_025C_1v80 and ss_100C_1v60, on each kit cell's own table
indices, and compares every table with the kit's (`reports/char_vs_kit.md`, summary first; the JSON summary holds
the figures `targets` reads). The kit's files are copied into `build/charkit/` at run time. Two netlists: the kit's
SPICE (what the issue asks; devices only, no parasitics) and the kit's layouts extracted by Magic R+C as our own
cells are (the like-for-like test). Hand-written ngspice decks beside them measure the same points without our
code (they agree with the characterizer to 0.1 %) and with the kit's pfet_01v8_hvt pull-up swapped for pfet_01v8:
the kit's Liberty has stronger pull-ups than the PDK's hvt model, which, with the SPICE's missing parasitics, is
most of the remaining difference. What the comparison found wrong in the characterizer, and fixed: the hold
tables' edges were swapped; input capacitance counted the Miller charge after the input ramp; flop leakage was a
transient's tail (now a DC operating point per state); the clock-to-output energy counted the clock edge that
the CLK pin's new internal power carries; minimum pulse widths could be 0; a clock ramp longer than 3 ns
(the kit's ss grid) broke the constraint stimulus; flop windows closed before a slow Q edge ended.

## Packages

All packages the owner named are served here: `sky130-hdl21`/`hdl21` from PyPI, `klayout` and `gdstk` from
PyPI.

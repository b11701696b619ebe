# pollen-audit characterize --bench (make bench)

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 7 | 0 | 0 | 672.99 |

Inputs: `bench` = `['pollen_sc__buf_4', 'pollen_sc__dand4_1', 'pollen_sc__decap_4', 'pollen_sc__dffr_1', 'pollen_sc__dffsr_1', 'pollen_sc__inv_1', 'pollen_sc__tiehilo_1']`, `corners` = `['tt_025C_1v80', 'ss_100C_1v60', 'ff_n40C_1v95']`, `jobs` = `6`, `cores` = `8`

## Characterization throughput per kind (ngspice seconds per cell-corner, wall and CPU; cell-corners per hour per core from the CPU seconds; each run on its jobs / the machine's cores)

| run | commit | jobs / cores | corners | decap | domino | logic | seq | tie | library at 3 corners on 8 idle cores (estimate) |
|---|---|---|---|---|---|---|---|---|---|
| before (reports/characterize.md at da17233: the whole library, tt and ss, 23 min on 8 jobs; wall seconds only) | da17233 | 8 / 8 | tt_025C_1v80, ss_100C_1v60 | 3 s wall | 37 s wall | 13 s wall | 842 s wall | 4 s wall | 35.1 min (wall s) |
| 2026-12-16 20:45 | 65964ce | 6 / 8 | tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 | 5 s wall, 5 s CPU (671/h per core) | 44 s wall, 43 s CPU (84/h per core) | 15 s wall, 14 s CPU (251/h per core) | 620 s wall, 544 s CPU (7/h per core) | 5 s wall, 5 s CPU (701/h per core) | 24.5 min (CPU s) |

## Whole-flow times (reports/timings.json)

| what | seconds | cores | date |
|---|---|---|---|
| characterize_library | 2062.0 | 8 | 2026-12-16 |
| ci_make_test | 638.0 | 2 | 2026-12-16 |
| make_audit | 1962.0 | 8 | 2026-12-16 |

## Notes

- This run: 7 cells x 3 corners in 673 s wall on 6 jobs; the machine has 8 cores (load average 7.8 at the end). ngspice seconds are wall seconds of each session: a busy machine inflates them.
- The library estimate sums each library cell's kind figure (CPU seconds where the run has them, else wall seconds) over 3 corners and divides by 8 cores (full use of 8 idle cores); the flop figure is the mean of dffr_1 and dffsr_1. CPU seconds are counted from /proc per ngspice session: unlike wall seconds they do not grow when other work shares the machine (they grow a little with cache and hyper-thread contention).

## Findings

None.

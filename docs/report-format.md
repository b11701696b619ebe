# Report format

Every `pollen-audit` check writes two files into the report folder (`--out`, default
`reports/`): `<check>.json` for scripts and `<check>.md` for people. Both are written to
temporary names and renamed only when both are complete (`pollen_audit/report.py`), so a
failed run never leaves a half-written report.

## Exit codes

| code | meaning |
|---:|---|
| 0 | clean: no finding of severity `error` (warnings and infos may be present) |
| 1 | at least one `error` finding |
| 2 | bad input: a file is missing, empty, truncated or not the kind expected (GDS, LEF, TOML rule deck, SPICE), or `--cells` names no cell; the message on stderr names the file and what is wrong; no report is written |
| 3 | a tool failed: Magic, netgen, KLayout, ngspice or OpenROAD crashed or gave no result on valid input (or an internal error); one line on stderr says which; no report is written. `POLLEN_AUDIT_DEBUG=1` shows the Python traceback |

Release scripts gate on the exit code or on `summary.errors`.

## JSON shape

```json
{
  "check": "lefgds",
  "inputs": {"gds": "build/gds/pollen_sc.gds", "lef": "build/lef/pollen_sc.lef", "cells": "all"},
  "findings": [
    {
      "cell": "pollen_sc__inv_1",
      "rule": "lefgds.pin_off_shape",
      "severity": "error",
      "net": "A",
      "layer": "li1",
      "where": [0.485, 1.195],
      "message": "pin A li1 rect (0.32,1.675)-(0.65,1.915) is not inside the GDS li1 shapes (...)"
    }
  ],
  "summary": {"cells": 8, "errors": 1, "warnings": 0, "seconds": 0.42}
}
```

| key | type | meaning |
|---|---|---|
| `check` | string | the subcommand: `yield`, `lefgds`, `abut`, `signoff`, ... |
| `inputs` | object | the check's inputs as given (paths relative to the working directory or as `$PDK_ROOT/...`, never absolute machine paths) and its main options, e.g. `cells`, `report_only`, `site`, `tap_spacing_um` |
| `findings` | array | one object per finding, in the order found |
| `findings[].cell` | string | cell name; for a pair finding of `abut`, `"A|B"` (A left/below, B right/above); `"-"` for a library-wide finding |
| `findings[].rule` | string | rule id: `<check>.<what>` for the check's own rules (e.g. `abut.width_grid`, `yield.single_licon1`), `relaxed.<kit rule id>` for the relaxed-rule deck, `abut.drc.<kit rule id>` for the kit's DRC deck on a seam |
| `findings[].severity` | string | `error`, `warning` or `info` (see below) |
| `findings[].net` | string or null | net or pin name when the finding concerns one |
| `findings[].layer` | string or null | layer name (`li1`, `met1`, `nwell`, `licon1`, ...) when the finding concerns one |
| `findings[].where` | [x, y] or null | location in um, in the cell's own coordinates (for `abut` seams: seam-local, seam at x = 0 for side-by-side, y = 0 for alternate rows) |
| `findings[].message` | string | what is wrong, with the measured and required values |
| `summary.cells` | int | cells checked |
| `summary.errors` | int | findings with severity `error` |
| `summary.warnings` | int | findings with severity `warning` |
| `summary.report_only` | bool | the run was `--report-only` (exit 0 whatever the counts) |
| `summary.seconds` | float | wall time of the check |

### Severities

* `error`: a rule of the check is broken; the library should not be released.
* `warning`: a recommendation is not met (e.g. the relaxed-rule deck of `yield`, a floating label).
* `info`: a fact worth knowing that breaks no rule.

`--report-only` (used when the checks run on a library we do not own, e.g. the kit's
`sky130_fd_sc_hd`) changes only the exit code, which is then 0: every finding keeps its real
severity, the summary counts them as they are, `summary.report_only` is `true` and the Markdown
says so under its heading.

## Markdown

`<check>.md` starts with the summary table and the inputs, then the check's tables (e.g. cut
counts per cell and per layer pair for `yield`; pair count, distinct seams and run time for
`abut`), notes on the method and its approximations, and all findings as a table with the
same columns as the JSON.

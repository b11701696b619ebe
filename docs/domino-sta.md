# Timing a domino stage between flops with OpenSTA

The domino cells (`kind = "domino"`: `dand2_1`, `dand4_1`, `dor4_1`, `dao21_1`, `dao22_1` and the
`_lvt` / `_dvt` comparison cells) get Liberty views from `pollen-audit characterize` through
`pollen_audit/flow/domino_char.py`:

| arc | type / sense | tables | stimulus |
|---|---|---|---|
| CLK -> X | combinational, positive_unate | cell_rise, cell_fall, transitions, internal power | longest branch high, SLEEP 0: CLK rise = evaluation (X rises), CLK fall = precharge (X falls) |
| data pin -> X | combinational, positive_unate | cell_rise, rise_transition only | CLK already high, the rest of the pin's branch high, the pin rises (late input of a domino chain) |
| SLEEP -> X | combinational, positive_unate | cell_rise, rise_transition only | CLK held high, data inputs 0 (dynamic node high), SLEEP rises |

CLK is a clock pin (`clock : true`). `X`'s function is `(f) & CLK | SLEEP` (without `| SLEEP` on
the `_lvt`/`_dvt` cells). No fall arc exists from a data pin or from SLEEP: the keeper holds X until
the next precharge, and the only falling edge of X is caused by CLK falling. The Verilog views get
`(pin +=> X)` path delays from these arcs through `pollen_audit/flow/views.py`'s `specify_block` (rise =
fall = the rise value for the rise-only arcs).

## How OpenSTA should see a stage

1. **The clock goes through the gate as data.** Launch flop -> (static logic) -> domino A..D; the
   domino output X -> capture flop D. The path that sets X's rise is the *later* of
   - the data path: launch flop CLK->Q + logic + `A->X` (the input arrives while CLK is high), and
   - the clock path: the domino CLK pin's clock arrival + `CLK->X` (the inputs were ready before
     evaluation).

   OpenSTA does this without help: a `combinational` arc from a clock pin propagates the clock as
   data (`report_checks -through [get_pins u_dom/X]` shows both). Define the domino clock with
   `create_clock` (or `create_generated_clock` if it is the flop clock inverted / delayed) on the
   net that drives the CLK pins, and keep `set_propagated_clock` on it.
2. **Only the rise of X is a data event.** Time the capture flop with `report_checks -rise_from`
   / `-rise_through u_dom/X` for setup; the fall of X (precharge, from CLK falling) is a
   reset of the output, not data: it must not be captured, which is a *hold* check against the capture
   flop's clock edge. If the capture flop samples on the edge after which the domino precharges
   (CLK falling), the hold slack of the `CLK(fall)->X(fall)` path is the precharge margin; report
   it with `report_checks -path_delay min -fall_through u_dom/X`.
3. **Domino timing rules not in the Liberty (no setup/hold groups are written yet):**
   - data inputs may *rise* at any time during evaluation, but may *fall* only while CLK is low:
     a falling input must arrive after CLK falls (hold against CLK fall) and before CLK rises
     (setup against CLK rise). Check these as `set_data_check -fall_from [get_pins CLK] -to [get_pins A]
     -hold` / `-setup` on the domino's pins, or with the static logic's min/max paths by hand;
   - SLEEP must rise after CLK has risen and fall before CLK falls (the cell's Verilog model outputs x
     otherwise); the sleep controller drives it from the clock gate, so time it with
     `set_data_check` against the CLK pin in the same way. OpenSTA's data checks are zero-cycle (the
     setup check against the reference edge at or before the launch edge, the hold check against the one a
     period before that): which edge each check needs, and the multicycles that set it, are worked out and
     tested for the adders in `block/adder/README.md` ("The SDC") and `block/adder/domino.sdc`.
4. **Domino to domino**: X of one stage is a monotonically rising input of the next; put both on
   the same (or a later, clock-delayed) phase; the next stage's `A->X` arc carries the ripple. The
   precharge of the second stage must not start before the first one's X has fallen: both precharge
   from their CLK falls, so the clock skew between the stages is the margin (hold-like check on the
   `CLK(fall)->X(fall)` paths).
5. **Corners**: use `tt_025C_1v80` and `ss_100C_1v60` (views/lib); the margins check
   (`pollen-audit margins`) uses a 500 MHz clock because the 4-high lvt stack evaluates in about
   0.33 ns (tt) / 0.6 ns (ss) into 10 fF.

## Left to do

- Setup/hold (`setup_rising` for a data fall, `hold_falling`) and SLEEP-to-CLK constraints in the
  Liberty: `views.py`'s `specify_block` maps every `hold*` constraint to `posedge CLK`, which is the
  wrong edge for the domino's hold-against-CLK-fall; it needs a case for `hold_falling` before these
  groups are written.
- Liberty leakage comes from `characterize`'s session at ngspice's default gmin (1e-12 S), which
  adds pA per junction: the slept values (about 0.015 nW) are gmin-limited; the margins report
  (gmin 1e-15) has the physical ones (2.9 pA, 0.005 nW).

## As written (views/lib, the block's SDC)
- The data-pin and SLEEP arcs are `timing_type : combinational_rise` (X only rises from a data pin or
  SLEEP); CLK -> X is combinational with both edges (evaluate rise, precharge fall).
- The clock is stopped at every domino output (`set_sense -type clock -stop_propagation` on X), so
  OpenSTA times X as data launched by CLK, and CTS builds no tree on the domino outputs (the block runs
  CTS on `clk` only).

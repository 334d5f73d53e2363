# Flow: the per-corner slack report

The flow bench reads the worst setup and hold slack of each corner from a report that the stock flow's final step
writes through its `POST_FINAL_REPORT_TCL` hook (`flow/pll_ctrl/corner_slack.tcl`), after the extraction of the
routed layout.

## What was seen

- The first hook called `report_worst_slack -max -corner slow`. The OpenSTA inside this OpenROAD has no `-corner`
  on that command, and the final step stopped with `STA-0562 report_worst_slack -corner is not a known keyword or
  flag`. Its own `report_worst_slack` gives only the worst over both corners.
- The stopped step still left `6_report.log` behind, because the flow writes its logs through `tee`. A second `make`
  of the same target then said the log was up to date and ran nothing.

## Fix

- The hook takes `worst_slack -corner NAME -max` and `-min`, which this version has, and writes one line for each
  in the same form as the flow's own report (`worst slack max 1.2164`).
- `flow/run.py` empties its work folder before every run and trusts only the exit code of `make`, so a log or
  report left by an earlier run never counts. A report line that it does not understand, a corner or a slack that
  is missing, or a router log without its last count ends the bench with no figure (`tests/test_flow.py`).

## Check

On the routed database of the first run the hook gave 1.2164 and 0.3725 ns (setup, hold) at the slow corner and
4.1764 and 0.1627 ns at the fast corner. A separate OpenSTA session on the same database, Liberty, SDC and
parasitics, with `worst_slack -corner`, gave the same figures, and `report_worst_slack` gave their minima
(1.22 and 0.16 ns).

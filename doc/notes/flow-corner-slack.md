# Slack of each corner

## Seen

The first final-report hook called `report_worst_slack -max -corner slow`, and the flow's last
step stopped with "[ERROR STA-0562] report_worst_slack -corner is not a known keyword or flag."

## Cause

The OpenSTA inside this OpenROAD names corners as scenes, and `report_worst_slack` takes no corner
at all.

## Fix

`flow/corner_slack.tcl` writes `report_checks -path_delay max|min -scenes CORNER -format
slack_only -digits 4` for each corner into `6_corner_slack.rpt`. That gives the slack of every
path group at each corner, and `scripts/flow_figures.py` checks its worst against the flow's own
worst slack in `6_report.json`.

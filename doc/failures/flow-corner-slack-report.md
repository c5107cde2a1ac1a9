# flow: the per-corner slack report stopped the final report

## Seen

The first whole run of flow/run stopped in the stock final report (6_report) with
`Ambiguous command name "sta::parse_min_max"` from flow/corners.tcl. Routing had finished with no
violation, and the GDS was not yet written.

## Cause

The OpenROAD build on this machine has OpenSTA's scene interface, where a corner is a scene and
the min/max parser has other names. corners.tcl was written against the older corner calls.

## Fix

corners.tcl asks `sta::worst_slack_scene` for each scene by name, with `max` for setup and `min`
for hold. It returns seconds, so the report does not depend on the libraries' time unit (ps on
ASAP7). Rerunning only the report step on the routed block gave 0.464 ns setup and 0.065 ns hold
at the slow corner and 0.877 ns and 0.019 ns at the fast one, and the bench now fails when the
report is missing or garbled.

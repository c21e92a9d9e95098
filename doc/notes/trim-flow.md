# Trim logic through the OpenROAD flow

The trim logic (rtl/auccfd_trim.sv, built with K = 8) goes through the stock OpenROAD flow scripts of the machine on the ihp-sg13g2 platform. flow/config.mk holds the design's settings, flow/constraint.sdc its constraints and flow/report.tcl a report that the flow writes after its own final report. `make flow` and the bench `flow` of `signoff/auccfd.toml` both run flow/run.sh, which synthesises with Yosys (read_slang), places, builds both clock trees, routes, writes the GDS and runs the platform's KLayout DRC deck, all in build/flow (in the bench's own folder under signoff). It then prints four figures.

| figure | read from | last run |
|---|---|---|
| slow_slack_ns | 6_corner_timing.rpt, `report_checks -scenes slow -format slack_only`, setup and hold, worst group | 0.4062 ns (hold) |
| fast_slack_ns | the same at `-scenes fast` | 0.1694 ns (hold) |
| violations | the route stage's metrics (`detailedroute__route__drc_errors` and `detailedroute__antenna__violating__nets`) plus the items of the KLayout report 6_drc.lyrdb | 0 |
| derate_pct | set_timing_derate in the SDC that the timer writes at the end of the final report, smallest over cell and net delays, early and late, clock and data | 5 |

The bench exits non-zero when a step of the flow or the DRC fails, when a report is missing or holds a line it can't read, when the timer no longer times preset and clear arcs, when no path runs through the catch flip-flops' clear arcs, or when the netlist does not have the four-bit counters of K = 8. The timing is that of the routed design with parasitics extracted by OpenRCX.

A run takes about 2.5 minutes of wall time and 3 minutes of CPU time on two cores, of which detailed routing takes about 40 s. The die is 94.8 um square with a 59.0 by 56.7 um core for 21 flip-flops, 71 logic cells, 36 clock buffers and inverters and 10 buffers from the repair steps.

## Constraints

- `strobe` is a 500 ns clock that is high for 100 ns, the shortest period and high time of a trim sequence. The search runs on its falling edge.
- `arm` is a clock of the same period whose rising edge comes 40 ns after the strobe's, the end of the window in which the benches read a trial as fired. The catch flip-flops are read only during a search, when arm follows the test charge, so the two clocks are timed as related.
- The earliest arm edge is taken as 1 ns after the strobe's. It binds where `strobe` is data to the catch flip-flops (setup against arm) and `arm` is data to the resting sample (hold against the rising strobe edge), so those checks carry an inter-clock uncertainty of 39 ns. In the function bench at ff_hot (schematic) the earliest arm edge came 2.3 ns after the strobe. The catch's setup has 0.76 ns at the slow corner, so it would still hold for an arm edge 0.24 ns after the strobe's at the pins.
- `trim_start` is asynchronous. Every path from it is bounded to 10 ns, and its hold and removal checks are not timed.
- `thr` and `done` must be steady at their pins by the next rising strobe edge, which injects the next test charge.
- Cell and net delays are derated by 5% early and late.

## Clear arcs

The catch flip-flop that is read at a falling strobe edge is cleared by the phase register, which moves on that same edge. The clear then runs through the flip-flop's clear-to-Q arc, the hit logic and the adder into `fired` and `thr`, a hold path captured by the edge that launched it. OpenSTA leaves preset and clear arcs out of timing by default, so this path would go unchecked. The SDC sets `sta_preset_clear_arcs_enabled`, which write_sdc carries into every stage's SDC, so the flow's hold repair and its reports see the path.

On the routed design the worst hold slack through the clear arcs into the search registers is 1.56 ns at the slow corner and 0.64 ns at the fast one (phase to `thr[4]`), and the removal check of the clears against `arm` has 60 ns. With a hold margin of 0.1 ns the flow found no hold violation to repair after clock tree synthesis or global routing. We checked once by hand that the repair acts on this path: on the database after clock tree synthesis, `repair_timing -hold -hold_margin 0.8` raised the path's fast slack from 0.67 to 1.37 ns with 82 buffers, and with the arcs switched off `report_checks` found no path through them at all.

## Traps

- This OpenSTA has scenes in place of corners, and `report_worst_slack` takes no scene, so each corner is read from `report_checks -scenes NAME -format slack_only`.
- The detailed router leaves an empty DRC report when it is clean, which can't be told from a report that was never written, so its counts come from the stage's metrics instead.
- The platform deck's global density rules (Activ, GatPoly, Metal1 to Metal5 and TopMetal) gave 15 errors on the unfilled block. They hold for a whole chip after its fill, so the deck runs with `densityRules=false` and every other rule.
- With pins on all four edges, a Metal3 pin beside the power ring's via stack left one spacing error that the router needed 27 iterations and 113 s to clear. Pins are kept to the top and bottom edges, and routing then takes four iterations.
- The catch flip-flops' own outputs feed their data, so a report through their clear arcs holds a path of the arm group too. The report is kept to the strobe group, where the search registers are.
- A step that fails still leaves its log, which make then takes for a finished step, so run.sh always starts from an empty folder.

## Not done

- The port budgets are not recounted from the mean clock arrival after clock tree synthesis, because every port path has at least 7 ns of slack.
- The flow's `make lvs` is not run.

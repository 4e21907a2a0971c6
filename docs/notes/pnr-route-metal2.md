# pnr: the detailed router's first iteration left 1447 violations, nearly all on Metal2

Seen: in CI's clean-clone run of commit 27cfe06
(build/signoff/nossclk/spec/pnr/typ/flow/logs/ihp-sg13g2/nossclk_ctrl/base/5_2_route.log of that run)
the detailed router needed five iterations: 1447, 615, 487, 36, then 0 violations. On one thread
they took about 20 of the bench's 27 minutes. Iteration 0's 1447 by type and layer (the log's
table):

| type | Metal1 | Via1 | Metal2 | Via2 | Metal3 | Metal4 |
|---|---|---|---|---|---|---|
| Metal Spacing | 0 | 0 | 427 | 0 | 5 | 0 |
| Recheck | 8 | 0 | 313 | 0 | 124 | 5 |
| Short | 0 | 8 | 519 | 7 | 31 | 0 |

1259 of the 1447 are on Metal2. The flow keeps no report of iteration 0 (its DRC report is
written every 5 iterations and at the end). So build/dev/diag0 ran iterations 0 and 1 again on
the same global route (a copy of build/dev/base, `make ... "DETAILED_ROUTE_ARGS=-droute_end_iter 1
-verbose 1" .../5_2_route.odb`, one thread). Its report (diag0/flow/reports/.../5_route_drc.rpt)
lists the 615 markers left after iteration 1. Its counts by iteration, 1447 and 615, are CI's:
- 592 on Metal2 and 11 on Metal3.
- 278 shorts between two signal nets on one Metal2 track, mostly 0.2 x 0.2 um (the width of
  one Metal2 wire). 12 more are shorts to VDD or VSS.
- 201 spacing markers within one net: two pieces of the same net 0.175 um apart, end to end
  on one Metal2 track, under Metal2's spacing of 0.21 um. 99 more are between two nets, and
  14 to VDD or VSS.
- The markers sit where the cells are. The placement at density 0.6 fills about two thirds of
  the core (reports/final_placement.webp.png) and leaves the upper left empty, and the markers
  follow. u_search's nets are in 568 of the markers' net names; it is 1,792 of the 3,528 cells.

Cause:
- The pins themselves all have access points (#stdCellPinNoAp = 0), all of them vias
  (#stdCellValidPlanarAp = 0). Every pin is a small Metal1 shape, and every one is reached by
  Via1 onto Metal2.
- Metal2's minimum area is 0.144 um2 (sg13g2_tech.lef). At 0.2 um wide, each via landing is
  0.72 um of a vertical Metal2 track (Via1_XY_s), and a cell row is 3.78 um high. Over the
  rows, the pins' landings take much of Metal2 (a reading of the rules and the markers, not a
  count).
- The global router takes Metal2 at its track count less the 30 % adjustment
  (flow/fastroute.tcl). It put the vertical wires there: Metal2 31 % used, Metal4 2 %
  (5_1_grt.log). The detailed router then had to fit those wires between the landings.

## Settings tried
Each one is a whole flow run from nothing on one thread, with benches/pnr_sta.tcl and
`nossclk_meas pnr` after it: build/dev/full.sh DIR, where DIR/config.mk includes flow/config.mk
and changes one setting. The reference t1 is the rest of the flow, from build/dev/base's global
route (docs/notes/pnr-route-threads.md). t1, em2 and epad ran side by side; em2x, em2pad and edens
ran side by side a few minutes later. The machine's load average was about 4 in both rounds, so
the times compare within a round and roughly across. Figures are from the routed layout, not a
transistor simulation.

| run (build/dev/...) | setting | violations by iteration | iterations | 5_2_route wall (user) | 5_1_grt wall |
|---|---|---|---|---|---|
| t1 | as before: 30 % on Metal2 to Metal5 | 1447, 615, 487, 36, 0 | 14:08 | 15:56 (954 s) | 1:42 |
| em2 | Metal2 60 %, the others 30 % | 938, 270, 199, 2, 0 | 8:25 | 10:25 (622 s) | 2:06 |
| em2x | Metal2 80 %, the others 30 % | 708, 123, 114, 0 | 6:19 | 8:04 (483 s) | 1:47 |
| epad | CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and _DETAIL_PLACEMENT 1 | 1016, 428, 300, 8, 0 | 10:32 | 11:20 (677 s) | 1:00 |
| em2pad | Metal2 60 % and the padding of epad | 688, 183, 132, 0 | 6:49 | 7:28 (447 s) | 0:49 |
| edens | PLACE_DENSITY 0.45 | 1281, 616, 516, 8, then 1 for nine iterations, 0 | 13:58 | 15:38 (937 s) | 1:46 |

| run | setup slow / fast ns | hold slow / fast ns | derate_pct | route_violations | wire um | vias |
|---|---|---|---|---|---|---|
| t1 | 0.6721 / 1.9901 | 0.2695 / 0.1029 | 5 | 0 | 105,286 | 24,070 |
| em2 | 0.6906 / 1.9943 | 0.2669 / 0.1018 | 5 | 0 | 104,733 | 23,795 |
| em2x | 0.7004 / 1.9993 | 0.2501 / 0.0948 | 5 | 0 | 104,194 | 24,656 |
| epad | 0.5503 / 1.9471 | 0.2472 / 0.0900 | 5 | 0 | 119,644 | 24,605 |
| em2pad | 0.5935 / 1.9613 | 0.2580 / 0.0899 | 5 | 0 | 118,649 | 24,377 |
| edens | 0.6807 / 1.9941 | 0.2447 / 0.0882 | 5 | 0 | 116,405 | 24,485 |

Global route's demand on Metal2 and Metal4 (5_1_grt.log, final congestion report): t1 7230 and
487; em2 5417 and 2140; em2x 2792 and 4569; em2pad 6051 and 2846. No run had overflow.

What each says:
- Holding back Metal2 moves the vertical runs to Metal4, and every iteration of the detailed
  router gets quicker. At 80 % the router needs four iterations, not five, and its iterations
  take 45 % of t1's time. The wire is 1 % shorter, with 2 % more vias (the runs now go up to
  Metal4). The cells are the same as t1's (summary.txt identical), since only global routing
  changed.
- A site of padding on each side of every cell (epad) spreads the pins. Pin access gets much
  quicker (global route 1:00 against 1:42; the router's own pin access 0:33 against 1:35): the
  cells no longer abut. But the wire is 14 % longer, and setup at slow
  loses 0.12 ns.
- A lower placement density (edens) spreads the cells over the whole core. Its first iteration
  is a little better, but one violation then stays for nine iterations: no gain.

Fix: flow/fastroute.tcl holds back 80 % of Metal2 (em2x); the other layers keep 30 %. The reason
is the designer's own. Metal2 is where every pin lands, so it is left to the pins and short hops,
and the vertical runs go on Metal4, which was 2 % used. The six rows stay met. Setup gains
0.03 ns at slow. Hold loses 0.019 ns at slow and 0.008 ns at fast, which leaves 0.095 ns at fast.

Not kept:
- The padding. em2pad was the quickest flow, 10:13 against em2x's 11:44, through its quicker pin
  access, but against em2x it costs 0.11 ns of setup at slow and 14 % more wire.
- The lower density.

Still open:
- The global route's pin access (89 s of em2x's 1:47, 82 s in the bench's run D, on one thread)
  is now a large part of what stays on one thread.
- The padding cut it to 27 s (em2pad). It was not kept because of its timing cost.

Run: `signoff sim signoff/nossclk.toml pnr --out build/dev/pnrfast` (docs/notes/pnr-flow.md).

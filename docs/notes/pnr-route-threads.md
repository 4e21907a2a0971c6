# pnr: the detailed route on the cores that no run holds

Seen: in CI's clean-clone run of commit 27cfe06 the pnr bench was the last run of the spec group
to start, because its rows come last in the limits file. It took 1616 s on one thread. Its
detailed route (5_2_route.log) took 21:58 of that and its global route 2:16. Its end was the end
of the spec group, 925 s after the last transistor run ended. When its route started, only one
ngspice run was left beside it on the 8 cores.

Cause: the bench ran the whole flow with NUM_CORES=1, one signoff job on one core. The detailed
router's five iterations (1447, 615, 487, 36, then 0 violations) ran on one thread while the
other cores had nothing to do.

## Does the route depend on the thread count? Measured: no

Runs, on the tree of commit 691bb1f (flow/ and rtl/ as in CI's run):
1. base: the flow up to and including global route, once, on one thread:
   `PNR_WORK=build/dev/base/flow NUM_CORES=1 FLOW_TARGET=grt bash flow/run.sh`
   (3:01 wall, 173 s user).
2. The folder copied twice with `cp -a` (timestamps kept, so make starts at the detailed route):
   build/dev/t1/flow and build/dev/t4/flow.
3. In each copy, the rest of the flow, `make -f $FLOW_HOME/Makefile
   DESIGN_CONFIG=flow/config.mk WORK_HOME=<copy> FLOW_HOME=$FLOW_HOME NUM_CORES=N finish`,
   with N = 1 in t1 and N = 4 in t4. Then flow/report.tcl, benches/pnr_sta.tcl at slow and at
   fast and `build/meas/nossclk_meas pnr`, the same commands as benches/pnr.sh, into the copy's
   folder (sta_CORNER.txt, paths_CORNER.txt, figures).

What was compared (build/dev/t1 against build/dev/t4), and CI's one-thread run of the same tree
(build/signoff/nossclk/spec/pnr/typ of that run) beside them:

| file | t1 = t4 | = CI's run |
|---|---|---|
| 5_2_route.odb, 5_3_fillcell.odb, 6_final.odb (sha1) | yes | yes |
| 6_final.def (byte for byte, dates included: it has none) | yes | yes |
| 6_final.v | yes | yes |
| 6_final.gds, with the date fields of its BGNLIB and BGNSTR records set to zero | yes | yes |
| 6_final.spef of the flow, and the bench's 6_final_slow/fast.spef, *DATE line aside | yes | yes (bench's) |
| sta_slow.txt, sta_fast.txt, paths_slow.txt, paths_fast.txt | yes | yes |
| summary.txt | yes | not compared |
| the router's violations after each iteration | 1447, 615, 487, 36, 0 in both | same |

The six figures of both copies, which are also CI's: setup_slack_slow_ns 0.6721,
setup_slack_fast_ns 1.9901, hold_slack_slow_ns 0.2695, hold_slack_fast_ns 0.1029, derate_pct 5,
route_violations 0. The earlier stages' ODB hashes (floorplan to global route) equal CI's too.

Times of the stages after global route (flow logs, wall):

| stage | t1 (1 thread) | t4 (4 threads) | CI (1 thread) |
|---|---|---|---|
| 5_2_route | 15:56 | 5:03 | 21:58 |
| of it, pin access | 1:35 | 0:23 | 1:41 |
| of it, the five iterations | 14:08 | 4:33 | about 20 |
| 5_3_fillcell, 6_1_fill, 6_1_merge | 0:05 | 0:05 | 0:09 |
| 6_report | 0:14 | 0:15 | 0:27 |
| the rest script whole (flow, summary, timing) | 16:34 | 5:42 | |

t1 ran beside three other one-thread flows of this work on the machine, t4 alone with its 4
threads; both had other users' jobs beside them (load average 2 to 4). CI's times are on a busier
machine.

## Fix
benches/pnr.sh runs flow/run.sh twice in the same work folder:
- FLOW_TARGET=grt with NUM_CORES=1: synthesis to global route on one thread, as before (about
  3 minutes, mostly the global route's pin access);
- then the default target (finish) with NUM_CORES=T and OMP_NUM_THREADS=T. ORFS's targets are
  file-based, so this call starts at the detailed route.

T is the machine's cores (`nproc` with OMP_NUM_THREADS and OMP_THREAD_LIMIT unset) less the
ngspice processes running at that moment (`pgrep -c -x ngspice`, every user's), at least 1 and at
most 8. The bench prints it as a comment line with no figure:
`# flow: detailed route onwards on T threads: C cores less S ngspice running`.

Why this is sound:
- The rule that never more ngspice runs go at once than there are cores is untouched. signoff
  still starts its runs as before. The OpenROAD threads only take the cores that no run holds
  when the detailed route starts.
- The count is read once. A transistor run that signoff starts later shares the cores with the
  router for the route's few minutes: its figures do not depend on load, only its time does.
- The result does not depend on T: measured above at 1 and 4 threads, with the same files and
  figures as CI's one-thread run, and at 1, 3 and 4 threads with the Metal2 setting (below).
- `make pnr` is unchanged (NUM_CORES, default 1, for the whole flow).

A second check, with the Metal2 setting that flow/fastroute.tcl now has
(docs/notes/pnr-route-metal2.md): two whole flows from nothing, in their own folders.
- build/dev/em2x: the whole flow on one thread (build/dev/full.sh).
- build/dev/pnrfast: the bench whole, `taskset -c 0-3 signoff sim signoff/nossclk.toml pnr --out
  build/dev/pnrfast`. taskset holds it to 4 cores, so nproc read 4. It printed
  `# flow: detailed route onwards on 4 threads: 4 cores less 0 ngspice running`.

Both have the same 5_1_grt.odb, 5_2_route.odb and 6_final.odb (sha1), the same 6_final.def and
6_final.v byte for byte, and the same GDS with its dates set to zero. sta_slow.txt, sta_fast.txt,
paths_*.txt and summary.txt are the same too. Their figures: setup_slack_slow_ns 0.7004,
setup_slack_fast_ns 1.9993, hold_slack_slow_ns 0.2501, hold_slack_fast_ns 0.0948, derate_pct 5,
route_violations 0.

A third count: build/dev/t3 is a copy of build/dev/em2x's flow folder with everything from the
detailed route on removed, then `make ... NUM_CORES=3 finish` (DESIGN_CONFIG em2x's). Its
5_2_route.odb and 6_final.odb (sha1), 6_final.def and GDS (dates aside) equal em2x's one-thread
files. Its timing and figures were not run: the bench times 6_final.odb, which is the same
file. Its detailed route took 3:11 at 3 threads.

Still open: the thread counts measured are 1, 3 and 4. CI would take about 7 (8 cores, one ngspice
run left), which was not run.

Run: `signoff sim signoff/nossclk.toml pnr --out build/dev/pnrfast`.

# logic: a restart in the middle of the search did not restart it

Seen: by reading rtl/nossclk_search.sv and rtl/nossclk_fcount.sv after the first unit bench run
(not seen in a simulation first): both took their start pulse only in their idle state. A restart
(or CTRL.run low and high) during a search sent the sequencer to IDLE and back, but the search went
on from where it was, and a window under way was counted on; the sequencer then read a done pulse
and a count that belonged to the abandoned search. A new window could also open while the fb_clk
side was still inside the last one (its synchronised request still high), which would have added
the old window's edges to the new count.

Fix: the sequencer's start pulse now abandons any search and any window under way
(nossclk_search: start from any state, clear to idle; nossclk_fcount: abort), and a window opens
only once win_ack is low, that is once the fb_clk side has closed the last window (or after 15 clk
cycles of waiting, when fb_clk stopped with win_ack high, which then ends as no_fb).

Run: `bash tests/rtl/run.sh`: `count_abort_then_start` (a window aborted after 60 cycles and a
new one started on the next cycle counts 539 against 538.88 expected) and
`top_restart_mid_search` (a restart 400 cycles into a search: the new search takes the whole
128 + 4 x (8 + W + 7) cycles and picks the nearest band) pass.

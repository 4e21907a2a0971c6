# meas: a step comparison about each run's own final value hid a slow model

Seen: the first form of `nossclk_meas step` compared d = (m - m_f) - (x - x_f), each response
about the mean of its own last 10 instants, so that a static offset between model and
transistors would not count. Its known-answer test, a model whose time axis is stretched by 2 (a
loop of half the bandwidth) against a second-order response over 60 reference cycles, printed
`step_err_pct = 28.1275804` and `step_offset_ps = 2.0697674` (`make -C meas test`, case "step time
stretched by 2 is large", which then asked for more than 40 %).

Cause: the slow model had not settled by the end of the window. Taking it about its own final
value removed 2.07 ps of its unsettled response as if it were an offset. So a model with half
the bandwidth read 28 %, close to the row's 20 %.

Fix: meas/figures.cpp. d = m - x, with no offset removed, and step_err_pct = 100 rms(d) / rms(x -
x_f), where x_f is the transistor's own final value. The same case now reads 64.7 %. A static
offset between the two counts as disagreement: the model has to settle where the transistors do.
`step_offset_ps = m_f - x_f` is printed so that an offset can be told from a dynamic error.
meas/README.md states the definition and the reason.

Run: `make -C meas test` (cases "step time stretched by 2", "step model on a dense grid, offset
+3 ps").

# Layout sign-off: the row on the extracted cell was "not measured" while the bench's other blocks were cells

**Seen.** The first whole `signoff run -j 1 signoff/sspd_cp.toml` (build/signoff/sspd_cp, with the
bias block, reference buffer, pulser and lock comparator listed as [[cell]] entries with
`layout = ""` and in the sspd bench's cell list): drc, lvs, pex and the fault passed, but spec failed
"static_phase_error_extracted: refbuf, pulser, bias, lockcmp has no layout yet; not measured", and the
three corners' figures were filed under static_phase_error_extracted/schematic.

**Cause.** In a configuration of kind analog, a row whose bench holds any cell without a layout is
judged on the schematic and counts as not measured, whichever cell the row is about.

**Fix.** Those four blocks are the bench's fixture, not cells of this configuration: signoff/sspd_cp.toml
now brings their schematic files in through `[spice] include`, and the bench's cell list is
sspd_cp alone. At typ the row then read -0.8072703 ps, "met", on "extracted netlists", the same figure
as the run with the fixture as cells (`signoff sim signoff/sspd_cp.toml sspd --corner typ --out
build/dev/sspd_inc_typ`).

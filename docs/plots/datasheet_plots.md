Each plot names the run that made it and whether it is schematic, extracted or model; the links
are relative to docs/ (this text is included in docs/datasheet.md by `make datasheet`).

| plot | what | run |
|---|---|---|
| [tuning at typ](plots/tuning_typ.png), [slow](plots/tuning_slow.png), [fast](plots/tuning_fast.png) | oscillator frequency against ctl for every band (vco bench, every band run whole) | the sampler and pump cell (sspd_cp) extracted (signoff's layout key: the run's cells.spice holds `* sspd_cp, extracted by the project`), the other cells schematic; `signoff sim signoff/nossclk.toml vco --corner C --at all=1 --out build/vco_all_C` at typ, slow and fast, one after another on the tree of commit d903e33, 2026-12-22 (`PLOTS=tuning VCO_RUN='build/vco_all_typ build/vco_all_slow build/vco_all_fast' make plots`) |
| [lock at typ](plots/lock_typ.png), [slow](plots/lock_slow.png), [fast](plots/lock_fast.png) | phase error at each reference sampling instant from the detector's enable (loop bench) | the sampler and pump cell (sspd_cp) extracted, the other cells schematic: the loop bench of CI's clean-clone run of commit eab6e49 (`RUN=<its build/signoff/nossclk> RUN_NAME=... PLOTS=lock make plots`) |
| [phase noise by source](plots/phase_noise.png) | the model's L(f) by source (docs/plots/phase_noise.sh) | model, on tests/cases/model/params_typ.txt, the committed copy (tests/cases/model/snapshot.sh) of the model bench's block runs at typ of a development run on the tree of commit 2a3a5ff (the sampler and pump cell extracted): `PLOTS=noise make plots` |
| [sampler and pump layout](plots/sspd_cp_layout.png) | the drawn cell (layout/sspd_cp.py, `make layout-plot`) | drawn layout of this tree |
| [the routed logic](plots/nossclk_ctrl_layout.png) | Metal2 to Metal5, vias and TopMetal1 of the flow's GDS (`make pnr-plot`, docs/plots/nossclk_ctrl_layout.py with PNR_GDS) | routed layout of the pnr bench in CI's clean-clone run of commit 9cd783c |

![tuning at typ](plots/tuning_typ.png)
![lock at typ](plots/lock_typ.png)
![phase noise by source](plots/phase_noise.png)
![sampler and pump layout](plots/sspd_cp_layout.png)
![the routed logic](plots/nossclk_ctrl_layout.png)

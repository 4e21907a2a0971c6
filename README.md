# nossclk

nossclk is the transmit clock IP of a 20 Gb/s half-rate serial-link transmitter on IHP SG13G2: a
10 GHz integer-N sub-sampling PLL. The reference runs from 306.25 to 318.75 MHz, N = 32, and the
output from 9.8 to 10.2 GHz. The oscillator is sampled directly by the reference, so no divider
sits in the loop ("A Low Noise Sub-Sampling PLL in Which Divider Noise is Eliminated and PD/CP
Noise is Not Multiplied by N^2", Gao, Klumperink, Bohsali and Nauta, Sections II and III). A
frequency-locked helper loop brings the oscillator in and then rests in its dead zone.

Status: the whole analog loop is transistors of the kit and closes at the typical corner, but its
tail error at typ (4.37 ps) is not yet within the 3 ps of lock_typ. The logic,
the C++ loop model, the drawn sampler and pump cell and the flow are not built yet; they and every
unmet row stand in [signoff/pending](signoff/pending), which CI prints.

## Block diagram

```
 ref_in -> refbuf --ref--+--> sampler (hold on ref rising) -- sp/sn --+--> pump --+
 (50 ohm)                |      ^ tp/tn through source followers       |   ^ pul  |
                         +--> pulser --pul/pulb (tau after the edge) --|---+      v
                         |      ^ t3..t0 (trim), ss_en                 +--> lockcmp --> ss_win
                         |                                                    ctl = lpf (R, C1, C2; hold)
                         +--> pfd_dz (dead zone +-Tref/2) --up/dn--> fll_cp --> ctl
                         |      ^ fb_clk                                      |
                         |   div4_tspc <- div2_cml <- div2_cml <- div2_cml <- tp/tn = vco (b3..b0, ctl) + coil
                         +--> div4_tspc --> clk (fref/4, the logic)            |
                                                           tp/tn --> outbuf --> outp/outn (10 GHz CML)
 bias: constant-gm reference, 50 uA into every block's ib, and vmid
```

The blocks are one SPICE subcircuit a file under [circuits/](circuits/); each header gives the
topology, the reason for each size, the estimated wire loads and the figures it was simulated to.
[circuits/nossclk_analog.spice](circuits/nossclk_analog.spice) wires them. The levels, signs and
loads between blocks are in [docs/interfaces.md](docs/interfaces.md).

## Results

Source: every figure is from the **schematic** (kit devices, junction areas, estimated wire
loads); nothing is drawn or extracted yet, and the model is not built. "Run" names the bench of
`signoff sim signoff/nossclk.toml BENCH --corner C` (schematic) that gave the figure during
development; the signed-off figures are those that CI's `signoff run` prints. Worst corner shown.

| row | limit | figure | source and run | status |
|---|---|---|---|---|
| band_low | at most 9.8 GHz | 9.713 GHz (fast) | schematic, vco at typ/slow/fast | met |
| band_high | at least 10.2 GHz | 10.346 GHz (slow) | schematic, vco at typ/slow/fast | met |
| band_overlap | at least 30 % | 49.4 % (slow) | schematic, vco at typ/slow/fast | met |
| bandwidth | 2 to 5 MHz after trim | none (design aid: 3.1 MHz) | model not built; loop_behavioural.sp is behavioural | pending |
| phase_margin | at least 55 deg | none (design aid: 60 deg) | model not built | pending |
| cold_lock | at most 20 us | none | model and logic not built | pending |
| jitter | at most 1.5 ps rms | none | model not built (a model estimate from .noise and sensitivities is to come) | pending |
| jitter_stretch | at most 1.2 ps rms | none | model not built | stretch |
| lock_typ | at most 3 ps | 4.37 ps (band 7); 0.48 ps in an earlier run at band 8 | schematic, loop at typ as CI runs it; the earlier run used an older bench | pending |
| lock_corners | at most 3 ps, every corner | 7.38 ps (fast); typ 4.37, slow 2.64 ps | schematic, loop at typ, slow and fast as CI runs it | pending |
| helper_dead_zone | 0 pulses | 0 (typ, slow, fast) | schematic, loop as CI runs it | met |
| ref_spur | at most -40 dBc, extracted cell | -21.4 dBc (typ) | schematic, loop at typ | pending |
| power | at most 36 mW at typ | 18.5 mW | schematic, loop at typ as CI runs it | met |
| model_agreement | at most 20 % | none | model not built | pending |
| static_phase_error | -3 to 3 ps, 10 samples | -2.63 to +6.03 ps (slow) | schematic, sspd --samples 10 | pending (slow) |
| duty_cycle | 47 to 53 %, 10 samples | 49.60 to 50.47 % (slow and fast) | schematic, outbuf at the three corners, 10 samples each, ib from the bias block | met |
| duty_cycle_stretch | 49 to 51 % | 49.60 to 50.47 % (slow and fast) | schematic, outbuf, 10 samples a corner | stretch, met |
| logic_bench, logic_cases, logic_reset | | none | logic not built | pending |
| setup/hold slack, derate, route_violations | | none | flow not run | pending |
| sampler_pump_area | reported only | none | cell not drawn | stretch |

The loop closes and holds lock on transistors at typ, but does not yet settle within the 3 ps of
lock_typ in CI's run: from a 4.1 ps preset it swings to -7.5 ps and is still recovering after 60
cycles (docs/notes/loop-typ-excursion.md). An earlier run at band 8 settled from 4.7 ps to under
0.5 ps within 30 cycles ([docs/plots/lock_typ.png](docs/plots/lock_typ.png), schematic, loop at
typ, older bench: the plot's title names that run). Block figures,
loop parameters and the oscillator's tuning are in [docs/datasheet.md](docs/datasheet.md).
Known weaknesses, each with its note in docs/notes/: the -21 dBc reference spur (the sampler's
track/hold load on the tank), the pump's mismatch at slow, and the oscillator's frequency creeping
for tens of ns after start-up, which the loop bench's preset has to allow for.

## Tools this project needs

- `signoff`, the machine's sign-off command: `signoff run signoff/nossclk.toml` judges every row of
  the specification at the typical, slow and fast corners. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the open
  list, signoff/pending; it is not a sign-off.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (models, OSDI devices).
- g++ and make (the C++ measurements), gawk, patch; gnuplot only for `make plots`.

## Set-up and use

On a fresh machine, from the project's root:

    make test              # builds the C++ measurements and runs their tests
    make loop CORNER=typ   # the whole transistor loop at one corner (about 25 minutes)

Other targets: `make blocks CORNER=slow` (every block bench at a corner), `make bench BENCH=vco
CORNER=fast` (one bench), `make loop-behavioural` (the design aid for the loop parameters),
`make signoff` (the whole sign-off), `make plots`. `make model`, `make logic`, `make pnr`,
`make layout`, `make datasheet` and `make sweeps` say that their part is not built yet and fail.
CI is [.ci/run](.ci/run): it installs what it uses, builds, runs `make test`, runs
`signoff run` on every configuration in signoff/, and prints signoff/pending.

## Where things are

| path | what |
|---|---|
| circuits/ | the analog leaf blocks and the analog top (hand-written SPICE) |
| benches/ | one ngspice deck a block; loop.sh and loop.sp (the whole loop); loop_behavioural.sp (design aid) |
| meas/ | the C++ measurements (phase error, spur, duty, pulses, frequency, mean, edges, zero) and their tests |
| signoff/ | nossclk.toml (cells, benches, faults), nossclk.limits.toml (the specification's limits, a locked copy), pending (the open list) |
| tests/faults/ | planted design slips, applied by signoff to a copy |
| tests/cases/ | inputs the tests use |
| docs/ | datasheet, interfaces, notes on each design failure met (docs/notes/), plots |

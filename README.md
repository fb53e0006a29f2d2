# Holvex column readout

Holvex is the column readout of a photo-mechanical terahertz imager on SKY130. Each column reads a single-ended MEMS pixel capacitor (133 fF at a 3 um gap, 200 fF at 2 um) against an on-chip MIM reference and turns the difference into a 512 kHz bitstream. A switched-capacitor front end subtracts the pixel from the reference and stores its own offset, a second-order switched-capacitor delta-sigma modulator follows, and a sinc-cubed decimator by 128 gives a 4 kS/s word. The first integrator's OTA is chopped at half the clock rate, where the read's window and the decimator have a zero, so its offset does not reach the read. The column runs from one supply of 1.62 to 1.98 V over -40 to 125 C.

The front end and modulator are designed after *A 10 Bit Interface Circuit for an Array of Capacitive Transducers* (Vosoughi, sections 2.3 and 4.4 to 4.5).

```
           vrefp vrefn trim_gain trim_offset   vcmi vcm  ibias
              |    |      |          |           |   |     |
          +---v----v------v----------v---+    +--v---v-----v--+
 pixdrv <-+ pixel, Cref and Ctrim drives |    |     bias      +--> ib1 ib2 ib3
          |                              |    +---------------+
 pix   ---> node A --+-- OTA, summing    +--> integrator 1 --> integrator 2 --> comparator --+--> bs
          | node B --+   nodes at vcmi   |       ^ DAC              ^ DAC                    |
          +------------------------------+       +------------------+------------------------+
 clk   ---> clock generator: p1 p1d p2 p2d and complements
 rst   ---> clears both integrators and forces the bit to 0
```

## Results

Every analog figure in the first table is from the schematic (transistors with junction areas and estimated wire loads). The drawn front end's extracted figures follow under "Drawn front end"; nothing is from the model yet. The noise is an estimate from `.noise` in both clock phases (`doc/noise_estimate.rst`), and is reported as one.

The figures are from the CI runs of commits 728856e and a53e939, both `.ci/run` on a clean clone, which gave the same figures and ended in SIGNOFF OPEN with every row met except the ones in `signoff/pending`. The run of a53e939 also judged the decimator's rows and both planted faults. The CI runs of commits d76e499 and 89ec539 gave the same figures again and took 56.3 and 49.6 minutes (see Run times).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| read_typical | 3.0% FS | 0.618% | | | met (judged at tt only) |
| read_linearity | 1.5% FS | 0.0098% | 0.0114% | 0.146% | met |
| fe_phase_margin, worse phase | 55 deg | 85.58 | 83.96 | 86.03 | met |
| fe_inl, best-fit line | 0.1% FS | 0.0119% | 0.0288% | 0.0827% | met |
| int1_phase_margin | 45 deg | 86.68 | 90.63 | 84.42 | met |
| int2_phase_margin | 45 deg | 80.42 | 81.31 | 79.16 | met |
| cm_phase_margin, worst of three OTAs | 45 deg | 63.78 | 64.19 | 64.94 | met |
| zero_offset, 3 sigma of 20 samples | 5% FS | 0.849% | | | met |
| supply_current at 1.8 V, 27 C | 300 uA | 220.6 uA | | | met |
| noise at 125 C, estimate | 12 aF | 11.75 aF | 12.46 aF | 11.19 aF | missed at ss_cold, pending |
| cm_imbalance_noise (own row), at 125 C | 2 aF | 0.005 aF | 0.818 aF | 0.875 aF | met |
| int1_input_cm (own row) | 0.55 V | | 0.464 V | | met |
| int1_tail_headroom (own row) | 0.15 V | 0.798 V | 0.427 V | 1.185 V | met |
| switch_stress (own row) | 2.0 V | | | 1.997 V | met |
| decimator_bench, mismatching words | 0 | 0 | | | met (RTL) |
| decimator_reset, unknown outputs | 0 | 0 | | | met (RTL) |
| decimator setup and hold slack, slow and fast with 5% derate | 0 ns | 1545.6 ns, 0.199 ns | | | met (routed) |
| decimator routing and antenna violations | 0 | 0 | | | met |
| sndr, model, -6 dBFS sine in 2 kHz | 56 dB | 63.78 dB | 64.53 dB | 61.09 dB | met, stretch of 62 dB missed at ff_hot (scratch runs, see below) |
| model_agreement, model part only | 0.5% FS | 0.137% | 0.068% | 0.067% | whole read not run yet, pending |

The read's deviation from the expected density is judged at tt alone. At ss_cold and ff_hot it reads 43.1% and 51.4%, because the MIM reference moves with the corner while the pixel does not, and that offset and gain are trimmed at system level. In the run of a53e939 the planted fault `c2_phases_swapped` was caught by fe_inl (52.0% at tt) and `decimator_width` by the decimator's bench (2 mismatching words).

The model's figures are from scratch runs of `signoff sim signoff/column.toml model_sndr` on commit df845a4, one corner at a time (on the redrawn schematics of commit 3dc8993 tt alone was rerun, 63.79 dB), and the agreement from `make model-linearity` on the same commit against the transistor densities of the CI run of 89ec539. The front end's gain and zero point that the model takes match the fe_transfer figures above (zero points of 164.0, 191.5 and 139.2 fF).

Front-end figures from `fe_transfer` in the same run:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| summing nodes' p1-to-p2 step (mV) | 11.4 | 7.1 | 17.0 |
| p2 output common mode against vcm (mV) | 25.1 | 18.8 | 36.5 |
| zero point (fF) | 164.0 | 191.5 | 139.2 |

### Drawn front end

The front end is drawn as one flat cell (`doc/layout_frontend.rst`, picture in `doc/layout_frontend.png`). From this branch on, `signoff/column.toml` simulates its extraction in every bench, but the whole column has not been run on it yet. The front end's own common-mode loop reads 95.1 and 106.3 deg in cm_loop at tt, with 16.3 and 10.5 dB of loop gain at 1 kHz. The figures below are from `signoff run signoff/frontend.toml` on commit 565f5e1, which ended in SIGNOFF PASS, and from scratch runs of `signoff sim signoff/column.toml BENCH --corner C` on the same layout.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| drc, lvs, pex of the drawn front end | 0 errors, match | pass | | | met |
| fe_phase_margin (`frontend.toml`) | 55 deg | 85.57 | 83.94 | 86.05 | met |
| fe_inl, best-fit line | 0.1% FS | 0.0335% | 0.0737% | 0.1087% | missed at ff_hot, pending |
| noise at 125 C, estimate | 12 aF | 12.54 aF | 13.21 aF | 12.00 aF | missed at tt and ss_cold, pending |
| cm_imbalance_noise (own row), at 125 C | 2 aF | 0.002 aF | 0.816 aF | 0.878 aF | met |
| int1_phase_margin, int2_phase_margin | 45 deg | 86.65, 80.43 | | | met (tt only run) |
| cm_phase_margin, worst of three OTAs | 45 deg | 63.81 | | | met (tt only run) |
| int1_input_cm (own row) | 0.55 V | | 0.466 V | | met |
| int1_tail_headroom (own row) | 0.15 V | 0.772 V | 0.424 V | | met (ff_hot not run) |
| planted fault `c2b_unit_on_vss` | caught | caught by lvs | | | met |

The extraction adds about 136 fF of wiring to each summing node and 354 to 374 fF to each output, against 5 fF and 10 fF estimated on the schematic (`doc/layout_frontend.rst`). The misses and the layout attempts behind them are in `doc/failures/fe_linearity.rst` and `doc/failures/noise.rst`.

Block benches, from `make blocks` and scratch `signoff sim` runs at the crossings (details in `doc/block_benches.rst`). Each figure was recorded in the commit named, and the block's netlist has not changed since, device for device:

| bench | figure | budget | result | run |
|---|---|---|---|---|
| switch_ron | on-resistance ratio from 0.3 to 1.5 V at ss_cold | 2 | 1.19 (378 to 450 ohm) | scratch run recorded in f939150 |
| switch_ron | the same at ss_cold_cap_low | 2 | 1.40 (439 to 614 ohm) | scratch run of 0d6a977 |
| switch_stress | largest device voltage over a cycle at ff_hot | 2.0 V | 1.997 V | CI run of a53e939 |
| clockgen_timing | non-overlap and delay at ff_hot | 5 ns, 2 ns | 21.7 ns, 5.4 ns | `make blocks` recorded in e940a85 |
| comparator_resolve | 1 mV decision at ss_cold | 100 ns | 7.7 ns, no wrong decision | `make blocks` recorded in e940a85 |
| fe_inl_low_supply_hot (own row) | fe_inl at ff_hot_low_supply | 0.1% FS | 0.0327% | scratch run of 0d6a977 |
| `make scaling` | integrator peaks at u = 0.75, density at ff_hot | 0.3 V, 0.85 | 0.284 V and 0.184 V, 0.838 | `make scaling` on 89ec539 |

### Run times

| CI run | read scheduling | spec checks | planted faults | wall time |
|---|---|---|---|---|
| commit 728856e | fifteen gaps at once | 3498 s | 253 s | 62.6 min |
| commit a53e939 | three gaps at a time at each corner | 3444 s | 266 s | 61.9 min |
| commit d76e499 | five gaps at a time over all corners, `signoff run -j 6` | 3039 s | 332 s | 56.3 min |
| commit 89ec539 | the same | 2729 s | 241 s | 49.6 min |

CI misses the 45 minutes that we aim at. One gap of the read takes about 10.5 minutes of CPU at tt and ff_hot and 18.5 at ss_cold on an idle core, so the fifteen gaps need about 200 minutes of CPU and the other benches about 100 more. Eight busy cores run each simulation about 1.3 times slower than one (a 30-cycle copy of a gap took 64 s alone and 79 to 92 s with eight copies at once), and more simulations than cores slow them further: with fifteen gaps at once each tt gap took about 21 minutes of CPU. In the run of d76e499 the ss_cold gaps, the longest, happened to take their slots last, so the read ended with four ss_cold gaps alone; in the run of 89ec539 they ran earlier. The analysis is in the note on simulation time (`doc/failures/simulation_time.rst`).

Wall and CPU time of each bench at one corner, measured with `signoff sim signoff/column.toml BENCH --corner C`, one bench at a time:

| bench | corner | wall | CPU | run |
|---|---|---|---|---|
| column_read (five gaps) | tt | 10 min 49 s | 52 min 47 s | commit 0d6a977 |
| fe_transfer (nine pixel values) | ff_hot | 2 min 54 s | 2 min 54 s | commit 0d6a977 |
| cm_loop | ff_hot | | 1 min 44 s | commit 0d6a977 |
| column_offset (20 samples) | tt | | 20 min 4 s | commit 0d6a977 |
| fe_noise | ss_cold | | 50 s | commit 0d6a977 |
| model_sndr, its block runs and fe_noise | tt | | 3 min 43 s | commit df845a4 |
| decimator_flow | | 3 min 14 s | 3 min 12 s | commit e9dd236, while a CI run shared the machine |

## Build and test

The project needs ngspice 45, xschem, Icarus Verilog, OpenROAD with Yosys, KLayout, Magic, netgen and the stock flow in `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command `signoff`, which is installed on the build machine. `signoff run` judges every configuration in `signoff/` against the locked limits. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

On a fresh machine with those tools, two commands do everything from a clean clone. Each installs numpy and pytest where they are missing and netlists the schematics first.

```
make read     # the column's main job: a read of the five pixel gaps at tt, printing each density against the expected one
make check    # the tests: unit tests, then signoff run on every configuration (what .ci/run calls)
```

| command | does |
|---|---|
| `make read` | the column read at tt, five gaps at once (10 min 49 s of wall time on an idle machine, commit 0d6a977) |
| `make check` | the test command: netlists every schematic, runs the unit tests, prints `signoff/pending` and runs `signoff run` on every configuration at once |
| `.ci/run` | what CI runs: installs make, pytest and numpy where missing, checks the tools, then `make check` |
| `make figures` | the datasheet's plots from the last `make signoff` run (`RUN=` names another run folder) |
| `make netlist` | netlists `xschem/*.sch` into `build/xschem/` |
| `make test` | unit tests of the measurement code in `python/holvex` |
| `make scaling` | the difference-equation run that sets the loop scaling and the expected densities |
| `make blocks` | block benches outside CI, recorded in `doc/block_benches.rst` |
| `make model-static`, `make model-linearity` | the modulator model from each corner's block runs: its densities at the read's five gaps, and its full linearity, recorded in `doc/model.rst` |
| `make decimator`, `make decimator-flow` | the decimator's lint and RTL benches, and its routed flow |
| `make layout` | draws the front end as one flat cell, with Magic and KLayout DRC and netgen LVS against its netlist without wire loads |
| `make layout-gds` | draws the front end only, for signoff (`make signoff` runs it) |
| `make doc/layout_frontend.png` | the picture of the front-end layout |
| `make layout-switch`, `make layout-ota`, `make layout-mim` | draws `switch_boot`, the OTA and the MIM arrays alone, with Magic and KLayout DRC and netgen LVS |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, recorded in `doc/block_benches.rst` |
| `signoff sim signoff/column.toml BENCH --corner C` | one bench at one corner while designing |

## Sources

```
xschem/          leaf schematics and symbols: ota, switch_boot, frontend, integrator1, integrator2, comparator, clockgen, bias
spice/column.spice   the column subcircuit, with its logic in sky130_fd_sc_hd cells
benches/         ngspice decks and command benches, one a bench; blocks.toml for the block benches and crossings
python/holvex/   measurements: windowed density, fits, loop gain, noise, SNDR and code error, the difference equation, the model's fits and runner
tests/           unit tests; tests/cases/ holds the inputs that the tests write themselves, tests/faults/ the planted faults
signoff/         column.toml and frontend.toml, their locked limits and the pending list
model/           the real-number model of the front end and modulator, and its testbench
rtl/             the sinc-cubed decimator
verif/           the decimator's self-checking bench, driven by the model, and its reset test, with their Icarus scripts
flow/            the decimator's OpenROAD flow script, configuration and constraints
layout/          Magic scripts of the front end and its parts, their checks and the layout picture
doc/             design review table, block bench results, noise method, design failure notes
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog and digital supply |
| clk | in | CMOS, 512 kHz | p1 follows clk high, p2 follows clk low |
| rst | in | CMOS | high clears both integrators and forces the bit to 0 |
| vrefp, vrefn | in | 1.55 V, 0.15 V | DAC references and excitation low level |
| vcmi | in | 0.45 V | OTA input common mode |
| vcm | in | 0.75 V | OTA output common mode, Ctrim's rest level |
| ibias | in | 10 uA into the pin | bias current |
| trim_gain | in | nominally vrefp | excitation high level, gain trim |
| trim_offset | in | nominally vcm | Ctrim's step level, offset trim |
| pix | in | virtual ground near vcmi | pixel sense plate |
| pixdrv | out | vrefn to trim_gain | pixel drive plate |
| bs | out | CMOS | bitstream, stable across the rising edge of clk |

## Open items

- The noise estimate misses its limit at ss_cold (see the table). Four recorded attempts and their analysis are in `doc/failures/noise.rst`.
- CI takes about an hour, over the 45 minutes aimed at (see Run times).
- The front end is drawn as one flat cell (`make layout`, `doc/layout_frontend.rst`) and signed off alone in `signoff/frontend.toml`, and every column bench now simulates its extraction. The extraction puts about 122 fF of wiring on pix and 145 fF on sumb, where the schematic estimated 5 fF each, so the noise estimate now misses at tt too and fe_inl misses at ff_hot by 0.009% (see the failure notes on noise and on front-end linearity). The whole column, the column read and the CI run time have not been run on the extracted front end yet.
- The model's rows are not yet judged in a CI run. `sndr` and the planted fault `int2_dac_polarity` come from `signoff sim` runs of `model_sndr` (the fault on a patched copy, at tt and ff_hot, where the SNDR fell to -11.84 and -7.59 dB), and `model_agreement` from the model's densities of `make model-linearity` against the transistor densities of the CI run of 89ec539, not from a whole `column_read` (`doc/model.rst`).
- The model's block runs take about 4 minutes of CPU per corner in `model_sndr` and about 2.6 in `column_read`, most of it the integrators' transient and fe_noise.
- At ss_cold both integrators' outputs part during the reset (70 mV on integrator 1 after three cycles, 130 mV after eight), where at tt they stay together. It was seen in the model's block runs and not looked into (`doc/model.rst`).

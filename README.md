# Holvex column readout

Holvex is the column readout of a photo-mechanical terahertz imager on SKY130. Each column reads a single-ended MEMS pixel capacitor (133 fF at a 3 um gap, 200 fF at 2 um) against an on-chip MIM reference and turns the difference into a 512 kHz bitstream. A switched-capacitor front end subtracts the pixel from the reference and stores its own offset, a second-order switched-capacitor delta-sigma modulator follows, and a sinc-cubed decimator by 128 gives a 4 kS/s word. The first integrator's OTA is chopped at half the clock rate, where the read's window and the decimator have a zero, so its offset does not reach the read. The column runs from one supply of 1.62 to 1.98 V over -40 to 125 C.

The datasheet, with the pin table, the electrical table at each corner and the main curves, is `doc/datasheet.md`.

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

Each figure below names its run. "CI run" means the run of `.ci/run` on a clean clone of commit 2f674f0 (87.2 minutes of wall time, exit 0), which ended in SIGNOFF OPEN for the column, with only the rows of `signoff/pending` open, and SIGNOFF PASS for `frontend.toml`. A second run on a clean clone of commit 367be7f, which adds documents and a refactor of `benches/frozen.py` that writes the same decks, gave every figure of the column's table unchanged and the same verdicts, in 56.4 minutes of wall time and 367 minutes of CPU on an otherwise idle machine, and a third on commit 2cde03c (one reader of a rawfile row for `benches/frozen.py`) gave them again in 56.3 minutes and 367 minutes of CPU; this revision changes documents only after it. "Extracted" means the column with the drawn front end's extraction (capacitance only) and every other block from its schematic; signoff's own table calls these rows "on the schematic", because the configuration is of kind models. The front end carries the common-mode loop of attempt 7 of the note on the front end's common-mode loop. The noise is an estimate from `.noise` in both clock phases (`doc/noise_estimate.rst`), and the SNDR comes from the modulator model with parameters from block runs at the same corner (`doc/model.rst`).

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| read_typical | 3.0% FS | 6.70% | | | extracted, CI run | missed, pending (`tool:` row: the kit's MIM extraction; 2.70% on the stand-in, `make capm-shield` on commit ed68291) |
| read_linearity | 1.5% FS | 0.373% | 0.0752% | 0.4052% | extracted, CI run | met |
| model_agreement | 0.5% FS | 0.338% | 0.208% | 0.324% | extracted, CI run | met |
| fe_phase_margin, worse phase | 55 deg | 85.22 | 83.07 | 85.77 | extracted, CI run | met |
| fe_inl, best-fit line | 0.1% FS | 0.0212% | 0.0096% | 0.0816% | extracted, CI run | met |
| fe_cm_gain_1khz (own row), front end's common-mode loop in p2 | 40 dB | 32.2 dB | 32.4 dB | 30.1 dB | extracted, CI run | missed, pending |
| fe_cm_unity_gain (own row), the same loop | 2 MHz | 3.24 MHz | 3.58 MHz | 2.67 MHz | extracted, CI run | met |
| int1_phase_margin | 45 deg | 86.54 | 90.23 | 84.41 | extracted, CI run | met |
| int2_phase_margin | 45 deg | 81.02 | 81.98 | 79.77 | extracted, CI run | met |
| cm_phase_margin, worst of three OTAs | 45 deg | 49.67 | 52.03 | 49.06 | extracted, CI run (integrator 1 in p1) | met |
| zero_offset, 3 sigma of 20 samples | 5% FS | 5.50% (band from 4.48%) | | | extracted, CI run | missed, pending (`tool:` row: the kit's MIM extraction; 2.93% on the stand-in, `make capm-shield` on commit ed68291) |
| supply_current at 1.8 V, 27 C | 300 uA | 221.4 uA | | | extracted, CI run | met |
| noise at 125 C, estimate, worst of 133, 167 and 200 fF | 12 aF | 14.09 aF | 14.78 aF | 13.42 aF | extracted, CI run | missed, pending |
| cm_imbalance_noise (own row), at 125 C, worst pixel | 2 aF | 0.66 aF | 1.19 aF | 1.30 aF | extracted, CI run | met |
| int1_input_cm (own row) | 0.55 V | | 0.472 V | | extracted, CI run | met |
| int1_tail_headroom (own row) | 0.15 V | 0.783 V | 0.414 V | 1.172 V | extracted, CI run | met |
| switch_stress (own row), at -40 and 125 C, closing across 1.55 V and with equal sides | 2.0 V | | | 2.0809 V (-40 C), 2.0587 V (125 C) | schematic (switch alone), CI run | missed, pending |
| sndr, -6 dBFS sine in 2 kHz, decimated words | 56 dB | 62.17 dB | 63.07 dB | 59.6 dB | model, CI run | met; stretch of 62 dB missed at ff_hot |
| decimator_bench, mismatching words | 0 | 0 | | | RTL, driven by the model, CI run | met |
| decimator_reset, unknown outputs | 0 | 0 | | | RTL, CI run | met |
| decimator setup and hold slack, slow and fast with 5% derate | 0 ns | 1545.6 ns, 0.199 ns | | | routed, CI run | met |
| decimator routing and antenna violations | 0 | 0 | | | routed, CI run | met |
| drc, lvs and pex of the drawn front end (`frontend.toml`) | 0 errors, match | pass, 59269 um2, 2304 fF of wiring | | | layout, CI run | met |

The read's deviation from the expected density is judged at tt alone. At ss_cold and ff_hot it reads 47.8% and 43.3% (CI run), because the MIM reference moves with the corner while the pixel does not, and that offset and gain are trimmed at system level. In the CI run `int2_dac_polarity` was caught by sndr (-14.24 to -10.03 dB), `decimator_width` by the decimator's bench (2 mismatching words), `c2_phases_swapped`, a slip in the layout script, by fe_inl (3.65 to 57.03%, the worst at ss_cold), and `c2b_unit_on_vss` by LVS of the drawn front end in `frontend.toml`.

read_typical and zero_offset miss on signoff's extraction because the kit's Magic deck orders the MIM plane above metal5, so it couples every MIM unit's top-plate metal4 to its bottom plate through the capm plate that shields them in silicon. That adds to Cref against the external pixel. `make capm-shield` is the stand-in: the same layout extracted with a run-time copy of the deck whose plane order puts capm between metal3 and metal4, then the same benches at tt. On commit ed68291 (this revision's circuit and layout) it gives a zero point of 165.25 fF (167.53 fF on the kit's extraction, 164.0 fF on the schematic), read_typical 2.70%, read_linearity 0.049%, model_agreement 0.039% and zero_offset 2.93% at 3 sigma (band from 0.44%), in 21 min 25 s of wall time and 97 minutes of CPU (`doc/failures/mim_top_plate.rst`).

On the schematic front end, in the CI run of commit 89ec539, the rows that the extraction misses read: read_typical 0.618%, fe_inl 0.0119, 0.0288 and 0.0827%, zero_offset 0.849% and noise 11.75, 12.46 and 11.19 aF.

Front-end figures from `fe_transfer` in the CI run (extracted), with the spread of the summing nodes' step over the nine pixel values before the common-mode loop of attempt 7 (scratch runs of 79d5272):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain (mV/fF) | 4.608 | 3.970 | 5.376 |
| zero point (fF) | 167.53 | 195.08 | 142.70 |
| summing nodes' p1-to-p2 step (mV) | 4.58 | 2.11 | 6.64 |
| p2 output common mode against vcm (mV) | 16.86 | 14.88 | 23.01 |
| spread of that step over the nine pixels (mV) | 1.08 | 0.75 | 1.73 |
| the same before the change, commit 79d5272 (mV) | 2.17 | 1.43 | 4.68 |

The extraction adds 108.0 and 108.6 fF of wiring to the summing nodes and 276 to 298 fF to each output, against 5 fF and 10 fF estimated on the schematic (`doc/layout_frontend.rst`).

Block benches, from `make blocks` and scratch `signoff sim` runs at the crossings (details in `doc/block_benches.rst` and, for fe_inl, the note on front-end linearity). Each figure was recorded in the commit named, and the block's netlist has not changed since, device for device, except the front end's rows, which name their runs:

| bench | figure | budget | result | run |
|---|---|---|---|---|
| switch_ron | on-resistance ratio from 0.3 to 1.5 V at ss_cold | 2 | 1.19 (378 to 450 ohm) | scratch run recorded in f939150 |
| switch_ron | the same at ss_cold_cap_low | 2 | 1.40 (439 to 614 ohm) | scratch run of 0d6a977 |
| switch_stress | largest device voltage over a cycle at ff_hot, -40 and 125 C, closing across 1.55 V and with equal sides | 2.0 V | 2.0809 V (-40 C), 2.0587 V (125 C), missed | CI run (cell of 79d5272) |
| switch_closing | largest voltage that a switch_boot of the column closes across | | 1.52 V at ff_hot (integrator 2's DAC short) | scratch run recorded in d48838a |
| clockgen_timing | non-overlap and delay at ff_hot | 5 ns, 2 ns | 21.7 ns, 5.4 ns | `make blocks` recorded in e940a85 |
| comparator_resolve | 1 mV decision at ss_cold | 100 ns | 7.7 ns, no wrong decision | `make blocks` recorded in e940a85 |
| fe_inl_low_supply_hot (own row) | fe_inl at ff_hot_low_supply | 0.1% FS | 0.0171% | scratch run of this revision (0.0534% on 3595ac9's front end) |
| fe_inl_slow_hot (own row) | fe_inl at ss_hot_high_supply (slow, 125 C, 1.98 V, low MIM), the worst crossing found | 0.1% FS | 0.1038%, missed, pending | scratch run of this revision |
| `make scaling` | integrator peaks at u = 0.75, density at ff_hot | 0.3 V, 0.85 | 0.284 V and 0.184 V, 0.838 | `make scaling` on 89ec539 |

### Run times

| CI run | read scheduling | spec checks | planted faults | wall time |
|---|---|---|---|---|
| commit 728856e | fifteen gaps at once | 3498 s | 253 s | 62.6 min |
| commit a53e939 | three gaps at a time at each corner | 3444 s | 266 s | 61.9 min |
| commit d76e499 | five gaps at a time over all corners, `signoff run -j 6` | 3039 s | 332 s | 56.3 min |
| commit 89ec539 | the same | 2729 s | 241 s | 49.6 min |
| commit 7fdc028 | a slot for each core, slow corner first; extracted front end, model benches, `frontend.toml` beside the column | 3701 s | 571 s | 71.3 min, SIGNOFF FAIL |
| commit ddd72e3 | the same (landing run) | | | 78.3 min |
| commit 821d815 | the same, MIM units with 15% contact strips | 3093 s | 594 s | 61.6 min, SIGNOFF OPEN |
| the stronger common-mode loop merged, not kept | the same, with the common-mode loop change and the resized switch | | | stopped after 53 min, with the five ss_cold gaps still running at 23 to 50 min of CPU each |
| commit 2f674f0 | the same, common-mode loop of attempt 7 | 4616 s | 604 s | 87.2 min, SIGNOFF OPEN; scratch simulations of 130 to 150 CPU-minutes shared the machine |
| commit 367be7f | the same, idle machine | 2816 s | 561 s | 56.4 min, 363 min user and 3.5 min system CPU (bash `time` around `.ci/run`), SIGNOFF OPEN |
| commit 2cde03c | the same, idle machine | 2821 s | 548 s | 56.3 min, 364 min user and 3.5 min system CPU, SIGNOFF OPEN, the same figures |

CI misses the 45 minutes that we aim at, and stays under the 90 minutes that the column's read allows; the last landed run before this revision took 63.8 minutes of wall time and about 402 minutes of CPU (commit 79d5272), and the bench changes since add a longer `fe_noise` (about 9 CPU-minutes a corner) and `switch_stress` (about 5 CPU-minutes a temperature). One gap of the read takes about 10.5 minutes of CPU at tt and ff_hot and 18.5 at ss_cold on an idle core, so the fifteen gaps need about 200 minutes of CPU and the other benches about 100 more. Eight busy cores run each simulation about 1.3 times slower than one (a 30-cycle copy of a gap took 64 s alone and 79 to 92 s with eight copies at once), and more simulations than cores slow them further: with fifteen gaps at once each tt gap took about 21 minutes of CPU. In the run of d76e499 the ss_cold gaps, the longest, happened to take their slots last, so the read ended with four ss_cold gaps alone; in the run of 89ec539 they ran earlier. The run of 7fdc028 was the first on the extracted front end, which costs about a third more CPU in each gap (a 40-cycle copy of a tt gap: 74297 Newton iterations and 141 s against 70002 and 105 s), and it added the model's block runs and `frontend.toml`; by the elapsed times seen during the run, tt and ss_cold gaps took 20 to 30 minutes each. The run of 821d815 took 61.6 minutes with the same scheduling; by the CPU each gap needs on an idle core (about 14 minutes at tt and ff_hot and 24 at ss_cold with the extracted front end), the read alone is about 260 minutes of CPU and the other benches about 100 more, so eight cores can't finish it in 45 minutes. Gear integration (twice the timepoints) was tried and rejected; merging the extraction's parallel fingers saved about 15% in a scratch netlist but would replace signoff's extraction, and was not taken. The analysis is in the note on simulation time (`doc/failures/simulation_time.rst`).

The run of 2f674f0 is the first on the common-mode loop of attempt 7. While its spec checks ran, the machine also ran the scratch decks of the attempts on fe_inl_slow_hot and of the switch candidate (about 130 to 150 minutes of CPU, on one to six cores beside the run's own eight jobs), so its 87.2 minutes are an upper bound; its CPU time was not measured. The run of 367be7f, with nothing else on the machine, took 56.4 minutes of wall time and 367 minutes of CPU. On the slower machine of the session before, `make read` on a clean clone of commit 3595ac9 took 68 min 12 s of wall time and 286 minutes of CPU, about 57 minutes a gap at tt, while two other jobs held about four of its eight cores.

Wall and CPU time of each bench at one corner, measured with `signoff sim signoff/column.toml BENCH --corner C`, one bench at a time:

| bench | corner | wall | CPU | run |
|---|---|---|---|---|
| column_read (five gaps) | tt | 10 min 49 s | 52 min 47 s | commit 0d6a977 |
| fe_transfer (nine pixel values) | ff_hot | 2 min 54 s | 2 min 54 s | commit 0d6a977 |
| cm_loop | ff_hot | | 1 min 44 s | commit 0d6a977 |
| column_offset (20 samples) | tt | | 20 min 4 s | commit 0d6a977 |
| fe_noise (three pixels, integrator 1's OTA counted) | ss_cold | | 9.1 min | commit d48838a, before it was committed |
| model_sndr, its block runs and fe_noise | tt | | 3 min 43 s | commit df845a4 |
| decimator_flow | | 3 min 14 s | 3 min 12 s | commit e9dd236, while a CI run shared the machine |
| column_read (five gaps, `make read`) | tt | 68 min 12 s | 286 min | commit 3595ac9, on the slower machine with two other jobs |
| column_read (five gaps, `make read`) | tt | 66 min 59 s | 229 min | this revision, on the slower machine with other jobs |
| model_sndr (`-j 2`) | ff_hot | 17 min 50 s | | this revision, on the slower machine with a read beside it; an earlier run under a heavier load hit the bench's 30-minute limit |
| cm_loop | ff_hot | 3 min 45 s | 7 min 1 s | commit 3595ac9, on the slower machine |
| column_offset (20 samples, `-j 2`) | tt | 57 min 40 s | 103 min 14 s | this revision, on the slower machine with other jobs |
| cold_start (three corners, `-j 2`) | all | 21 min 30 s | 29 min 9 s | this revision, on the slower machine with other jobs |

## Build and test

The project needs ngspice 45, xschem, Icarus Verilog, OpenROAD with Yosys, KLayout, Magic, netgen and the stock flow in `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command `signoff`, which is installed on the build machine. `signoff run` judges every configuration in `signoff/` against the locked limits. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

On a fresh machine with those tools, two commands do everything from a clean clone. Each installs numpy and pytest where they are missing and netlists the schematics first.

```
make read     # the column's main job: a read of the five pixel gaps at tt, printing each density against the expected one
make check    # the tests: unit tests, then signoff run on every configuration (what .ci/run calls)
```

| command | does |
|---|---|
| `make read` | the column read at tt, five gaps at once; it prints every row's figure, names the rows that miss and fails only when the read could not run (66 min 59 s of wall time and 229 minutes of CPU on this revision's extracted front end, from a clean clone, on a machine about 2.5 times slower than that of the CI runs and shared with other jobs; 68 min 12 s and 286 minutes on the front end of commit 3595ac9 under a heavier load; 10 min 49 s on an idle machine with the schematic front end, commit 0d6a977) |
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
| `make capm-shield` | the stand-in for the kit's MIM extraction: the front end extracted again with capm shielding metal4 from metal3, then fe_transfer, the 20-sample zero offset and the read at tt on it (`doc/failures/mim_top_plate.rst`) |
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
doc/             datasheet and its plots, design review table, block bench results, noise method, model note, layout notes, design failure notes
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

- The front end's common-mode loop misses fe_cm_gain_1khz in p2 (30.1 to 32.4 dB at 1 kHz against 40 dB) and meets fe_cm_unity_gain (2.67 to 3.58 MHz). This revision carries attempt 7 of `doc/failures/fe_cm_loop.rst`: 24 load units between the outputs and 12 from each output to vss, 30 fF sense capacitors and an 8/0.5 um CMFB pair. Its reads in the CI run meet read_linearity and model_agreement at every corner (0.373, 0.075 and 0.405%; 0.338, 0.208 and 0.324%), with less room than the previous front end had at tt (0.0149% and 0.079%), because the transistors' read bends at one point, the fourth at tt and the second at ff_hot. On the extraction with capm as a shield the tt read is straight (0.049%, `make capm-shield`), so the bend comes with the kit's MIM couplings; it was not traced further (review findings 25 and 31). Seven attempts are recorded; the bench's probe caps the figure at 1 kHz by the couplings onto cms that it can't break.
- With integrator 1's OTA counted and three pixels, the noise estimate misses at every corner (13.42 to 14.78 aF in the CI run); thirteen attempts are recorded in `doc/failures/noise.rst`.
- `switch_boot` passes 2.0 V when it closes across the 1.55 V of integrator 2's DAC short (2.0809 V at -40 C, CI run). A candidate cell reached 1.9924 V, but drawn into the front end it stalled at turn-on at tt and ss_cold, because its short M9 wins the fight against M11 and M12 that pulls the gate driver's node down; a variant with M9 at 0.5 um meets the row (1.9965 V) and fe_inl at the three corners, but turns on ten times slower than the built cell at ss_cold and misses the whole read there (read_linearity 9.64%, model_agreement 9.97%, scratch run), so it was not built (`doc/failures/switch_boot_stress.rst`).
- read_typical (6.70%) and zero_offset (5.50%, CI run) miss on signoff's extraction, which counts a coupling through each MIM unit's capm plate that the silicon does not have; they stand in `signoff/pending` as `tool:` rows, and the stand-in `make capm-shield` meets both at tt (2.70% and 2.93% on commit ed68291). No MIM unit was resized against the artefact (`doc/failures/mim_top_plate.rst`).
- fe_inl is met at the three corners with the common-mode loop of attempt 7 (0.0816% at ff_hot, where the previous loop gave 0.1205%), but misses at the crossing of slow transistors, 125 C, 1.98 V and low MIM (0.1038%), which is kept as the own row fe_inl_slow_hot of `benches/blocks.toml` and listed. There the NMOS cascode at side A's low end has 0.16 V across it and the OTA's gain falls to about 340; three recorded attempts on its bias diode M5 trade that headroom against the CMFB sinks, and the one that met every hot crossing left ff_hot at 0.0980%, so it was not built (`doc/failures/fe_linearity.rst`).
- Before the MIM fix, the 200 fF point at ss_cold locked into an alternating bit pattern that integrator 1's chopper at fs/2 turns into offset. With the fix the five read points lie off that pattern, but a pixel within a few femtofarads of a corner's zero point can still lock; no read has been made there (`doc/failures/extracted_read.rst`).
- CI took 56.3 minutes of wall time and 367 minutes of CPU in its last run (commit 2cde03c, idle machine), over the 45 minutes aimed at and under the 90 minutes allowed; the run of 2f674f0 took 87.2 minutes with scratch simulations beside it (see Run times). The read alone needs about 260 minutes of CPU on eight cores; reaching 45 minutes needs fewer transistors switching at each clock edge, in practice a leaner bootstrapped switch, which has not been tried (note on simulation time).
- The SNDR's stretch of 62 dB is missed at ff_hot (59.6 dB; 62.17 dB at tt and 63.07 dB at ss_cold, CI run).
- At ss_cold both integrators' outputs part during the reset (70 mV on integrator 1 after three cycles, 130 mV after eight), where at tt they stay together. It was seen in the model's block runs and not looked into (`doc/model.rst`).

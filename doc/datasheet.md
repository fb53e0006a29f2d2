# Holvex column readout

Holvex reads one column of a photo-mechanical terahertz imager on SKY130. The pixel is a MEMS parallel-plate capacitor whose gap moves with absorbed power, 200 fF at 2 um and 133 fF at 3 um, and full scale is that 67 fF span. The column turns the pixel into a 512 kHz bitstream and a 4 kS/s word, from one supply of 1.62 to 1.98 V over -40 to 125 C.

```
           vrefp vrefn trim_gain trim_offset   vcmi vcm  ibias
              |    |      |          |           |   |     |
          +---v----v------v----------v---+    +--v---v-----v--+
 pixdrv <-+ pixel, Cref and Ctrim drives |    |     bias      +--> ib1 ib2 ib3
          |                              |    +---------------+
 pix   ---> node A --+-- OTA, summing    +--> integrator 1 --> integrator 2 --> comparator --+--> bs --> decimator --> word, valid
          | node B --+   nodes at vcmi   |       ^ DAC              ^ DAC                    |
          +------------------------------+       +------------------+------------------------+
 clk   ---> clock generator: p1 p1d p2 p2d and complements
 rst   ---> clears both integrators and forces the bit to 0
```

## Design

The front end subtracts the pixel from an on-chip MIM reference. In p1 its OTA stores its own offset on the feedback capacitors C2 while the pixel's drive plate sits at `vrefn`. In p2 the drive plate steps up by Vx = `trim_gain` - `vrefn` = 1.4 V and the reference's drive steps down by the same amount, so summing node A receives Vx (Cpix - Cref). A switched-capacitor common-mode loop senses both summing nodes and holds their common mode near `vcmi`. Its sense and refresh capacitors are 30 fF each. The output load is split into 24 MIM units between the outputs and 12 from each output to vss, so the common mode sees a fifth of the load that the signal sees. In p2 the loop has 30 to 32 dB of gain at 1 kHz and a unity gain of 2.7 to 3.6 MHz (`cm_loop`, extracted), and the nodes' step between the phases moves by 0.75 to 1.73 mV over the pixel range (`fe_transfer`, the most at ff_hot). Side A of the output carries the signal and side B stays near `vcm`.

A second-order switched-capacitor delta-sigma modulator follows. Integrator 1 samples the front end in p2 and integrates with its DAC charge in p1; integrator 2 does the same with integrator 1's output, and a StrongARM comparator decides during p2. Integrator 1's OTA is chopped at half the clock rate, where both the read's triangular window and the decimator have a zero, so its offset does not reach the output. The decimator is a sinc-cubed filter by 128 with 22-bit words.

Every switch whose terminals pass mid-rail levels at the slow corner is a bootstrapped constant-Vgs switch, because a transmission gate at 1.62 V and -40 C has a dead band from about 0.7 to 1.1 V. The front end, its OTA and its MIM array are drawn in Magic; the rest of the column is schematic.

## Operation

With `trim_gain` tied to `vrefp` and `trim_offset` to `vcm`, the read is ratiometric to the reference pair. The bitstream density rises linearly with the pixel. At tt the five static points of the read fall on the expected line within the figures below; at the slow and fast corners the MIM reference moves by about 15% while the pixel does not, which shifts the line's offset and gain. That shift is trimmed at system level through `trim_gain` and `trim_offset`.

`rst` is held high for four clock cycles after the supply settles, and the bitstream is read from the eighth cycle after it falls. A density is the triangular-window average of 255 bits. A word is 2^21 times the density of ones weighted by the decimator's sinc-cubed response, which spans 382 bits. Words come at 4 kS/s with a one-cycle `valid` strobe.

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
| word[21:0], valid | out | CMOS, decimator | 4 kS/s word and its strobe |

## Electrical characteristics

Corners: tt is 1.8 V and 27 C; ss_cold is 1.62 V and -40 C with resistors and capacitors high; ff_hot is 1.98 V and 125 C with both low. Noise rows are at 125 C. The source column says whether a figure comes from the schematic (transistors with estimated wire loads), the extracted layout or the model.

Every figure comes from the CI run of commit 2f674f0 (`.ci/run` on a clean clone; the runs of 367be7f and 2cde03c gave the same figures), whose circuit and layout this revision keeps, except the stand-in figures with capm as a shield (`make capm-shield` on commit ed68291). Rows marked "missed" stand in the project's pending list.

| parameter | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| supply | | 1.8 V | 1.62 V | 1.98 V | |
| supply current, converting | 300 uA at tt | 221.4 uA | | | extracted |
| read deviation from the expected density, no fit | 3% FS at tt | 6.70% (missed; 2.70% with capm as a shield) | 47.8% | 43.3% | extracted |
| read linearity, end-point fit | 1.5% FS | 0.373% | 0.075% | 0.405% | extracted |
| front-end linearity, best-fit line | 0.1% FS | 0.021% | 0.010% | 0.082% | extracted |
| front-end gain | | 4.61 mV/fF | 3.97 mV/fF | 5.38 mV/fF | extracted |
| front-end zero point | | 167.5 fF | 195.1 fF | 142.7 fF | extracted |
| zero-scale offset, 20 samples | 5% FS at 3 sigma | 5.50% (missed; 2.93% with capm as a shield) | | | extracted |
| input-referred noise at 125 C, 2 kHz band, estimate, worst of 133, 167 and 200 fF | 12 aF rms | 14.09 aF (missed) | 14.78 aF (missed) | 13.42 aF (missed) | extracted |
| SNDR, -6 dBFS sine near 250 Hz, 2 kHz band | 56 dB | 62.2 dB | 63.1 dB | 59.6 dB | model |
| front-end loop phase margin | 55 deg | 85.2 | 83.1 | 85.8 | extracted |
| integrator 1, 2 phase margin | 45 deg | 86.5, 81.0 | 90.2, 82.0 | 84.4, 79.8 | extracted |
| common-mode loops, worst phase margin | 45 deg | 49.7 | 52.0 | 49.1 | extracted |
| front end's common-mode loop in p2, gain at 1 kHz and unity gain | 40 dB, 2 MHz | 32.2 dB (missed), 3.24 MHz | 32.4 dB (missed), 3.58 MHz | 30.1 dB (missed), 2.67 MHz | extracted |
| largest device voltage in switch_boot, closing across 1.55 V, -40 and 125 C | 2.0 V | | | 2.081 V, 2.059 V (missed) | schematic |
| decimator setup, hold slack (slow and fast, 5% derate) | 0 ns | 1545.6 ns, 0.199 ns | | | routed |
| drawn front end | | 338.6 x 175.0 um (59269 um2), 2304 fF of extracted wiring | | | layout |

The read's deviation at ss_cold and ff_hot is judged at tt only, since the MIM reference moves with the corner and the pixel does not; the trim pins take it out at system level.

## Curves

The column's transfer at the five read points, and the front end's residual from its best-fit line over nine pixel values, both on the extracted front end (`make figures RUN=` the run folder of the CI run of commit 2f674f0):

![transfer](transfer.png)

The noise estimate by source, from `.noise` in each clock phase at 125 C (method in the noise-estimate note):

![noise terms](noise_terms.png)

The spectrum of the model's decimated words for the SNDR row, at each corner's block parameters and measured noise:

![SNDR spectrum](sndr_spectrum.png)

The drawn front end (OTA, switches, the common-centroid MIM array and the output load), from `layout/plot_layout.py`:

![front-end layout](layout_frontend.png)

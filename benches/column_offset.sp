* zero-scale offset: front end and integrator 1 with the zero-input bit pattern
.include build/xschem/frontend.spice
.include build/xschem/integrator1.spice
.include benches/bench_sources.spice

* OPTIONS
.option num_threads=1
* Tight Newton tolerance, because the figure is a drift of a few millivolts;
* the wide truncation-error window keeps the 20 samples short.
.option klu reltol=2e-5 trtol=200

* PARAMETERS
* The pixel equals Cref at tt: five units of the kit's 2 fF/um^2 MIM, each
* 3.9 um drawn plus the 0.15 um edge bias.
.param supply={vdd}
.param period={1/512k}
.param ramp=2u
.param tstart={ramp + period}
.param reset_cycles=3
.param first={reset_cycles + 4}
.param span=24
.param cunit={2f * (3.9 + 0.15)**2}
.param cpix={5*cunit}
.param c2={9*cunit}
.param fullscale={400f/2 - 400f/3}
.param vx={1.55 - 0.15}
.param ci_over_cs={40/14}

* SUPPLY, REFERENCES, CLOCK AND RESET
vsupply vdd 0 pwl(0 0 {ramp} {supply})
xsources vrefp vrefn vcmi vcm trim_gain trim_offset ibias clk rst bench_sources
+ supply={supply} ramp={ramp} period={period} reset_cycles={reset_cycles}

* ZERO-INPUT BIT PATTERN
* Alternate ones and zeros, changing early in p2 as the comparator's latch does.
vbit_src y_b 0 pulse(0 {supply} {tstart + period/2 + 10n} 2n 2n {period - 2n} {2*period})
rbit y_b y 100
vbitb_src yb_b 0 pulse({supply} 0 {tstart + period/2 + 10n} 2n 2n {period - 2n} {2*period})
rbitb yb_b yb 100

* PIXEL EQUAL TO THE REFERENCE
cpixel pix pixdrv {cpix}
cline pix 0 30f

* FRONT END AND INTEGRATOR 1
xbias vdd 0 ibias ib1 ib2 ib3 bias
xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen
xfe vdd 0 ib1 pix vrefn trim_gain trim_offset vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db
+ pixdrv fep fen frontend
xint1 vdd 0 ib2 fep fen vrefp vrefn vcm vcmi y yb rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ v1p v1n integrator1
xrstb rst 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1
cw1 fep 0 15f
cw2 fen 0 15f
rdummy ib3 vdd 1g

* MEASUREMENTS
* Integrator 1 drifts by (Cs/Ci) u a cycle. The bit pattern and integrator
* 1's chopper, held direct by rst and toggled every cycle, both cancel over
* an even number of cycles, so span must stay even.
.save v(v1p) v(v1n)
.tran 100n {tstart + (first + span + 1)*period} 0 100n
.meas tran v1p_first find v(v1p) at={tstart + first*period - 30n}
.meas tran v1n_first find v(v1n) at={tstart + first*period - 30n}
.meas tran v1p_last find v(v1p) at={tstart + (first + span)*period - 30n}
.meas tran v1n_last find v(v1n) at={tstart + (first + span)*period - 30n}
* The limit holds the offset's magnitude, whichever its sign.
.meas tran offset_pct param='abs(100 * ((v1p_last - v1n_last) - (v1p_first - v1n_first)) / span * ci_over_cs * c2 / vx / fullscale)'

.end

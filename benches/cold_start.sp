* cold start: common mode of every OTA cycle by cycle from the supply ramp
.include build/xschem/frontend.spice
.include build/xschem/integrator1.spice
.include build/xschem/integrator2.spice
.include spice/column.spice
.include benches/bench_sources.spice

* OPTIONS
.option num_threads=1

* PARAMETERS
.param supply={vdd}
.param period={1/512k}
.param ramp=2u
.param tstart={ramp + period}
.param reset_cycles=3
.param cycles=20
.param cpix={400f / 2}
.csparam period={period}
.csparam tstart={tstart}
.csparam cycles={cycles}

* SUPPLY, REFERENCES, CLOCK AND RESET
vsupply vdd 0 pwl(0 0 {ramp} {supply})
xsources vrefp vrefn vcmi vcm trim_gain trim_offset ibias clk rst bench_sources
+ supply={supply} ramp={ramp} period={period} reset_cycles={reset_cycles}

* PIXEL AT FULL SCALE, THE LARGEST SWING OF THE FRONT END
cpixel pix pixdrv {cpix}
cline pix 0 30f

* COLUMN
xcol vdd 0 clk rst vrefp vrefn vcmi vcm ibias trim_gain trim_offset pix pixdrv bs column

* MEASUREMENTS
* Each OTA's sensed common mode at the end of p2 of every cycle, against its
* reference: the summing nodes against vcmi in the front end, the outputs
* against vcm in the integrators. The front end is the flat extraction of
* its layout, where the OTA's tail is named xota_tail.
.save v(pix) v(xcol.xfe.sumb) v(xcol.v1p) v(xcol.v1n) v(xcol.v2p) v(xcol.v2n) v(vcmi) v(vcm) v(vdd)
+ v(xcol.xfe.xota_tail) v(xcol.xint1.xota.tail) v(xcol.xint2.xota.tail) v(xcol.xint1.suma) v(xcol.xint1.sumb)
.tran 100n {tstart + cycles*period} 0 100n

.control
run
let fe_cm = (v(pix) + v(xcol.xfe.sumb))/2 - v(vcmi)
let int1_cm = (v(xcol.v1p) + v(xcol.v1n))/2 - v(vcm)
let int2_cm = (v(xcol.v2p) + v(xcol.v2n))/2 - v(vcm)
let k = 1
while k <= cycles
  let at = tstart + k*period - 30n
  meas tran fe_k find fe_cm at=$&at
  meas tran int1_k find int1_cm at=$&at
  meas tran int2_k find int2_cm at=$&at
  let fe_mv = 1000*fe_k
  let int1_mv = 1000*int1_k
  let int2_mv = 1000*int2_k
  echo "cycle $&k: fe $&fe_mv mV, int1 $&int1_mv mV, int2 $&int2_mv mV"
  if k = cycles - 1
    let fe_before = fe_mv
    let int1_before = int1_mv
    let int2_before = int2_mv
  end
  let k = k + 1
end
let fe_change = abs(fe_mv - fe_before)
let int1_change = abs(int1_mv - int1_before)
let int2_change = abs(int2_mv - int2_before)
echo "fe_cm_mv = $&fe_mv"
echo "int1_cm_mv = $&int1_mv"
echo "int2_cm_mv = $&int2_mv"
echo "fe_cm_last_change_mv = $&fe_change"
* Tail headroom of each OTA's input pair at the end of the run
let last = tstart + cycles*period - 30n
meas tran fe_tail find v(xcol.xfe.xota_tail) at=$&last
meas tran int1_tail find v(xcol.xint1.xota.tail) at=$&last
meas tran int2_tail find v(xcol.xint2.xota.tail) at=$&last
meas tran supply_end find v(vdd) at=$&last
let fe_tail_headroom_v = supply_end - fe_tail
let int1_tail_headroom_v = supply_end - int1_tail
let int2_tail_headroom_v = supply_end - int2_tail
echo "fe_tail_headroom_v = $&fe_tail_headroom_v"
echo "int1_tail_headroom_v = $&int1_tail_headroom_v"
echo "int2_tail_headroom_v = $&int2_tail_headroom_v"
* Integrator 1's input common mode at the end of each phase of the last cycle
let int1_input = (v(xcol.xint1.suma) + v(xcol.xint1.sumb))/2
let end_p1 = tstart + (cycles - 0.5)*period - 30n
meas tran int1_input_p1_v find int1_input at=$&end_p1
meas tran int1_input_p2_v find int1_input at=$&last
echo "int1_cm_last_change_mv = $&int1_change"
echo "int2_cm_last_change_mv = $&int2_change"
.endc
.end

* voltage across every switch_boot of the column as it closes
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
.param cycles=24
.param cpix={400f / 2}
.csparam supply={supply}
.csparam period={period}
.csparam tstart={tstart}
.csparam reset_cycles={reset_cycles}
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

* SWITCH TABLE
* Terminals and enable of each of the 32 switches, read from the netlists.
* The front end is the flat extraction of its layout, where an inner net of
* its OTA is named xota_NET.
.save v(vcm) v(vcmi) v(trim_offset) v(xcol.p1) v(xcol.p2) v(xcol.p1d) v(xcol.p2d) v(xcol.rsti)
+ v(xcol.fep) v(xcol.fen) v(xcol.v1p) v(xcol.v1n) v(xcol.v2p) v(xcol.v2n)
+ v(xcol.xfe.ctrimdrv) v(xcol.xfe.c2a) v(xcol.xfe.c2b) v(xcol.xfe.xota_rpt) v(xcol.xfe.xota_rnt)
+ v(xcol.xint1.lsa) v(xcol.xint1.lsb) v(xcol.xint1.lda) v(xcol.xint1.ldb)
+ v(xcol.xint1.otap) v(xcol.xint1.otan) v(xcol.xint1.chopa) v(xcol.xint1.chopb)
+ v(xcol.xint1.xota.rpt) v(xcol.xint1.xota.rnt)
+ v(xcol.xint2.lsa) v(xcol.xint2.lsb) v(xcol.xint2.lda) v(xcol.xint2.ldb)
+ v(xcol.xint2.xota.rpt) v(xcol.xint2.xota.rnt)
.tran 100n {tstart + cycles*period} 0 20n

.control
run

set names = ( fe.xs4 fe.xs5 fe.xs2a fe.xs2b fe.xs3a fe.xs3b fe.ota.x1 fe.ota.x3 fe.ota.x4 fe.ota.x2 )
set ins = ( vcm trim_offset vcm vcm xcol.fen xcol.fep xcol.fen vcmi vcmi xcol.fep )
set outs = ( xcol.xfe.ctrimdrv xcol.xfe.ctrimdrv xcol.xfe.c2a xcol.xfe.c2b xcol.xfe.c2a xcol.xfe.c2b )
set outs = ( $outs xcol.xfe.xota_rpt xcol.xfe.xota_rpt xcol.xfe.xota_rnt xcol.xfe.xota_rnt )
set enables = ( xcol.p1d xcol.p2d xcol.p1d xcol.p1d xcol.p2d xcol.p2d xcol.p1d xcol.p2 xcol.p2 xcol.p1d )

set names = ( $names int1.xsinb int1.xsina int1.xsshort int1.xsdac int1.xrsto )
set names = ( $names int1.xcopa int1.xcona int1.xcopb int1.xconb )
set names = ( $names int1.ota.x1 int1.ota.x3 int1.ota.x4 int1.ota.x2 )
set ins = ( $ins xcol.fep xcol.fen xcol.xint1.lsb xcol.xint1.ldb xcol.v1p )
set ins = ( $ins xcol.xint1.otap xcol.xint1.otan xcol.xint1.otap xcol.xint1.otan )
set ins = ( $ins xcol.xint1.otap vcm vcm xcol.xint1.otan )
set outs = ( $outs xcol.xint1.lsb xcol.xint1.lsa xcol.xint1.lsa xcol.xint1.lda xcol.v1n )
set outs = ( $outs xcol.v1p xcol.v1n xcol.v1n xcol.v1p )
set outs = ( $outs xcol.xint1.xota.rpt xcol.xint1.xota.rpt xcol.xint1.xota.rnt xcol.xint1.xota.rnt )
set enables = ( $enables xcol.p2d xcol.p2d xcol.p1d xcol.p2d xcol.rsti )
set enables = ( $enables xcol.xint1.chopa xcol.xint1.chopa xcol.xint1.chopb xcol.xint1.chopb )
set enables = ( $enables xcol.p2 xcol.p1 xcol.p1 xcol.p2 )

set names = ( $names int2.xsinb int2.xsina int2.xsshort int2.xsdac int2.xrsto )
set names = ( $names int2.ota.x1 int2.ota.x3 int2.ota.x4 int2.ota.x2 )
set ins = ( $ins xcol.v1p xcol.v1n xcol.xint2.lsb xcol.xint2.ldb xcol.v2p )
set ins = ( $ins xcol.v2p vcm vcm xcol.v2n )
set outs = ( $outs xcol.xint2.lsb xcol.xint2.lsa xcol.xint2.lsa xcol.xint2.lda xcol.v2n )
set outs = ( $outs xcol.xint2.xota.rpt xcol.xint2.xota.rpt xcol.xint2.xota.rnt xcol.xint2.xota.rnt )
set enables = ( $enables xcol.p2d xcol.p2d xcol.p1d xcol.p2d xcol.rsti )
set enables = ( $enables xcol.p2 xcol.p1 xcol.p1 xcol.p2 )
let switches = 32

* CLOSING EDGES
* A closing edge is the first time point with the enable above half the
* supply. Clocked switches are judged after rst falls, because the column is
* still leaving its power-up state before. The output reset switches close
* only once, on the supply ramp, so theirs is judged from the start.
let last = length(time) - 1
let later = time[1,last]
let settled = later gt (tstart + reset_cycles*period)
let whole = later ge 0
let half = supply/2

let closing_max_v = 0
let failures = 0
let i = 1
while i le switches
  let enable = v({$enables[$&i]})
  let window = settled
  if $enables[$&i] eq xcol.rsti
    let window = whole
  end
  let rising = (enable[1,last] gt half) * (enable[0,last - 1] le half) * window
  let edges = vecmax(rising)
  let across = v({$ins[$&i]}) - v({$outs[$&i]})
  let at_edge = across[1,last] * rising
  let in_high = vecmax(at_edge)
  let in_low = -vecmin(at_edge)
  let worst = vecmax(abs(at_edge))
  let lowest = vecmin(v({$ins[$&i]})[1,last]*rising + 9*(1 - rising))
  let lowest_out = vecmin(v({$outs[$&i]})[1,last]*rising + 9*(1 - rising))
  if lowest_out < lowest
    let lowest = lowest_out
  end
  let highest = vecmax(v({$ins[$&i]})[1,last]*rising)
  let highest_out = vecmax(v({$outs[$&i]})[1,last]*rising)
  if highest_out > highest
    let highest = highest_out
  end
  if edges < 1
    let failures = failures + 1
    echo "switch $names[$&i]: no closing edge"
  else
    echo "switch $names[$&i]: in above out by up to $&in_high V, below by up to $&in_low V, terminals from $&lowest to $&highest V"
  end
  if worst > closing_max_v
    let closing_max_v = worst
    set closing_name = $names[$&i]
  end
  let i = i + 1
end

if failures = 0
  echo "largest: $closing_name"
  echo "closing_max_v = $&closing_max_v"
else
  echo "measure failures: $&failures"
end
.endc

.end

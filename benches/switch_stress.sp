switch_boot device stress over a cycle and charge left at turn-off

* OPTIONS
.option num_threads=1

* PARAMETERS
.param fclk=512k
.param tclk={1/fclk}
.param tedge=2n
.param cload=300f
* The largest voltage that a switch of the column closes across is 1.52 V
* (switch_closing at ff_hot), rounded up here.
.param across=1.55
.csparam tclk={tclk}
.csparam cload={cload}

* SOURCES
Vdd vdd 0 {vdd}
Ven enx 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Ren enx en 100
Venb enbx 0 pulse({vdd} 0 {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Renb enbx enb 100

Vin1 src1 0 0.3
Vin2 src2 0 0.6
Vin3 src3 0 0.9
Vin4 src4 0 1.2
Vin5 src5 0 1.5

* EQUAL SIDES
* driven input, floating output
Rin1 src1 in1 100
Rin2 src2 in2 100
Rin3 src3 in3 100
Rin4 src4 in4 100
Rin5 src5 in5 100
Cout1 out1 0 {cload}
Cout2 out2 0 {cload}
Cout3 out3 0 {cload}
Cout4 out4 0 {cload}
Cout5 out5 0 {cload}

* driven output, floating input
Rout6 src1 out6 100
Rout7 src2 out7 100
Rout8 src3 out8 100
Rout9 src4 out9 100
Rout10 src5 out10 100
Cin6 in6 0 {cload}
Cin7 in7 0 {cload}
Cin8 in8 0 {cload}
Cin9 in9 0 {cload}
Cin10 in10 0 {cload}

* VOLTAGE ACROSS
* In each off phase the floating side is pulled to the driven level less
* (instances 11 to 15, 21 to 25) or more (16 to 20, 26 to 30) than across,
* within the rails. The pull lets go 30 ns before the switch closes and
* starts 300 ns after it opens, so the charge at turn-off is not disturbed.
Vpull pull 0 pulse(0 1 300n 1n 1n {tclk/2 - 332n} {tclk})
.model pullswitch sw vt=0.5 vh=0.1 ron=1k roff=1e12
Vlow1 low1 0 {max(0.3 - across, 0)}
Vlow2 low2 0 {max(0.6 - across, 0)}
Vlow3 low3 0 {max(0.9 - across, 0)}
Vlow4 low4 0 {max(1.2 - across, 0)}
Vlow5 low5 0 {max(1.5 - across, 0)}
Vhigh1 high1 0 {min(0.3 + across, vdd)}
Vhigh2 high2 0 {min(0.6 + across, vdd)}
Vhigh3 high3 0 {min(0.9 + across, vdd)}
Vhigh4 high4 0 {min(1.2 + across, vdd)}
Vhigh5 high5 0 {min(1.5 + across, vdd)}

* driven input, floating output
Rin11 src1 in11 100
Rin12 src2 in12 100
Rin13 src3 in13 100
Rin14 src4 in14 100
Rin15 src5 in15 100
Rin16 src1 in16 100
Rin17 src2 in17 100
Rin18 src3 in18 100
Rin19 src4 in19 100
Rin20 src5 in20 100
Cout11 out11 0 {cload}
Spull11 out11 low1 pull 0 pullswitch
Cout12 out12 0 {cload}
Spull12 out12 low2 pull 0 pullswitch
Cout13 out13 0 {cload}
Spull13 out13 low3 pull 0 pullswitch
Cout14 out14 0 {cload}
Spull14 out14 low4 pull 0 pullswitch
Cout15 out15 0 {cload}
Spull15 out15 low5 pull 0 pullswitch
Cout16 out16 0 {cload}
Spull16 out16 high1 pull 0 pullswitch
Cout17 out17 0 {cload}
Spull17 out17 high2 pull 0 pullswitch
Cout18 out18 0 {cload}
Spull18 out18 high3 pull 0 pullswitch
Cout19 out19 0 {cload}
Spull19 out19 high4 pull 0 pullswitch
Cout20 out20 0 {cload}
Spull20 out20 high5 pull 0 pullswitch

* driven output, floating input
Rout21 src1 out21 100
Rout22 src2 out22 100
Rout23 src3 out23 100
Rout24 src4 out24 100
Rout25 src5 out25 100
Rout26 src1 out26 100
Rout27 src2 out27 100
Rout28 src3 out28 100
Rout29 src4 out29 100
Rout30 src5 out30 100
Cin21 in21 0 {cload}
Spull21 in21 low1 pull 0 pullswitch
Cin22 in22 0 {cload}
Spull22 in22 low2 pull 0 pullswitch
Cin23 in23 0 {cload}
Spull23 in23 low3 pull 0 pullswitch
Cin24 in24 0 {cload}
Spull24 in24 low4 pull 0 pullswitch
Cin25 in25 0 {cload}
Spull25 in25 low5 pull 0 pullswitch
Cin26 in26 0 {cload}
Spull26 in26 high1 pull 0 pullswitch
Cin27 in27 0 {cload}
Spull27 in27 high2 pull 0 pullswitch
Cin28 in28 0 {cload}
Spull28 in28 high3 pull 0 pullswitch
Cin29 in29 0 {cload}
Spull29 in29 high4 pull 0 pullswitch
Cin30 in30 0 {cload}
Spull30 in30 high5 pull 0 pullswitch

* DEVICES UNDER TEST
x1 vdd 0 in1 en enb out1 switch_boot
x2 vdd 0 in2 en enb out2 switch_boot
x3 vdd 0 in3 en enb out3 switch_boot
x4 vdd 0 in4 en enb out4 switch_boot
x5 vdd 0 in5 en enb out5 switch_boot
x6 vdd 0 in6 en enb out6 switch_boot
x7 vdd 0 in7 en enb out7 switch_boot
x8 vdd 0 in8 en enb out8 switch_boot
x9 vdd 0 in9 en enb out9 switch_boot
x10 vdd 0 in10 en enb out10 switch_boot
x11 vdd 0 in11 en enb out11 switch_boot
x12 vdd 0 in12 en enb out12 switch_boot
x13 vdd 0 in13 en enb out13 switch_boot
x14 vdd 0 in14 en enb out14 switch_boot
x15 vdd 0 in15 en enb out15 switch_boot
x16 vdd 0 in16 en enb out16 switch_boot
x17 vdd 0 in17 en enb out17 switch_boot
x18 vdd 0 in18 en enb out18 switch_boot
x19 vdd 0 in19 en enb out19 switch_boot
x20 vdd 0 in20 en enb out20 switch_boot
x21 vdd 0 in21 en enb out21 switch_boot
x22 vdd 0 in22 en enb out22 switch_boot
x23 vdd 0 in23 en enb out23 switch_boot
x24 vdd 0 in24 en enb out24 switch_boot
x25 vdd 0 in25 en enb out25 switch_boot
x26 vdd 0 in26 en enb out26 switch_boot
x27 vdd 0 in27 en enb out27 switch_boot
x28 vdd 0 in28 en enb out28 switch_boot
x29 vdd 0 in29 en enb out29 switch_boot
x30 vdd 0 in30 en enb out30 switch_boot

* MEASUREMENTS
.save v(vdd) v(en) v(enb)
.save v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(in8) v(in9) v(in10)
.save v(in11) v(in12) v(in13) v(in14) v(in15) v(in16) v(in17) v(in18) v(in19) v(in20)
.save v(in21) v(in22) v(in23) v(in24) v(in25) v(in26) v(in27) v(in28) v(in29) v(in30)
.save v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10)
.save v(out11) v(out12) v(out13) v(out14) v(out15) v(out16) v(out17) v(out18) v(out19) v(out20)
.save v(out21) v(out22) v(out23) v(out24) v(out25) v(out26) v(out27) v(out28) v(out29) v(out30)
.save v(x1.top) v(x2.top) v(x3.top) v(x4.top) v(x5.top) v(x6.top) v(x7.top) v(x8.top) v(x9.top) v(x10.top)
.save v(x11.top) v(x12.top) v(x13.top) v(x14.top) v(x15.top) v(x16.top) v(x17.top) v(x18.top) v(x19.top) v(x20.top)
.save v(x21.top) v(x22.top) v(x23.top) v(x24.top) v(x25.top) v(x26.top) v(x27.top) v(x28.top) v(x29.top) v(x30.top)
.save v(x1.gate) v(x2.gate) v(x3.gate) v(x4.gate) v(x5.gate) v(x6.gate) v(x7.gate) v(x8.gate) v(x9.gate) v(x10.gate)
.save v(x11.gate) v(x12.gate) v(x13.gate) v(x14.gate) v(x15.gate) v(x16.gate) v(x17.gate) v(x18.gate) v(x19.gate) v(x20.gate)
.save v(x21.gate) v(x22.gate) v(x23.gate) v(x24.gate) v(x25.gate) v(x26.gate) v(x27.gate) v(x28.gate) v(x29.gate) v(x30.gate)
.save v(x1.bot) v(x2.bot) v(x3.bot) v(x4.bot) v(x5.bot) v(x6.bot) v(x7.bot) v(x8.bot) v(x9.bot) v(x10.bot)
.save v(x11.bot) v(x12.bot) v(x13.bot) v(x14.bot) v(x15.bot) v(x16.bot) v(x17.bot) v(x18.bot) v(x19.bot) v(x20.bot)
.save v(x21.bot) v(x22.bot) v(x23.bot) v(x24.bot) v(x25.bot) v(x26.bot) v(x27.bot) v(x28.bot) v(x29.bot) v(x30.bot)
.save v(x1.mid) v(x2.mid) v(x3.mid) v(x4.mid) v(x5.mid) v(x6.mid) v(x7.mid) v(x8.mid) v(x9.mid) v(x10.mid)
.save v(x11.mid) v(x12.mid) v(x13.mid) v(x14.mid) v(x15.mid) v(x16.mid) v(x17.mid) v(x18.mid) v(x19.mid) v(x20.mid)
.save v(x21.mid) v(x22.mid) v(x23.mid) v(x24.mid) v(x25.mid) v(x26.mid) v(x27.mid) v(x28.mid) v(x29.mid) v(x30.mid)
.save v(x1.x) v(x2.x) v(x3.x) v(x4.x) v(x5.x) v(x6.x) v(x7.x) v(x8.x) v(x9.x) v(x10.x)
.save v(x11.x) v(x12.x) v(x13.x) v(x14.x) v(x15.x) v(x16.x) v(x17.x) v(x18.x) v(x19.x) v(x20.x)
.save v(x21.x) v(x22.x) v(x23.x) v(x24.x) v(x25.x) v(x26.x) v(x27.x) v(x28.x) v(x29.x) v(x30.x)
.save v(x1.link) v(x2.link) v(x3.link) v(x4.link) v(x5.link) v(x6.link) v(x7.link) v(x8.link) v(x9.link) v(x10.link)
.save v(x11.link) v(x12.link) v(x13.link) v(x14.link) v(x15.link) v(x16.link) v(x17.link) v(x18.link) v(x19.link) v(x20.link)
.save v(x21.link) v(x22.link) v(x23.link) v(x24.link) v(x25.link) v(x26.link) v(x27.link) v(x28.link) v(x29.link) v(x30.link)
.save v(x1.xlow) v(x2.xlow) v(x3.xlow) v(x4.xlow) v(x5.xlow) v(x6.xlow) v(x7.xlow) v(x8.xlow) v(x9.xlow) v(x10.xlow)
.save v(x11.xlow) v(x12.xlow) v(x13.xlow) v(x14.xlow) v(x15.xlow) v(x16.xlow) v(x17.xlow) v(x18.xlow) v(x19.xlow) v(x20.xlow)
.save v(x21.xlow) v(x22.xlow) v(x23.xlow) v(x24.xlow) v(x25.xlow) v(x26.xlow) v(x27.xlow) v(x28.xlow) v(x29.xlow) v(x30.xlow)

* CONTROL
.control
set num_threads=1
let stop = 3.5*tclk
tran 0.1n $&stop 0 0.2n

* second on/off cycle onwards, after the boost capacitor has settled
let window = time ge 1.5*tclk
let failures = 0
let last = time[length(time) - 1]
if vecmax(window) < 1 | last < stop*0.999
  let failures = failures + 1
end

* DEVICE TABLE
* Drain, gate, source and body of every device of the cell, as node
* vectors filled in for each instance below.
set names = ( m1 m2 m3 m13 m8 m14 m15 m4 m9 m10 m11 m12 m5 m6 m7 )
set drains = ( n_bot n_top n_link n_in n_in n_link n_x n_gate n_x n_x n_x n_xlow n_gate n_mid n_in )
set gates = ( n_enb n_gate n_gate n_en n_enb n_enb n_en n_x n_gate n_gate n_vdd n_en n_vdd n_enb n_gate )
set sources = ( n_vss n_vdd n_bot n_link n_link n_bot n_vdd n_top n_top n_bot n_xlow n_bot n_mid n_vss n_out )
set bodies = ( n_vss n_top n_bot n_vss n_vdd n_vss n_vdd n_top n_top n_bot n_vss n_vss n_vss n_vss n_bot )
let devices = 15

let stress_max_v = 0
let stress_equal_v = 0
let stress_across_v = 0
let q_out_fc = 0
let q_in_fc = 0
let toff = 3*tclk
let tbefore = toff - 10n
let tafter = toff + 200n

foreach instance 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let n_top = v(x{$instance}.top)
  let n_gate = v(x{$instance}.gate)
  let n_bot = v(x{$instance}.bot)
  let n_mid = v(x{$instance}.mid)
  let n_x = v(x{$instance}.x)
  let n_xlow = v(x{$instance}.xlow)
  let n_link = v(x{$instance}.link)
  let n_in = v(in$instance)
  let n_out = v(out$instance)
  let n_en = v(en)
  let n_enb = v(enb)
  let n_vdd = v(vdd)
  let n_vss = 0*time

  * largest |vgs| |vgd| |vgb| |vds| of each device
  let worst = 0
  let i = 1
  while i le devices
    let across = vector(4)
    let across[0] = vecmax(abs({$gates[$&i]} - {$sources[$&i]}) * window)
    let across[1] = vecmax(abs({$gates[$&i]} - {$drains[$&i]}) * window)
    let across[2] = vecmax(abs({$gates[$&i]} - {$bodies[$&i]}) * window)
    let across[3] = vecmax(abs({$drains[$&i]} - {$sources[$&i]}) * window)
    let device = vecmax(across)
    if device > worst
      let worst = device
      set worst_name = $names[$&i]
    end
    let i = i + 1
  end
  if worst > stress_max_v
    let stress_max_v = worst
  end

  * voltage across at the last turn-on
  let ton = 2.5*tclk
  let across_now = v(in$instance) - v(out$instance)
  meas tran closing find across_now at=$&ton

  if $instance le 10
    if worst > stress_equal_v
      let stress_equal_v = worst
    end

    * charge on the floating side across the last turn-off
    let before = -10
    let after = -10
    if $instance le 5
      meas tran before find v(out$instance) at=$&tbefore
      meas tran after find v(out$instance) at=$&tafter
    else
      meas tran before find v(in$instance) at=$&tbefore
      meas tran after find v(in$instance) at=$&tafter
    end
    if before < -1 | after < -1
      let failures = failures + 1
    end
    let charge = (after - before)*cload*1e15
    if $instance le 5
      if abs(charge) > abs(q_out_fc)
        let q_out_fc = charge
      end
      echo "instance $instance, out floating: stress $&worst V ($worst_name), charge $&charge fC"
    else
      if abs(charge) > abs(q_in_fc)
        let q_in_fc = charge
      end
      echo "instance $instance, in floating: stress $&worst V ($worst_name), charge $&charge fC"
    end
  else
    if worst > stress_across_v
      let stress_across_v = worst
    end
    if $instance le 20
      echo "instance $instance, out floating, closes across $&closing V: stress $&worst V ($worst_name)"
    else
      echo "instance $instance, in floating, closes across $&closing V: stress $&worst V ($worst_name)"
    end
  end
end

if failures = 0
  echo "stress_max_v = $&stress_max_v"
  echo "stress_equal_v = $&stress_equal_v"
  echo "stress_across_v = $&stress_across_v"
  echo "qoff_out_fc = $&q_out_fc"
  echo "qoff_in_fc = $&q_in_fc"
else
  echo "measure failures: $&failures"
end
.endc

.end

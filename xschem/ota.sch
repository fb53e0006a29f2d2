v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS FROM IB} 40 -1000 0 0 0.3 0.3 {}
T {M1: diode for ib; L = 2 for matching
in every mirror} 40 -1050 0 0 0.2 0.2 {}
T {M2: ib/2 into the sink replica
M4: ib/2 for the NMOS cascode bias
M6: ib/2 for the PMOS cascode bias} 40 150 0 0 0.2 0.2 {}
T {M3: sink replica, same current
density as M17
M5: weak diode, so the fold nodes
sit near 0.2 V at ss_cold} 40 240 0 0 0.2 0.2 {}
T {M7: diode 45 times denser than M13, so M11
and M12 keep 0.25 V at ss_cold and the cascodes
reach 1.05 V at 1.62 V and 125 C} 380 -1080 0 0 0.2 0.2 {}
T {INPUT PAIR} 700 -1000 0 0 0.3 0.3 {}
T {M8: tail, 4 ib} 700 -970 0 0 0.2 0.2 {}
T {M9, M10: LVT for headroom at 0.45
V input, 30 um2 because integrator
1 offset sets the zero-scale offset;
body tied to the tail against body
effect} 785 -640 0 0 0.2 0.2 {}
T {FOLDED CASCODE} 1150 -1000 0 0 0.3 0.3 {}
T {M11, M12: top sources, 1.25 ib,
large area against offset} 1660 -970 0 0 0.2 0.2 {}
T {M13, M14: PMOS cascodes, wide for a low
Vdsat under the output ceiling} 1660 -660 0 0 0.2 0.2 {}
T {M15, M16: NMOS cascodes} 1680 -190 0 0 0.2 0.2 {}
T {M17, M18: fixed sinks, 1.5 ib, more than the top
sources so the outputs never latch high; large
area against offset} 1150 150 0 0 0.2 0.2 {}
T {M19, M20: CMFB sinks, about 1.75 ib in operation,
large area against offset} 1150 240 0 0 0.2 0.2 {}
T {C5: pair sources
and their well} 1070 -700 0 0 0.2 0.2 {}
T {C5 to C13: wire loads} 1150 330 0 0 0.2 0.2 {}
T {SWITCHED-CAPACITOR CMFB} 2150 -1000 0 0 0.3 0.3 {}
T {Cs holds sense minus cms. Cr is charged to cmref minus vcmi in pb and placed across Cs from the refresh ports
in pa, so cms equals vcmi when the sense nodes average cmref. The refresh ports carry the sense voltages in pa.
A small amplifier turns cms into ctl, so the switched nodes sit near 0.45 V and take single NMOS switches;
refresh and cmref switches are bootstrapped.} 2150 -1120 0 0 0.2 0.2 {}
T {C1, C2: Cs, 30 fF, the most that the
noise budget gives a summing node; less
loses the sensed signal to the wiring on cms} 2190 -940 0 0 0.2 0.2 {}
T {x1, x2: refresh ports: the
outputs in the front end, so
no switch charge lands on its
summing nodes} 2510 -150 0 0 0.2 0.2 {}
T {C3, C4: Cr, 30 fF,
equal to Cs} 2520 -660 0 0 0.2 0.2 {}
T {M21, M22: below 0.55 V at
every corner, one small NMOS} 2810 -520 0 0 0.2 0.2 {}
T {CMFB AMPLIFIER} 2780 -1000 0 0 0.3 0.3 {}
T {M23: tail, 2 ib, so the diode M26 is fast
enough for the common-mode loop} 2960 -970 0 0 0.2 0.2 {}
T {M24, M25: LVT, 8/0.5 for a gain of about 0.6
from cms to ctl; body on vdd, so the body effect
keeps M25 0.25 V above ctl at ff_hot} 3080 -700 0 0 0.2 0.2 {}
T {M26: diode, M19 and M20 mirror it two to one;
its pole sits far above the loop crossover} 2960 150 0 0 0.2 0.2 {}
N -150 -810 80 -810 {lab=ib}
N 80 -810 120 -810 {lab=ib}
N 120 -810 230 -810 {lab=ib}
N 230 -810 380 -810 {lab=ib}
N 380 -810 780 -810 {lab=ib}
N 780 -810 1180 -810 {lab=ib}
N 1180 -810 1580 -810 {lab=ib}
N 80 -870 80 -810 {lab=ib}
N 120 -840 120 -810 {lab=ib}
N 230 -870 230 -810 {lab=ib}
N 380 -870 380 -810 {lab=ib}
N 270 -840 270 -40 {lab=nb}
N 270 -40 270 0 {lab=nb}
N 270 0 270 30 {lab=nb}
N 210 60 230 60 {lab=nb}
N 210 0 210 60 {lab=nb}
N 210 0 270 0 {lab=nb}
N 270 -40 530 -40 {lab=nb}
N 530 -40 1180 -40 {lab=nb}
N 1180 -40 1580 -40 {lab=nb}
N 530 -40 530 60 {lab=nb}
N 420 -840 420 -300 {lab=ncb}
N 420 -300 420 0 {lab=ncb}
N 420 0 420 30 {lab=ncb}
N 360 60 380 60 {lab=ncb}
N 360 0 360 60 {lab=ncb}
N 360 0 420 0 {lab=ncb}
N 420 -300 1180 -300 {lab=ncb}
N 1180 -300 1580 -300 {lab=ncb}
N 570 -840 570 -780 {lab=pcb}
N 570 -780 570 30 {lab=pcb}
N 530 -870 530 -780 {lab=pcb}
N 530 -780 570 -780 {lab=pcb}
N 570 -780 1180 -780 {lab=pcb}
N 1180 -780 1580 -780 {lab=pcb}
N 780 -870 780 -810 {lab=ib}
N 820 -840 820 -770 {lab=tail}
N 770 -770 790 -770 {lab=tail}
N 790 -770 820 -770 {lab=tail}
N 820 -770 970 -770 {lab=tail}
N 970 -770 990 -770 {lab=tail}
N 990 -770 1050 -770 {lab=tail}
N 770 -770 770 -750 {lab=tail}
N 970 -770 970 -750 {lab=tail}
N 770 -720 790 -720 {lab=tail}
N 790 -770 790 -720 {lab=tail}
N 970 -720 990 -720 {lab=tail}
N 990 -770 990 -720 {lab=tail}
N -150 -720 730 -720 {lab=inp}
N -150 -660 910 -660 {lab=inn}
N 910 -720 910 -660 {lab=inn}
N 910 -720 930 -720 {lab=inn}
N 770 -690 770 -150 {lab=foldn}
N 770 -150 1100 -150 {lab=foldn}
N 1100 -150 1220 -150 {lab=foldn}
N 1220 -150 1350 -150 {lab=foldn}
N 970 -690 970 -170 {lab=foldp}
N 970 -170 1500 -170 {lab=foldp}
N 1500 -170 1620 -170 {lab=foldp}
N 1620 -170 1750 -170 {lab=foldp}
N 1180 -870 1180 -810 {lab=ib}
N 1220 -840 1220 -750 {lab=srcn}
N 1180 -780 1180 -720 {lab=pcb}
N 1220 -690 1220 -440 {lab=outn}
N 1220 -440 1220 -270 {lab=outn}
N 1180 -300 1180 -240 {lab=ncb}
N 1220 -210 1220 -150 {lab=foldn}
N 1220 -150 1220 30 {lab=foldn}
N 1180 -40 1180 60 {lab=nb}
N 1580 -870 1580 -810 {lab=ib}
N 1620 -840 1620 -750 {lab=srcp}
N 1580 -780 1580 -720 {lab=pcb}
N 1620 -690 1620 -560 {lab=outp}
N 1620 -560 1620 -270 {lab=outp}
N 1580 -300 1580 -240 {lab=ncb}
N 1620 -210 1620 -170 {lab=foldp}
N 1620 -170 1620 30 {lab=foldp}
N 1580 -40 1580 60 {lab=nb}
N 1350 -150 1350 30 {lab=foldn}
N 1750 -170 1750 30 {lab=foldp}
N 1220 -440 1820 -440 {lab=outn}
N 1820 -440 1900 -440 {lab=outn}
N 1620 -560 1740 -560 {lab=outp}
N 1740 -560 1900 -560 {lab=outp}
N 2150 -840 2250 -840 {lab=sensep}
N 2150 -760 2250 -760 {lab=sensen}
N 2310 -840 2370 -840 {lab=cms}
N 2370 -840 2370 -800 {lab=cms}
N 2370 -800 2370 -760 {lab=cms}
N 2310 -760 2370 -760 {lab=cms}
N 2370 -800 2750 -800 {lab=cms}
N 2750 -800 2750 -720 {lab=cms}
N 2750 -720 2750 -590 {lab=cms}
N 2150 -620 2240 -620 {lab=refreshp}
N 2150 -460 2190 -460 {lab=cmref}
N 2190 -460 2240 -460 {lab=cmref}
N 2190 -460 2190 -300 {lab=cmref}
N 2190 -300 2240 -300 {lab=cmref}
N 2150 -140 2240 -140 {lab=refreshn}
N 2440 -660 2490 -660 {lab=rpt}
N 2490 -660 2490 -580 {lab=rpt}
N 2490 -580 2490 -500 {lab=rpt}
N 2440 -500 2490 -500 {lab=rpt}
N 2440 -340 2490 -340 {lab=rnt}
N 2490 -340 2490 -260 {lab=rnt}
N 2490 -260 2490 -180 {lab=rnt}
N 2440 -180 2490 -180 {lab=rnt}
N 2490 -580 2550 -580 {lab=rpt}
N 2490 -260 2550 -260 {lab=rnt}
N 2610 -580 2650 -580 {lab=rb}
N 2650 -580 2650 -420 {lab=rb}
N 2650 -420 2650 -260 {lab=rb}
N 2610 -260 2650 -260 {lab=rb}
N 2650 -420 2710 -420 {lab=rb}
N 2710 -420 2750 -420 {lab=rb}
N 2750 -530 2750 -420 {lab=rb}
N 2750 -420 2750 -310 {lab=rb}
N 2750 -250 2750 -180 {lab=vcmi}
N 2690 -720 2750 -720 {lab=cms}
N 2920 -840 2920 -780 {lab=etail}
N 2820 -780 2850 -780 {lab=etail}
N 2850 -780 2920 -780 {lab=etail}
N 2920 -780 2990 -780 {lab=etail}
N 2990 -780 3020 -780 {lab=etail}
N 3020 -780 3140 -780 {lab=etail}
N 2820 -780 2820 -750 {lab=etail}
N 3020 -780 3020 -750 {lab=etail}
N 2750 -720 2780 -720 {lab=cms}
N 3020 -690 3020 -10 {lab=ctl}
N 3020 -10 3020 0 {lab=ctl}
N 3020 0 3020 30 {lab=ctl}
N 2960 60 2980 60 {lab=ctl}
N 2960 0 2960 60 {lab=ctl}
N 2960 0 3020 0 {lab=ctl}
N 1310 -10 1710 -10 {lab=ctl}
N 1710 -10 3020 -10 {lab=ctl}
N 3020 -10 3100 -10 {lab=ctl}
N 1310 -10 1310 60 {lab=ctl}
N 1710 -10 1710 60 {lab=ctl}
N -150 -900 120 -900 {lab=vdd}
N 120 -900 270 -900 {lab=vdd}
N 270 -900 420 -900 {lab=vdd}
N 420 -900 570 -900 {lab=vdd}
N 570 -900 820 -900 {lab=vdd}
N 820 -900 1220 -900 {lab=vdd}
N 1220 -900 1620 -900 {lab=vdd}
N 1620 -900 2920 -900 {lab=vdd}
N 2820 -690 2820 90 {lab=vss}
N 3100 50 3100 90 {lab=vss}
N -150 90 270 90 {lab=vss}
N 270 90 420 90 {lab=vss}
N 420 90 570 90 {lab=vss}
N 570 90 1220 90 {lab=vss}
N 1220 90 1350 90 {lab=vss}
N 1350 90 1620 90 {lab=vss}
N 1620 90 1750 90 {lab=vss}
N 1750 90 2820 90 {lab=vss}
N 2820 90 3020 90 {lab=vss}
N 3020 90 3100 90 {lab=vss}
C {devices/iopin.sym} -150 -900 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -150 -810 0 1 {name=p3 lab=ib}
C {devices/iopin.sym} -150 -720 0 1 {name=p4 lab=inp}
C {devices/iopin.sym} -150 -660 0 1 {name=p5 lab=inn}
C {devices/iopin.sym} -150 90 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 1900 -560 0 0 {name=p11 lab=outp}
C {devices/iopin.sym} 1900 -440 0 0 {name=p12 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 100 -870 0 0 {name=M1 L=2 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 250 -870 0 0 {name=M2 L=2 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -870 0 0 {name=M4 L=2 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 550 -870 0 0 {name=M7 L=1.5 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 250 60 0 0 {name=M3 L=2 W=4.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M5 L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 550 60 0 0 {name=M6 L=2 W=4.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -870 0 0 {name=M8 L=2 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -720 0 0 {name=M9 L=1 W=30 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 -720 0 0 {name=M10 L=1 W=30 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -870 0 0 {name=M12 L=2 W=25 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -720 0 0 {name=M14 L=0.5 W=30 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 0 {name=M16 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=M18 L=2 W=12.9 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1330 60 0 0 {name=M20 L=2 W=8.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -870 0 0 {name=M11 L=2 W=25 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -720 0 0 {name=M13 L=0.5 W=30 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -240 0 0 {name=M15 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=M17 L=2 W=12.9 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1730 60 0 0 {name=M19 L=2 W=8.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 1050 -740 0 0 {name=C5 value=8f}
C {devices/capa.sym} 1100 -120 0 0 {name=C7 value=5f}
C {devices/capa.sym} 1500 -140 0 0 {name=C6 value=5f}
C {devices/capa.sym} 1740 -530 0 0 {name=C9 value=5f}
C {devices/capa.sym} 1820 -410 0 0 {name=C10 value=5f}
C {devices/lab_pin.sym} 1050 -710 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 1100 -90 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 1500 -110 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 1740 -500 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 1820 -380 0 1 {name=l5 lab=vss}
C {devices/iopin.sym} 2150 -840 0 1 {name=p13 lab=sensep}
C {devices/iopin.sym} 2150 -760 0 1 {name=p14 lab=sensen}
C {devices/iopin.sym} 2150 -620 0 1 {name=p16 lab=refreshp}
C {devices/iopin.sym} 2150 -460 0 1 {name=p6 lab=cmref}
C {devices/iopin.sym} 2150 -140 0 1 {name=p17 lab=refreshn}
C {devices/iopin.sym} 2150 160 0 1 {name=p15 lab=vcmi}
C {devices/iopin.sym} 2150 190 0 1 {name=p7 lab=pa}
C {devices/iopin.sym} 2150 220 0 1 {name=p8 lab=pab}
C {devices/iopin.sym} 2150 250 0 1 {name=p9 lab=pb}
C {devices/iopin.sym} 2150 280 0 1 {name=p10 lab=pbb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 -840 3 0 {name=C1 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 -760 3 0 {name=C2 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {switch_boot.sym} 2340 -660 0 0 {name=x1}
C {switch_boot.sym} 2340 -500 0 0 {name=x3}
C {switch_boot.sym} 2340 -340 0 0 {name=x4}
C {switch_boot.sym} 2340 -180 0 0 {name=x2}
C {devices/lab_pin.sym} 2240 -660 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 2240 -640 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 2240 -600 0 0 {name=l8 lab=pa}
C {devices/lab_pin.sym} 2240 -580 0 0 {name=l9 lab=pab}
C {devices/lab_pin.sym} 2240 -500 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 2240 -480 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 2240 -440 0 0 {name=l12 lab=pb}
C {devices/lab_pin.sym} 2240 -420 0 0 {name=l13 lab=pbb}
C {devices/lab_pin.sym} 2240 -340 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 2240 -320 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 2240 -280 0 0 {name=l16 lab=pb}
C {devices/lab_pin.sym} 2240 -260 0 0 {name=l17 lab=pbb}
C {devices/lab_pin.sym} 2240 -180 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 2240 -160 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2240 -120 0 0 {name=l20 lab=pa}
C {devices/lab_pin.sym} 2240 -100 0 0 {name=l21 lab=pab}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 -580 3 0 {name=C3 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 -260 3 0 {name=C4 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2730 -560 2 1 {name=M21 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2730 -280 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2710 -560 0 0 {name=l22 lab=pa}
C {devices/lab_pin.sym} 2710 -280 0 0 {name=l23 lab=pb}
C {devices/lab_pin.sym} 2750 -560 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 2750 -280 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 2750 -180 0 1 {name=l26 lab=vcmi}
C {devices/capa.sym} 2690 -690 0 0 {name=C11 value=2f}
C {devices/capa.sym} 2710 -390 0 0 {name=C12 value=2f}
C {devices/lab_pin.sym} 2690 -660 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2710 -360 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -870 0 0 {name=M23 L=2 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -720 0 0 {name=M24 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 -720 0 1 {name=M25 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 60 0 0 {name=M26 L=2 W=4.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -870 0 0 {name=l29 lab=ib}
C {devices/lab_pin.sym} 3060 -720 0 1 {name=l30 lab=vcmi}
C {devices/lab_pin.sym} 2820 -720 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 3020 -720 0 0 {name=l67 lab=vdd}
C {devices/capa.sym} 3140 -750 0 0 {name=C13 value=3f}
C {devices/lab_pin.sym} 3140 -720 0 1 {name=l31 lab=vss}
C {devices/capa.sym} 3100 20 0 0 {name=C8 value=3f}
C {devices/lab_pin.sym} 120 -870 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 270 -870 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 570 -870 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1620 -870 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 2920 -870 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1620 -720 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1220 -720 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 270 60 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 420 60 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 570 60 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1350 60 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1750 60 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 3020 60 0 1 {name=l51 lab=vss}
C {devices/lab_wire.sym} 270 -400 0 0 {name=l52 lab=nb}
C {devices/lab_wire.sym} 420 -200 0 0 {name=l53 lab=ncb}
C {devices/lab_wire.sym} 570 -400 0 0 {name=l54 lab=pcb}
C {devices/lab_wire.sym} 900 -770 0 0 {name=l55 lab=tail}
C {devices/lab_wire.sym} 900 -150 0 0 {name=l56 lab=foldn}
C {devices/lab_wire.sym} 1300 -170 0 0 {name=l57 lab=foldp}
C {devices/lab_wire.sym} 1220 -770 0 0 {name=l58 lab=srcn}
C {devices/lab_wire.sym} 1620 -770 0 0 {name=l59 lab=srcp}
C {devices/lab_wire.sym} 2300 -10 0 0 {name=l60 lab=ctl}
C {devices/lab_wire.sym} 2550 -800 0 0 {name=l61 lab=cms}
C {devices/lab_wire.sym} 2490 -620 0 0 {name=l62 lab=rpt}
C {devices/lab_wire.sym} 2490 -300 0 0 {name=l63 lab=rnt}
C {devices/lab_wire.sym} 2650 -500 0 0 {name=l64 lab=rb}
C {devices/lab_wire.sym} 2950 -780 0 0 {name=l65 lab=etail}

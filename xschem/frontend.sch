v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DRIVES} -60 -260 0 0 0.3 0.3 {}
T {xmpixh: 1.55 V, one PMOS; steps
pixdrv up by Vx in p2
xmpixl: 0.15 V, one NMOS} -60 50 0 0 0.2 0.2 {}
T {xmcrefl: Cref steps
down by Vx in p2} 160 50 0 0 0.2 0.2 {}
T {REFERENCE AND TRIM} 260 -420 0 0 0.3 0.3 {}
T {Cref 5 units, 167 fF: mid-scale, so the
modulator input is bipolar
Ctrim 2 units, covers the Cref shift
at either cap corner} 260 -390 0 0 0.2 0.2 {}
T {xs4: Ctrim rests at vcm
xs5: steps to trim_offset in p2} 420 220 0 0 0.2 0.2 {}
T {OTA, summing nodes pix (A) and sumb (B)} 880 -100 0 0 0.3 0.3 {}
T {CMFB senses the summing nodes, so Cpix cannot bend the transfer.
Its refresh caps join the outputs, which equal the summing nodes
in p1, and open on p1d after s1, so their switch charge never
reaches the summing nodes.} 1460 40 0 0 0.2 0.2 {}
T {FEEDBACK C2, 9 UNITS A SIDE} 1500 -560 0 0 0.3 0.3 {}
T {32.8 fF unit at tt, 3.9 um square: one unit for every
ratio, common centroid later
300 fF: side A swings at most 0.32 V below vcm
at any cap corner} 1500 -530 0 0 0.2 0.2 {}
T {OFFSET STORAGE} 880 -760 0 0 0.3 0.3 {}
T {xs1a: unity-gain reset at 0.45 V, one NMOS} 1270 -790 0 0 0.2 0.2 {}
T {xs1b: opens first, on p1} 1270 850 0 0 0.2 0.2 {}
T {xs2a, xs2b: C2 output plate to
vcm in p1, stores OTA offset} 440 -560 0 0 0.2 0.2 {}
T {xs3a, xs3b: C2 to the output
in p2, 0.43 to 1.07 V} 1180 -150 0 0 0.2 0.2 {}
T {BALANCE, NODE B} 260 560 0 0 0.3 0.3 {}
T {13 units match node B to node A at mid-scale,
so the CMFB refresh noise stays common mode} 260 590 0 0 0.2 0.2 {}
T {OUTPUT LOAD} 1600 420 0 0 0.3 0.3 {}
T {About 60 units a side of differential load lower the OTA noise that both
phases sample, which goes as kT over this load. Most of it sits between the
outputs (12 units each way round), where it doesn't load the common-mode loop.
12 units to vss on each output take the imbalance current of the OTA in the
non-overlap windows, where the loop is open, so the outputs move by about
0.13 V there at ss_cold and stay inside the switches' 0.3 to 1.5 V.} 1600 450 0 0 0.2 0.2 {}
T {cw1 to cw8: estimated wire loads} 1600 560 0 0 0.2 0.2 {}
N -300 -170 0 -170 {lab=trim_gain}
N 0 -170 200 -170 {lab=trim_gain}
N -300 10 0 10 {lab=vrefn}
N 0 10 200 10 {lab=vrefn}
N 0 -110 0 -80 {lab=pixdrv}
N 0 -80 0 -50 {lab=pixdrv}
N -300 -80 0 -80 {lab=pixdrv}
N 200 -110 200 -80 {lab=crefdrv}
N 200 -80 200 -50 {lab=crefdrv}
N 200 -80 270 -80 {lab=crefdrv}
N 270 -80 300 -80 {lab=crefdrv}
N 300 -210 300 -80 {lab=crefdrv}
N -300 -300 300 -300 {lab=pix}
N 300 -300 420 -300 {lab=pix}
N 420 -300 640 -300 {lab=pix}
N 640 -300 760 -300 {lab=pix}
N 760 -300 970 -300 {lab=pix}
N 300 -300 300 -270 {lab=pix}
N 640 -300 640 -270 {lab=pix}
N 640 -210 640 -120 {lab=ctrimdrv}
N 640 -120 640 -20 {lab=ctrimdrv}
N 640 -20 640 80 {lab=ctrimdrv}
N 600 80 640 80 {lab=ctrimdrv}
N 600 -120 640 -120 {lab=ctrimdrv}
N 640 -20 690 -20 {lab=ctrimdrv}
N 760 -620 760 -300 {lab=pix}
N 760 -300 760 60 {lab=pix}
N 760 60 900 60 {lab=pix}
N 800 80 900 80 {lab=sumb}
N 800 80 800 280 {lab=sumb}
N 800 280 800 400 {lab=sumb}
N 800 400 800 840 {lab=sumb}
N 1100 60 1200 60 {lab=sumb}
N 1200 60 1200 280 {lab=sumb}
N 800 280 1200 280 {lab=sumb}
N 1100 20 1360 20 {lab=outn}
N 1100 100 1360 100 {lab=outn}
N 1100 0 1420 0 {lab=outp}
N 1100 120 1420 120 {lab=outp}
N 1360 -740 1360 -260 {lab=outn}
N 1360 -260 1360 -160 {lab=outn}
N 1360 -160 1360 20 {lab=outn}
N 1360 20 1360 100 {lab=outn}
N 1420 0 1420 120 {lab=outp}
N 1420 120 1420 300 {lab=outp}
N 1420 300 1420 440 {lab=outp}
N 1420 440 1420 740 {lab=outp}
N 800 400 970 400 {lab=sumb}
N 760 -620 1240 -620 {lab=pix}
N 1240 -650 1240 -620 {lab=pix}
N 1240 -740 1240 -710 {lab=outn}
N 1240 -740 1360 -740 {lab=outn}
N 800 840 1240 840 {lab=sumb}
N 1240 830 1240 840 {lab=sumb}
N 1240 740 1240 770 {lab=outp}
N 1240 740 1420 740 {lab=outp}
N 1030 -300 1080 -300 {lab=c2a}
N 1080 -480 1080 -420 {lab=c2a}
N 1080 -420 1080 -300 {lab=c2a}
N 1280 -260 1360 -260 {lab=outn}
N 1030 400 1080 400 {lab=c2b}
N 1080 400 1080 460 {lab=c2b}
N 1080 460 1080 600 {lab=c2b}
N 1280 440 1420 440 {lab=outp}
N 640 400 730 400 {lab=sumb}
N 730 400 800 400 {lab=sumb}
N 1360 -160 1700 -160 {lab=outn}
N 1700 -160 1900 -160 {lab=outn}
N 1900 -160 2300 -160 {lab=outn}
N 1420 300 1700 300 {lab=outp}
N 1700 300 1900 300 {lab=outp}
N 1900 300 2300 300 {lab=outp}
N 1080 -420 1120 -420 {lab=c2a}
N 1040 460 1080 460 {lab=c2b}
C {devices/iopin.sym} -300 -300 0 1 {name=p4 lab=pix}
C {devices/iopin.sym} -300 -170 0 1 {name=p6 lab=trim_gain}
C {devices/iopin.sym} -300 -80 0 1 {name=p18 lab=pixdrv}
C {devices/iopin.sym} -300 10 0 1 {name=p5 lab=vrefn}
C {devices/iopin.sym} -300 240 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 270 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -300 300 0 1 {name=p3 lab=ib}
C {devices/iopin.sym} -300 330 0 1 {name=p8 lab=vcm}
C {devices/iopin.sym} -300 360 0 1 {name=p9 lab=vcmi}
C {devices/iopin.sym} -300 390 0 1 {name=p7 lab=trim_offset}
C {devices/iopin.sym} -300 420 0 1 {name=p10 lab=p1}
C {devices/iopin.sym} -300 450 0 1 {name=p11 lab=p1b}
C {devices/iopin.sym} -300 480 0 1 {name=p12 lab=p1d}
C {devices/iopin.sym} -300 510 0 1 {name=p13 lab=p1db}
C {devices/iopin.sym} -300 540 0 1 {name=p14 lab=p2}
C {devices/iopin.sym} -300 570 0 1 {name=p15 lab=p2b}
C {devices/iopin.sym} -300 600 0 1 {name=p16 lab=p2d}
C {devices/iopin.sym} -300 630 0 1 {name=p17 lab=p2db}
C {devices/iopin.sym} 2300 -160 0 0 {name=p20 lab=outn}
C {devices/iopin.sym} 2300 300 0 0 {name=p19 lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} -20 -140 0 0 {name=xmpixh L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 -20 0 0 {name=xmpixl L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -140 0 0 {name=xmcrefh L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -20 0 0 {name=xmcrefl L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -140 0 0 {name=l1 lab=p2db}
C {devices/lab_pin.sym} -40 -20 0 0 {name=l2 lab=p1d}
C {devices/lab_pin.sym} 160 -140 0 0 {name=l3 lab=p1db}
C {devices/lab_pin.sym} 160 -20 0 0 {name=l4 lab=p2d}
C {devices/lab_pin.sym} 0 -140 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 200 -140 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 0 -20 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 200 -20 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -240 0 0 {name=xcref[1:5] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -240 0 0 {name=xctrim[1:2] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {switch_boot.sym} 500 -120 0 0 {name=xs4}
C {switch_boot.sym} 500 80 0 0 {name=xs5}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l11 lab=p1d}
C {devices/lab_pin.sym} 400 -40 0 0 {name=l12 lab=p1db}
C {devices/lab_pin.sym} 400 80 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 400 100 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 400 140 0 0 {name=l15 lab=p2d}
C {devices/lab_pin.sym} 400 160 0 0 {name=l16 lab=p2db}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 400 120 0 0 {name=l18 lab=trim_offset}
C {ota.sym} 1000 0 0 0 {name=xota}
C {devices/lab_pin.sym} 900 0 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 900 20 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 900 40 0 0 {name=l21 lab=ib}
C {devices/lab_pin.sym} 900 100 0 0 {name=l22 lab=vcmi}
C {devices/lab_pin.sym} 900 120 0 0 {name=l23 lab=p1d}
C {devices/lab_pin.sym} 900 140 0 0 {name=l24 lab=p1db}
C {devices/lab_pin.sym} 900 160 0 0 {name=l25 lab=p2}
C {devices/lab_pin.sym} 900 180 0 0 {name=l26 lab=p2b}
C {devices/lab_pin.sym} 1100 40 0 1 {name=l27 lab=pix}
C {devices/lab_pin.sym} 1100 80 0 1 {name=l28 lab=vcmi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 3 0 {name=xc2a[1:9] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 3 0 {name=xc2b[1:9] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -680 0 0 {name=xs1a L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 800 0 0 {name=xs1b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -680 0 0 {name=l29 lab=p1}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l30 lab=p1}
C {devices/lab_pin.sym} 1240 -680 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1240 800 0 1 {name=l32 lab=vss}
C {switch_boot.sym} 980 -480 0 0 {name=xs2a}
C {switch_boot.sym} 980 600 0 0 {name=xs2b}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 880 -460 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l35 lab=p1d}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l36 lab=p1db}
C {devices/lab_pin.sym} 880 600 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 880 620 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 880 660 0 0 {name=l39 lab=p1d}
C {devices/lab_pin.sym} 880 680 0 0 {name=l40 lab=p1db}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l41 lab=vcm}
C {devices/lab_pin.sym} 880 640 0 0 {name=l42 lab=vcm}
C {switch_boot.sym} 1180 -300 0 1 {name=xs3a}
C {switch_boot.sym} 1180 400 0 1 {name=xs3b}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1280 -280 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1280 -240 0 1 {name=l45 lab=p2d}
C {devices/lab_pin.sym} 1280 -220 0 1 {name=l46 lab=p2db}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1280 460 0 1 {name=l49 lab=p2d}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l50 lab=p2db}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 430 0 0 {name=xcbal[1:13] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 460 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -130 0 0 {name=xcla[11:0] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 330 0 0 {name=xclb[11:0] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -100 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1700 360 0 1 {name=l53 lab=vss}
C {devices/capa.sym} 730 430 0 0 {name=cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1900 330 0 0 {name=cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1900 -130 0 0 {name=cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1120 -390 0 0 {name=cw4 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1040 490 0 0 {name=cw5 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 270 -50 0 0 {name=cw6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 690 10 0 0 {name=cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 420 -270 0 0 {name=cw8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 730 460 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1900 360 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1900 -100 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1120 -360 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 270 -20 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 690 40 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1040 520 0 0 {name=l61 lab=vss}
C {devices/lab_wire.sym} 800 200 0 0 {name=l62 lab=sumb}
C {devices/lab_wire.sym} 1080 -360 0 0 {name=l63 lab=c2a}
C {devices/lab_wire.sym} 1080 530 0 0 {name=l64 lab=c2b}
C {devices/lab_wire.sym} 300 -150 0 0 {name=l65 lab=crefdrv}
C {devices/lab_wire.sym} 640 -70 0 0 {name=l66 lab=ctrimdrv}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 30 0 0 {name=xcldp[11:0] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 30 0 0 {name=xcldn[11:0] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l67 lab=outp}
C {devices/lab_pin.sym} 2100 60 0 1 {name=l68 lab=outn}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l69 lab=outn}
C {devices/lab_pin.sym} 2200 60 0 1 {name=l70 lab=outp}

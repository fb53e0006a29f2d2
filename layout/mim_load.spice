* mim_load: the MIM units of the front end that its layout draws, written by
* layout/mim_reference.py from the netlist of xschem/frontend.sch
.subckt mim_load outn outp vss
Xxcla[11] outn vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcla[10] outn vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcla[9] outn vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcla[8] outn vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcla[7] outn vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcla[6] outn vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcla[5] outn vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcla[4] outn vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcla[3] outn vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcla[2] outn vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcla[1] outn vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcla[0] outn vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxclb[11] outp vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxclb[10] outp vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxclb[9] outp vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxclb[8] outp vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxclb[7] outp vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxclb[6] outp vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxclb[5] outp vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxclb[4] outp vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxclb[3] outp vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxclb[2] outp vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxclb[1] outp vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxclb[0] outp vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldp[11] outp outn sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldp[10] outp outn sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldp[9] outp outn sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldp[8] outp outn sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldp[7] outp outn sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldp[6] outp outn sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldp[5] outp outn sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldp[4] outp outn sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldp[3] outp outn sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldp[2] outp outn sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldp[1] outp outn sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldp[0] outp outn sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldn[11] outn outp sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldn[10] outn outp sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldn[9] outn outp sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldn[8] outn outp sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldn[7] outn outp sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldn[6] outn outp sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldn[5] outn outp sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldn[4] outn outp sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldn[3] outn outp sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldn[2] outn outp sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldn[1] outn outp sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcldn[0] outn outp sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
.ends

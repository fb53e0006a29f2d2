* mim_array: the MIM units of the front end that its layout draws, written by
* layout/mim_reference.py from the netlist of xschem/frontend.sch
.subckt mim_array pix sumb c2a c2b crefdrv ctrimdrv vss
Xxcref[1] pix crefdrv sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcref[2] pix crefdrv sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcref[3] pix crefdrv sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcref[4] pix crefdrv sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcref[5] pix crefdrv sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxctrim[1] pix ctrimdrv sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxctrim[2] pix ctrimdrv sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2a[1] pix c2a sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2a[2] pix c2a sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2a[3] pix c2a sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2a[4] pix c2a sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2a[5] pix c2a sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2a[6] pix c2a sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2a[7] pix c2a sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2a[8] pix c2a sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2a[9] pix c2a sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2b[1] sumb c2b sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2b[2] sumb c2b sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2b[3] sumb c2b sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2b[4] sumb c2b sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2b[5] sumb c2b sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2b[6] sumb c2b sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2b[7] sumb c2b sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2b[8] sumb c2b sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxc2b[9] sumb c2b sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcbal[1] sumb vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcbal[2] sumb vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcbal[3] sumb vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcbal[4] sumb vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcbal[5] sumb vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcbal[6] sumb vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcbal[7] sumb vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcbal[8] sumb vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcbal[9] sumb vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcbal[10] sumb vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcbal[11] sumb vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcbal[12] sumb vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
Xxcbal[13] sumb vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
.ends

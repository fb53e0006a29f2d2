source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# Dummy units have both plates on vss. Netgen keeps such a device unless told
# to drop it, and the reference lists no dummies.
ignore shorted sky130_fd_pr__cap_mim_m3_1

# The input pair's dummies have every terminal on tail. signoff's LVS drops
# such shorted devices too.
ignore shorted sky130_fd_pr__pfet_01v8_lvt

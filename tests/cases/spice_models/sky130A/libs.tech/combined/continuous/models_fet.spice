* Stand-in for the kit's models_fet.spice that defines the nfet alone
.subckt sky130_fd_pr__nfet_01v8 d g s b
.ends sky130_fd_pr__nfet_01v8

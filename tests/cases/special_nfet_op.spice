yamuk__special_nfet operating point at tt, A = B = 1.8 V
* make cases runs this deck through sim/op.py, which writes the cell's netlist beside it

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include yamuk__special_nfet.spice
.temp 25

Xdut A B VGND VGND VPWR VPWR Q yamuk__special_nfet

* supplies and inputs
VPWR VPWR 0 1.8
VGND VGND 0 0
VA A 0 1.8
VB B 0 1.8

.op

.control
set num_threads=1
run
print v(xdut.sn) v(q)

* The kit's special_nfet_01v8 is a subcircuit around its nfet_01v8, so each of
* MN0 to MN4 is a BSIM instance one level below the cell's own device.
print @m.xdut.xmn0.xsky130_fd_pr__nfet_01v8.msky130_fd_pr__nfet_01v8[w]
print @m.xdut.xmn1.xsky130_fd_pr__nfet_01v8.msky130_fd_pr__nfet_01v8[w]
print @m.xdut.xmn2.xsky130_fd_pr__nfet_01v8.msky130_fd_pr__nfet_01v8[w]
print @m.xdut.xmn3.xsky130_fd_pr__nfet_01v8.msky130_fd_pr__nfet_01v8[w]
print @m.xdut.xmn4.xsky130_fd_pr__nfet_01v8.msky130_fd_pr__nfet_01v8[w]

* Batch mode would run the .op again after this block and print every device.
quit
.endc

.end

* A netlist with the amplifier's devices but no .subckt line of its own
.subckt other_cell a b
R1 a b 1k
.ends
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2.9 nf=1

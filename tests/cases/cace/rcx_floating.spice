* case: a flat extracted netlist in Magic's form, where a_10_20# and a_30_40# carry only capacitors
.subckt amp vdd vss in out tap
X0 out in vss vss sg13_hv_nmos ad=1p pd=4u as=1p
+ ps=4u w=1u l=1u
X1 out.t1 in vdd vdd sg13_hv_pmos w=2u l=1u
X2 out mid
+ vss rhigh l=10u w=0.5u
R0 out out.t1 4.9
C0 a_10_20# vss 1.97f $ **FLOATING
C1 in a_10_20# 0.05f
C2 a_30_40# out 0.03f
C3 a_30_40# a_10_20# 0.01f
C4 mid vss 0.5f
C5 wire.n1 vss 0.2f
R1 wire.n1 in 3.1
C6 tap vss 0.1f
.ends

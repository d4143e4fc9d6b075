* Cc, Rz and a bias pfet of the amplifier, measured alone
vr r 0 1
xr r 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
vc c 0 dc 0 ac 1
xc c 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
vd d 0 -1.65
vg g 0 -1.2
xp d g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
.control
op
let rz_kohm = -1e-3 / i(vr)
let id_ua = 1e6 * i(vd)
print rz_kohm id_ua
ac lin 1 1meg 1meg
let cc_pf = -1e12 * imag(i(vc)) / (2 * pi * 1e6)
print cc_pf
.endc
.end

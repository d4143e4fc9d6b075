* rhigh of 0.5 x 5 um and cap_cmim of 10 x 10 um
vr a 0 1
xr a 0 0 rhigh w=0.5u l=5u b=0
vc c 0 dc 0 ac 1
xc c 0 cap_cmim w=10u l=10u
.control
op
let rz_kohm = 1 / -i(vr) / 1000
print rz_kohm
ac lin 1 1meg 1meg
let cc_ff = imag(-i(vc)) / (2 * pi * 1e6) * 1e15
print cc_ff
.endc
.end

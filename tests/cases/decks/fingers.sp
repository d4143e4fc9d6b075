* one 8 um pfet of 4 fingers against four 2 um pfets of 1 finger, same bias
vd d 0 -1.65
vg g 0 -1.3
vone done 0 -1.65
xfour d g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=4
xa1 done g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
xa2 done g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
xa3 done g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
xa4 done g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
.control
op
let four = i(vd)
let single = i(vone)
print four single
.endc
.end

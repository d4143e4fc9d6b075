* one input-pair instance at its tt_27 bias, well at vdd and well on its source
vs s 0 2.734
vb b 0 3.3
vg g 0 1.65
vd d 0 0.976
xwell d g s b sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 nf=2
xtied d g s s sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 nf=2
.control
op
let vth_well = @m.xwell.msky130_fd_pr__pfet_g5v0d10v5[vth]
let vth_tied = @m.xtied.msky130_fd_pr__pfet_g5v0d10v5[vth]
print vth_well vth_tied
.endc
.end

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by bin/gyre schematic sky130 designs/miller_opamp/sky130.sizes, do not edit by hand} -400 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn sim_pinnumber=4}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=out sim_pinnumber=5}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=ibias sim_pinnumber=6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MB model=pfet_g5v0d10v5 W=2 L=4 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MT_1 model=pfet_g5v0d10v5 W=2 L=4 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 160 0 0 {name=MT_2 model=pfet_g5v0d10v5 W=2 L=4 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 320 190 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 280 160 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 320 130 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 160 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=M1_1 model=pfet_g5v0d10v5 W=25 L=2 nf=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 20 350 0 1 {name=l13 lab=nmir}
C {devices/lab_pin.sym} -20 320 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 20 290 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 20 320 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 320 0 0 {name=M1_2 model=pfet_g5v0d10v5 W=25 L=2 nf=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 320 350 0 1 {name=l17 lab=nmir}
C {devices/lab_pin.sym} 280 320 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 320 290 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 320 320 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 320 0 0 {name=M1_3 model=pfet_g5v0d10v5 W=25 L=2 nf=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 620 350 0 1 {name=l21 lab=nmir}
C {devices/lab_pin.sym} 580 320 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 620 290 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 620 320 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 320 0 0 {name=M1_4 model=pfet_g5v0d10v5 W=25 L=2 nf=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 920 350 0 1 {name=l25 lab=nmir}
C {devices/lab_pin.sym} 880 320 0 0 {name=l26 lab=inn}
C {devices/lab_pin.sym} 920 290 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 920 320 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=M2_1 model=pfet_g5v0d10v5 W=25 L=2 nf=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 20 510 0 1 {name=l29 lab=n1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l30 lab=inp}
C {devices/lab_pin.sym} 20 450 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 20 480 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 480 0 0 {name=M2_2 model=pfet_g5v0d10v5 W=25 L=2 nf=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 320 510 0 1 {name=l33 lab=n1}
C {devices/lab_pin.sym} 280 480 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 320 450 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 320 480 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 480 0 0 {name=M2_3 model=pfet_g5v0d10v5 W=25 L=2 nf=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 620 510 0 1 {name=l37 lab=n1}
C {devices/lab_pin.sym} 580 480 0 0 {name=l38 lab=inp}
C {devices/lab_pin.sym} 620 450 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 620 480 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 480 0 0 {name=M2_4 model=pfet_g5v0d10v5 W=25 L=2 nf=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 920 510 0 1 {name=l41 lab=n1}
C {devices/lab_pin.sym} 880 480 0 0 {name=l42 lab=inp}
C {devices/lab_pin.sym} 920 450 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 920 480 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 640 0 0 {name=M3_1 model=nfet_g5v0d10v5 W=1.5 L=10 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 20 610 0 1 {name=l45 lab=nmir}
C {devices/lab_pin.sym} -20 640 0 0 {name=l46 lab=nmir}
C {devices/lab_pin.sym} 20 670 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 640 0 0 {name=M3_2 model=nfet_g5v0d10v5 W=1.5 L=10 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 320 610 0 1 {name=l49 lab=nmir}
C {devices/lab_pin.sym} 280 640 0 0 {name=l50 lab=nmir}
C {devices/lab_pin.sym} 320 670 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 640 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M4_1 model=nfet_g5v0d10v5 W=1.5 L=10 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 20 770 0 1 {name=l53 lab=n1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l54 lab=nmir}
C {devices/lab_pin.sym} 20 830 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 800 0 0 {name=M4_2 model=nfet_g5v0d10v5 W=1.5 L=10 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 320 770 0 1 {name=l57 lab=n1}
C {devices/lab_pin.sym} 280 800 0 0 {name=l58 lab=nmir}
C {devices/lab_pin.sym} 320 830 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=M6 model=nfet_g5v0d10v5 W=132 L=1 nf=12 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 20 930 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} -20 960 0 0 {name=l62 lab=n1}
C {devices/lab_pin.sym} 20 990 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1120 0 0 {name=M7_1 model=pfet_g5v0d10v5 W=2 L=4 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l65 lab=out}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l66 lab=ibias}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1120 0 0 {name=M7_2 model=pfet_g5v0d10v5 W=2 L=4 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l70 lab=ibias}
C {devices/lab_pin.sym} 320 1090 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 320 1120 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1120 0 0 {name=M7_3 model=pfet_g5v0d10v5 W=2 L=4 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l73 lab=out}
C {devices/lab_pin.sym} 580 1120 0 0 {name=l74 lab=ibias}
C {devices/lab_pin.sym} 620 1090 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 620 1120 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1120 0 0 {name=M7_4 model=pfet_g5v0d10v5 W=2 L=4 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 920 1150 0 1 {name=l77 lab=out}
C {devices/lab_pin.sym} 880 1120 0 0 {name=l78 lab=ibias}
C {devices/lab_pin.sym} 920 1090 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 920 1120 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1120 0 0 {name=M7_5 model=pfet_g5v0d10v5 W=2 L=4 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l81 lab=out}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l82 lab=ibias}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1120 0 0 {name=M7_6 model=pfet_g5v0d10v5 W=2 L=4 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 1520 1150 0 1 {name=l85 lab=out}
C {devices/lab_pin.sym} 1480 1120 0 0 {name=l86 lab=ibias}
C {devices/lab_pin.sym} 1520 1090 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1520 1120 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1120 0 0 {name=M7_7 model=pfet_g5v0d10v5 W=2 L=4 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l89 lab=out}
C {devices/lab_pin.sym} 1780 1120 0 0 {name=l90 lab=ibias}
C {devices/lab_pin.sym} 1820 1090 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1820 1120 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1120 0 0 {name=M7_8 model=pfet_g5v0d10v5 W=2 L=4 nf=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W
+ nf=@nf ad=@ad as=@as pd=@pd ps=@ps
+ nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/lab_pin.sym} 2120 1150 0 1 {name=l93 lab=out}
C {devices/lab_pin.sym} 2080 1120 0 0 {name=l94 lab=ibias}
C {devices/lab_pin.sym} 2120 1090 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2120 1120 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1280 0 0 {name=Cc model=cap_mim_m3_1 W=27.4 L=27.4 format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {devices/lab_pin.sym} 0 1250 0 1 {name=l97 lab=nz}
C {devices/lab_pin.sym} 0 1310 0 1 {name=l98 lab=out}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1440 0 0 {name=Rz model=res_xhigh_po W=0.35 L=10 format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l99 lab=n1}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l100 lab=nz}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l101 lab=vss}

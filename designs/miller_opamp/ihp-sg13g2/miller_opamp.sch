v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by bin/gyre schematic ihp-sg13g2 designs/miller_opamp/ihp.sizes, do not edit by hand} -400 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn sim_pinnumber=4}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=out sim_pinnumber=5}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=ibias sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB model=sg13_hv_pmos w=2.265u l=4u ng=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MT_1 model=sg13_hv_pmos w=2.265u l=4u ng=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 160 0 0 {name=MT_2 model=sg13_hv_pmos w=2.265u l=4u ng=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 320 190 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 280 160 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 320 130 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 160 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M1 model=sg13_hv_pmos w=115.5u l=2u ng=12 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 350 0 1 {name=l13 lab=nmir}
C {devices/lab_pin.sym} -20 320 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 20 290 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 20 320 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M2 model=sg13_hv_pmos w=115.5u l=2u ng=12 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 510 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 20 450 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 20 480 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M3 model=sg13_hv_nmos w=1.58u l=10u ng=2 format="@spiceprefix@name @pinlist @model w=@w  l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 610 0 1 {name=l21 lab=nmir}
C {devices/lab_pin.sym} -20 640 0 0 {name=l22 lab=nmir}
C {devices/lab_pin.sym} 20 670 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M4 model=sg13_hv_nmos w=1.58u l=10u ng=2 format="@spiceprefix@name @pinlist @model w=@w  l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 770 0 1 {name=l25 lab=n1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l26 lab=nmir}
C {devices/lab_pin.sym} 20 830 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=M6 model=sg13_hv_nmos w=682.755u l=1u ng=69 format="@spiceprefix@name @pinlist @model w=@w  l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 930 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} -20 960 0 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 20 990 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=M7_1 model=sg13_hv_pmos w=2.265u l=4u ng=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1120 0 0 {name=M7_2 model=sg13_hv_pmos w=2.265u l=4u ng=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 320 1090 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 320 1120 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1120 0 0 {name=M7_3 model=sg13_hv_pmos w=2.265u l=4u ng=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l41 lab=out}
C {devices/lab_pin.sym} 580 1120 0 0 {name=l42 lab=ibias}
C {devices/lab_pin.sym} 620 1090 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 1120 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1120 0 0 {name=M7_4 model=sg13_hv_pmos w=2.265u l=4u ng=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 920 1150 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 880 1120 0 0 {name=l46 lab=ibias}
C {devices/lab_pin.sym} 920 1090 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 920 1120 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1120 0 0 {name=M7_5 model=sg13_hv_pmos w=2.265u l=4u ng=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l50 lab=ibias}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1120 0 0 {name=M7_6 model=sg13_hv_pmos w=2.265u l=4u ng=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1520 1150 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 1480 1120 0 0 {name=l54 lab=ibias}
C {devices/lab_pin.sym} 1520 1090 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1520 1120 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1120 0 0 {name=M7_7 model=sg13_hv_pmos w=2.265u l=4u ng=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l57 lab=out}
C {devices/lab_pin.sym} 1780 1120 0 0 {name=l58 lab=ibias}
C {devices/lab_pin.sym} 1820 1090 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1820 1120 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1120 0 0 {name=M7_8 model=sg13_hv_pmos w=2.265u l=4u ng=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2120 1150 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 2080 1120 0 0 {name=l62 lab=ibias}
C {devices/lab_pin.sym} 2120 1090 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2120 1120 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=Cc_1 model=cap_cmim w=25.1u l=25.1u format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 0 1250 0 1 {name=l65 lab=nz}
C {devices/lab_pin.sym} 0 1310 0 1 {name=l66 lab=out}
C {sg13g2_pr/cap_cmim.sym} 300 1280 0 0 {name=Cc_2 model=cap_cmim w=25.1u l=25.1u format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 300 1250 0 1 {name=l67 lab=nz}
C {devices/lab_pin.sym} 300 1310 0 1 {name=l68 lab=out}
C {sg13g2_pr/rhigh.sym} 0 1440 0 0 {name=Rz model=rhigh w=0.5u l=13.23u format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b" body=vss}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l69 lab=n1}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l70 lab=nz}

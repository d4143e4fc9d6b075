# gm/ID and ID against VGS-VTH of the L = 2 um unit-transistor tables

array tables[4] = ["tables/sky130/nfet_2.csv", "tables/sky130/pfet_2.csv", \
                   "tables/ihp-sg13g2/sg13_hv_nmos_2.csv", "tables/ihp-sg13g2/sg13_hv_pmos_2.csv"]
array devices[4] = ["SKY130 nfet\\_g5v0d10v5", "SKY130 pfet\\_g5v0d10v5", \
                    "IHP sg13\\_hv\\_nmos", "IHP sg13\\_hv\\_pmos"]
array colours[4] = ["#0060ad", "#56b4e9", "#c0392b", "#e69f00"]

set encoding utf8
set terminal svg size 720,480 dynamic font "sans,12" background "white"
set datafile separator comma
set datafile columnheaders

# common frame
set xrange [-400:800]
set xtics 200
set mxtics 2
set grid xtics ytics mxtics mytics lc "#d0d0d0" dashtype solid
set xlabel "V_{GS} - V_{TH} (mV)"
set key box opaque samplen 2 spacing 1.2
set arrow 1 from 0, graph 0 to 0, graph 1 nohead lc "gray30" lw 1.5 dashtype 2 front
set label 2 "drawn by gnuplot doc/pictures.gp from tables/*/\\{nfet,pfet,sg13\\_hv\\_nmos,sg13\\_hv\\_pmos\\}\\_2.csv" \
    at screen 0.99, screen 0.015 right font "sans,9" textcolor "gray40"

# gm/ID
set output "doc/gm_id_L2.svg"
set title "g_m/I_D of the unit transistors, W = L = 2 µm"
set ylabel "g_m/I_D (1/V)"
set yrange [0:*]
set key top right
set label 1 "V_{TH} at I_D L/W = 100 nA" at 10, graph 0.04 left font "sans,10" textcolor "gray30"
plot for [i = 1:4] tables[i] using (1000*column("vgs_vth")):(column("gm_id")) \
    with lines lw 2 lc rgb colours[i] title devices[i]

# ID on a log axis
set output "doc/id_L2.svg"
set title "I_D of the unit transistors, W = L = 2 µm"
set ylabel "I_D (A)"
set logscale y
set yrange [*:*]
set format y "10^{%L}"
set key bottom right
set label 1 "V_{TH} at I_D L/W = 100 nA" at 10, graph 0.96 left font "sans,10" textcolor "gray30"
plot for [i = 1:4] tables[i] using (1000*column("vgs_vth")):(column("id")) \
    with lines lw 2 lc rgb colours[i] title devices[i]

unset output

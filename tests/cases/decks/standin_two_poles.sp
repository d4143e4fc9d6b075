* stand-in of miller_opamp with two poles only, whose phase never reaches -180 degrees
* A(s) = 1000 / ((1 + s/2pi 1 kHz)(1 + s/2pi 1 MHz))
.subckt miller_opamp vdd vss inp inn out ibias
efirst first vss inp inn 1000
rfirst first pole1 1k
cfirst pole1 vss 159.155n
esecond second vss pole1 vss 1
rsecond second pole2 1k
csecond pole2 vss 159.155p
eout out vss pole2 vss 1
rsupply_current vdd vss 660k
vbias vdd ibias 0
.ends

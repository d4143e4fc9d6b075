* stand-in of miller_opamp with a differential gain of 1000 and a common-mode gain of 0.1 about 1.65 V,
* both through poles at 1 kHz and 1 MHz
.subckt miller_opamp vdd vss inp inn out ibias
bfirst first vss v = 1000 * (v(inp) - v(inn)) + 0.1 * ((v(inp) + v(inn)) / 2 - 1.65)
rfirst first pole1 1k
cfirst pole1 vss 159.155n
esecond second vss pole1 vss 1
rsecond second pole2 1k
csecond pole2 vss 159.155p
eout out vss pole2 vss 1
vbias vdd ibias 0
.ends

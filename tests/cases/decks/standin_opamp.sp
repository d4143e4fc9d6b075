* stand-in of miller_opamp with hand-worked figures for the bench tests
* A(s) = 1000 / ((1 + s/2pi 1 kHz)(1 + s/2pi 1 MHz)(1 + s/2pi 1 GHz)), +3 mV input offset, 1 Mohm of input noise,
* 1 % of the AC on vdd at the input, 5 uA from vdd plus the 0.5 uA of ibias
.subckt miller_opamp vdd vss inp inn out ibias
rnoise inp noisy 1meg
voffset shifted noisy 3m
csupply vdd highpass 1u
rsupply highpass vss 1meg
esupply positive shifted highpass vss 0.01
efirst first vss positive inn 1000
rfirst first pole1 1k
cfirst pole1 vss 159.155n
esecond second vss pole1 vss 1
rsecond second pole2 1k
csecond pole2 vss 159.155p
ethird third vss pole2 vss 1
rthird third pole3 1k
cthird pole3 vss 159.155f
eout out vss pole3 vss 1
rsupply_current vdd vss 660k
vbias vdd ibias 0
.ends

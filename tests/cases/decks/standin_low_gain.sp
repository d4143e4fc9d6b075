* stand-in of miller_opamp whose gain never reaches 0 dB
* A(s) = 0.5 / ((1 + s/2pi 1 kHz)(1 + s/2pi 1 MHz)), +3 mV input offset, 1 Mohm of input noise,
* 1 % of the AC on vdd at the input, 5 uA from vdd plus the 0.5 uA of ibias
.subckt miller_opamp vdd vss inp inn out ibias
rnoise inp noisy 1meg
voffset shifted noisy 3m
csupply vdd highpass 1u
rsupply highpass vss 1meg
esupply positive shifted highpass vss 0.01
efirst first vss positive inn 0.5
rfirst first pole1 1k
cfirst pole1 vss 159.155n
esecond second vss pole1 vss 1
rsecond second pole2 1k
csecond pole2 vss 159.155p
eout out vss pole2 vss 1
rsupply_current vdd vss 660k
vbias vdd ibias 0
.ends

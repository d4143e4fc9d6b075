* stand-in of miller_opamp with poles at 1 kHz, 200 kHz and 200 kHz, whose phase passes -180 degrees before 0 dB
.subckt miller_opamp vdd vss inp inn out ibias
efirst first vss inp inn 1000
rfirst first pole1 1k
cfirst pole1 vss 159.155n
esecond second vss pole1 vss 1
rsecond second pole2 1k
csecond pole2 vss 795.775p
ethird third vss pole2 vss 1
rthird third pole3 1k
cthird pole3 vss 795.775p
eout out vss pole3 vss 1
rsupply_current vdd vss 660k
vbias vdd ibias 0
.ends

* stand-in of miller_opamp whose output stage sources and sinks at most 5 uA into the 5 pF load,
* so the follower slews at 5 uA / 5 pF = 1 V/us both ways; below that limit it is a 1 mS transconductor
.subckt miller_opamp vdd vss inp inn out ibias
bout vss out i = max(-5u, min(5u, 1m * (v(inp) - v(inn))))
rout out vss 1g
vbias vdd ibias 0
.ends

* stand-in of miller_opamp whose output saturates as 1.65 V + 1.5 V tanh(1000 (inp - inn) / 1.5 V), so the open-loop
* gain at an output level v is 1000 (1 - ((v - 1.65) / 1.5)^2)
.subckt miller_opamp vdd vss inp inn out ibias
bout out vss v = 1.65 + 1.5 * tanh(1000 * (v(inp) - v(inn)) / 1.5)
vbias vdd ibias 0
.ends

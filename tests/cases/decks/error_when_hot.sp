* stand-in of the op bench whose control block makes an ngspice error at 125 C only: the diode drops
* 0.63 V at -40 C, 0.48 V at 27 C and 0.24 V at 125 C, and under 0.4 V a vector that does not exist is read
ib 0 a 1u
d1 a 0 dmod
.model dmod d is=1e-14
.control
op
let iq_ua = v(a) * 10
print iq_ua
if v(a) < 0.4
let broken = nosuch
end
.endc
.end

* stand-in of the op bench that prints its figure garbled
vdd vdd 0 3.3
rload vdd 0 600k
.control
op
echo "iq_ua = 5.5.1"
.endc
.end

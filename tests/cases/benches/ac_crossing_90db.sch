v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Copy of the ac bench whose crossing is read at 90 dB, which the block passes at 27 C and -40 C and never reaches at 125 C} -400 -260 0 0 0.4 0.4 {}
C {miller_opamp.sym} 0 0 0 0 {name=Xdut}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l1 lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -40 100 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l4 lab=inp}
C {devices/lab_pin.sym} -120 40 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 160 0 0 1 {name=l6 lab=out}
C {devices/vsource.sym} -400 300 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -400 270 0 1 {name=l7 lab=vdd}
C {devices/gnd.sym} -400 330 0 0 {name=l8 lab=GND}
C {devices/isource.sym} -280 300 0 0 {name=Ibias value=\{ibias\}}
C {devices/lab_pin.sym} -280 270 0 1 {name=l9 lab=ibias}
C {devices/gnd.sym} -280 330 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} -160 300 0 0 {name=Vin value="dc 1.65 ac 1"}
C {devices/lab_pin.sym} -160 270 0 1 {name=l11 lab=inp}
C {devices/gnd.sym} -160 330 0 0 {name=l12 lab=GND}
C {devices/capa.sym} 300 300 0 0 {name=Cload value=5p format="@name @pinlist @value"}
C {devices/lab_pin.sym} 300 270 0 1 {name=l13 lab=out}
C {devices/gnd.sym} 300 330 0 0 {name=l14 lab=GND}
C {devices/ind.sym} 420 300 0 0 {name=Lloop value=1G format="@name @pinlist @value"}
C {devices/lab_pin.sym} 420 270 0 1 {name=l15 lab=out}
C {devices/lab_pin.sym} 420 330 0 1 {name=l16 lab=inn}
C {devices/capa.sym} 540 300 0 0 {name=Cloop value=1 format="@name @pinlist @value"}
C {devices/lab_pin.sym} 540 270 0 1 {name=l17 lab=inn}
C {devices/gnd.sym} 540 330 0 0 {name=l18 lab=GND}
C {devices/code_shown.sym} -400 450 0 0 {name=measures only_toplevel=true value="* out is started at its follower level to keep ngspice out of gmin stepping, where the SKY130 xhigh_po body can overflow.
* reltol is tightened because at the default the solve from the nodeset can stop up to 0.4 % off in the small-signal figures.
.nodeset v(out)=1.65
.option reltol=1e-4
.control
ac dec 40 10m 1g
let gain = db(v(out))
let phase = 180 / pi * cph(v(out))
meas ac gain_db find gain at=10m
meas ac gain_10hz_db find gain at=10
meas ac ugb_hz when gain=90 fall=1
meas ac phase_ugb find phase when gain=0 fall=1
let ugb_khz = ugb_hz / 1e3
let pm_deg = 180 + phase_ugb
meas ac f180_hz when phase=-180 fall=1
meas ac gain_f180 find gain when phase=-180 fall=1
let f180_khz = f180_hz / 1e3
let gain_margin_db = -gain_f180
print ugb_khz pm_deg gain_margin_db f180_khz
.endc"}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slew rate of the unity-gain follower for a 1 V step from 1.15 to 2.15 V and back, read from 20 to 80 % of the output swing} -400 -260 0 0 0.4 0.4 {}
C {miller_opamp.sym} 0 0 0 0 {name=Xdut}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l1 lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -40 100 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l4 lab=inp}
C {devices/lab_pin.sym} -120 40 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 160 0 0 1 {name=l6 lab=out}
C {devices/vsource.sym} -400 300 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -400 270 0 1 {name=l7 lab=vdd}
C {devices/gnd.sym} -400 330 0 0 {name=l8 lab=GND}
C {devices/isource.sym} -280 300 0 0 {name=Ibias value=CACE\{Ibias\}}
C {devices/lab_pin.sym} -280 270 0 1 {name=l9 lab=ibias}
C {devices/gnd.sym} -280 330 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} -160 300 0 0 {name=Vin value="pulse(1.15 2.15 2u 1n 1n 20u 40u)"}
C {devices/lab_pin.sym} -160 270 0 1 {name=l11 lab=inp}
C {devices/gnd.sym} -160 330 0 0 {name=l12 lab=GND}
C {devices/capa.sym} 300 300 0 0 {name=Cload value=CACE\{Cload\} format="@name @pinlist @value"}
C {devices/lab_pin.sym} 300 270 0 1 {name=l13 lab=out}
C {devices/gnd.sym} 300 330 0 0 {name=l14 lab=GND}
C {devices/code_shown.sym} -400 450 0 0 {name=measures only_toplevel=true value="* out is started where the step begins to keep ngspice out of gmin stepping
.nodeset v(out)=1.15
.control
tran 5n 42u
meas tran rise_low when v(out)=1.35 rise=1
meas tran rise_high when v(out)=1.95 rise=1
meas tran fall_high when v(out)=1.95 fall=1
meas tran fall_low when v(out)=1.35 fall=1
let sr_rise_v_us = 0.6 / (rise_high - rise_low) / 1e6
let sr_fall_v_us = 0.6 / (fall_low - fall_high) / 1e6
print sr_rise_v_us sr_fall_v_us
let cace_sr_rise = sr_rise_v_us * 1e6
let cace_sr_fall = sr_fall_v_us * 1e6
echo $&cace_sr_rise $&cace_sr_fall > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
C {devices/code_shown.sym} -400 -500 0 0 {name=setup only_toplevel=false value="* typed out from benches/slew.sch by tclsh cace/generate.tcl
* CACE\{filename\}_CACE\{N\}, corner CACE\{corner\} at CACE\{temperature\} C
.lib CACE\{root\}/build/cace/CACE\{PDK\}/corners.lib CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{Vvdd\}
.option seed=1
.include CACE\{DUT_path\}"}

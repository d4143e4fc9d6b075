v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input-referred noise density at 1 kHz and 10 kHz of the unity-gain follower} -400 -260 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} -160 300 0 0 {name=Vin value="dc 1.65 ac 1"}
C {devices/lab_pin.sym} -160 270 0 1 {name=l11 lab=inp}
C {devices/gnd.sym} -160 330 0 0 {name=l12 lab=GND}
C {devices/capa.sym} 300 300 0 0 {name=Cload value=CACE\{Cload\} format="@name @pinlist @value"}
C {devices/lab_pin.sym} 300 270 0 1 {name=l13 lab=out}
C {devices/gnd.sym} 300 330 0 0 {name=l14 lab=GND}
C {devices/code_shown.sym} -400 450 0 0 {name=measures only_toplevel=true value="* out is started at its follower level to keep ngspice out of gmin stepping, where the SKY130 xhigh_po body can overflow.
* reltol is tightened because at the default the solve from the nodeset can stop up to 0.4 % off in the small-signal figures.
.nodeset v(out)=1.65
.option reltol=1e-4
.control
noise v(out) vin dec 1 1k 10k
setplot noise1
let vn_nv = inoise_spectrum[0] * 1e9
let vn_10khz_nv = inoise_spectrum[1] * 1e9
print vn_nv vn_10khz_nv
let cace_vn = vn_nv * 1e-9
let cace_vn_10khz = vn_10khz_nv * 1e-9
echo $&cace_vn $&cace_vn_10khz > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
C {devices/code_shown.sym} -400 -500 0 0 {name=setup only_toplevel=false value="* typed out from benches/noise.sch by tclsh cace/generate.tcl
* CACE\{filename\}_CACE\{N\}, corner CACE\{corner\} at CACE\{temperature\} C
.lib CACE\{root\}/build/cace/CACE\{PDK\}/corners.lib CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{Vvdd\}
.option seed=1
.include CACE\{DUT_path\}"}

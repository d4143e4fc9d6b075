v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode rejection at 1 kHz and 10 mHz, differential over common-mode gain, with the loop opened for AC by 1 GH from out to inn and 1 F to cm} -400 -260 0 0 0.4 0.4 {}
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
C {devices/isource.sym} -280 300 0 0 {name=Ibias value=CACE\{Ibias\}}
C {devices/lab_pin.sym} -280 270 0 1 {name=l9 lab=ibias}
C {devices/gnd.sym} -280 330 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} -160 300 0 0 {name=Vcm value="dc 1.65 ac 0"}
C {devices/lab_pin.sym} -160 270 0 1 {name=l11 lab=cm}
C {devices/gnd.sym} -160 330 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} -40 300 0 0 {name=Vdiff value="dc 0 ac 1"}
C {devices/lab_pin.sym} -40 270 0 1 {name=l13 lab=inp}
C {devices/lab_pin.sym} -40 330 0 1 {name=l14 lab=cm}
C {devices/capa.sym} 300 300 0 0 {name=Cload value=CACE\{Cload\} format="@name @pinlist @value"}
C {devices/lab_pin.sym} 300 270 0 1 {name=l15 lab=out}
C {devices/gnd.sym} 300 330 0 0 {name=l16 lab=GND}
C {devices/ind.sym} 420 300 0 0 {name=Lloop value=1G format="@name @pinlist @value"}
C {devices/lab_pin.sym} 420 270 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 420 330 0 1 {name=l18 lab=inn}
C {devices/capa.sym} 540 300 0 0 {name=Cloop value=1 format="@name @pinlist @value"}
C {devices/lab_pin.sym} 540 270 0 1 {name=l19 lab=inn}
C {devices/lab_pin.sym} 540 330 0 1 {name=l20 lab=cm}
C {devices/code_shown.sym} -400 450 0 0 {name=measures only_toplevel=true value="* out is started at its follower level to keep ngspice out of gmin stepping, where the SKY130 xhigh_po body can overflow.
* reltol is tightened because at the default the solve from the nodeset can stop up to 0.4 % off in the small-signal figures.
* Cloop ties inn to cm for AC, so the first run drives the inputs apart and the second, after the alter, together.
.nodeset v(out)=1.65
.option reltol=1e-4
.control
ac dec 10 10m 10k
let gain = db(v(out))
meas ac diff_dc_db find gain at=10m
meas ac diff_1khz_db find gain at=1k
set differential = $curplot
alter vdiff acmag=0
alter vcm acmag=1
ac dec 10 10m 10k
let gain = db(v(out))
meas ac common_dc_db find gain at=10m
meas ac common_1khz_db find gain at=1k
let cmrr_db = \{$differential\}.diff_1khz_db - common_1khz_db
let cmrr_dc_db = \{$differential\}.diff_dc_db - common_dc_db
print cmrr_db cmrr_dc_db
let cace_cmrr = cmrr_db * 1
let cace_cmrr_dc = cmrr_dc_db * 1
echo $&cace_cmrr $&cace_cmrr_dc > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
C {devices/code_shown.sym} -400 -500 0 0 {name=setup only_toplevel=false value="* typed out from benches/cmrr.sch by tclsh cace/generate.tcl
* CACE\{filename\}_CACE\{N\}, corner CACE\{corner\} at CACE\{temperature\} C
.lib CACE\{root\}/build/cace/CACE\{PDK\}/corners.lib CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{Vvdd\}
.option seed=1
.include CACE\{DUT_path\}"}

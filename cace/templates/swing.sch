v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output swing: the output range over which the open-loop gain at 10 mHz stays within 6 dB of its value at mid-supply, inputs at 1.65 V} -400 -260 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} -160 300 0 0 {name=Vin value="dc 1.65 ac 1"}
C {devices/lab_pin.sym} -160 270 0 1 {name=l11 lab=inp}
C {devices/gnd.sym} -160 330 0 0 {name=l12 lab=GND}
C {devices/capa.sym} 300 300 0 0 {name=Cload value=CACE\{Cload\} format="@name @pinlist @value"}
C {devices/lab_pin.sym} 300 270 0 1 {name=l13 lab=out}
C {devices/gnd.sym} 300 330 0 0 {name=l14 lab=GND}
C {devices/ind.sym} 420 300 0 0 {name=Lloop value=1G format="@name @pinlist @value"}
C {devices/lab_pin.sym} 420 270 0 1 {name=l15 lab=out}
C {devices/lab_pin.sym} 420 330 0 1 {name=l16 lab=fb}
C {devices/vsource.sym} 540 300 0 0 {name=Vlevel value=0}
C {devices/lab_pin.sym} 540 270 0 1 {name=l17 lab=fb}
C {devices/lab_pin.sym} 540 330 0 1 {name=l18 lab=inn}
C {devices/capa.sym} 660 300 0 0 {name=Cloop value=1 format="@name @pinlist @value"}
C {devices/lab_pin.sym} 660 270 0 1 {name=l19 lab=inn}
C {devices/gnd.sym} 660 330 0 0 {name=l20 lab=GND}
C {devices/code_shown.sym} -400 450 0 0 {name=measures only_toplevel=true value="* Vlevel sets out - inn, so the output sits at 1.65 V plus the level, less the offset. The nodeset goes on inn,
* which stays at 1.65 V at every level, to keep ngspice out of gmin stepping, where the SKY130 xhigh_po body can overflow.
* reltol is tightened because at the default the solve from the nodeset can stop up to 0.4 % off in the small-signal figures.
* Each end is found in steps of 50 mV and then of 5 mV from the last level within 6 dB, so a figure lies at most 5 mV
* inside the crossing. An end not crossed within 40 steps is printed as failed, which the runner takes as a failed measure.
.nodeset v(inn)=1.65
.option reltol=1e-4
.control
ac lin 1 10m 10m
let limit = db(v(out)) - 6
set limit = $&limit
foreach sign -1 1
  set good = 0
  alter vlevel dc = 0
  op
  let level = v(out)
  set good_v = $&level
  set found = 1
  foreach stride 0.05 0.005
    set trial = $good
    set crossed = 0
    repeat 40
      let next = $trial + $sign * $stride
      set trial = $&next
      alter vlevel dc = $trial
      op
      let level = v(out)
      set level = $&level
      ac lin 1 10m 10m
      if db(v(out)) < $limit
        set crossed = 1
        break
      end
      set good = $trial
      set good_v = $level
    end
    if $crossed = 0
      set found = 0
    end
  end
  if $sign < 0
    set low_found = $found
    set low_v = $good_v
  else
    set high_found = $found
    set high_v = $good_v
  end
end
if $low_found = 0
  echo swing_low_v = failed
end
if $high_found = 0
  echo swing_high_v = failed
end
if $low_found
  if $high_found
    let swing_low_v = $low_v
    let swing_high_v = $high_v
    print swing_low_v swing_high_v
  end
end
let cace_swing_low = swing_low_v * 1
let cace_swing_high = swing_high_v * 1
echo $&cace_swing_low $&cace_swing_high > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
C {devices/code_shown.sym} -400 -500 0 0 {name=setup only_toplevel=false value="* typed out from benches/swing.sch by tclsh cace/generate.tcl
* CACE\{filename\}_CACE\{N\}, corner CACE\{corner\} at CACE\{temperature\} C
.lib CACE\{root\}/build/cace/CACE\{PDK\}/corners.lib CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{Vvdd\}
.option seed=1
.include CACE\{DUT_path\}"}

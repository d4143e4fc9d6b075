# gyre: sizes tests/cases/sizes/ibias_0u6.sizes
# Made-up CACE datasheet for the datasheet generator's cases, with only what the generator reads
name: miller_opamp
description: "Made-up amplifier of the datasheet generator's cases"
PDK: sky130A

paths:
  root: ../../..
  schematic: runs/tests/datasheet_doc/cace/xschem
  netlist: runs/tests/datasheet_doc/cace/netlist
  runs: runs/tests/datasheet_doc/cace/runs
  documentation: runs/tests/datasheet_doc/cace/docs
  templates: cace/templates

pins:
  vdd:
    type: power
    direction: inout
  vss:
    type: ground
    direction: inout
  inp:
    type: signal
    direction: input
  inn:
    type: signal
    direction: input
  out:
    type: signal
    direction: output
  ibias:
    type: signal
    direction: input

default_conditions:
  Ibias:
    typical: 6e-07
  Cload:
    typical: 5e-12
  temperature:
    enumerate: [27, 125]
  corner:
    enumerate: [tt, ss]

parameters:
  op:
    spec:
      iq:
        unit: "µA"
    tool: ngspice
  ac:
    spec:
      gain:
        unit: dB
    tool: ngspice
  offset:
    spec:
      offset:
        unit: mV
    tool: ngspice
  noise:
    spec:
      vn:
        unit: nV/√Hz
    tool: ngspice
  area:
    spec:
      area:
        unit: µm²
    tool: magic_area

# gyre: sizes designs/miller_opamp/ihp.sizes
# case: the IHP source's op row at tt_27 on CACE's extracted netlist, where the rhigh bar is a node with only capacitors
name: miller_opamp
description: "case rcx_op"
PDK: ihp-sg13g2
cace_format: 5.2

authorship:
  designer: gyre-shift

paths:
  root: ../../..
  schematic: build/cace/ihp_rcx_op/xschem
  netlist: build/cace/ihp_rcx_op/netlist
  runs: build/cace/ihp_rcx_op/runs
  documentation: build/cace/ihp_rcx_op/docs
  templates: cace/templates
  scripts: cace/scripts
  layout: build/layout/ihp

pins:
  vdd:
    type: power
  vss:
    type: ground
  inp:
    type: signal
  inn:
    type: signal
  out:
    type: signal
  ibias:
    type: signal

default_conditions:
  Vvdd:
    typical: 3.3
  Ibias:
    typical: 5e-07
  Cload:
    typical: 5e-12
  temperature:
    enumerate: [27]
  corner:
    enumerate: [tt]

parameters:
  op:
    spec:
      iq:
        unit: "µA"
        maximum:
          value: 8
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        variables: [iq]
        spiceinit_path: build/cace/ihp-sg13g2/spiceinit

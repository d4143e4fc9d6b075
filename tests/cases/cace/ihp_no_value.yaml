# gyre: sizes designs/miller_opamp/ihp.sizes
# case: the IHP source's ac rows with a template whose UGB measure never triggers: the row must be an error
name: miller_opamp
description: "case no_value"
PDK: ihp-sg13g2
cace_format: 5.2

authorship:
  designer: gyre-shift

paths:
  root: ../../..
  schematic: build/cace/ihp_no_value/xschem
  netlist: build/cace/ihp_no_value/netlist
  runs: build/cace/ihp_no_value/runs
  documentation: build/cace/ihp_no_value/docs
  templates: runs/tests/cace/templates
  scripts: cace/scripts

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
  ac:
    spec:
      gain:
        unit: "dB"
        minimum:
          value: 60
      ugb:
        unit: "kHz"
        minimum:
          value: 500
      pm:
        unit: "°"
        minimum:
          value: 55
      gain_margin:
        unit: "dB"
        minimum:
          value: any
      f180:
        unit: "kHz"
        minimum:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        variables: [gain, ugb, pm, gain_margin, f180]
        spiceinit_path: build/cace/ihp-sg13g2/spiceinit

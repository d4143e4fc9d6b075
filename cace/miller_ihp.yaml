# gyre: sizes designs/miller_opamp/ihp.sizes
# Written by tclsh cace/generate.tcl from designs/miller_opamp/ihp.sizes and signoff/miller_ihp.limits.toml; run by bin/gyre datasheet
name: miller_opamp
description: "Two-stage Miller amplifier on IHP SG13G2 3.3 V devices, the source of the migration"
PDK: ihp-sg13g2
cace_format: 5.2

authorship:
  designer: gyre-shift
  license: Apache 2.0

paths:
  root: ..
  schematic: build/cace/miller_ihp/xschem
  netlist: build/cace/miller_ihp/netlist
  runs: build/cace/miller_ihp/runs
  documentation: build/cace/miller_ihp/docs
  templates: cace/templates
  scripts: cace/scripts
  layout: build/layout/ihp

pins:
  vdd:
    description: "Supply, 3.3 V"
    type: power
    direction: inout
  vss:
    description: "Ground"
    type: ground
    direction: inout
  inp:
    description: "Non-inverting input"
    type: signal
    direction: input
  inn:
    description: "Inverting input"
    type: signal
    direction: input
  out:
    description: "Output, 5 pF load"
    type: signal
    direction: output
  ibias:
    description: "Reference current, sunk by the bench"
    type: signal
    direction: input

default_conditions:
  Vvdd:
    description: Supply voltage
    display: VDD
    unit: V
    typical: 3.3
  Ibias:
    description: Reference current of the design
    display: Ibias
    unit: A
    typical: 5e-07
  Cload:
    description: Load capacitance
    display: CL
    unit: F
    typical: 5e-12
  temperature:
    description: Ambient temperature
    display: Temp
    unit: °C
    enumerate: [-40, 27, 125]
  corner:
    description: MOS corner, with high R and C at ss and low R and C at ff
    display: Corner
    enumerate: [tt, ss, ff]

parameters:
  op:
    display: "Op bench"
    spec:
      iq:
        display: "Iq"
        description: "Total supply current with the bias reference, output at mid-supply"
        unit: "µA"
        minimum:
          value: any
        maximum:
          value: 8
        typical:
          value: any
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        variables: [iq]
        spiceinit_path: build/cace/ihp-sg13g2/spiceinit
  ac:
    display: "Ac bench"
    spec:
      gain:
        display: "DC gain"
        description: "Open-loop gain at 10 mHz"
        unit: "dB"
        minimum:
          value: 60
        maximum:
          value: any
        typical:
          value: any
      ugb:
        display: "UGB"
        description: "Open-loop unity-gain frequency"
        unit: "kHz"
        minimum:
          value: 500
        maximum:
          value: any
        typical:
          value: any
      pm:
        display: "Phase margin"
        description: "Open-loop phase margin at unity gain"
        unit: "°"
        minimum:
          value: 55
        maximum:
          value: any
        typical:
          value: any
      gain_margin:
        display: "Gain margin"
        description: "Minus the open-loop gain where the phase first falls through -180 degrees"
        unit: "dB"
        minimum:
          value: any
        maximum:
          value: any
        typical:
          value: any
      f180:
        display: "Phase crossing"
        description: "Frequency where the open-loop phase first falls through -180 degrees"
        unit: "kHz"
        minimum:
          value: any
        maximum:
          value: any
        typical:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        variables: [gain, ugb, pm, gain_margin, f180]
        spiceinit_path: build/cace/ihp-sg13g2/spiceinit
    plot:
      pm_vs_corner:
        type: xyplot
        xaxis: corner
        yaxis: pm
      ugb_vs_corner:
        type: xyplot
        xaxis: corner
        yaxis: ugb
  offset:
    display: "Offset bench"
    spec:
      vos:
        display: "Offset sample"
        description: "Input-referred offset of one mismatch sample in unity-gain feedback"
        unit: "mV"
        minimum:
          value: any
        maximum:
          value: any
        typical:
          value: any
      offset:
        display: "Offset, abs(mean) plus 3 sigma"
        description: "Over 40 mismatch samples with seeds 1 to 40"
        unit: mV
        maximum:
          value: 12
        typical:
          value: any
    tool:
      ngspice:
        template: offset.sch
        format: ascii
        suffix: .data
        variables: [vos]
        spiceinit_path: build/cace/ihp-sg13g2/spiceinit
        collate: iterations
        script: offset.py
        script_variables: [offset, vos_mv]
    variables:
      vos_mv:
        display: Offset
        unit: mV
    plot:
      offset_histogram:
        type: histogram
        xaxis: vos_mv
    conditions:
      iterations:
        description: Mismatch sample, the seed of its run
        display: Sample
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1
  psrr:
    display: "Psrr bench"
    spec:
      psrr:
        display: "PSRR at 1 kHz"
        description: "Supply rejection at 1 kHz"
        unit: "dB"
        minimum:
          value: 50
        maximum:
          value: any
        typical:
          value: any
    tool:
      ngspice:
        template: psrr.sch
        format: ascii
        suffix: .data
        variables: [psrr]
        spiceinit_path: build/cace/ihp-sg13g2/spiceinit
  noise:
    display: "Noise bench"
    spec:
      vn:
        display: "Noise at 1 kHz"
        description: "Input-referred noise density at 1 kHz"
        unit: "nV/√Hz"
        minimum:
          value: any
        maximum:
          value: any
        typical:
          value: any
      vn_10khz:
        display: "Noise at 10 kHz"
        description: "Input-referred noise density at 10 kHz"
        unit: "nV/√Hz"
        minimum:
          value: any
        maximum:
          value: any
        typical:
          value: any
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        variables: [vn, vn_10khz]
        spiceinit_path: build/cace/ihp-sg13g2/spiceinit
  slew:
    display: "Slew bench"
    spec:
      sr_rise:
        display: "Slew rate rising"
        description: "1 V step in unity gain, 20 to 80 %"
        unit: "V/µs"
        minimum:
          value: any
        maximum:
          value: any
        typical:
          value: any
      sr_fall:
        display: "Slew rate falling"
        description: "1 V step in unity gain, 80 to 20 %"
        unit: "V/µs"
        minimum:
          value: any
        maximum:
          value: any
        typical:
          value: any
    tool:
      ngspice:
        template: slew.sch
        format: ascii
        suffix: .data
        variables: [sr_rise, sr_fall]
        spiceinit_path: build/cace/ihp-sg13g2/spiceinit
  cmrr:
    display: "Cmrr bench"
    spec:
      cmrr:
        display: "CMRR at 1 kHz"
        description: "Differential over common-mode gain at 1 kHz"
        unit: "dB"
        minimum:
          value: any
        maximum:
          value: any
        typical:
          value: any
      cmrr_dc:
        display: "CMRR at 10 mHz"
        description: "Differential over common-mode gain at 10 mHz"
        unit: "dB"
        minimum:
          value: any
        maximum:
          value: any
        typical:
          value: any
    tool:
      ngspice:
        template: cmrr.sch
        format: ascii
        suffix: .data
        variables: [cmrr, cmrr_dc]
        spiceinit_path: build/cace/ihp-sg13g2/spiceinit
  swing:
    display: "Swing bench"
    spec:
      swing_low:
        display: "Output swing, low end"
        description: "Lowest output with the open-loop gain within 6 dB of its value at mid-supply"
        unit: "V"
        minimum:
          value: any
        maximum:
          value: any
        typical:
          value: any
      swing_high:
        display: "Output swing, high end"
        description: "Highest output with the open-loop gain within 6 dB of its value at mid-supply"
        unit: "V"
        minimum:
          value: any
        maximum:
          value: any
        typical:
          value: any
    tool:
      ngspice:
        template: swing.sch
        format: ascii
        suffix: .data
        variables: [swing_low, swing_high]
        spiceinit_path: build/cace/ihp-sg13g2/spiceinit
  area:
    display: Area
    spec:
      area:
        display: Area
        description: "Bounding box of the layout"
        unit: µm²
        maximum:
          value: any
    tool: magic_area

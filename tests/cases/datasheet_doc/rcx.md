<!-- Made by bin/gyre datasheet tests/cases/datasheet_doc/case.yaml -source rcx on commit 0000000-dirty; CACE 2.13.0 wrote the rest. -->

# CACE Summary for miller_opamp

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Iq | ngspice | iq | any | 3.690 µA | any | 3.740 µA | 8 µA | 3.790 µA | Pass ✅ |
| DC gain | ngspice | gain | 60 dB | 86.900 dB | any | 90.900 dB | any | 92.800 dB | Pass ✅ |
| Offset, abs(mean) plus 3 sigma | ngspice | offset | ​ | ​ | any | 4.400 mV | 12 mV | 5.400 mV | Pass ✅ |
| Noise at 1 kHz | ngspice | vn | any | 87.700 nV/√Hz | any | 100.000 nV/√Hz | any | 118.500 nV/√Hz | Pass ✅ |
| Area | magic_area | area | ​ | ​ | ​ | ​ | any | 10338.118 µm² | Pass ✅ |

<!-- Made by bin/gyre datasheet cace/miller_sky130.yaml -source rcx on commit 8feea25; CACE 2.13.0 wrote the rest. -->

# CACE Summary for miller_opamp

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Iq                   | ngspice              | iq                   |             any |   5.506 µA |          any |   5.535 µA |         8 µA |   5.565 µA |   Pass ✅    |
| DC gain              | ngspice              | gain                 |           60 dB |  86.193 dB |          any |  90.954 dB |          any |  93.469 dB |   Pass ✅    |
| UGB                  | ngspice              | ugb                  |         500 kHz | 769.252 kHz |          any | 1066.640 kHz |          any | 1485.960 kHz |   Pass ✅    |
| Phase margin         | ngspice              | pm                   |            55 ° |   61.275 ° |          any |   75.275 ° |          any |   86.617 ° |   Pass ✅    |
| Gain margin          | ngspice              | gain_margin          |             any |  16.855 dB |          any |  20.673 dB |          any |  23.960 dB |   Pass ✅    |
| Phase crossing       | ngspice              | f180                 |             any | 5209.400 kHz |          any | 6334.130 kHz |          any | 7376.560 kHz |   Pass ✅    |
| Offset sample        | ngspice              | vos                  |             any |  -6.338 mV |          any |  -2.133 mV |          any |   1.168 mV |   Pass ✅    |
| Offset, abs(mean) plus 3 sigma | ngspice              | offset               |               ​ |          ​ |          any |   5.685 mV |        12 mV |   7.223 mV |   Pass ✅    |
| PSRR at 1 kHz        | ngspice              | psrr                 |           50 dB |  74.481 dB |          any |  81.076 dB |          any |  82.294 dB |   Pass ✅    |
| Noise at 1 kHz       | ngspice              | vn                   |             any | 105.918 nV/√Hz |          any | 113.639 nV/√Hz |          any | 128.735 nV/√Hz |   Pass ✅    |
| Noise at 10 kHz      | ngspice              | vn_10khz             |             any | 56.315 nV/√Hz |          any | 65.770 nV/√Hz |          any | 79.874 nV/√Hz |   Pass ✅    |
| Slew rate rising     | ngspice              | sr_rise              |             any |          ​ |          any |          ​ |          any |          ​ |   Skip 🟧    |
| Slew rate falling    | ngspice              | sr_fall              |             any |          ​ |          any |          ​ |          any |          ​ |   Skip 🟧    |
| CMRR at 1 kHz        | ngspice              | cmrr                 |             any |  68.410 dB |          any |  70.188 dB |          any |  94.380 dB |   Pass ✅    |
| CMRR at 10 mHz       | ngspice              | cmrr_dc              |             any |  68.416 dB |          any |  70.195 dB |          any |  94.476 dB |   Pass ✅    |
| Output swing, low end | ngspice              | swing_low            |             any |          ​ |          any |          ​ |          any |          ​ |   Skip 🟧    |
| Output swing, high end | ngspice              | swing_high           |             any |          ​ |          any |          ​ |          any |          ​ |   Skip 🟧    |
| Area                 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |          any | 5044.894 µm² |   Pass ✅    |


## Plots

## pm_vs_corner

![pm_vs_corner](./miller_sky130/rcx/pm_vs_corner.png)

## ugb_vs_corner

![ugb_vs_corner](./miller_sky130/rcx/ugb_vs_corner.png)

## offset_histogram

![offset_histogram](./miller_sky130/rcx/offset_histogram.png)

<!-- Made by bin/gyre datasheet cace/miller_sky130_migrated.yaml -source schematic on commit 8feea25; CACE 2.13.0 wrote the rest. -->

# CACE Summary for miller_opamp

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Iq                   | ngspice              | iq                   |             any |   6.482 µA |          any |   6.515 µA |         8 µA |   6.551 µA |   Pass ✅    |
| DC gain              | ngspice              | gain                 |           60 dB |  80.963 dB |          any |  89.923 dB |          any |  92.489 dB |   Pass ✅    |
| UGB                  | ngspice              | ugb                  |         500 kHz | 644.203 kHz |          any | 857.668 kHz |          any | 1083.070 kHz |   Pass ✅    |
| Phase margin         | ngspice              | pm                   |            55 ° |   52.780 ° |          any |   62.696 ° |          any |   74.057 ° |   Fail ❌    |
| Gain margin          | ngspice              | gain_margin          |             any |  15.674 dB |          any |  16.769 dB |          any |  18.468 dB |   Pass ✅    |
| Phase crossing       | ngspice              | f180                 |             any | 2463.860 kHz |          any | 3546.700 kHz |          any | 4355.080 kHz |   Pass ✅    |
| Offset sample        | ngspice              | vos                  |             any | -10.877 mV |          any |  -4.146 mV |          any |   0.020 mV |   Pass ✅    |
| Offset, abs(mean) plus 3 sigma | ngspice              | offset               |               ​ |          ​ |          any |   8.167 mV |        12 mV |  11.305 mV |   Pass ✅    |
| PSRR at 1 kHz        | ngspice              | psrr                 |           50 dB |  69.962 dB |          any |  76.574 dB |          any |  78.620 dB |   Pass ✅    |
| Noise at 1 kHz       | ngspice              | vn                   |             any | 106.023 nV/√Hz |          any | 111.230 nV/√Hz |          any | 121.305 nV/√Hz |   Pass ✅    |
| Noise at 10 kHz      | ngspice              | vn_10khz             |             any | 50.904 nV/√Hz |          any | 58.223 nV/√Hz |          any | 69.056 nV/√Hz |   Pass ✅    |
| Slew rate rising     | ngspice              | sr_rise              |             any | 0.443 V/µs |          any | 0.496 V/µs |          any | 0.558 V/µs |   Pass ✅    |
| Slew rate falling    | ngspice              | sr_fall              |             any | 0.504 V/µs |          any | 0.545 V/µs |          any | 0.607 V/µs |   Pass ✅    |
| CMRR at 1 kHz        | ngspice              | cmrr                 |             any |  64.026 dB |          any |  65.691 dB |          any |  89.629 dB |   Pass ✅    |
| CMRR at 10 mHz       | ngspice              | cmrr_dc              |             any |  64.029 dB |          any |  65.695 dB |          any |  89.689 dB |   Pass ✅    |
| Output swing, low end | ngspice              | swing_low            |             any |    0.458 V |          any |    0.475 V |          any |    0.488 V |   Pass ✅    |
| Output swing, high end | ngspice              | swing_high           |             any |    2.873 V |          any |    2.947 V |          any |    2.992 V |   Pass ✅    |


## Plots

## pm_vs_corner

![pm_vs_corner](./miller_sky130_migrated/schematic/pm_vs_corner.png)

## ugb_vs_corner

![ugb_vs_corner](./miller_sky130_migrated/schematic/ugb_vs_corner.png)

## offset_histogram

![offset_histogram](./miller_sky130_migrated/schematic/offset_histogram.png)

<!-- Made by bin/gyre datasheet cace/miller_ihp.yaml -source schematic on commit 8feea25; CACE 2.13.0 wrote the rest. -->

# CACE Summary for miller_opamp

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Iq                   | ngspice              | iq                   |             any |   5.506 µA |          any |   5.508 µA |         8 µA |   5.514 µA |   Pass ✅    |
| DC gain              | ngspice              | gain                 |           60 dB |  83.777 dB |          any | 103.186 dB |          any | 106.221 dB |   Pass ✅    |
| UGB                  | ngspice              | ugb                  |         500 kHz | 655.924 kHz |          any | 990.878 kHz |          any | 1686.580 kHz |   Pass ✅    |
| Phase margin         | ngspice              | pm                   |            55 ° |   60.335 ° |          any |   73.104 ° |          any |   85.772 ° |   Pass ✅    |
| Gain margin          | ngspice              | gain_margin          |             any |  15.128 dB |          any |  21.280 dB |          any |  24.706 dB |   Pass ✅    |
| Phase crossing       | ngspice              | f180                 |             any | 3680.790 kHz |          any | 6021.340 kHz |          any | 7071.340 kHz |   Pass ✅    |
| Offset sample        | ngspice              | vos                  |             any |  -2.654 mV |          any |  -0.433 mV |          any |   0.849 mV |   Pass ✅    |
| Offset, abs(mean) plus 3 sigma | ngspice              | offset               |               ​ |          ​ |          any |   2.984 mV |        12 mV |   3.799 mV |   Pass ✅    |
| PSRR at 1 kHz        | ngspice              | psrr                 |           50 dB |  95.257 dB |          any |  96.737 dB |          any | 123.026 dB |   Pass ✅    |
| Noise at 1 kHz       | ngspice              | vn                   |             any | 69.442 nV/√Hz |          any | 91.279 nV/√Hz |          any | 121.126 nV/√Hz |   Pass ✅    |
| Noise at 10 kHz      | ngspice              | vn_10khz             |             any | 41.894 nV/√Hz |          any | 54.991 nV/√Hz |          any | 74.275 nV/√Hz |   Pass ✅    |
| Slew rate rising     | ngspice              | sr_rise              |             any | 0.410 V/µs |          any | 0.440 V/µs |          any | 0.500 V/µs |   Pass ✅    |
| Slew rate falling    | ngspice              | sr_fall              |             any | 0.439 V/µs |          any | 0.478 V/µs |          any | 0.526 V/µs |   Pass ✅    |
| CMRR at 1 kHz        | ngspice              | cmrr                 |             any |  89.667 dB |          any |  90.555 dB |          any | 101.960 dB |   Pass ✅    |
| CMRR at 10 mHz       | ngspice              | cmrr_dc              |             any |  89.734 dB |          any |  90.629 dB |          any | 101.934 dB |   Pass ✅    |
| Output swing, low end | ngspice              | swing_low            |             any |    0.130 V |          any |    0.165 V |          any |    0.209 V |   Pass ✅    |
| Output swing, high end | ngspice              | swing_high           |             any |    2.994 V |          any |    3.065 V |          any |    3.105 V |   Pass ✅    |


## Plots

## pm_vs_corner

![pm_vs_corner](./miller_ihp/schematic/pm_vs_corner.png)

## ugb_vs_corner

![ugb_vs_corner](./miller_ihp/schematic/ugb_vs_corner.png)

## offset_histogram

![offset_histogram](./miller_ihp/schematic/offset_histogram.png)

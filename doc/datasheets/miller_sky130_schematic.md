<!-- Made by bin/gyre datasheet cace/miller_sky130.yaml -source schematic on commit 8feea25; CACE 2.13.0 wrote the rest. -->

# CACE Summary for miller_opamp

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Iq                   | ngspice              | iq                   |             any |   5.506 µA |          any |   5.535 µA |         8 µA |   5.565 µA |   Pass ✅    |
| DC gain              | ngspice              | gain                 |           60 dB |  86.188 dB |          any |  90.953 dB |          any |  93.470 dB |   Pass ✅    |
| UGB                  | ngspice              | ugb                  |         500 kHz | 814.031 kHz |          any | 1140.640 kHz |          any | 1592.160 kHz |   Pass ✅    |
| Phase margin         | ngspice              | pm                   |            55 ° |   64.216 ° |          any |   78.746 ° |          any |   90.866 ° |   Pass ✅    |
| Gain margin          | ngspice              | gain_margin          |             any |  17.715 dB |          any |  21.594 dB |          any |  25.188 dB |   Pass ✅    |
| Phase crossing       | ngspice              | f180                 |             any | 6369.720 kHz |          any | 7606.710 kHz |          any | 8802.060 kHz |   Pass ✅    |
| Offset sample        | ngspice              | vos                  |             any |  -6.143 mV |          any |  -2.297 mV |          any |   2.048 mV |   Pass ✅    |
| Offset, abs(mean) plus 3 sigma | ngspice              | offset               |               ​ |          ​ |          any |   6.279 mV |        12 mV |   7.776 mV |   Pass ✅    |
| PSRR at 1 kHz        | ngspice              | psrr                 |           50 dB |  74.470 dB |          any |  81.078 dB |          any |  82.296 dB |   Pass ✅    |
| Noise at 1 kHz       | ngspice              | vn                   |             any | 105.927 nV/√Hz |          any | 113.653 nV/√Hz |          any | 128.737 nV/√Hz |   Pass ✅    |
| Noise at 10 kHz      | ngspice              | vn_10khz             |             any | 56.310 nV/√Hz |          any | 65.766 nV/√Hz |          any | 79.865 nV/√Hz |   Pass ✅    |
| Slew rate rising     | ngspice              | sr_rise              |             any | 0.505 V/µs |          any | 0.547 V/µs |          any | 0.581 V/µs |   Pass ✅    |
| Slew rate falling    | ngspice              | sr_fall              |             any | 0.568 V/µs |          any | 0.622 V/µs |          any | 0.699 V/µs |   Pass ✅    |
| CMRR at 1 kHz        | ngspice              | cmrr                 |             any |  68.427 dB |          any |  70.188 dB |          any |  94.327 dB |   Pass ✅    |
| CMRR at 10 mHz       | ngspice              | cmrr_dc              |             any |  68.433 dB |          any |  70.195 dB |          any |  94.414 dB |   Pass ✅    |
| Output swing, low end | ngspice              | swing_low            |             any |    0.459 V |          any |    0.483 V |          any |    0.501 V |   Pass ✅    |
| Output swing, high end | ngspice              | swing_high           |             any |    2.881 V |          any |    2.953 V |          any |    2.998 V |   Pass ✅    |
| Area                 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |


## Plots

## pm_vs_corner

![pm_vs_corner](./miller_sky130/schematic/pm_vs_corner.png)

## ugb_vs_corner

![ugb_vs_corner](./miller_sky130/schematic/ugb_vs_corner.png)

## offset_histogram

![offset_histogram](./miller_sky130/schematic/offset_histogram.png)

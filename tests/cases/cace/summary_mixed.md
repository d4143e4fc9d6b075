
# CACE Summary for miller_opamp

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Iq                   | ngspice              | iq                   |             any |   5.506 µA |          any |   5.508 µA |         8 µA |   5.514 µA |   Pass ✅    |
| DC gain              | ngspice              | gain                 |           60 dB |  59.990 dB |          any | 103.186 dB |          any | 106.221 dB |   Fail ❌    |
| Phase margin         | ngspice              | pm                   |            55 ° |          ​ |          any |          ​ |          any |          ​ |   Error ❗   |
| Area                 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip    |

# CACE Summary for ccii

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Vx/Vy: offset, gain at 1 kHz and from a DC sweep of Y, -3 dB bandwidth | ngspice              | offset               |            ​ |            ​ |          any |  1.50422e-05 |            ​ |            ​ |   Pass ✅   |
| offset_typical (binding), offset_corners (stretch) | ngspice              | offset_abs           |            ​ |            ​ |            ​ |            ​ |        0.002 |   2.1036e-05 |   Pass ✅   |
| vx_vy_gain (binding) | ngspice              | gain_1k              |         0.98 |     0.998323 |            ​ |            ​ |            ​ |            ​ |   Pass ✅   |
| bw_voltage (stretch) | ngspice              | bw                   |      5000000 |   24885100.0 |            ​ |            ​ |            ​ |            ​ |   Pass ✅   |
| vx_vy_gain_dc (own)  | ngspice              | gain_dc              |        0.999 |     0.998323 |            ​ |            ​ |            ​ |            ​ |   Fail ❌   |
| supply_current (binding) | ngspice              | idd                  |            ​ |            ​ |            ​ |            ​ |      0.00015 |  7.02595e-05 |   Pass ✅   |
| offset_sigma (binding) | ngspice              | offset_sigma         |            ​ |            ​ |            ​ |            ​ |        0.002 |       0.0015 |   Pass ✅   |

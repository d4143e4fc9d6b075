# CACE Summary for miller_opamp

| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
| :-- | :-- | :-- | --: | --: | --: | --: | --: | --: | :--: |
| Iq | ngspice | iq | any | 5.506 µA | any | 5.508 µA | 8 µA | Pass ✅ |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain | at least 60 | 87 | dB | ss_125 | 87 | 92.4 | met |
| total supply current | at most 8 | 3.8 | uA | ss_125 | 3.7 | 3.8 | met |
| input offset, mean plus and minus three sigma over 3 samples | at least -12, at most 12 | 7 | mV | ss_125, 3sigma of 3 samples | -5 | 7 | met |
| input noise at 1 kHz | no limit | 100 | nV/rtHz | tt_27 | 100 | 118.5 | measured (stretch) |
| bounding box of the layout | no limit | 10359 | um2 | the bounding box of miller_opamp | 10359 | 10359 | measured (stretch) |
| open-loop DC gain over 3 samples | at least 60 | 86.9 | dB | ss_125, 3sigma of 3 samples | 86.9 | 91 | met (stretch) |
| open-loop DC gain, least and greatest of 3 samples | at least 60 | 87 | dB | ss_125 sample 1 | 87 | 90.8 | met (stretch) |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold static noise margin, largest square of the butterfly, worse lobe | at least 120 | 200.00 | mV | fs | 200.00 | 370.34 | met on the schematic |
| read static noise margin, largest square of the butterfly, worse lobe | at least 60 | 264.32 | mV | fs | 264.32 | 370.34 | met on the schematic |
| write margin by the wordline sweep, worse of writing 0 and writing 1 | at least 200 | 315.71 | mV | fs | 315.71 | 421.63 | met on the schematic |
| standby leakage per cell holding 0 | at most 200 | 15.253 | pA | tt | 15.253 | 15.253 | met on the schematic |
| standby leakage per cell holding 1 | at most 200 | 9.8843 | pA | tt | 9.8843 | 9.8843 | met on the schematic |
| read bitline current | at least 2 | 8.13 | uA | tt | 8.13 | 8.13 | met on the schematic |
| hold static noise margin, mean less three sigma over 40 mismatch samples | at least 0 | 276.35 | mV | tt, 3sigma of 40 samples | 276.35 | 412.98 | met on the schematic |
| write margin, mean less three sigma over 40 mismatch samples | at least 0 | 308.58 | mV | tt, 3sigma of 40 samples | 308.58 | 517.94 | met on the schematic |
| read bitline current at ss | at least 2 | 5.2298 | uA | ss | 5.2298 | 5.2298 | met on the schematic (stretch) |
| standby leakage per cell holding 0 at ff | at most 200 | 114.93 | pA | ff | 114.93 | 114.93 | met on the schematic (stretch) |
| standby leakage per cell holding 1 at ff | at most 200 | 59.677 | pA | ff | 59.677 | 59.677 | met on the schematic (stretch) |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold static noise margin, largest square of the butterfly, worse lobe | at least 120 | 264.32 | mV | fs | 264.32 | 370.34 | met on the schematic |
| read static noise margin, largest square of the butterfly, worse lobe | at least 60 | 264.32 | mV | fs | 264.32 | 370.34 | met on the schematic |
| write margin by the wordline sweep, worse of writing 0 and writing 1 | at least 200 | 315.71 | mV | fs | 315.71 | 421.63 | missed on the schematic |
| standby leakage per cell holding 0 | at most 200 | 15.225 | pA | tt | 15.225 | 15.225 | met on the schematic |
| standby leakage per cell holding 1 | at most 200 | 9.8698 | pA | tt | 9.8698 | 9.8698 | met on the schematic |
| read bitline current | at least 2 | 6.0444 | uA | tt | 6.0444 | 6.0444 | met on the schematic |
| read bitline current at ss | at least 2 | 3.3077 | uA | ss | 3.3077 | 3.3077 | met on the schematic (stretch) |
| standby leakage per cell holding 0 at ff | at most 200 | 114.78 | pA | ff | 114.78 | 114.78 | met on the schematic (stretch) |
| standby leakage per cell holding 1 at ff | at most 200 | 59.638 | pA | ff | 59.638 | 59.638 | met on the schematic (stretch) |

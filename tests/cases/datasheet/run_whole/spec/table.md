| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static phase error at realignment after trim, every mismatch sample (PFD, pump and sampler bench) | at most 20 |  | ps |  |  |  | not measured |
| Lock at typical: largest realignment error over the last 10 reference cycles (transistor loop) | at most 30 | 2.2 | ps | tt | 2.2 | 2.2 | met on the schematic |
| Power from the supply at 1.0 GHz, whole IP (transistor loop) | at most 12 | 1.85 | mW | tt | 1.85 | 1.85 | met on the schematic |
| Jitter-transfer peaking, every ratio (model) | at most 1 | 6.12 | dB | ff ratio=8 temp=125 | 0.3 | 6.12 | missed on the schematic |
| Failed cases of the logic's self-checking bench (cocotb on Icarus, against the model) | at most 0 | 0 | cases | tt | 0 | 0 | met |
| Violations left after detailed routing (stock OpenROAD flow) | at most 0 | 0 | violations | tt | 0 | 0 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock (loop) | at most 30 | 12.5 | ps | ss | 3.25 | 12.5 | met on the schematic |
| Overlap (ring) | at least 10 | 11 | % | ff temp=125 | 11 | 40 | met |
| Bandwidth (model) | at least 1, at most 8 | 7.8 | MHz | ss ratio=6 | 1.5 | 7.8 | met on the schematic |
| Jitter (model estimate) | at most 8 | 9 | ps | tt ratio=10 | 9 | 9 | missed on the schematic |
| Spur, stretch | at most -35 | -33 | dBc | tt | -40 | -33 | missed on the schematic (stretch) |
| Static phase error | at most 20 |  | ps |  |  |  | not measured |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest output frequency reached, fastest band, the drawn ring and mux alone (ring bench, extracted) | at least 1000 | 1036.8 | MHz | ss temp=125 | 1036.8 | 2085.4 | met |

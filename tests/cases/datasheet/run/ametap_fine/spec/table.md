| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest fine step of the extracted interpolator alone, rising and falling edges, every code, driven and loaded as in the unit | at least 0 | 3 | ps | ff | 3 | 5.7 | met |

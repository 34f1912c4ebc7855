| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ring frequency in the top band | at least 600 | 859.46 | MHz | slow temp=125 | 859.46 | 1271.9 | met |

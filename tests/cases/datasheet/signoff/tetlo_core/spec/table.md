| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Negative conductance of the extracted core over the tank loss, worst of both bands and vtune ends | at least 2 | 2.9794 |  | ss_cold | 2.9794 | 3.1117 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit oscillates at every corner and tuning end | at least 2, at most 3 | 2.167 | GHz | ss_cold band=1 vtune=0.2 | 2.167 | 2.71 | met on the schematic |
| CCNF suppression over a fixed-seed mismatch run | at least 6 | -16.6 | dB | tt sample 2 | -16.6 | -12.3 | missed on the schematic |
| Model frequency against the transistors at both ends of each band | at most 1 |  | % |  |  |  | not measured |
| Phase noise at 1 MHz offset, estimate | at most -112 | -111.06 | dBc/Hz | ss_cold | -114.74 | -111.06 | missed on the schematic (stretch) |
| Low-frequency tank current noise at 10 kHz, held-gate reference over CCNF | at least 6 | 1.0426 | dB | ff_hot | 1.0426 | 2.981 | missed on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC at 5 pF, 1 nA, peaking code trimmed | at most 250 | 204.7 | e- | ss_hot | 171.2 | 204.7 | met on the schematic |
| Gain of test charge after trim | at least 9.7, at most 10.3 | 9.71 | mV/fC | ss_hot | 9.71 | 10.28 | met on the schematic |
| Gain after trim, ten mismatch seeds | at least 9.7, at most 10.3 | 10.2 | mV/fC | tt sample 3 | 9.95 | 10.2 | met on the schematic |
| CSA loop phase margin, 0 and 10 pF at the input | at least 55 | 63.9 | deg | ss_cold cdet=0.0 | 63.9 | 82.7 | met on the schematic |
| INL of full scale, six points 0 to 100 fC | at most 1 | 1.4 | % | ss_cold | 0.21 | 1.4 | missed on the schematic |
| Model against transistors, peak at 50 fC | at most 2 |  | % |  |  |  | not measured |
| ENC at typical, stretch | at most 180 | 183.9 | e- | tt | 183.9 | 183.9 | missed on the schematic (stretch) |

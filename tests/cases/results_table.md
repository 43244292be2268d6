| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Magnitude of the systematic residual after trim at 2 nA, as a share of the ambient, with the code searched at 1.8 V, 27 C on the corner's process | at most 2 | 0.4099 | % | ff | 0.17617 | 0.4099 | met on the schematic |
| Wake-up from power-down until the buffer output presents the held sample within 1%, as a read after a SLEEP frame uses it | at most 2 | 1.151 | us | ss | 1.0083 | 1.151 | met on the schematic |
| Model residual at 2 nA at the trimmed code against transistors | at most 20 |  | pA |  |  |  | not measured |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delay line span | at least 600 | 700.5 | ps | ff | 700.5 | 700.5 | met on the schematic |
| sampler clock duty | at least 47, at most 53 | 48 | % | ff | 48 | 50.2 | met on the schematic |
| sampler clock duty under mismatch | at least 47, at most 53 |  | % |  |  |  | not measured |
| trained window | at least 0.35 | 0.8 | UI | ss | 0.8 | 0.95 | met on the schematic |
| launch skew | at most 30 | 3.5 | ps | ss | 1.5 | 3.5 | met on the schematic |
| energy per DQ bit | at most 3.6 | 2.75 | pJ | tt | 2.75 | 2.75 | met on the schematic |
| energy_stretch | at most 2.5 | 2.75 | pJ | tt | 2.75 | 2.75 | missed on the schematic (stretch) |
| logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| routed | at most 0 |  |  |  |  |  | not measured |
| jitter the window assumes | at least 0.1 | 0.4 | ps | ff | 0.4 | 1.1 | met on the schematic |
| noise the window assumes | at least 0.1 | 0.6 | mV | ff | 0.6 | 0.8 | met on the schematic |

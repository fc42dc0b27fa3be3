# A made-up study report for the comparison tests

## Causes of the worst cases

### INVx1_ASAP7_75t_R:A at -40 C

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +66.05 ps (+79.7 %) | {10 10} | rise, fall | +50.0 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +62.16 ps (+78.8 %) | {01 01} | fall, rise | -25.0 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| speedup, rise | -28.60 ps (-34.5 %) | {10 01} | rise, rise | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 6 passes |
| speedup, fall | -25.70 ps (-32.6 %) | {01 10} | fall, fall | +25.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 147.6 mV (23.42 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 123.9 mV (19.66 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

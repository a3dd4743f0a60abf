| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance OUT/IN at 10 MHz | at least 54 | 55.58 | dBohm | ss_hot_rlow | 55.58 | 58.767 | met |
| -3 dB bandwidth, relative to the 10 MHz transimpedance | at least 2.5 | 2.7571 | GHz | ss_hot_rhigh | 2.7571 | 4.3747 | met |
| input-referred noise current, integrated from 10 kHz to the same run's -3 dB bandwidth | at most 1 | 0.45125 | uA | ss_hot_rlow | 0.36943 | 0.45125 | met |
| supply current, enabled, dark input | at most 8 | 2.5846 | mA | ff_cold_rlow | 1.2144 | 2.5846 | met |
| supply current, disabled (EN low) | at most 10 | 0.010928 | uA | sf | 0.0019934 | 0.010928 | met |
| largest rise of the transimpedance above its 10 MHz value | at most 1.5 | 0.90365 | dB | ff_cold_rhigh | 0.0052493 | 0.90365 | met |
| overshoot of OUT after a 10 uA input step; a loop that rings or diverges fails it | at most 25 | 13.184 | % | ff_cold_rhigh | 4.4072 | 13.184 | met |
| from the sequencer's enable request until OUT and REF both stay within 1% of their final values | at most 30 | 17.155 | ns | ss_hot_rhigh | 17.105 | 17.155 | met |
| transimpedance under mismatch | at least 54 | 57.234 | dBohm | tt sample 21 | 57.234 | 57.667 | met |
| bandwidth under mismatch | at least 2.5 | 3.4576 | GHz | tt sample 14 | 3.4576 | 3.5516 | met |
| peaking under mismatch | at most 1.5 | 0.31032 | dB | tt sample 12 | 0.20919 | 0.31032 | met |
| step overshoot under mismatch | at most 25 | 8.5997 | % | tt sample 12 | 7.5697 | 8.5997 | met |
| bandwidth over the same extracted TIA with the gm2 cell switched off | at least 1.5 | 1.1835 |  | ss_hot_rlow | 1.1835 | 1.3862 | missed (stretch) |
| peak gain of the source-degenerated CTLE above its low-frequency gain | at least 6 |  | dB |  |  |  | not measured (stretch) |
| vertical eye opening of OUT-REF, PRBS7 at 5 Gb/s, 40 uA peak-to-peak input on a 20 uA mean | at least 10 |  | mV |  |  |  | not measured (stretch) |

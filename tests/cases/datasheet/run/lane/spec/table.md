| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| T: PRBS7 errors in 127 bits, long channel, every corner, extracted front end | at most 0 | 0 | bits | tt vcm=0.2 | 0 | 0 | met on the schematic |
| T: eye height at the slicer input after the summer, long channel, after offset trim | at least 40 | 200.43 | mV | ss_hot vcm=1.0 | 200.43 | 213.98 | met on the schematic |
| M against T: eye height of the model against the transistors, long channel | at most 20 | 8.798 | % | ss_hot vcm=1.0 | 0.338 | 8.798 | met on the schematic |
| T: differential termination after calibration, 0.2 to 1.0 V common mode | at least 92, at most 108 | 92.5 | ohm | ff_cold temp=105 | 92.5 | 101.67 | met on the schematic |
| M: adaptation from reset settles, long channel | at most 200 | 46.462 | us | ff_cold | 34.625 | 46.462 | met on the schematic |
| M: estimated horizontal margin at 1e-12, long channel, with the stated jitter and noise | at least 0.2 | 0.69429 | UI | ff_cold | 0.69429 | 0.71786 | met on the schematic (stretch) |
| failed checks of the logic's self-checking bench, loops closed around the model | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| worst setup slack of the routed logic, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| T: summer output step at offset code 31, sign 0 | at least 40 | 38.2 | mV | ss_hot | 38.2 | 44.917 | missed on the schematic |
| T: input stage and CTLE at maximum boost, 100 mVppd in, differential output | at least 50 | 76.499 | mV | ff_cold temp=105 vcm=1.0 | 76.499 | 101 | met on the schematic |
| T: data slicer offset less error slicer offset | at most 16 | 11.817 | mV | tt, sigma of 10 samples | 11.817 | 11.817 | met on the schematic |

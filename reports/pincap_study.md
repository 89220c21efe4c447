# Pin capacitance study, TT

Copied from `build/reports/pincap_study.tt.md`, made by `python -m exgp study-pincap --kit asap7 --corner tt` on 2026-12-20 on the tree of the commit that adds this file. The per-edge figures are in `build/reports/pincap_study.tt.csv`.

The pin capacitance written to the libraries is the charge drawn from the input source up to the input's delay threshold, divided by that part of the swing (candidate c). The study measures it beside three other definitions on one or more inputs of every cell kind in the R, L and SL flavours at corner tt. Candidates a, b and c come from one transient per input edge at 20 ps input slew with the output on the first index load. Candidate d is the ideal capacitance that gives the flavour's INVx2, driven at S0, the same 50% delay as the real pin, found by secant to within 0.002 ps.

| candidate | definition |
|---|---|
| a | charge over the whole transient over the full swing |
| b | charge over the input ramp over the full swing |
| c | charge up to the input's 50% crossing over half the swing |
| d | ideal load with the real pin's INVx2 delay at S0 |

Each candidate is placed as an ideal capacitor on the INVx2 of its flavour, and the driver's delay and transition are compared with those into the real pin. An error is 100 (ideal / real - 1) in percent. Pairs of receivers on one net are compared with the sum of the candidates of their pins. The d of a pair is therefore the sum of the d of its pins, and the equivalent of the pair is d found for the pair itself.

## Single pins

| flavour | S0 ps | quantity | a % | b % | c % | d % |
|---|---|---|---|---|---|---|
| R | 20 | delay | +4.3 to +16.4 | +1.2 to +11.0 | +0.4 to +1.9 | -0.0 to +0.0 |
| R | 20 | transition | -1.2 to +14.6 | -5.9 to +4.7 | -15.4 to +1.9 | -16.3 to +1.5 |
| L | 20 | delay | +4.9 to +20.8 | +2.9 to +15.2 | +0.7 to +2.9 | -0.0 to +0.0 |
| L | 20 | transition | -5.2 to +12.1 | -6.0 to +5.8 | -14.7 to +1.0 | -16.0 to +0.5 |
| SL | 20 | delay | +3.2 to +23.1 | +2.3 to +17.5 | +0.5 to +4.7 | -0.0 to +0.0 |
| SL | 20 | transition | -9.3 to +8.3 | -9.8 to +4.3 | -17.5 to -0.0 | -19.0 to -0.5 |

## Pairs

| flavour | pair | edge | sum c fF | sum d fF | equivalent of the pair fF | delay a % | b % | c % | d % |
|---|---|---|---|---|---|---|---|---|---|
| R | NOR2x1 B + AOI22xp5 A1 | rise | 1.159 | 1.104 | 1.114 | +11.0 | +6.7 | +1.4 | -0.3 |
| R | NOR2x1 B + AOI22xp5 A1 | fall | 1.084 | 1.042 | 1.049 | +13.6 | +6.2 | +1.1 | -0.2 |
| R | NAND3xp33 A + XOR2xp5 A | rise | 1.183 | 1.152 | 1.158 | +8.8 | +3.6 | +0.7 | -0.2 |
| R | NAND3xp33 A + XOR2xp5 A | fall | 1.181 | 1.134 | 1.143 | +9.6 | +5.8 | +1.1 | -0.3 |
| R | MAJIxp5 A + INVx2 A | rise | 1.266 | 1.221 | 1.232 | +13.7 | +8.5 | +1.0 | -0.3 |
| R | MAJIxp5 A + INVx2 A | fall | 1.279 | 1.223 | 1.235 | +13.9 | +7.3 | +1.2 | -0.3 |
| L | NOR2x1 B + AOI22xp5 A1 | rise | 1.255 | 1.165 | 1.187 | +12.0 | +9.2 | +2.2 | -0.7 |
| L | NOR2x1 B + AOI22xp5 A1 | fall | 1.156 | 1.096 | 1.106 | +16.8 | +10.5 | +1.9 | -0.4 |
| L | NAND3xp33 A + XOR2xp5 A | rise | 1.253 | 1.207 | 1.219 | +10.1 | +6.0 | +1.1 | -0.4 |
| L | NAND3xp33 A + XOR2xp5 A | fall | 1.274 | 1.203 | 1.216 | +11.3 | +8.1 | +2.1 | -0.5 |
| L | MAJIxp5 A + INVx2 A | rise | 1.350 | 1.283 | 1.300 | +15.6 | +12.3 | +1.6 | -0.5 |
| L | MAJIxp5 A + INVx2 A | fall | 1.360 | 1.290 | 1.306 | +16.9 | +11.2 | +1.9 | -0.6 |
| SL | NOR2x1 B + AOI22xp5 A1 | rise | 1.341 | 1.259 | 1.282 | +10.7 | +9.1 | +1.9 | -0.7 |
| SL | NOR2x1 B + AOI22xp5 A1 | fall | 1.228 | 1.166 | 1.177 | +18.0 | +13.3 | +2.1 | -0.5 |
| SL | NAND3xp33 A + XOR2xp5 A | rise | 1.321 | 1.277 | 1.289 | +9.8 | +6.9 | +1.0 | -0.4 |
| SL | NAND3xp33 A + XOR2xp5 A | fall | 1.375 | 1.302 | 1.318 | +10.8 | +8.2 | +2.2 | -0.6 |
| SL | MAJIxp5 A + INVx2 A | rise | 1.456 | 1.368 | 1.391 | +14.9 | +12.8 | +2.0 | -0.7 |
| SL | MAJIxp5 A + INVx2 A | fall | 1.449 | 1.373 | 1.390 | +18.0 | +13.4 | +2.2 | -0.6 |

Written by `python -m exgp study-pincap --kit asap7 --corner tt` from its own ngspice runs; the values of every pin edge are in `pincap_study.tt.csv`.

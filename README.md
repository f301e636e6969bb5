# Skirl

Skirl is a supply-regulated ring PLL for the PHY of a wide stacked-memory interface, designed on the ASAP7 predictive PDK (LVT FinFETs, 0.7 V ±5 %, -40 to 125 °C). It multiplies a 250 MHz reference by N = 12, 13 or 14 and delivers eight phases, 45 degrees apart, at 3.0, 3.25 or 3.5 GHz. The ring runs from its own regulator (VREG), so ripple on the 0.7 V rail reaches it only through the regulator. The feedback divider is a dual-modulus 4/5 TSPC design with N = 4 NA + NB, a load pulse ORed with the terminal count, a retiming flip-flop on the oscillator clock, and a synchronous reset that releases every instance on one reference edge. Every analog block is hand-written SPICE on transistors, pre-layout, with junction areas and 0.15 fF of wire load on every net.

```
          +-----+ up, dn +------+ vctrl +-----------+ VREG +------+ ph0..ph7
 ref --+->| pfd |------->| pump |---+-->| regulator |----->| ring |--+--> buffers --> slices
       |  +--^--+        +--^---+   |   +-----^-----+      +--^---+  |
       |     |       trim   |    filter       | vtap, vtap7   | band |
       |     |           +--+-----------------+--+            |      |
       |     |           | bias, ladder, precharge|        band[2:0] | ph0, ph4
       |     |           +------------------------+                  |
       |     | fdiv  +-------------------------------------------+   |
       +-----+-------| divider: level shifter, 4/5 prescaler,    |<--+
                     | counters A and B, load OR TC, retimer     |--> fcount
                     +-------------------------------------------+
```

## Results

Each figure below is the worst over the bench's cases at that corner, from one `signoff sim signoff/skirl.toml BENCH --corner C` run of the named bench on the schematic. A figure marked missed is on the pending list.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency reached | at most 3.0 GHz | 1.17 | 0.87 | 1.85 | `vco` |
| Highest frequency reached | at least 3.5 GHz | 6.99 | 4.94 | 9.69 | `vco` |
| Band overlap | at least 4 % | 114 | 76 | 130 | `vco` |
| Reference spur (-40 and 125 C) | at most -35 dBc | -48.2 | -51.9 | -46.2 | `pump` |
| Static phase error (-40 and 125 C, 16 seeds) | at most 20 ps | 24.6 missed | 29.4 missed | 31.6 missed | `pump` |
| Divider period error | at most 2 ps | 0.027 | 0.057 | 0.039 | `divider` |
| Divider reset skew | at most 5 ps | 3.46 | 4.54 | 3.19 | `divider` |
| Calibration tap error | at most 2 mV | 5.3 missed | 14.2 missed | 3.1 missed | `startup` |
| Settled phase error (settling run) | at most 20 ps | 1.93 | 2.29 | 2.56 | `loop` |
| Cycles without exactly N ring cycles (transistor run) | 0 | 0 | 0 | 0 | `loop` |
| Cycles with a wrong correction sign (transistor run) | 0 | 0 | 0 | 10 missed | `loop` |
| Power at 3.5 GHz (transistor run) | at most 14 mW | 0.66 | 0.48 | 0.74 | `loop` |

The rows of the model bench (cold-start lock time, bandwidth, peaking), the noise bench (integrated and supply-induced jitter), the model's agreement with the transistors, the logic and its flow are not built yet, so they have no figure.

Figures marked schematic come from ngspice runs of the transistor netlists (no layout exists). The loop bench's settled phase error comes from its settling run, in which the ring and divider are behavioural models fitted at the corner and every other block is on transistors. Its count, sign and power figures come from ten reference cycles of the whole PLL on transistors. `doc/datasheet.rst` gives every figure at every corner with the CPU time of each run, and `signoff/pending` lists every figure that is not met yet, every part that is not built yet, and why.

## Commands

| Command | What it does |
|---|---|
| `make lock` | The loop bench at the typical corner, printing its figures |
| `make test` | The unit tests, then `signoff run signoff/skirl.toml` whole, then `signoff/pending` |
| `make lock-long` | The whole closed loop on transistors from a 150 ps step at typical, recorded in `doc/lock_long.txt` (not part of CI) |
| `make plots` | The tuning-curve and lock-transient plots in `doc/`, from the last `vco` and `loop` bench runs at typical |

The project needs ngspice with OSDI support, the ASAP7 PDK under `$PDK_ROOT`, Python 3 with NumPy, SciPy, Matplotlib and pytest, and `signoff`, the project's sign-off command, which runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list. `.ci/run` installs the Python packages and runs `make test`.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and the top `skirl.sp` |
| `benches/` | Bench scripts and deck templates, and the behavioural loop deck |
| `skirl/` | The loop bench script (`run.py`) and the measurements |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | Unit tests of the measurements and their test inputs |
| `doc/` | Datasheet, design review, failure notes, plots and their generator |

# Skirl

Skirl is a supply-regulated ring PLL for the PHY of a wide stacked-memory interface, designed on the ASAP7 predictive PDK (LVT FinFETs, 0.7 V ±5 %, -40 to 125 °C). It multiplies a 250 MHz reference by N = 12, 13 or 14 and delivers eight phases, 45 degrees apart, at 3.0, 3.25 or 3.5 GHz. The ring runs from its own regulator (VREG), so ripple on the 0.7 V rail reaches it only through the regulator. The feedback divider is a dual-modulus 4/5 TSPC design with N = 4 NA + NB, a load pulse ORed with the terminal count in one registered signal, a retiming flip-flop on the oscillator clock, and a synchronous reset that releases every instance on one reference edge. Every analog block is hand-written SPICE on transistors, pre-layout, with junction areas and 0.15 fF of wire load on every net.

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

Each figure below is the worst over the bench's cases at that corner, from one `signoff sim signoff/skirl.toml BENCH --corner C` run of the named bench (made by `make wires` at 0.15 fF, on commit b0b2db1, with the `vco` bench at ff on 1fc9dca and the `noise` bench at ff on ba92edb). The divider and power rows and the logic bench's rows come from the CI run of commit 4163f31 on a clean clone, which has the divider's held-node and hand-off repair and the logic's supervision repairs, and every other figure of that run agrees with the one given here to its last digit, within rounding. A schematic figure comes from ngspice runs of the transistor netlists (no layout exists). A model figure comes from the phase-domain model (`skirl/model.py`), whose every parameter the same bench measured on the schematic at that corner in that run, and a jitter figure is an estimate from simulated sensitivities and device noise. The cold-start lock time comes from the start-up logic's RTL in Icarus with that model as its plant. A figure marked missed stands on the pending list.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest frequency reached (GHz) | at most 3.0 | 1.246 | 0.914 | 2.026 | `vco`, schematic |
| Highest frequency reached (GHz) | at least 3.5 | 9.137 | 6.587 | 12.575 | `vco`, schematic |
| Band overlap (%) | at least 4 | 98.8 | 61.7 | 114.9 | `vco`, schematic |
| Reference spur, 16 seeds at -40 and 125 C (dBc) | at most -35 | -48.8 | -49.5 | -47.5 | `pump`, schematic |
| Static phase error, 16 seeds at -40 and 125 C (ps) | at most 20 | 30.7, missed | 38.2, missed | 24.8, missed | `pump`, schematic |
| Divider period error (ps) | at most 2 | 0.032 | 0.054 | 0.039 | `divider`, schematic |
| Divider reset skew (ps) | at most 5 | 1.110 | 1.283 | 0.984 | `divider`, schematic |
| Calibration tap error (mV) | at most 2 | 1.11 | 1.80 | 1.36 | `startup`, schematic |
| Cold-start lock, N = 12 to 14 (us) | at most 3 | 2.69 | 2.69 | 2.69 | `model`, the logic's RTL with the model |
| Bandwidth after trim, N = 12 to 14, nominal and extreme seeds (MHz) | 7 to 13 | 9.00 to 10.28 | 9.64 to 10.96 | 8.94 to 10.54 | `model`, model |
| Peaking after trim (dB) | at most 2 | 0.73 | 0.54 | 1.04 | `model`, model |
| Integrated jitter, 10 kHz to 100 MHz (ps rms) | at most 5 | 3.11 | 3.43 | 3.00 | `noise`, model estimate |
| Supply-induced TIE, 10 mV at 20 MHz (ps pk-pk) | at most 8 | 1.66 | 3.33 | 1.17 | `noise`, model on transistor ripple runs |
| Settled phase error, settling run (ps) | at most 20 | 0.81 | 2.49 | 1.15 | `loop`, schematic |
| Model against the settling run (% of the step) | at most 20 | 5.2 | 4.8 | 4.8 | `loop`, model and schematic |
| Cycles without exactly 14 ring cycles, transistor run | 0 | 0 | 0 | 0 | `loop`, schematic |
| Cycles with a wrong correction sign, transistor run | 0 | 0 | 0 | 0 | `loop`, schematic |
| Power at 3.5 GHz, transistor run (mW) | at most 14 (tt) | 2.038 | 1.873 | 2.303 | `loop`, schematic |
| Failed checks of the logic bench | 0 (tt) | 0 | | | `logic`, RTL |
| Unknown output bits after reset | 0 (tt) | 0 | | | `logic`, RTL |

`doc/wire_loads.rst` gives every row again with the wire load doubled to 0.30 fF (`make wires`). The divider bench then misses its period and reset rows at tt and ff and fails at ss, and the jitter at ss rises from 3.43 to 4.18 ps.

The flow's violations and slack and the duty cycle have no figure yet, because the logic's OpenROAD flow and the phase bench are not built. The stretch row for jitter at typical (3.5 ps) is met at 3.11 ps (model estimate).

The loop bench's settled phase error and the model's agreement come from its settling run, in which the ring and divider are behavioural models fitted at the corner and every other block is on transistors. Its count, sign and power figures come from ten reference cycles of the whole PLL on transistors, started from the settling run's state. `doc/datasheet.rst` gives every figure at every corner with the run time of each bench, and `signoff/pending` lists every figure that is not met yet, every part that is not built yet, and why.

## Commands

| Command | What it does |
|---|---|
| `make lock` | The loop bench at the typical corner, printing its figures |
| `make test` | The unit tests, then `signoff run signoff/skirl.toml` whole, then `signoff/pending` |
| `make lock-long` | The whole closed loop on transistors from a 150 ps step at typical, under its own configuration `benches/lock_long.toml` with a longer time-out, recorded in `doc/lock_long.txt` (not part of CI) |
| `make mutants` | The logic bench on patched copies of the RTL, one for each mutant under `tests/mutants/`, reporting each as caught or missed (not part of CI) |
| `make wires` | Every analog bench at tt, ss and ff with the wire load on every net at 0.15 fF and doubled to 0.30 fF, written to `doc/wire_loads.rst` (not part of CI) |
| `make plant-table` | The `vco` and `model` benches at tt, and from them the logic bench's plant table `tests/cases/plant_tt.toml` |
| `make plots` | The tuning-curve, lock-transient and phase-noise-by-source plots in `doc/`, from the last `vco`, `loop` and `noise` bench runs at typical |

The project needs ngspice with OSDI support, the ASAP7 PDK under `$PDK_ROOT`, Icarus Verilog, Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb, and `signoff`, the project's sign-off command, which runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list. `.ci/run` installs Icarus Verilog if it is missing and the Python packages, and runs `make test`.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and the top `skirl.sp` |
| `benches/` | Bench scripts and deck templates, and the behavioural loop deck |
| `rtl/` | The start-up logic in SystemVerilog, one module a file, with its constants in `skirl_pkg.sv` |
| `tb/` | The logic bench: cocotb cases on Icarus around the phase-domain plant (`skirl/plant.py`) |
| `skirl/` | The phase-domain model (`model.py`), the script of the `loop`, `model` and `noise` benches (`run.py`, `modelbench.py`, `noisebench.py`) and the measurements |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | Unit tests of the model and the measurements, their test inputs, and the planted faults (`tests/faults/`) |
| `doc/` | Datasheet, design review, failure notes, plots and their generator |

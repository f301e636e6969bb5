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

Only a last line of `SIGNOFF PASS` from `signoff run signoff/skirl.toml` is signed off. Each figure below is the worst over the bench's cases at that corner, from the CI run of commit 09db0e6 on a clean clone (`bash .ci/run`). A schematic figure comes from ngspice runs of the transistor netlists, since no analog layout exists. A model figure comes from the phase-domain model (`skirl/model.py`), whose every parameter the same bench measured on the schematic at that corner in that run, and a jitter figure is an estimate from simulated sensitivities and device noise. The cold-start lock time comes from the start-up logic's RTL in Icarus with that model as its plant. The flow rows come from the start-up logic routed by the stock OpenROAD flow and timed at its slow and fast corners. A row with one figure is held at tt only.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest frequency reached (GHz) | at most 3.0 | 1.153 | 0.849 | 1.846 | `vco`, schematic |
| Highest frequency reached (GHz) | at least 3.5 | 7.267 | 5.228 | 9.953 | `vco`, schematic |
| Band overlap (%) | at least 4 | 99.7 | 64.0 | 114.5 | `vco`, schematic |
| Reference spur, 16 seeds at -40 and 125 C (dBc) | at most -35 | -50.1 | -54.4 | -50.6 | `pump`, schematic |
| Static phase error, 16 seeds at -40 and 125 C (ps) | at most 20 | 12.45 | 13.51 | 11.37 | `pump`, schematic |
| Divider period error (ps) | at most 2 | 0.035 | 0.042 | 0.030 | `divider`, schematic |
| Divider reset skew (ps) | at most 5 | 1.110 | 1.283 | 0.984 | `divider`, schematic |
| Calibration tap error (mV) | at most 2 | 1.11 | 1.80 | 1.36 | `startup`, schematic |
| Cold-start lock, N = 12 to 14 (us) | at most 3 | 2.69 | 2.92 | 2.69 | `model`, the logic's RTL with the model |
| Bandwidth after trim, N = 12 to 14, nominal and extreme seeds (MHz) | 7 to 13 | 9.08 to 10.14 | 9.79 to 11.05 | 9.72 to 10.58 | `model`, model |
| Peaking after trim (dB) | at most 2 | 0.73 | 0.53 | 0.97 | `model`, model |
| Integrated jitter, 10 kHz to 100 MHz (ps rms) | at most 5 | 2.94 | 3.23 | 2.46 | `noise`, model estimate |
| Integrated jitter at typical, stretch (ps rms) | at most 3.5 | 2.94 | | | `noise`, model estimate |
| Supply-induced TIE, 10 mV at 20 MHz (ps pk-pk) | at most 8 | 1.61 | 3.77 | 0.90 | `noise`, model on transistor ripple runs |
| Settled phase error, settling run (ps) | at most 20 | 4.97 | 0.54 | 1.98 | `loop`, schematic |
| Model against the settling run (% of the step) | at most 20 | 4.1 | 4.7 | 4.6 | `loop`, model and schematic |
| Cycles without exactly 14 ring cycles, transistor run | 0 | 0 | 0 | 0 | `loop`, schematic |
| Cycles with a wrong correction sign, transistor run | 0 | 0 | 0 | 0 | `loop`, schematic |
| Power at 3.5 GHz, transistor run (mW) | at most 14 | 2.434 | | | `loop`, schematic |
| Duty-cycle error under mismatch, stretch (%) | at most 2 | 3.30, missed | | | `phases`, schematic |
| Failed checks of the logic bench | 0 | 0 | | | `logic`, RTL |
| Unknown output bits after reset | 0 | 0 | | | `logic`, RTL |
| Routing and design-rule violations | 0 | 0 | | | `flow`, routed logic |
| Setup slack, slow and fast corners, 5 % derate (ns) | at least 0 | 0.008 | | | `flow`, routed logic |
| Hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | 0.024 | | | `flow`, routed logic |

Every binding row is met. That CI run ended in `SIGNOFF FAIL`, because the divider bench of the `prescaler_phase_tied` fault stopped with an error at tt after its 1.1-times run miscounted, so signoff had no value there to fail. The bench now stops on that miscount only in its margin mode, and the CI run of commit 5751097 on a clean clone gave the same worst figure in every row, caught all four planted faults and ended in `SIGNOFF PASS`, in about 43 minutes on 8 cores (specification rows 1748 s, faults 807 s) against the 30 minutes aimed at. `signoff run signoff/skirl.toml --release` has run once, on a clean clone of d2654ee, which has the earlier ring and detector of commit 7f5485f, and ended in `SIGNOFF PASS`. No release run has been made on the present design. The duty-cycle row is a stretch row, which gates nothing, and it is missed: under mismatch the worst phase lies 3.3 % from 50 % and the worst phase spacing 8.6 degrees from 45 at tt. The loop bench's settled phase error and the model's agreement come from its settling run, in which the ring and divider are behavioural models fitted at the corner and every other block is on transistors. At tt that run now settles 4.97 ps off zero, against 0.25 ps with the earlier detector, and the cause of that shift has not been split further (`doc/failures.rst`). Its count, sign and power figures come from ten reference cycles of the whole PLL on transistors, started from the settling run's state. `doc/datasheet.rst` is the user guide, with every block's figures, and `signoff/pending` lists what is still open.

`doc/wire_loads.rst` (`make wires`) gives the analog rows again with the wire load on every net doubled to 0.30 fF, from runs made before the present pump, detector and ring. With the present detector at 0.30 fF the pump bench gives a static phase error of 15.02 ps at worst (ss, -40 C) against its 20 ps limit, on commit 3949278, which has the earlier ring (datasheet, Doubled wire loads).

## Commands

| Command | What it does |
|---|---|
| `bash .ci/run` | On a fresh machine: installs Icarus Verilog, make and the Python packages of `requirements.txt`, checks for the other tools, then runs `make test` |
| `make lock` | The loop bench at the typical corner, printing its figures. It needs NumPy and SciPy from `requirements.txt`, which `bash .ci/run` installs (or `python3 -m pip install -r requirements.txt`) |
| `make test` | The unit tests, then `signoff run signoff/skirl.toml` whole, then `signoff/pending` |
| `make lock-long` | The whole closed loop on transistors from a 150 ps step at typical, under its own configuration `benches/lock_long.toml` with a longer time-out, recorded in `doc/lock_long.txt` (not part of CI) |
| `make mutants` | The logic bench on patched copies of the RTL, one for each mutant under `tests/mutants/`, reporting each as caught or missed (not part of CI) |
| `make wires` | Every analog bench at tt, ss and ff with the wire load on every net at 0.15 fF and doubled to 0.30 fF, written to `doc/wire_loads.rst` (not part of CI) |
| `make plant-table` | The `vco` and `model` benches at tt, and from them the logic bench's plant table `tests/cases/plant_tt.toml` |
| `make plots` | The `vco`, `loop` and `noise` benches at typical and the flow, then the tuning-curve, lock-transient, phase-noise-by-source, cold-start and routed-layout plots in `doc/` |
| `make flow` | The start-up logic through the stock OpenROAD flow for ASAP7 in `build/flow`, timed at the slow and fast corners, and the routed layout's picture |

The project needs ngspice with OSDI support, the ASAP7 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, KLayout's Python module under `$PYTHON_EXE` for the layout picture, Icarus Verilog, Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb, and `signoff`, the project's sign-off command, which runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list. `.ci/run` installs Icarus Verilog if it is missing and the Python packages, checks for the other tools, and runs `make test`.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and the top `skirl.sp` |
| `benches/` | Bench scripts and deck templates, and the behavioural loop deck |
| `rtl/` | The start-up logic in SystemVerilog, one module a file, with its constants in `skirl_pkg.sv` |
| `tb/` | The logic bench: cocotb cases on Icarus around the phase-domain plant (`skirl/plant.py`) |
| `flow/` | The OpenROAD flow's configuration, constraints, timing script and layout picture |
| `skirl/` | The phase-domain model (`model.py`), the script of the `loop`, `model` and `noise` benches (`run.py`, `modelbench.py`, `noisebench.py`) and the measurements |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | Unit tests of the model and the measurements, their test inputs, and the planted faults (`tests/faults/`) |
| `doc/` | Datasheet, design review, failure notes, plots and their generator |

# duffel-trip

duffel-trip is a nanopower continuous-time threshold comparator macro for
SKY130. It draws about 270 nA from 1.8 V and raises OUT when a sensor node on
INP crosses a threshold set on INM. The hysteresis comes straight from the
four-transistor hysteresis cell ("Comparators", section 1.2), driven by a
weak-inversion nfet_01v8_lvt pair with no preamplifier, so the window is set
by the cell's current ratio of 2 and by U_T. A voltage-to-current converter
biases the comparator from a reference on VREF. PD powers the macro down to
leakage with OUT held low, and the cell always wakes in its low state.

```
            +---------------------------------------------+
  VREF ---->| dt_bias                                     |
            |  PMOS-input OTA, nfet follower, 10 MOhm     |
  PD ---+-->|  res_xhigh_po, start-up leg, READY          |
        |   +-----------+--------------------+------------+
        |               | IBIAS 25 nA        | READY
        |   +-----------v--------------------v------------+
  INP --|-->| dt_core                                     |
  INM --|-->|  tail mirror, lvt pair (nodes A, B)         |
        +-->|  4T cell r_h = 2, wake hold, output mirrors |----> OUT
            |  push-pull node Y, two inverters            |
            +---------------------------------------------+
```

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| INP | input | sensor node, source resistance up to 1 MOhm |
| INM | input | threshold, 0.7 to 1.1 V |
| VREF | input | bias reference, 0.4 V, draws no DC current |
| PD | input | high powers the macro down and holds OUT low |
| OUT | output | high once INP has risen above INM + V_H, low once it has fallen below INM + V_L |

The two leaf cells are xschem schematics in `xschem/`, each typed out by the
short script beside it (`dt_bias_gen.py`, `dt_core_gen.py`). The top level
`spice/duffel_trip.spice` is hand-written and only wires them. The layout and
the Verilog-A model are not built yet (see `signoff/pending`).

## Results

All figures below come from one run of `signoff run signoff/duffel_trip.toml`
on the schematic netlists of both cells, with the kit's sky130_fd_sc_hd__inv_1
as the load. None comes from an extracted layout or from a model yet. The
corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot
(1.98 V, 70 C, low R and C). Where a row runs at vth = 0.7 and 1.1 V, the worst
of both is shown.

| row | limit | worst | where | source |
|---|---|---|---|---|
| hysteresis width (static) | 30 to 80 mV | 41.1 mV (50.8 mV at ff_hot) | ss_cold, vth 1.1 V | schematic |
| offset, sigma of 30 samples | at most 8 mV | 2.23 mV | tt | schematic |
| delay_rise | at most 5 us | 1.49 us | ss_cold, vth 0.7 V | schematic |
| delay_fall | at most 5 us | 1.54 us | ss_cold, vth 0.7 V | schematic |
| delay, goal | at most 2 us | 1.29 us rise, 1.29 us fall (met) | tt | schematic |
| supply_current | at most 600 nA, goal 300 nA | 270.4 nA | tt | schematic |
| powerdown_current | at most 10 nA | 0.19 nA | ff_hot | schematic |
| wake_glitch | at most 10 % of VDD | 0.000004 % | ss_cold, vth 1.1 V | schematic |
| wake_detect | 1 | 1 | every corner | schematic |
| loop_phase_margin | at least 55 deg | 76.8 deg | ff_hot | schematic |
| bias_startup | at most 40 us | 22.4 us | ss_cold | schematic |
| cell_startup | at most 20 us | 1.45 us | ss_cold | schematic |
| function_typical, function | 1 | 1 | every corner | schematic |
| wake_in_window (own row) | at most 10 % of VDD | 0.81 % | ss_cold, vth 0.7 V | schematic |
| ramp_glitch (own row) | at most 10 % of VDD | 5.56 % | ss_cold | schematic |
| model_hysteresis | at most 10 % | not built | | model |

Both static thresholds, from the hyst bench (INP swept past each threshold at
0.01 mV/us, in mV at the INP pin from INM), in the same run. The last column
is the width read from the 0.1 mV/us triangle that comes first.

| corner | vth | V_H | V_L | width | centre | width at 0.1 mV/us |
|---|---|---|---|---|---|---|
| tt | 0.7 V | 22.7 | -22.7 | 45.4 | -0.02 | 45.9 |
| tt | 1.1 V | 22.3 | -22.3 | 44.6 | -0.03 | 45.2 |
| ss_cold | 0.7 V | 21.0 | -21.0 | 42.0 | -0.02 | 42.7 |
| ss_cold | 1.1 V | 20.5 | -20.6 | 41.1 | -0.03 | 41.6 |
| ff_hot | 0.7 V | 25.4 | -25.4 | 50.8 | -0.02 | 51.2 |
| ff_hot | 1.1 V | 24.9 | -25.0 | 49.9 | -0.02 | 50.4 |

ngspice drops the temperature coefficient of res_xhigh_po, so silicon will
have R about 6 % higher at 0 C and 11 % lower at 70 C than simulated, and every
current and delay moves with it.

## Commands

```
make sim      # func, hyst, delay and iq at tt, with a short table
make check    # netlists, pytest, signoff lock, signoff run, then signoff/pending
make crossings  # shortest block benches at the crossing corners, into doc/crossings.rst
```

`make check` is the test command that CI runs (`.ci/run`). `make crossings`
runs loop, biasstart, hyst, delay and cellstart with `signoff sim` at the
corners of `crossings/duffel_trip_crossings.toml`, which CI never reads, and
writes the table, failures too, to `doc/crossings.rst`. `make test` runs
the pytest suite of the measurement package alone. The Python packages come
from `requirements.txt` into `.venv`, which the targets create when it is
missing.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and judges each row |
| ngspice 45 | all benches |
| xschem 3.4.7 | netlists of the leaf cells |
| sky130A under `$PDK_ROOT` | device models and the sky130_fd_sc_hd cells |
| Python 3.11 with numpy, scipy, matplotlib, pytest | raw-file reading, measurements, tests |
| GNU make, patch | the build and the planted faults |

`signoff` is the project's sign-off tool, and only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which `make check` prints. At present the run ends
FAIL. Every row passes or is pending (the model and the layout are not built),
but the planted fault clamp_released_by_ready is no longer caught by the
resized core, whose node B falls far enough during PD that the cell wakes low
even when the clamp opens with READY (design notes, wake and power-down).

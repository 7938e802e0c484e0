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
`spice/duffel_trip.spice` is hand-written and only wires them. dt_core is
drawn by the Magic script `layout/dt_core.tcl` from the PDK's device
generators (69.13 x 20.10 um), and every row below simulates Magic's
extraction of it. dt_bias is not drawn and is simulated from its schematic.
The Verilog-A model `model/duffel_trip_va.va`, fitted to the transistors at
every corner by the model bench, is described in `doc/model.rst`. The
datasheet for integrators is `doc/datasheet.rst`.

![dt_core layout](doc/plots/dt_core_layout.png)

The cell row (top left) holds the twelve 3/0.5 pfet units of the hysteresis
cell with M01 and MA, interdigitated about its centre, with the wake clamp
MCLA at A's end and a dummy clamp on B's end. The input pair (bottom left)
is common-centroid, the tail mirror and the hold-copy units sit in the row
beside it, and the inverters, switches and the 5 x 5 um hold capacitor are
in the strip at the right.

## Results

Every figure comes from the CI run of `signoff run signoff/duffel_trip.toml`
(through `make check`), unless the last column names another run. In that
run dt_core is simulated from the extraction of its layout and dt_bias and
the load inverter (sky130_fd_sc_hd__inv_1) from their schematics. signoff's
table calls such a mixed netlist "schematic", and its note names dt_bias and
the inverter as the only cells not extracted. The corners are tt (1.8 V,
27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 70 C, low R
and C). Where a row runs at vth = 0.7 and 1.1 V, the worst of both is shown.

| row | limit | worst | where | source |
|---|---|---|---|---|
| hysteresis width (static) | 30 to 80 mV | 41.19 mV (50.86 mV at ff_hot) | ss_cold, vth 1.1 V | extracted dt_core |
| core_hysteresis, `signoff run signoff/dt_core.toml` | 30 to 80 mV | 41.16 mV | ss_cold, vth 1.1 V | extracted dt_core |
| offset, sigma of 30 samples | at most 8 mV | 2.58 mV | tt | extracted dt_core |
| delay_rise | at most 5 us | 2.19 us | ss_cold, vth 0.7 V | extracted dt_core |
| delay_fall | at most 5 us | 2.28 us | ss_cold, vth 0.7 V | extracted dt_core |
| delay, goal | at most 2 us | 1.84 us rise, 1.93 us fall (met) | tt | extracted dt_core |
| supply_current | at most 600 nA, goal 300 nA | 270.4 nA | tt | extracted dt_core |
| powerdown_current | at most 10 nA | 0.20 nA | ff_hot | extracted dt_core |
| wake_glitch | at most 10 % of VDD | 0.05 % | ss_cold, vth 0.7 V | extracted dt_core |
| wake_detect | 1 | 1 | every corner | extracted dt_core |
| loop_phase_margin | at least 55 deg | 76.8 deg | ff_hot | dt_bias schematic |
| bias_startup | at most 40 us | 22.4 us | ss_cold | dt_bias schematic |
| cell_startup | at most 20 us | 2.15 us | ss_cold | extracted dt_core |
| function_typical, function | 1 | 1 | every corner | extracted dt_core |
| wake_in_window (own row) | at most 10 % of VDD | 0.06 % | ss_cold, vth 1.1 V | extracted dt_core |
| ramp_glitch (own row) | at most 10 % of VDD | 6.98 % | ss_cold | extracted dt_core |
| wake_time (own row) | at most 50 us | 13.87 us | ss_cold | extracted dt_core |
| pd_entry_time (own row) | at most 1 us | 0.010 us | ss_cold | extracted dt_core |
| model_hysteresis | at most 10 % | 1.26 % | ss_cold | model against extracted dt_core |
| model_width (own row) | 30 to 80 mV | 41.71 mV | ss_cold | model |

The offset row of the specification is set on the schematic. Here it runs on
the extracted core, whose devices carry the same mismatch.

Both static thresholds, from the hyst bench (INP swept past each threshold at
0.01 mV/us, in mV at the INP pin from INM), with the width read from the
0.1 mV/us triangle that comes first. They come from `signoff sim
signoff/duffel_trip.toml hyst --corner tt,ss_cold,ff_hot --samples 0`, the
first step of `make nodecap`, on the extracted core.

| corner | vth | V_H | V_L | width | centre | width at 0.1 mV/us |
|---|---|---|---|---|---|---|
| tt | 0.7 V | 22.7 | -22.8 | 45.5 | -0.05 | 46.3 |
| tt | 1.1 V | 22.3 | -22.4 | 44.7 | -0.03 | 45.5 |
| ss_cold | 0.7 V | 21.0 | -21.1 | 42.1 | -0.05 | 43.1 |
| ss_cold | 1.1 V | 20.5 | -20.7 | 41.2 | -0.08 | 42.2 |
| ff_hot | 0.7 V | 25.4 | -25.5 | 50.9 | -0.04 | 51.8 |
| ff_hot | 1.1 V | 24.9 | -25.0 | 50.0 | -0.05 | 50.8 |

The drawn core as signed off by `signoff run signoff/dt_core.toml`:

| figure | value | run |
|---|---|---|
| drc (KLayout deck and Magic) | 0 errors | `signoff run signoff/dt_core.toml` |
| lvs | match | same |
| wiring capacitance, A and B | 19.7 fF and 19.4 fF | `signoff extract signoff/dt_core.toml dt_core` |
| node capacitance, A and B, devices and wiring | 65 to 79 fF at tt, 63 to 86 fF over the corners | `make nodecap` (`doc/node_capacitance.rst`) |
| all wiring | 167.9 fF | `signoff run signoff/dt_core.toml` (dt_core.wiring_fF) |

The corners were also crossed once outside CI (`make crossings`, table in
`doc/crossings.rst`). Every binding row held there, and the nearest is
ramp_glitch at 7.09 % of VDD (ss, 0 C, 1.62 V, low R and C).

ngspice drops the temperature coefficient of res_xhigh_po, so silicon will
have R about 6 % higher at 0 C and 11 % lower at 70 C than simulated, and every
current and delay moves with it.

## Commands

```
make check      # netlists, schematics, layout, model, pytest, signoff lock, signoff run on each configuration, pending
make model      # build/model/duffel_trip_va.osdi from model/duffel_trip_va.va (OpenVAF)
make sim        # func, hyst, delay and iq at tt, with a short table
make layout     # build/layout/dt_core.gds from layout/dt_core.tcl
make layout-plot  # doc/plots/dt_core_layout.png from the GDS
make crossings  # shortest block benches at the crossing corners, into doc/crossings.rst
make nodecap    # A and B capacitance of the drawn core, into doc/node_capacitance.rst
make characterise  # sweeps and the model's records, into doc/characterisation/, doc/records/ and doc/plots/
make plots      # the characterisation plots again, from the CSV files alone
make records    # the model's long records and the PD and wake waveform alone
```

`make check` is the test command that CI runs (`.ci/run`). It runs
`signoff run` on `signoff/duffel_trip.toml` (every row of the
specification, dt_core extracted) and on `signoff/dt_core.toml` (drc, lvs,
pex and core_hysteresis of the drawn core). The rebuilt check of the first
compares each committed schematic with what its generator types out. `make
crossings`, `make nodecap` and `make characterise` are outside CI, and
their results are committed with the command that made them. The Python packages come from
`requirements.txt` into `.venv`, which the targets create when it is missing.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner, DRC, LVS and extraction, and judges each row |
| ngspice 45 | all benches |
| OpenVAF | compiles the Verilog-A model for ngspice (OSDI) |
| xschem 3.4.7 | netlists of the leaf cells |
| Magic 8.3 | the layout script, and extraction inside signoff |
| netgen, KLayout | LVS and DRC inside signoff, KLayout's Python module for the layout plot |
| sky130A under `$PDK_ROOT` | device models, device generators and the sky130_fd_sc_hd cells |
| Python 3.11 with numpy, scipy, matplotlib, pytest | raw-file reading, measurements, tests |
| GNU make, patch | the build and the planted faults |

`signoff` is the project's sign-off tool, and only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which `make check` prints. At present
`signoff/dt_core.toml` ends PASS and `signoff/duffel_trip.toml` ends OPEN.
Its one open item is the planted fault clamp_released_by_ready, which the
resized core no longer exposes. During PD the clamp holds A 0.33 to 0.55 V
above B, and inside the window both states are stable, so the cell wakes low
however early the clamp opens. Three attempts to expose it are recorded in
the design notes (wake and power-down). `signoff run --release` was run on
both configurations once. `signoff/dt_core.toml` passed it, and
`signoff/duffel_trip.toml` failed it on this fault alone.

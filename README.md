# duffel-trip

duffel-trip is a nanopower continuous-time threshold comparator macro for
SKY130. It draws about 300 nA from 1.8 V and raises OUT when a sensor node on
INP crosses a threshold set on INM. The hysteresis comes straight from the
four-transistor hysteresis cell ("Comparators", section 1.2), driven by a
weak-inversion nfet_01v8_lvt pair with no preamplifier, so the window is set
by the cell's current ratio of 2 and by U_T. A voltage-to-current converter
biases the comparator from a reference on VREF. PD powers the macro down to
leakage with OUT held low, and the cell always wakes in its low state. Two
mode pins switch units of the cell in or out and give four windows, from
about 25 to about 97 mV at tt.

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
  HYS0 ---->|  push-pull node Y, two inverters            |
  HYS1 ---->|  mode latches, source switches: r_h 1.5..4  |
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
| HYS0, HYS1 | input | mode code 2 HYS1 + HYS0, taken during power-down; both low is the specification's window. Never left open |
| OUT | output | high once INP has risen above INM + V_H, low once it has fallen below INM + V_L |

The two leaf cells are xschem schematics in `xschem/`, each typed out by the
short script beside it (`dt_bias_gen.py`, `dt_core_gen.py`). The top level
`spice/duffel_trip.spice` is hand-written and only wires them. Both leaves
and the macro are drawn by Magic scripts from the PDK's device generators
(`layout/dt_bias.tcl`, `layout/dt_core.tcl` and `layout/duffel_trip.tcl`,
with the drawing helpers that they share in `layout/draw.tcl`), and every
row below simulates Magic's extraction of both leaves. The macro measures
79.55 x 102.66 um (8192 um2 by signoff's count), and Magic writes its LEF
(`build/layout/duffel_trip.lef`) beside its GDS. The Verilog-A model
`model/duffel_trip_va.va`, fitted to the transistors at every corner by the
model bench, is described in `doc/model.rst`. The datasheet for integrators
is `doc/datasheet.rst`.

A digital top instantiates the macro through `verilog/duffel_trip.v`, a
behavioural stub with the LEF's pins in the LEF's order and VDD and VSS under
`ifdef USE_POWER_PINS`, as the kit's own IP has them. INP, INM and VREF are
`real` inputs. OUT switches at each code's V_H and V_L at tt (one parameter
table in the module's header), the code is taken only while PD is high or
during the wake time after it falls, and PD and the wake time hold OUT low.
VREF is a real input only so that the pin keeps its analog type, since the
stub's windows already assume the bias that it sets. `make verilog` runs the
testbench `verilog/duffel_trip_tb.v` on builds with and without the supply
pins, and `tests/test_pins.py` checks that the built LEF,
`spice/duffel_trip.spice` and the stub give the same pins in the same order.

![duffel_trip layout](doc/plots/duffel_trip_layout.png)

dt_bias fills the top. Its resistor runs down the west side as twenty
straight bodies with a dummy at each side, the start-up stacks and the
mirror row sit in the n-well to the right, and the OTA and Cc sit above
them at the east edge. dt_core sits below with IBIAS straight under dt_bias's
IBIAS. Its cell row holds the twelve 3/0.68 pfet units of the hysteresis
cell with M01 and MA, interdigitated about its centre, the input pair under
it is common-centroid, and the inverters, switches and hold capacitor are
in the strip at the right. A substrate tap ring on VSS runs round the
macro and VDD comes up an m3 spine on the west side. VDD and VSS are also
1.6 um metal 4 stripes over the macro's full height on the west side, where
a chip's power grid can reach them, and the other pins sit on metal 4 along
the south edge, so that all nine run west to east in the port order VDD,
VSS, INP, INM, VREF, PD, HYS0, HYS1, OUT. The mode switches sit over the
cell row's units, and the mode latches and decode in a block under the hold
capacitor. The leaves alone are in `doc/plots/dt_bias_layout.png` and
`doc/plots/dt_core_layout.png`.

## Results

Every figure comes from the CI run of `signoff run signoff/duffel_trip.toml`
(through `make check`, at commit 840dce3), unless the last column names another run. In that
run dt_bias and dt_core are simulated from the extraction of their layouts
and only the load inverter (sky130_fd_sc_hd__inv_1) from its netlist.
signoff's table calls such a mixed netlist "schematic", and its note names
the inverter as the only cell not extracted. The wiring between the two
leaves is extracted only in `signoff/duffel_trip_macro.toml`, which runs the
wake bench on the flattened macro. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 70 C, low R and C).
Where a row runs at vth = 0.7 and 1.1 V, the worst of both is shown.

| row | limit | worst | where | source |
|---|---|---|---|---|
| hysteresis width (static) | 30 to 80 mV | 42.35 mV (52.60 mV at ff_hot) | ss_cold, vth 1.1 V | extracted leaves |
| width_spread (own row), mean - 3 sigma and mean + 3 sigma of 30 samples | 30 to 80 mV | 32.50 mV and 62.12 mV | ss_cold and ff_hot, vth 1.1 V | extracted leaves |
| core_hysteresis, `signoff run signoff/dt_core.toml` | 30 to 80 mV | 42.37 mV | ss_cold, vth 1.1 V | extracted dt_core, dt_bias schematic |
| offset, sigma of 30 samples | at most 8 mV | 2.28 mV | tt | extracted leaves |
| delay_rise | at most 5 us | 2.19 us | ss_cold, vth 0.7 V | extracted leaves |
| delay_fall | at most 5 us | 2.24 us | ss_cold, vth 0.7 V | extracted leaves |
| delay, goal | at most 2 us | 1.94 us rise, 1.94 us fall (met) | tt | extracted leaves |
| supply_current | at most 600 nA, goal 300 nA | 298.3 nA (goal met) | tt | extracted leaves |
| powerdown_current | at most 10 nA | 0.25 nA | ff_hot | extracted leaves |
| wake_glitch | at most 10 % of VDD | 0.05 % | ss_cold, vth 0.7 V | extracted leaves |
| wake_detect | 1 | 1 | every corner | extracted leaves |
| macro_wake_detect, `signoff run signoff/duffel_trip_macro.toml` | 1 | 1 | every corner | extracted macro |
| loop_phase_margin | at least 55 deg | 75.99 deg | ff_hot | extracted leaves |
| bias_phase_margin, `signoff run signoff/dt_bias.toml` | at least 55 deg | 75.99 deg | ff_hot | extracted dt_bias, dt_core schematic |
| bias_startup | at most 40 us | 24.32 us | ss_cold | extracted leaves |
| cell_startup | at most 20 us | 2.15 us | ss_cold | extracted leaves |
| function_typical, function | 1 | 1 | every corner | extracted leaves |
| wake_in_window (own row) | at most 10 % of VDD | 0.05 % | ss_cold, vth 0.7 V | extracted leaves |
| ramp_glitch (own row) | at most 10 % of VDD | 6.69 % | ss_cold | extracted leaves |
| wake_time (own row) | at most 50 us | 13.09 us | ss_cold | extracted leaves |
| pd_entry_time (own row) | at most 1 us | 0.012 us | ss_cold | extracted leaves |
| model_hysteresis | at most 10 % | 1.57 % | ss_cold | model against extracted leaves |
| model_width (own row) | 30 to 80 mV | 43.02 mV | ss_cold | model |

The offset row of the specification is set on the schematic. Here it runs on
the extracted core, whose devices carry the same mismatch. width_spread sits
2.50 mV inside its limit at ss_cold in this draw of 30 samples, against
3.23 mV before the mode switches were drawn. The draw changes whenever the
extraction's device order does, and a 100-sample run of the core before the
modes gave mean - 3 sigma = 32.68 mV at ss_cold (design notes, width over
mismatch). The 100-sample run was not repeated on the core with the modes.

Both static thresholds, from the hyst bench (INP swept past each threshold at
0.01 mV/us, in mV at the INP pin from INM), with the width read from the
0.1 mV/us triangle that comes first. They come from `signoff sim
signoff/duffel_trip.toml hyst --corner tt,ss_cold,ff_hot --samples 0`, the
first step of `make nodecap`, on the extracted leaves.

| corner | vth | V_H | V_L | width | centre | width at 0.1 mV/us |
|---|---|---|---|---|---|---|
| tt | 0.7 V | 23.4 | -23.5 | 47.0 | -0.04 | 47.9 |
| tt | 1.1 V | 23.0 | -23.1 | 46.1 | -0.04 | 47.0 |
| ss_cold | 0.7 V | 21.7 | -21.8 | 43.5 | -0.05 | 44.5 |
| ss_cold | 1.1 V | 21.1 | -21.2 | 42.3 | -0.07 | 43.3 |
| ff_hot | 0.7 V | 26.3 | -26.4 | 52.6 | -0.05 | 53.6 |
| ff_hot | 1.1 V | 25.8 | -25.9 | 51.6 | -0.05 | 52.5 |

The drawn blocks as signed off:

| figure | value | run |
|---|---|---|
| dt_bias drc (KLayout deck and Magic), lvs | 0 errors, 78 devices and 6 ports match | `signoff run signoff/dt_bias.toml` |
| dt_bias size, wiring | 65.28 x 74.33 um (4852 um2), 417.2 fF | same |
| dt_core drc, lvs | 0 errors, 79 devices and 10 ports match | `signoff run signoff/dt_core.toml` |
| dt_core size, wiring | 72.14 x 21.10 um (1531 um2), 236.2 fF | same |
| wiring capacitance of dt_core's A and B | 20.9 fF and 20.5 fF (21.0 and 20.7 fF before the modes) | `signoff extract signoff/dt_core.toml dt_core` |
| node capacitance, A and B, devices and wiring | 80 to 97 fF at tt, 78 to 115 fF over the corners | `make nodecap` (`doc/node_capacitance.rst`) |
| duffel_trip drc, lvs | 0 errors, 157 devices and 9 ports match | `signoff run signoff/duffel_trip_macro.toml` |
| duffel_trip LEF | size 79.55 by 102.66 um, 9 pins, VDD USE POWER and VSS USE GROUND, every piece of metal under a PIN or OBS | same |
| duffel_trip area, wiring | 8192 um2, 694.9 fF | same |

Each configuration also plants a layout fault that its lvs catches:
`mirror_unit_on_tail` (dt_bias), `pair_row_typo` (dt_core) and
`input_pins_exchanged` (the macro).

The corners were also crossed once outside CI (`make crossings`, table in
`doc/crossings.rst`, both leaves extracted). Every binding row held there,
and the nearest is ramp_glitch at 7.02 % of VDD (ss, 0 C, 1.62 V, low R and
C).

ngspice drops the temperature coefficient of res_xhigh_po, so silicon will
have R about 6 % higher at 0 C and 11 % lower at 70 C than simulated, and every
current and delay moves with it.

## Hysteresis modes

The mode pins HYS1 and HYS0 switch one unit per side out of the hysteresis
cell, so the code 2 HYS1 + HYS0 sets r_h and with it the window. Both pins at
VSS give code 0, the specification's window, and every row above runs in
code 0. Each switched unit has a pfet switch in its source, so A and B keep
their drains and gates, and M01 and MA are split into halves, one behind a
switch that follows the diode unit's, so that the output mirrors stay at
half the diode in every code. dt_core takes the pins into two latches only
while HOLD is high (PD, or the bias not yet ready after a ramp or a
release). A code written while the macro runs therefore waits for the next
power-down, and the macro wakes in the new code with OUT low.

| HYS1 HYS0 | code | units per side, diode : cross | r_h | static width, tt, vth 0.7 and 1.1 V | over the corners |
|---|---|---|---|---|---|
| 0 0 | 0 | 2 : 4 | 2 | 47.0 and 46.1 mV | 42.4 to 52.6 mV |
| 0 1 | 1 | 2 : 3 | 1.5 | 25.8 and 25.2 mV | 22.8 to 29.2 mV |
| 1 0 | 2 | 1 : 3 | 3 | 76.5 and 75.3 mV | 69.3 to 84.8 mV |
| 1 1 | 3 | 1 : 4 | 4 | 97.5 and 95.9 mV | 88.7 to 107.8 mV |

Every bench takes the code as the parameter `hys`. Each code whose bounds
differ has a width row of its own, because one row over three codes would
pass two codes exchanged. The figures come from the same CI run as the
table above, on the extracted leaves.

| row | bench, where | limit | worst |
|---|---|---|---|
| hysteresis_code1 | hyst, every corner, vth 0.7 and 1.1 V | 15 to 40 mV | 22.81 mV at ss_cold, 29.23 mV at ff_hot |
| hysteresis_code2 | same | 55 to 100 mV | 69.32 mV at ss_cold, 84.83 mV at ff_hot |
| hysteresis_code3 | same | 70 to 125 mV | 88.65 mV at ss_cold, 107.80 mV at ff_hot |
| width_spread_code1, mean - 3 sigma of 30 samples | hyst, code 1, every corner, vth 1.1 V | at least 10 mV | 12.27 mV at ss_cold |
| delay_rise_codes, delay_fall_codes | delay, codes 1 to 3, tt, vth 0.7 and 1.1 V | at most 5 us | 2.04 us rise, 2.14 us fall (code 3) |
| supply_current_codes | iq, codes 1 to 3, tt | at most 350 nA | 298.3 nA in code 1, 297.4 nA in codes 2 and 3 |
| powerdown_current_codes | pd, codes 1 to 3, ff_hot | at most 10 nA | 0.24 nA |
| function_codes | func, codes 1 to 3, every corner, vth 0.7 and 1.1 V | 1 | 1 in all 18 runs |
| hys_change | hys_change, every corner | 1 | 1 |
| hys_after_pd_code1, _code2, _code3 | hys_after_pd, every corner | each code's width bounds | 25.5 to 30.8, 72.1 to 85.6 and 91.4 to 108.4 mV |

hys_change powers up in code 0 and reads the window with a 0.2 mV/us sweep to
INM +- 80 mV. With INP at INM + 18 mV and OUT low, it then writes the pins 10
us apart, from 0 to 3 and back, HYS0 first and then HYS1 first, so the pins
pass through codes 1 and 2. It sets OUT high, moves INP to INM - 18 mV and
writes them again, ending at code 3. A second sweep must read code 0's
window again. The row reads 1 when OUT stayed within 10 % of VDD of its level
and both thresholds are within 2 mV of the first reading. hys_after_pd
powers up in code 0 with OUT high, writes the code during PD and releases
with INP at INM + 5 mV. Its width, read at 0.2 mV/us and so a little wider
than the static one, reads 0 unless OUT stays under 10 % of VDD until the
sweep. Both measurements are in `python/duffel_trip/modes.py`. wake and
wakeup also sweep to INM +- 80 mV, so they find code 3's window.

The planted fault `latches_open_while_running` makes the latches
transparent while HOLD is low, in the schematic and the layout alike, and
hys_change catches it at every corner (faults group of the same CI run).

## C-to-F oscillator

`duffel_trip_cf` turns the comparator into a capacitance-to-frequency
relaxation oscillator for capacitive sensors. The comparator watches the
sensor capacitor on CS, and the pump leaf dt_osc charges CS with I_P while
FOUT is low and discharges it while FOUT is high, so CS runs as a triangle
across the window and FOUT is a square wave whose period grows with C_S
(about 10 us per pF at tt). The host measures the period against one or two
reference capacitors, so that I_P and the window cancel (datasheet,
`duffel_trip_cf`).

```
            +-----------+  IBIAS   +---------------+
  VREF ---->| dt_bias   |--------->| dt_core       |---- OUT ----+----> FOUT
  PD ---+-->|           |  READY   | INP       INM |<--- INM     |
        |   +-----------+--------->+--^------------+             |
        |         |  IBIAS, READY      |                         |
        |   +-----v--------------------+------------+            |
        +-->| dt_osc  I_P, 3 IBIAS units in series,  |<-----------+
            |         into or out of CS, 5 I_P on    |
            |         the first ramp,                |
            |         CS tied to INM while held      |
            +--------------------+-------------------+
                                 |
  CS  ---------------------------+------ sensor C_S to VSS
```

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | as the comparator's |
| CS | analog | sensor capacitor to VSS, 5 to 100 pF |
| INM | input | centre of the window, 0.7 to 1.1 V |
| VREF | input | bias reference, 0.4 V |
| PD | input | high powers the oscillator down, holds FOUT low and leaves CS floating |
| FOUT | output | square wave, low after release until the first ramp reaches V_H |

dt_bias and dt_core are the comparator's cells, unchanged, and every row
below simulates their extraction. dt_osc is an xschem schematic typed out by
`xschem/dt_osc_gen.py` and is simulated from its schematic with estimated
wire loads, because it is not drawn yet (`signoff/pending`). The figures come
from `signoff run signoff/duffel_trip_cf.toml` in the CI run of commit 840dce3,
which ends SIGNOFF PASS, with
INM at 0.9 V through 10 kOhm (the oscillation rows also at 0.7 and 1.1 V),
C_S from CS to VSS and FOUT loaded by one sky130_fd_sc_hd__inv_1. None of its
rows is in the specification's binding table, so they are the project's own
and nothing is locked.

| row | limit | worst | where |
|---|---|---|---|
| oscillation_typical, whole periods after the first one, 5 pF | at least 2 | 5 | tt |
| oscillation, at 5, 22 and 100 pF | at least 2 | 3 | every corner and threshold |
| duty_cycle | 40 to 60 % | 50.64 % (49.45 % lowest) | ff_hot, 5 pF, vth 0.7 V |
| linearity, 22 and 47 pF read by the line through T(5 pF) and T(100 pF) | at most 0.5 % of 100 pF | 0.42 % | ff_hot |
| first_edge, PD release to the first rising edge, 100 pF, CS at 0 V or VDD | at most 200 us | 103.6 us | ss_cold, CS at 0 V |
| cf_supply_current, 22 pF | at most 350 nA | 271.2 nA | tt |
| cf_powerdown_current | at most 10 nA | 0.27 nA | ff_hot |
| cs_hold, change of V(CS) over 1 ms of PD, 22 pF | at most 5 mV | 1.16 mV | ff_hot |
| ratio_spread, sigma / mean of T(100 pF) / T(10 pF), 30 samples | at most 1.5 % | 1.06 % (0.97 % before the mode latches) | tt |
| cs_capacitance, what the macro puts on CS | at most 0.5 pF | 0.124 pF | ss_cold |

The planted fault `pump_steering_inverted` (the steering gates exchanged
between OUT and OUT_B, in the schematic and its generator) latches FOUT and
is caught by oscillation_typical. Outside CI, `make crossings` ran cscap and
linearity at the four crossings of the specification's ranges, and both rows
held there (linearity 0.42 % at worst, `doc/crossings_cf.rst`). The period
against C_S at every corner and
the comparator's delay against ramp rate are in `doc/characterisation/`
(`make characterise`), with the plots `doc/plots/cf_period.png` and
`doc/plots/ramp_delay.png`.

## Commands

```
make sim        # func, hyst, delay and iq at tt on the drawn leaves, with a short table
make check      # netlists, schematics, layout, model, Verilog stub, pytest, signoff lock, signoff run on each configuration, pending
make model      # build/model/duffel_trip_va.osdi from model/duffel_trip_va.va (OpenVAF)
make layout     # build/layout/dt_bias.gds, dt_core.gds, and duffel_trip.gds with duffel_trip.lef
make layout-plot  # doc/plots/*_layout.png from the GDS files
make verilog    # the Verilog stub's testbench under Icarus, with and without USE_POWER_PINS
make crossings  # shortest block benches at the crossing corners, into doc/crossings.rst and doc/crossings_cf.rst
make nodecap    # A and B capacitance of the drawn core, into doc/node_capacitance.rst
make characterise  # sweeps and the model's records, into doc/characterisation/, doc/records/ and doc/plots/ (SWEEP_JOBS=N cores a sweep, 2 by default)
make plots      # the characterisation plots again, from the CSV files alone
make records    # the model's long records and the PD and wake waveform alone
```

`make sim` is the first command to try on a fresh clone, and CI runs it
before `make check`, the test command (`.ci/run`). `make check` runs
`signoff run` on each configuration in `signoff/`: `duffel_trip.toml` (every
row of the specification and the project's own rows, both leaves extracted),
`dt_bias.toml` and `dt_core.toml` (drc, lvs, pex and one row on each drawn
leaf), `duffel_trip_macro.toml` (drc, lvs, pex and lef of the macro, and
macro_wake_detect on its flattened extraction) and `duffel_trip_cf.toml` (the
oscillator's rows). The rebuilt check of the first compares each committed
schematic with what its generator types out.
`make crossings`, `make nodecap` and `make characterise` are outside CI, and
their results are committed with the command that made them. The Python
packages come from `requirements.txt` into `.venv`, which the targets create
when it is missing. On a clean clone with an empty HOME, `.ci/run` at commit
840dce3 took 62 min and exited 0: `make sim` about 9 min (it runs the tt
mismatch samples of the hyst rows too), the comparator's rows 23 min and its
faults 15 min, the oscillator's configuration 11 min and the macro's 3 min.
Its verdicts were SIGNOFF PASS for dt_bias, dt_core, duffel_trip_macro and
duffel_trip_cf, and SIGNOFF OPEN for duffel_trip on its one listed fault,
clamp_released_by_ready.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner, DRC, LVS and extraction, and judges each row |
| ngspice 45 | all benches |
| OpenVAF | compiles the Verilog-A model for ngspice (OSDI) |
| xschem 3.4.7 | netlists of the leaf cells |
| Magic 8.3 | the layout scripts and the LEF, and extraction inside signoff |
| netgen, KLayout | LVS and DRC inside signoff, KLayout's Python module for the layout plots |
| sky130A under `$PDK_ROOT` | device models, device generators and the sky130_fd_sc_hd cells |
| Python 3.11 with numpy, scipy, matplotlib, pytest | raw-file reading, measurements, tests |
| Icarus Verilog (iverilog -g2012) | the Verilog stub and its testbench |
| GNU make, patch | the build and the planted faults |

`signoff` is the project's sign-off tool, and only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which `make check` prints. At present
`signoff/dt_bias.toml`, `signoff/dt_core.toml`,
`signoff/duffel_trip_macro.toml` and `signoff/duffel_trip_cf.toml` end PASS
and `signoff/duffel_trip.toml` ends OPEN. Its one open item is the planted fault clamp_released_by_ready,
which the resized core no longer exposes. During PD the clamp holds A 0.33
to 0.55 V above B, and inside the window both states are stable, so the cell
wakes low however early the clamp opens. Three attempts to expose it are
recorded in the design notes (wake and power-down). `signoff/pending` also
lists the oscillator's pump leaf dt_osc as not drawn yet, so duffel_trip_cf
simulates it from its schematic and has no drc, lvs or extraction of it.

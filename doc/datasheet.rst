duffel-trip nanopower comparator
=================================

duffel-trip is a continuous-time threshold comparator macro for SKY130. It
watches a slow sensor node on INP and raises OUT when the node rises above a
threshold set on INM, with about 45 mV of built-in hysteresis, and draws
about 300 nA from 1.8 V. PD powers it down to well under a nanoampere with
OUT held low, and the comparator always wakes in its low state.

The window comes straight from the four-transistor hysteresis cell
("Comparators", section 1.2). A weak-inversion nfet_01v8_lvt pair drives a
p-type cross-coupled cell with four cross units for every two diode units
(r_h = 2), so the width is 2 n U_T ln 2 and grows with absolute
temperature. There is no preamplifier
and no trim. A voltage-to-current converter (dt_bias) biases the comparator
from a 0.4 V reference on VREF.

Features
--------

* 298 nA at 1.8 V and 27 C, 351 nA at worst over the corners
* hysteresis 42 to 53 mV over process, supply and temperature, centred on
  INM with a 2.1 mV offset sigma
* about 2 us from a 20 mV overdrive
* 1 MOhm source impedance on INP, threshold 0.7 to 1.1 V on INM
* power-down below 1 nA, OUT held low, defined wake-up state
* four hysteresis modes set by two pins, about 25, 47, 76 and 97 mV at tt
* behavioural Verilog-A model for system simulation
* Verilog stub for a digital top, with the LEF's pins in the LEF's order

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     -
   * - INP
     - analog input
     - sensor node. Gate input, no DC current.
   * - INM
     - analog input
     - threshold, 0.7 to 1.1 V. Gate input, no DC current.
   * - VREF
     - analog input
     - bias reference, 0.4 V. Gate input, no DC current. The bias current
       is VREF over an on-chip 10 MOhm res_xhigh_po resistor.
   * - PD
     - digital input
     - power-down, active high, VDD levels
   * - HYS0, HYS1
     - digital inputs
     - mode code 2 HYS1 + HYS0, VDD levels, taken while the macro is held
       (PD high, and the wake hold after release). Both low is code 0, the
       window of every figure below unless a row names a code. Never left
       open.
   * - OUT
     - digital output
     - high once INP has risen above INM + V_H, low once it has fallen
       below INM + V_L. Low while PD is asserted.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Threshold on INM
     - 0.7 V
     - 0.9 V
     - 1.1 V
   * - VREF
     -
     - 0.4 V
     -
   * - Source resistance on INP
     -
     -
     - 1 MOhm
   * - Load on OUT
     -
     - one sky130_fd_sc_hd__inv_1
     -

Every figure below was taken with INP driven through 1 MOhm, INM and VREF
through 10 kOhm, input edges of 10 ns or slower and OUT loaded by one
sky130_fd_sc_hd__inv_1.

Electrical characteristics
--------------------------

Min and max are taken over the corners tt (1.8 V, 27 C), ss_cold (1.62 V,
0 C, high R and C) and ff_hot (1.98 V, 70 C, low R and C), and over INM = 0.7
and 1.1 V where a row runs at both. Typical is tt. Every figure simulates
the extracted layouts of dt_bias and dt_core with the load inverter from its
netlist. The Run column names where each figure comes from:

* CI is ``make check``, which runs ``signoff run signoff/duffel_trip.toml``
  (the rows of the specification and the project's own rows);
* model bench is the transistor side of the ``model`` bench in the same
  run, at INM = 0.9 V;
* a file name is a table of ``make characterise`` in
  ``doc/characterisation/``, which names its command.

.. list-table::
   :header-rows: 1
   :widths: 26 24 9 9 9 7 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Hysteresis width V_H - V_L
     - static thresholds
     - 42.35
     - 46.53
     - 52.60
     - mV
     - CI (typ: hyst_threshold.csv, 0.9 V)
   * - Width at tt
     - 0 to 70 C
     - 43.46
     -
     - 51.74
     - mV
     - hyst_temperature.csv
   * - Width, mismatch, mean - 3 sigma
     - 30 samples, INM 1.1 V (width_spread row)
     - 32.50
     - 36.10
     - 40.99
     - mV
     - CI
   * - Width, mismatch, mean + 3 sigma
     - 30 samples, INM 1.1 V (width_spread row)
     - 51.95
     - 55.91
     - 62.12
     - mV
     - CI
   * - Width, mismatch
     - tt, 200 samples
     - 38.91
     - 46.58
     -
     - mV
     - offset_200.csv
   * - Width sigma, mismatch
     - tt, 200 samples
     -
     - 3.27
     -
     - mV
     - offset_200.csv
   * - Upper threshold V_H
     - INP - INM
     - 21.10
     - 23.22
     - 26.27
     - mV
     - hyst_threshold.csv, README table
   * - Lower threshold V_L
     - INP - INM
     - -26.37
     - -23.30
     - -21.24
     - mV
     - hyst_threshold.csv, README table
   * - Centre of the window, systematic
     - (V_H + V_L) / 2
     - -0.07
     - -0.04
     - -0.04
     - mV
     - CI
   * - Centre offset sigma
     - tt, 200 samples
     -
     - 2.07
     -
     - mV
     - offset_200.csv
   * - Centre offset sigma
     - tt, 30 samples (offset row, at most 8 mV)
     -
     - 2.28
     -
     - mV
     - CI
   * - Delay, rising
     - V_L - 20 mV to V_H + 20 mV
     - 1.64
     - 1.94
     - 2.19
     - us
     - CI
   * - Delay, falling
     - V_H + 20 mV to V_L - 20 mV
     - 1.69
     - 1.99
     - 2.24
     - us
     - CI
   * - Delay, rising
     - 5 mV past the static V_H, INM 0.9 V
     - 3.69
     - 4.34
     - 4.94
     - us
     - delay_overdrive.csv
   * - Delay, rising
     - 100 mV past the static V_H, INM 0.9 V
     - 0.84
     - 0.97
     - 1.12
     - us
     - delay_overdrive.csv
   * - Supply current, OUT low
     - enabled
     - 259.1
     - 298.3
     - 350.9
     - nA
     - CI (typ, supply_current row) and model bench
   * - Supply current, OUT high
     - enabled
     - 200.4
     - 230.3
     - 271.0
     - nA
     - model bench
   * - Supply current, OUT low, tt
     - 1.62 to 1.98 V
     - 296.6
     -
     - 299.7
     - nA
     - supply_voltage.csv
   * - Power-down current
     - PD high, VREF, INP and INM applied
     - 0.14
     - 0.15
     - 0.20
     - nA
     - model bench (max: powerdown_current row, CI)
   * - Power-down current at 1.98 V
     - tt and ff, 0 to 70 C
     - 0.17
     -
     - 0.20
     - nA
     - powerdown_temperature.csv
   * - Wake-up time
     - PD release to the earliest crossing that OUT detects
     - 5.66
     - 8.20
     - 13.28
     - us
     - CI (wake_time row) and wakeup.csv
   * - Power-down entry time
     - PD asserted to OUT below 10 % of VDD
     - 4.0
     - 6.8
     - 12.3
     - ns
     - CI (pd_entry_time row)
   * - Bias start-up
     - supply ramp or PD release, until the bias has settled
     - 16.2
     - 19.5
     - 24.3
     - us
     - CI (bias_startup row)
   * - OUT during wake-up
     - PD released 50 mV below V_L
     -
     - 0.03
     - 0.05
     - % of VDD
     - CI (wake_glitch row)
   * - OUT during a supply ramp
     - PD low, INP 100 mV below INM
     - 2.43
     - 4.57
     - 6.69
     - % of VDD
     - CI (ramp_glitch row)
   * - Cell start-up from the symmetric state
     - +-0.5 mV input
     - 1.35
     - 1.75
     - 2.15
     - us
     - CI (cell_startup row)
   * - Bias loop phase margin
     - internal
     - 75.99
     - 77.06
     - 78.01
     - deg
     - CI (loop_phase_margin row)

The hysteresis rows hold the width to 30 to 80 mV at every corner without
mismatch, and the project's row width_spread holds mean - 3 sigma and
mean + 3 sigma of 30 samples at INM = 1.1 V inside the same limits at every
corner. ss_cold is the tight end (33.23 mV in CI's draw, 32.68 mV in a
100-sample run of the same build, see the design notes). With mismatch, the
narrowest of 200 samples at tt was 38.9 mV.

The currents do not include the temperature coefficient of the bias
resistor, which ngspice drops (see Known limits).

Typical curves
--------------

The plots are made by ``make plots`` (``python/duffel_trip/plots.py``) from
the tables in ``doc/characterisation/`` alone, and each names the command of
its run. All are simulated on the extracted dt_bias and dt_core. The
temperature sweep of the width was run again on the core with the mode
switches and latches. The other tables of ``make characterise`` were made
on the core before them and were not run again. Code 0's rows in CI moved
little with the modes: the supply by 0.1 nA, the widths by under 0.05 mV
and the worst delays by 0.05 us.

The width rises with temperature in every mode code, while the centre stays
within 0.1 mV of INM. In code 0 it goes from 43.5 mV at 0 C to 51.7 mV at
70 C, which is 19 % over the range, a little less than the 26 % of the PTAT
line 2 n U_T ln r_h (n = 1.29, fitted through the origin) that the plot
shows beside it. The other codes rise by 18 to 20 % (23.7 to 28.5 mV in
code 1, 70.9 to 84.0 mV in code 2, 90.4 to 107.1 mV in code 3), with fitted
n of 1.21, 1.33 and 1.34, so the widths do not scale exactly as ln r_h. The
cause of the spread in n was not looked into. The width
read at 0.1 mV/us is about 1 mV wider, because the cell lags behind the
sweep.

.. image:: plots/hysteresis_temperature.png
   :width: 70%

Over the threshold range the width falls by 0.9 mV, from 47.0 mV at
INM = 0.7 V to 46.1 mV at 1.1 V, while the pair's V_DS at the flip point
shrinks from 669 to 328 mV (``doc/node_capacitance.rst``).

.. image:: plots/hysteresis_threshold.png
   :width: 70%

The delay is counted from the step at the source, and the overdrive from
the static threshold. Below about 10 mV the delay grows quickly, so a sensor
that crosses the threshold slowly will see OUT switch a few microseconds
after the static threshold is passed.

.. image:: plots/delay_overdrive.png
   :width: 70%

The supply current is set by the bias and moves by only 3 nA over the
supply range. It depends on the state of the output stage, and OUT high
draws about 68 nA less than OUT low (230 against 298 nA at tt).

.. image:: plots/supply_current.png
   :width: 90%

.. image:: plots/powerdown_current.png
   :width: 70%

About half of the simulated power-down current is ngspice's gmin. A copy of
the ff_hot deck at 70 C with gmin = 1e-15, run once on the first drawn core
with the dt_bias schematic, read 0.095 nA against 0.197 nA.

The 200-sample mismatch run at tt gives a centre sigma of 2.07 mV (known to
about 5 %) and a width sigma of 3.27 mV.

.. image:: plots/offset_histogram.png
   :width: 90%

Power-down and wake-up timing
-----------------------------

The waveform below is one run of ``benches/pd_wake.sp`` at tt, made by
``make records`` (``doc/records/pd_wake_timing.csv``), on the extracted
dt_bias and dt_core. PD is high while the supply ramps and is released at
100 us with INP 72 mV below INM (about 49 mV below V_L). READY rises 5.6 us later,
and the supply current settles to its enabled value within 17.7 us. OUT
stays low until INP is stepped above the window 50 us after the release, and
rises 1.8 us after the step. When PD is asserted again at 200 us, OUT falls
in 6.4 ns and the supply current is under 10 nA within 3.8 us and under 1 nA
within 19.1 us.

.. image:: plots/pd_wake_waveform.png
   :width: 90%

The wake-up time is the earliest time after PD release at which a crossing
(INP from V_L - 50 mV to V_H + 20 mV) is detected correctly, that is, OUT
rises within 5 us of the crossing and has stayed below 10 % of VDD before it.
The wakeup bench finds it by bisection over the crossing time, to within
0.2 us. It is 8.2 us at tt, 13.1 to 13.3 us at ss_cold and 5.7 us at ff_hot,
and barely moves with INM (``doc/characterisation/wakeup.csv``). The project's
rows hold it under 50 us and the power-down entry time under 1 us at every
corner.

.. list-table::
   :header-rows: 1

   * - Event
     - Host action
   * - power-up
     - hold PD high, or ignore OUT until bias start-up (24.4 us at worst) has passed
   * - PD released
     - OUT is low, and stays low unless INP is above the window. Ignore OUT until the wake-up time (13.3 us at worst) has passed
   * - enabled
     - OUT follows INP with hysteresis
   * - PD asserted
     - OUT is low within 13 ns, and the current is below 1 nA within 19.1 us (tt)

Duty cycling
~~~~~~~~~~~~

A 10 ms record of 1 ms frames, enabled for 200 us in each, was run on the
model at its tt fit (``make records``, ``doc/records/pd_cycling.csv``). The
mean supply current over the sequence is 55.1 nA, and OUT gave the 12 edges
that the input asked for, with the right sense in every frame. The model
has no bias start-up, so the record shows the charge per frame and the
logic of PD, not the wake-up time.

.. image:: plots/records_cycling.png
   :width: 90%

Noise on INP
~~~~~~~~~~~~

A slow ramp of INP across the window (100 mV in 10 ms, up and down) with
seeded noise was run on the model at its tt fit (``doc/records/chatter.csv``).
With noise of 3, 7 and 10 mV rms (samples every 10 us, 22 to 73 mV peak to
peak) OUT gave exactly one edge per crossing. At 15 mV rms (109 mV peak to
peak) it gave 9 edges on the way up and 5 on the way down. The onset depends
on the noise bandwidth as well as its level, and the model's response to
noise was not compared with the transistors.

.. image:: plots/records_chatter.png
   :width: 90%

Hysteresis modes
----------------

The two mode pins set the cell's ratio r_h, and with it the window, as a
count of equal pfet units. A clean reference divider can use a narrow window
and a noisy node or a long line a wide one. Both pins at VSS give code 0,
the window of every other figure in this datasheet.

.. list-table::
   :header-rows: 1
   :widths: 9 9 16 8 16 16 12 14

   * - HYS1
     - HYS0
     - diode : cross units per side
     - r_h
     - width at tt, INM 0.9 V
     - width over the corners, INM 0.7 and 1.1 V
     - delay at tt, 20 mV
     - supply at tt
   * - 0
     - 0
     - 2 : 4
     - 2
     - 46.5 mV
     - 42.4 to 52.6 mV
     - 1.89 to 1.99 us
     - 298.3 nA
   * - 0
     - 1
     - 2 : 3
     - 1.5
     - 25.5 mV
     - 22.8 to 29.2 mV
     - 1.99 to 2.04 us
     - 298.3 nA
   * - 1
     - 0
     - 1 : 3
     - 3
     - 75.9 mV
     - 69.3 to 84.8 mV
     - 1.99 to 2.12 us
     - 297.4 nA
   * - 1
     - 1
     - 1 : 4
     - 4
     - 96.7 mV
     - 88.7 to 107.8 mV
     - 1.99 to 2.14 us
     - 297.4 nA

The width at 0.9 V comes from ``doc/characterisation/hyst_temperature.csv``
(27 C), the other columns from the CI run, on the extracted leaves. The
power-down current is 0.23 to 0.25 nA at ff_hot in every code. In code 1
the narrowest of 30 mismatch samples at ss_cold, as mean - 3 sigma, is
12.3 mV (width_spread_code1). No mismatch run was made in codes 2 and 3.

A code is taken only while the macro is held, that is while PD is high and
until the bias is ready and the wake hold has run out after release. A code
written while the macro runs has no effect until the next power-down, so
the pins can be written one at a time, in any order, without the window
passing through the codes between. To change the code, assert PD, write the
pins, and release PD. The macro then wakes in the new code with OUT low, as
it does in code 0. The mode pins are CMOS inputs at VDD levels and must
never be left open. The latches stay powered during PD, and a floating or
mid-rail pin draws shoot-through current there.

Each window follows U_T, and its width rises by 18 to 20 % from 0 to 70 C
(Typical curves). The pair has less headroom in codes 2 and 3: at ss_cold,
1.62 V and INM = 1.1 V, the V_DS of the INP pair unit at the flip is
67.7 mV in code 2 and 58.4 mV in code 3, against 117.4 mV in code 0
(``doc/node_capacitance.rst``). V_H there sits 0.94 mV under its value at
INM = 0.7 V in code 3, against 0.58 mV in code 0, and every width row holds.

Layout
------

The macro is a hard block of 79.55 x 102.66 um (8192 um^2), drawn in Magic
from the PDK's device generators by ``layout/duffel_trip.tcl``, which places
the two drawn leaves and wires them. ``make layout`` writes
``build/layout/duffel_trip.gds`` and ``build/layout/duffel_trip.lef`` (CLASS
BLOCK, origin at the lower left corner). The macro is DRC clean, matches its
schematic in LVS, and the LEF agrees with the layout (``signoff run
signoff/duffel_trip_macro.toml``). Everything but the pins is an obstruction
on every layer from li1 to metal 4, and metal 5 is free for routing over the
macro.

.. image:: plots/duffel_trip_layout.png
   :width: 80%

VDD and VSS are metal 4 stripes 1.6 um wide that run the macro's full height
on its west side, so that every metal 5 strap of a chip's power grid crosses
both and can drop vias onto them. The LEF gives them as USE POWER and USE
GROUND. They stay west of both leaves and clear of dt_core's A and B tracks.
Every other pin is a 0.4 um wide strip of metal 4 that starts at the south
edge (y = 0). The pins follow the port order from west to east, and the LEF
lists them in that order. x is the centre of the strip, from the macro's
lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 48

   * - Pin
     - x (um)
     - Height (um)
     - Use
   * - VDD
     - 2.205
     - 102.66
     - power, 1.6 um wide
   * - VSS
     - 4.405
     - 102.66
     - ground, 1.6 um wide, also the substrate tap ring round the macro
   * - INP
     - 7.685
     - 1.70
     - signal
   * - INM
     - 41.685
     - 1.70
     - signal
   * - VREF
     - 43.985
     - 24.67
     - signal, the pin's metal runs on up into the macro
   * - PD
     - 51.795
     - 15.28
     - signal, the pin's metal runs on up into the macro
   * - HYS0
     - 70.685
     - 8.75
     - signal, the pin's metal runs on up to dt_core's mode latch
   * - HYS1
     - 72.485
     - 3.92
     - signal, the pin's metal runs on up to dt_core's mode latch
   * - OUT
     - 74.485
     - 1.70
     - signal

dt_bias fills the upper part. Its 10 MOhm resistor runs down the west side
as twenty straight bodies with a dummy at each side, its mirror row and
start-up stacks sit in the n-well to their right, and the OTA and its 0.12 pF
compensation capacitor sit at the east edge. dt_core sits below. Its cell
row holds the twelve 3/0.68 um pfet units of the hysteresis cell with M01
and MA (each two stacked 1.2/0.88 um halves), interdigitated about the
row's centre, with the wake clamp beside M01 and a dummy clamp beside MA.
The mode switches lie between the units and the n-well ring, one over each
switched unit and each switched half. The input pair under it is a
common-centroid array of eight 2/4 um lvt units in two rows with a dummy at
each end, the inverters, switches and the hold capacitor sit in the strip at
the right, away from A and B, and the mode latches and decode sit in a block
under the hold capacitor. Nodes A and B run on metal 3 as a mirrored pair
and carry 20.9 and 20.5 fF of wiring (``signoff extract
signoff/dt_core.toml dt_core``). The leaves are also
signed off on their own (``signoff run signoff/dt_bias.toml`` and
``signoff/dt_core.toml``), and every figure in this datasheet simulates
their extractions.

Verilog stub
------------

``verilog/duffel_trip.v`` stands in for the macro in a digital top. Its ports
are the LEF's pins in the LEF's order, with VDD and VSS present only when
``USE_POWER_PINS`` is defined (``inout``, as in the kit's own IP). INP, INM
and VREF are ``input real`` ports, which Icarus accepts with ``-g2012``, and
PD, HYS0, HYS1 and OUT are logic. VREF is read by nothing in the stub, since
it sets only the bias current that the windows below already assume, and it
stays a real port so that a mixed-signal bench can still drive it.

OUT rises when INP - INM reaches V_H of the latched code and falls when it
reaches V_L. The code 2 HYS1 + HYS0 is latched while PD is high and during the
wake time after PD falls, so a code written while the macro runs waits for
the next power-down. PD holds OUT low, and after PD falls OUT stays low and
ignores INP until the wake time has passed. With power pins, OUT is unknown
unless VDD is 1 and VSS is 0, and a supply that comes back starts a wake time
of its own. The stub has no delay, offset or noise. Its parameters are the
figures at tt:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Parameter
     - Default
     - Source
   * - VH0_MV, VL0_MV
     - 23.2, -23.3 mV
     - code 0, extracted macro at INM = 0.9 V (``hyst_threshold.csv``)
   * - VH1_MV, VL1_MV
     - 12.7, -12.7 mV
     - code 1, estimate
   * - VH2_MV, VL2_MV
     - 38.0, -38.0 mV
     - code 2, estimate
   * - VH3_MV, VL3_MV
     - 48.0, -48.0 mV
     - code 3, estimate
   * - WAKE_US
     - 8.2 us
     - wake-up time at tt (``wakeup.csv``)

``make verilog`` compiles the stub and ``verilog/duffel_trip_tb.v`` with and
without ``USE_POWER_PINS`` and runs the testbench, which is part of
``make check``. It measures each code's window by sweeping INP in 0.05 mV
steps and holds it to the table within 0.1 mV. It writes the mode pins
10 us apart in both orders while the macro runs at INM + 18 mV with OUT low
and at INM - 18 mV with OUT high, and expects OUT to stay put and code 0's
window to remain until the next power-down. It also checks that PD pulls OUT
low within 1 ns and holds it while INP crosses the window, that OUT stays low
until 0.1 us before the wake time and is high 0.1 us after it, that a PD pulse
inside the wake time starts it again, and that a code written during the wake
time is taken. It prints PASS or stops with ``$fatal``.

Application notes
-----------------

Threshold on INM
~~~~~~~~~~~~~~~~

INM sets the centre of the window. OUT rises when INP passes INM + V_H and
falls when it passes INM + V_L, with V_H and V_L about +-23 mV at 27 C. INM
is a gate and draws no DC current, so a resistive divider or a DAC of any
impedance can drive it, but it should be decoupled, because any step on INM
moves both thresholds at once. Every row was run at 0.7 and 1.1 V, and
nothing outside that range was simulated. The upper end is set by the pair's
headroom: at ss_cold, 1.62 V and INM = 1.1 V the INP device still has 117.5 mV
of V_DS where the cell flips, against 94 mV (4 U_T) for saturation
(``make nodecap``, extracted dt_core, in ``doc/node_capacitance.rst``).

Source on INP
~~~~~~~~~~~~~

Every figure is taken through a 1 MOhm source. INP is a gate, but when the
cell flips its drain swing couples back through the pair's gate-drain
capacitance and kicks INP by up to 4 mV through the source resistance, for
about a microsecond. The window is ten times wider than the kick, so a slow
sensor node gives one clean edge per crossing. Sources above 1 MOhm were
not simulated.

VREF
~~~~

The bias current is VREF over the on-chip 10 MOhm res_xhigh_po resistor
(40 nA at 0.4 V), and every current and delay scales with it. VREF is a
gate input and was driven through 10 kOhm in every run. Only 0.4 V was
simulated. In weak inversion the window is set by the cell's ratio and U_T
rather than by the current, but a lower VREF also slows the comparator.

PD sequencing
~~~~~~~~~~~~~

PD is a VDD-level logic input, active high. While it is asserted the bias
and the tail are off, the cell is clamped to its low state and OUT is held
low. After PD is released the cell stays clamped until the bias reports
READY and a copy of the tail current has discharged the hold node, so the
macro always wakes with OUT low, even with INP inside the window. A rising crossing applied after
the wake-up time is detected, and the specification's case of a crossing
50 us after release holds at every corner. OUT is only valid after the
wake-up time, so the host should ignore it until then. The supply ramp is
covered too: with PD low, OUT stays below 10 % of VDD while the supply comes
up (ramp_glitch, 6.91 % at worst in CI).

Behavioural model
-----------------

``model/duffel_trip_va.va`` is a Verilog-A model of the macro with the same
pins, compiled for ngspice by OpenVAF (``make model``). Its hysteresis is one
continuous bistable state, tau ds/dt = tanh(k s + (V_d - V_os) / V_s) - s with
k = 2, and it uses no events. The model bench fits V_s, V_os and tau at each
corner from the transistors' own hyst and delay benches and takes the three
supply currents from iq and pd, so the model reads the same window and
delay as the transistors on the same decks. To use it, load the OSDI file
and include ``spice/duffel_trip_model.spice`` in place of
``spice/duffel_trip.spice``::

    .control
    pre_osdi /path/to/duffel-trip/build/model/duffel_trip_va.osdi
    .endc
    .include /path/to/duffel-trip/spice/duffel_trip_model.spice
    xdut vdd vss inp inm vref pd out duffel_trip

The wrapper's defaults are the fit at tt. Another corner's fit is set by
``.param`` lines after the include (``doc/model.rst`` lists them). The model
has no bias start-up, wake hold, noise or mismatch, and its window does not
follow VDD or INM.

The fit of every corner, from the model bench of the CI run (INM = 0.9 V,
transistors on the extracted dt_bias and dt_core):

.. list-table::
   :header-rows: 1

   * - Corner
     - V_s (mV)
     - tau (us)
     - Model width (mV)
     - Width error at 0.7 and 1.1 V
   * - tt
     - 43.04
     - 0.820
     - 46.54
     - 0.93 %
   * - ss_cold
     - 39.70
     - 1.002
     - 43.05
     - 1.67 %
   * - ff_hot
     - 48.37
     - 0.621
     - 52.12
     - 0.98 %

The specification's row model_hysteresis holds the width error under 10 %,
and the project's row model_width holds the fitted width to 30 to 80 mV, so
that a change of the cell's ratio shows in the model too.

C-to-F oscillator (duffel_trip_cf)
----------------------------------

duffel_trip_cf turns the comparator into a capacitance-to-frequency
relaxation oscillator for capacitive sensors. The sensor capacitor C_S sits
on CS, which is the comparator's INP. A pump leaf (dt_osc) charges CS with
I_up while FOUT is low and discharges it with I_dn while FOUT is high, so CS
runs as a triangle across the window around INM and FOUT is a square wave
whose period grows with C_S. dt_bias and dt_core are the comparator's own
cells, unchanged. The pump currents come from three IBIAS units in series
(about 9 nA at tt), and each is steered into CS or into a rail at every
edge, so that the mirrors never stop.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     -
   * - CS
     - analog
     - sensor capacitor to VSS, 5 to 100 pF; floats during PD
   * - INM
     - input
     - centre of the window, 0.7 to 1.1 V; carries the tie current briefly
       after release
   * - VREF
     - input
     - bias reference, 0.4 V
   * - PD
     - input
     - high powers the oscillator down and holds FOUT low
   * - FOUT
     - output
     - square wave, drives one sky130_fd_sc_hd__inv_1

Every figure in this section was simulated with dt_bias and dt_core from
their extracted layouts and dt_osc from its schematic with estimated wire
loads (dt_osc is not drawn yet), INM at 0.9 V through 10 kOhm, VREF through
10 kOhm and FOUT loaded by one sky130_fd_sc_hd__inv_1. Table figures come
from ``signoff run signoff/duffel_trip_cf.toml`` in the CI run of commit
840dce3, and curves and
terms from ``make characterise``.

Period
~~~~~~

Each half period is the time to ramp across the window plus the
comparator's delay, paid once as overshoot past the threshold and again on
the way back::

    T = C W (1/I_up + 1/I_dn) + 2 (t_r + t_f)

C is C_S plus the 0.12 pF that the macro puts on CS, W is the static window
and t_r and t_f are the comparator's delays at the ramp's own rate I / C.
The delays grow as the ramp slows (about as rate^-0.24), which is why the
second term grows with C_S and bends T against C_S. The terms at INM = 0.9 V
(``doc/characterisation/cf_terms.csv``):

.. list-table::
   :header-rows: 1

   * - Corner
     - W (mV)
     - I_up, I_dn (nA)
     - T at 5, 22, 100 pF (us)
     - Delay term at 5, 22, 100 pF (us)
     - 2 (t_r + t_f) from the delay bench (us)
   * - tt
     - 46.5
     - 9.07, 9.08
     - 67.9, 248.9, 1056.8
     - 15.4, 22.0, 29.8
     - 15.6, 22.1, 29.9
   * - ss_cold
     - 43.0
     - 7.73, 7.85
     - 73.6, 268.3, 1138.4
     - 17.0, 23.8, 31.7
     - 17.3, 24.0, 32.4
   * - ff_hot
     - 52.1
     - 10.87, 10.76
     - 63.1, 233.5, 993.5
     - 13.7, 20.3, 28.1
     - 13.7, 20.2, 28.0

The delay term is what T leaves over C W (1/I_up + 1/I_dn), with the pump
currents taken from the slopes of CS. The last column reads 2 (t_r + t_f)
from the comparator's own delay at the same ramp rate (``ramp_delay``
bench, ``doc/characterisation/ramp_delay.csv``), and agrees within 0.7 us,
so the equation holds with measured terms. W and I_P both rise from cold to
hot (W with U_T, I_P with the bias resistor), so T(100 pF) moves by only
15 % across the corners.

.. image:: plots/cf_period.png
   :width: 80 %

.. image:: plots/ramp_delay.png
   :width: 80 %

Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Value
     - Limit
   * - period
     - 5 to 100 pF, every corner
     - 63 to 1138 us (``cf_period.csv``)
     -
   * - duty cycle
     - 5, 22, 100 pF, INM 0.7, 0.9, 1.1 V, every corner
     - 49.4 to 50.6 %
     - 40 to 60 %
   * - linearity, 22 and 47 pF read by the line through T(5 pF) and
       T(100 pF)
     - every corner
     - 0.42 % of 100 pF at worst (ff_hot)
     - 0.5 %
   * - PD release to the first rising edge of FOUT
     - 100 pF, CS at 0 V or at VDD at release, every corner
     - 71 to 104 us
     - 200 us
   * - supply current
     - 22 pF, tt
     - 271.2 nA
     - 350 nA
   * - power-down current
     - 22 pF, ff_hot
     - 0.27 nA
     - 10 nA
   * - change of V(CS) over 1 ms of PD
     - 22 pF, ff_hot
     - 1.16 mV
     - 5 mV
   * - ratio T(100 pF) / T(10 pF), sigma / mean
     - 30 mismatch samples, tt
     - 1.06 % (0.97 % before the mode latches)
     - 1.5 %
   * - capacitance on CS
     - FOUT low, every corner
     - 0.123 to 0.124 pF
     - 0.5 pF

The limits are the project's own rows in ``signoff/duffel_trip_cf.toml``,
none of which is in the specification's binding table. The values come from
``signoff run signoff/duffel_trip_cf.toml`` in the CI run of commit 840dce3
(dt_bias and dt_core extracted, dt_osc from its schematic), except the period,
which is from ``make characterise``.

Power-down and the first edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With PD high both pump currents are off, FOUT is held low and CS floats, so
a power-down between frames leaves the sensor's charge alone. After a long
power-down CS may sit anywhere from 0 V to VDD. While the comparator is held
after release, dt_osc ties CS to INM through a transmission gate, and lets
go a few microseconds after the cell's own hold, so the first ramp always
starts at the window's centre. Until the first rising edge of FOUT the ramp
runs at five times I_P, so at 100 pF the first edge comes 71 to 104 us after
release whatever CS held. The first period after that edge starts from a
larger overshoot and is longer than the rest (by 7 to 9 us at 5 pF and 17
to 21 us at 100 pF over the corners, in the records of ``make
characterise``), so the host should discard it and count from the second
rising edge. The tie draws
the charge of C_S from INM for a few microseconds after release, so INM's
source should be decoupled.

Reading C_S
~~~~~~~~~~~

I_P and W each spread by several percent from part to part and move with
temperature, so the host measures C_S against reference capacitors on the
same macro (switched onto CS in turn) rather than by the absolute period.
With two references C_1 and C_2 (for example 5 and 100 pF)::

    C_S = C_1 + (C_2 - C_1) (T_S - T_1) / (T_2 - T_1)

I_P, W and the mean delay term cancel, and what is left is the bend of the
delay term, at most 0.42 % of 100 pF with references at 5 and 100 pF (the
linearity row). A single reference C_R removes I_P and W through
C_S = C_R T_S / T_R, but not the delay term, which the host must then take
from the table above: 15 to 30 us at tt, 23 % of the period at 5 pF and
3 % at 100 pF. The ratio of two periods moves little from part to part.
T(100 pF) / T(10 pF) has a sigma of 1.06 % of its mean over 30 mismatch
samples at tt, with ratios of 8.42 to 8.83 (the CI run of commit 840dce3,
extracted leaves, dt_osc from its schematic; 0.97 % before dt_core gained
its mode latches). The oscillator's decks run under the trapezoidal rule:
under Gear, ngspice let the extracted core's mode latches, or the FIRST
latch, leave their state at an OUT edge in long runs (design notes,
hysteresis modes).

Behavioural model with an ideal pump
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator's model (see Behavioural model) can stand in for dt_core in
system simulation. ``benches/model_osc.sp`` runs it with an ideal bench-side
pump of dt_osc's currents at tt (9.07 and 9.08 nA), and its period is the
dashed curve in the period plot (``doc/characterisation/cf_period_model.csv``,
``records/duffel_trip_cf_model.toml``). It reads 5.3 % long at 5 pF and
1.8 % long at 100 pF, because the model's delay at slow ramps is longer than
the transistors', so its line through 5 and 100 pF is off by up to 0.85 pF.
The model is fit for timing the host's counter, not for the accuracy of a
reading, and it has no tie or first-ramp boost.

Known limits
------------

* ngspice drops the temperature coefficient of res_xhigh_po. In silicon the
  bias resistor will be about 6 % higher at 0 C and 11 % lower at 70 C than
  simulated, so the currents will be about 6 % lower at 0 C and 12 % higher
  at 70 C than the tables show, and the delays will move the other way. The
  window is set by U_T and the cell's ratio and does not follow R to first
  order.
* The rows simulate the extraction of each leaf with ideal wires between
  them. The wiring between the leaves is extracted only in the macro's own
  run of the wake bench (macro_wake_detect, met at every corner).
* The offset figures come from the PDK's mismatch models in a fixed-seed
  run. No trim exists.
* There is no protection on INP or INM. Both are thin-oxide gates and must
  stay within VSS and VDD.

Design review findings
======================

The plan was reviewed before any design work by hand calculation from the kit's
model cards, again by reading the plan against the specification, a third
time after the resize and before the layout and model, a fourth time
before the whole macro was drawn, and a fifth time before the hysteresis
modes were built. No review simulated anything. The rows and
benches in the last column run on the built design in CI, except the two
characterisation tables of ``make characterise``, which run outside it. Each
finding below is held by a bench, a row of a configuration in ``signoff/``
or one of those tables, or stands in ``signoff/pending`` with the part that
is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PD release or supply ramp at ss_cold. A start-up leg that fed the pfet
       mirror and was sensed on it starved the OTA tail, so the loop took
       60 to 85 us to start and the wake crossing at 50 us was missed.
     - serious
     - The leg injects into the follower gate and is cut off by V(VR).
       Cc is cut to the 0.1 to 0.15 pF range.
     - ``bias_startup`` and ``wake_detect`` at every corner
   * - R2
     - PD released with INP 12 mV above INM. Both cell nodes had been pulled
       to VDD, so the cell woke from its symmetric state and OUT went high.
     - serious
     - PD clamps node A alone and the clamp is held until the tail current
       flows, so the cell always wakes low.
     - own row ``wake_in_window`` (every corner, vth 0.7 and 1.1 V)
   * - R3
     - A V_SG rule at ss_cold forced either lvt cell devices (window of 18 mV at
       ff_hot) or W/L near 450 (40 us flip).
     - serious
     - Cell, M01 and MA are pfet_01v8 at W/L 6, sized on the pair's V_DS at
       the flip point. The units were first 6/1 and are now 3/0.5, to bring
       the delay down.
     - ``hysteresis`` at ff_hot and ``delay_rise`` at ss_cold, vth 1.1 V
   * - R4
     - A start-up leg stuck on still lets V(VR) settle, so a settling test on
       V(VR) alone passes.
     - serious
     - Settling needs V(VR) and IBIAS within 2 % and the leg under 1 nA.
     - ``bias_startup`` at every corner, and the planted fault
       ``start_leg_stuck_on``
   * - m1
     - OTA gain of 100 leaves 5 mV systematic error on VREF.
     - minor
     - Gain of at least 300 and a 2 % band.
     - ``bias_startup``
   * - m2
     - The lvt pair's slope factor is 1.15 to 1.3, so the window is narrower
       than first budgeted.
     - minor
     - Budget updated.
     - ``hysteresis`` at ss_cold
   * - m3
     - 5000 drawn squares of res_xhigh_po give 12.9 MOhm, not 10 MOhm.
     - minor
     - R is sized from the kit model's own formula.
     - ``supply_current`` and the delay rows
   * - m4
     - ngspice drops the temperature coefficient of res_xhigh_po.
     - minor
     - The spread is stated beside the results. No row can hold it.
     - a note in the README and the known limits of ``doc/datasheet.rst``
   * - m5
     - A loop bench on a half-started bias, or a cellstart bench whose cell has
       already resolved, reads a good figure.
     - minor
     - ``loop`` checks the operating point and ``cellstart`` checks
       V(A) = V(B) at its start, and both fail otherwise.
     - ``loop`` and ``cellstart`` benches
   * - m6
     - The follower gate sits near 1 V at ss_cold, out of reach of an lvt OTA
       pair.
     - minor
     - The OTA pair is pfet_01v8.
     - ``loop_phase_margin`` and ``bias_startup`` at ss_cold
   * - m7
     - CI time estimate of about 9 minutes on 8 cores.
     - minor
     - No change needed.
     - ``.ci/run`` on a clean clone took 1 min 22 s for the first cut and
       2 min 36 s (about 13 CPU minutes) with the drawn core, its analog
       configuration and four faults, 4 min 40 s (about 20 CPU minutes)
       with the model bench, the wakeup bench and five faults, and 7 min 44 s
       (about 38 CPU minutes) with both leaves and the macro drawn, four
       configurations, width_spread and eight faults

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - OUT high, INP at V_H - 10 mV, PD pulsed for 100 us. READY released the
       clamp on A before the five tail-mirror gates had charged, so the cell
       could resolve from near its symmetric state and wake high.
     - serious
     - The clamp on A is released by a copy of the tail current, some
       microseconds after the tail conducts, not by READY.
     - ``wake_in_window``, whose run starts with OUT high and a 100 us PD
       pulse, and the planted fault ``clamp_released_by_ready``
   * - W2
     - The delay limit is set on the extracted core, but no configuration
       runs the delay bench on an extracted netlist.
     - serious
     - dt_core is drawn, and signoff/duffel_trip.toml simulates it from its
       extraction, so the delay rows and their stretch rows run on the
       extracted core.
     - ``delay_rise`` and ``delay_fall`` at every corner, extracted core

A third case, in which Y floated during a supply ramp and could lift OUT, did
not show in simulation. The peak of OUT stayed the same with Y clamped by PD
alone (see the design notes), so it is not entered here. Y is clamped by the
wake hold anyway, and the own row ``ramp_glitch`` holds OUT below 10 % of VDD
during the ramp.

Third review
------------

The third review read the resized plan, the drawn core's sign-off and the
model against the tool's behaviour and the figures of the first cut, and
integrated the model's equation numerically. It simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - A ``netlist`` key in [library] applies to every cell and is used
       before a layout, so the delay rows would have gone on reading the
       schematic of the drawn core without an error.
     - serious
     - [library] sets no ``netlist``. The schematic key serves dt_bias and
       dt_core gets its ``layout`` key.
     - the CI log of ``signoff/duffel_trip.toml``, whose note names only
       dt_bias and the load inverter as "simulated from the SPICE netlist,
       with no layout extracted", and the source column of the README
   * - R6
     - The two dt_core circuit faults patched the schematic only, which is no
       longer simulated once the extraction is.
     - serious
     - Each dt_core circuit fault patches both ``xschem/dt_core.sch`` and
       ``layout/dt_core.tcl``, and its build remakes both.
     - the faults ``swapped_pair_drains`` and ``clamp_on_b``, caught on the
       extracted core. ``clamp_released_by_ready`` patches both views too but
       is no longer caught by the resized core, and is listed in
       ``signoff/pending``
   * - R7
     - Setting V_s from the swept width and simulating the model on the same
       sweep counts the sweep lag twice, about +13 % at tt and ss_cold.
     - serious
     - V_s and tau are searched until the model reads the transistors' width
       and delay on the same decks.
     - ``model_hysteresis`` at every corner (0.90 to 1.26 % in CI, with the
       search started from the fold formula, which reads 45.73 against
       45.08 mV at tt)
   * - R8
     - A fault that moves r_h is refitted into the model, so
       ``model_hysteresis`` cannot see it.
     - serious
     - The model bench prints its fitted width, and an own row
       ``model_width`` holds it to 30 to 80 mV, with a planted r_h fault.
     - own row ``model_width`` at every corner, and the planted fault
       ``three_cross_units`` (r_h = 1.5 in both views), which it catches at
       22.4 to 27.3 mV
   * - m8
     - The clamp MCLA gives node A metal and junction that B lacks.
     - minor
     - MCLA sits at A's end of the cell row and a dummy clamp MCLB (gate at
       VDD) drains onto B at the other end, in both views.
     - the extracted A and B capacitance in the README
   * - m9
     - About 5 of the 43.8 mV at ss_cold, vth 1.1 V, was the cell's lag
       behind the 0.1 mV/us sweep, so the margin of the width was overstated.
     - minor
     - The hyst bench reads the static thresholds at 0.01 mV/us and prints
       the swept width beside them.
     - ``hysteresis`` and ``core_hysteresis``, and the widths in the README
   * - m10
     - A delay curve counted from the swept threshold overstates small
       overdrives by 2 to 3 mV.
     - minor
     - Overdrive is counted from the static threshold.
     - ``make characterise``, ``doc/characterisation/delay_overdrive.csv``
       (the delay bench's ``overdrive`` parameter, 5 to 100 mV past the
       static thresholds, at every corner)
   * - m11
     - 30 samples know the offset sigma only to about 13 %.
     - minor
     - A 200-sample run outside CI.
     - ``make characterise``, ``doc/characterisation/offset_200.csv``:
       centre sigma 2.63 mV, known to about 5 %, against 2.58 mV from the
       30 samples of the offset row
   * - m12
     - iq runs only at tt and pd only at ff_hot, so the model's supply
       current has no source at the other corners.
     - minor
     - The model bench runs iq and pd itself at each corner.
     - the model bench, which prints the transistors' idd_low_na,
       idd_high_na and ipd_na at every corner and reads them back on the
       model within 1 %

Fourth review
-------------

The fourth review read the plan for the whole macro drawn and for the
capacitance-to-frequency oscillator against the built netlists, benches and
configurations and the sign-off tool's behaviour. It simulated nothing. R10,
R11 and m13 are held by rows of ``signoff/duffel_trip_cf.toml``, where dt_osc
is simulated from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - A mismatch row written with samples and no ``corners`` key runs at tt
       alone, where mean - 3 sigma of the width is about 35 mV, and never
       at ss_cold, where the mean is 41 mV and mean - 3 sigma about 31 mV.
     - serious
     - The own row ``width_spread`` writes ``corners = ["tt", "ss_cold",
       "ff_hot"]`` out. On the first build of the whole macro the 3/0.5
       cell read 27.94 mV at ss_cold, so the cell unit became 3/0.68 and the
       five tail mirror units 1.12/8 (I0 = 5.6 IBIAS), which holds the row
       with both goals still met (design notes, width over mismatch). The
       margin is 3.23 mV in CI's draw of 30 samples and 2.68 mV in a
       100-sample run at ss_cold, under the 3 mV aim, because more area
       would cost the 2 us delay goal, which ranks above the margin.
     - own row ``width_spread`` (30 samples, vth 1.1 V, every corner)
   * - R10
     - An absolute period spread of 2 % at 22 pF cannot be met, because the
       window and the pump current each spread by several percent.
     - serious
     - The oscillator's row holds the ratio T(100 pF) / T(10 pF) within
       each sample. The host reads C_S against one or two reference
       capacitors (datasheet, duffel_trip_cf).
     - own row ``ratio_spread`` (30 samples at tt, sigma / mean 1.06 %
       against 1.5 %, ``signoff sim`` of ratio on the extracted leaves)
   * - R11
     - A first period within 300 us at 100 pF is shorter than one period,
       and CS may start at 0 V after a long power-down.
     - serious
     - CS is tied to INM while the cell is held after release, and the row
       is PD release to the first rising edge at 200 us. With I_P lowered
       to IBIAS / 3 for the linearity (m13), the first ramp runs at 5 I_P
       until the first edge.
     - own row ``first_edge`` at every corner, CS at 0 V and at VDD at
       release (103 us worst, ss_cold)
   * - R12
     - Once dt_bias is extracted its devices are renumbered, so the six
       ``@m`` probes of biasstart void every bias_startup run, and
       ``start_leg_stuck_on`` patched only the schematic.
     - serious
     - biasstart wires the two leaves itself and reads IBIAS through a 0 V
       source, and biasstart and loop read the start-up leg through a copy of
       the stack's last device held at the voltages of its two nodes. The
       fault patches ``xschem/dt_bias.sch`` and ``layout/dt_bias.tcl``, and
       its build remakes both.
     - ``bias_startup`` and ``loop_phase_margin`` at every corner on the
       extracted dt_bias, and the fault ``start_leg_stuck_on`` in the faults
       group of ``signoff/duffel_trip.toml``
   * - m13
     - The oscillator's period counted each comparator delay once, though
       it is paid twice.
     - minor
     - Formula corrected, linearity row set in full scale. The measured
       delays (2.8 to 6.2 us over 5 to 0.25 mV/us) were twice the estimate,
       and I_P = IBIAS read 0.91 % of full scale, so I_P is IBIAS / 3
       (design notes, C-to-F oscillator).
     - own row ``linearity`` at every corner (0.42 % worst), and the delay
       against ramp rate of ``make characterise``
       (``doc/characterisation/ramp_delay.csv``)

Fifth review
------------

The fifth review read the plan for the hysteresis modes and the macro's
views against dt_core's schematic and generator, the core's layout script,
the hyst, delay and wake decks, the configurations and the design notes. It
simulated nothing. The figures in the last column come from the CI run of
``make check`` on the extracted leaves unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Code 0's stretch goals had under 1 % of margin (1.985 us, 298.2 nA),
       and each fF on A or B costs 15 to 19 ns of delay.
     - serious
     - Switches in the units' sources, M01 and MA halves sized to carry half
       a unit at tt (1.2/0.88, design notes), the clamps moved inside the end
       dummies so that the A and B tracks are 1.9 um shorter. A gains at most
       0.33 fF and B 0.13 fF (``make nodecap``), and the diode switch drops
       0.150 to 0.177 mV at 70 nA (device only).
     - the locked rows ``delay_rise_stretch``, ``delay_fall_stretch`` and
       ``supply_current_stretch`` at code 0 (1.94 us rise and fall, 298.3 nA), and
       ``doc/node_capacitance.rst``
   * - R14
     - A code written one pin at a time passes through code 1, whose V_H
       lies under INP = INM + 18 mV, and sets a false wake flag.
     - serious
     - Two latches, transparent while HOLD is high, take the pins, so a code
       written while the macro runs waits for the next power-down.
     - own rows ``hys_change`` and ``hys_after_pd_code1`` to ``_code3`` at
       every corner, and the fault ``latches_open_while_running``, which
       ``hys_change`` catches
   * - R15
     - With one diode unit off, M01 and MA would mirror at 1:1 and the supply
       would read about 365 nA in codes 2 and 3.
     - serious
     - M01 and MA are split into halves, one behind a switch that follows
       the diode unit's.
     - own row ``supply_current_codes`` at tt (298.3, 297.4 and 297.4 nA in codes 1 to 3, against 298.3 nA in code 0)
   * - m14
     - The pair's spare V_DS at the flip, ss_cold, 1.62 V, INM = 1.1 V, falls
       in codes 2 and 3.
     - minor
     - Measured, not designed for: 117.4 mV in code 0, 67.7 mV in code 2 and
       58.4 mV in code 3, under the plan's 85 to 92 mV and under 4 U_T
       (94 mV). V_H at INM = 1.1 V sits 0.94 mV under its value at 0.7 V in
       code 3 against 0.58 mV in code 0, and the rows of both codes hold.
     - ``make nodecap`` (``doc/node_capacitance.rst``), and
       ``hysteresis_code2`` and ``hysteresis_code3`` at ss_cold (69.32 mV in code 2 and 88.65 mV in code 3 at ss_cold, INM = 1.1 V)
   * - m15
     - wake and wakeup searched V_H only to INM + 45 mV.
     - minor
     - Both sweep to INM +- 80 mV, and the hyst deck sweeps +- 100 mV.
     - the code 3 rows, and wake and wakeup run once at codes 1 to 3 at tt
       while they were built (code 3's V_H found at 48.2 mV)
   * - m16
     - One row over three codes would pass two codes exchanged.
     - minor
     - One width row per code with that code's bounds. Rows whose bounds are
       the same in every code (delay, supply, power-down current, function)
       run over the three codes in one row.
     - ``hysteresis_code1`` to ``_code3``, ``hys_after_pd_code1`` to
       ``_code3``
   * - m17
     - A floating mode pin draws shoot-through current in the latches, which
       stay powered during PD.
     - minor
     - The datasheet says that the mode pins are never left open.
     - datasheet, pins and hysteresis modes
   * - m18
     - The plan said that dt_core's ports did not change for the oscillator.
     - minor
     - dt_core has the ports HYS0 and HYS1, and duffel_trip_cf ties both to
       VSS.
     - ``spice/duffel_trip_cf.spice`` and the rows of
       ``signoff/duffel_trip_cf.toml``
   * - m19
     - The units that remain in codes 1 to 3 must keep their matching, and
       the width's margin over mismatch may fall as the seeds redraw.
     - minor
     - The switched cross units are the two at the row's middle, so the
       remaining cross units' centroid sits 1/6 pitch off the axis. The
       switched diode units are the outer ones, mirrored, which leaves the
       single diode units 2.5 pitches off the axis.
     - ``width_spread`` at code 0 (32.50 mV at ss_cold, a margin of 2.50 mV against 3.23 mV before the modes) and ``width_spread_code1``
       (12.27 mV at ss_cold against 10 mV)

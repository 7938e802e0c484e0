Design notes
============

These notes keep the design failures met while building the first cut of
duffel-trip, with their cause and fix, and the few figures that the design
review asked to be recorded. Every figure here comes from the schematic
netlists (build/xschem), run with ``signoff sim signoff/duffel_trip.toml
BENCH --corner CORNER`` from the project root, unless it says otherwise.

Bias generator (dt_bias)
------------------------

The loop forces VREF across ten equal segments of res_xhigh_po_0p35, each
135.6 um long. The combined models narrow the 0.35 um body to an effective
width of 0.2712 um, so a segment is 1.000 MOhm at tt and I_R is 36, 40 and
45 nA at ss_cold, tt and ff_hot. IBIAS follows R over the corners (21.7,
25.1 and 29.6 nA at the end of the biasstart ramp run). The resistor taps
step down evenly from VR, so the kit's behavioural body gives no false
operating point here.

The start-up leg is a stack of seven pfet_01v8 0.55/20 devices feeding the
follower gate G. A copy of the stack pulls the sense node low, half the loop's
own current pulls it high, and two inverters turn it into READY, which opens
both branches. Nothing draws static current once READY is high.

Failures met:

* **Leg switch at the supply end.** With the READY switch next to VDD, the
  charged gates of the stack kept draining into G after READY rose. The leg
  carried 20 to 35 nA for 10 us, V(VR) rose to 0.89 V, and the loop had not
  settled after 40 us at tt. The switches now sit at the G and START ends of
  the stacks, so the stacks are simply left charged.
* **Slow mirror gate.** With 23 units of 1/4 on the mirror gate, the mirror
  lagged the follower current by several microseconds and the sense tripped
  only at V(VR) = 0.89 V. Units of 0.55/2 and a four-unit sense copy brought
  the trip forward.
* **OTA gain near 200.** A 4/4 pair with a 1/8 load gave a loop gain of 155
  at 10 Hz. A 2/8 pair with a 0.5/8 nfet load gives 337 to 441 over the
  corners. A 0.5/20 load gave more gain but cut the phase margin to 57 deg.
* **Model stop at ss, 0 C.** pfet_01v8 at W = 0.42, L = 20 stops ngspice with
  a negative Pclm in its size bin, so the stacks use W = 0.55.

The leg is still cut off about 1 us after V(VR) passes 0.3 V, so V(VR)
overshoots to 0.5 to 0.8 V and the leg peaks at 124 to 140 nA at ff_hot, above
the 100 nA of the plan. Settling stays well inside its limit.

Comparator core (dt_core)
-------------------------

The tail is five units of the 1/8 nfet diode that takes IBIAS, so I0 is
125 nA. The pair is nfet_01v8_lvt, four 2/4 units a side, at an inversion
coefficient of about 0.05. The cell uses one pfet_01v8 unit of 3/0.5, two per
diode and four per cross-coupled device, and M01 and MA are one unit each. A
dummy clamp MCLB (gate at VDD) gives B the same junction as MCLA gives A.

Failures met:

* **Fall delay over 5 us at ss_cold.** With M01 and MA as two units in
  series (a quarter of the diode current), fall_us was 5.24 us at vth = 0.7 V
  and 5.09 us at 1.1 V, because IBIAS is only 21.7 nA there and the series
  stacks loaded A and B while halving the drive of Y. M01 and MA are now one
  unit each (half the diode current), which gives 4.49 us for about 17 nA more
  supply current with OUT low. This departs from the plan's quarter ratio;
  the supply current is still 231.5 nA at tt, under the 300 nA goal.
* **Power-down leakage.** Inverter pfets of 0.42/0.15 leaked about 2 nA each
  at ff_hot and put the core alone at 5.9 nA. With L = 0.5 the core draws
  0.06 nA.
* **Slow DOWN node.** An nfet diode and M02 of 1/4 loaded DOWN with tens of
  fF and cost 0.35 us on the falling edge. Both are now 0.5/1.
* **Cell nodes over 100 fF.** With the first cut's 6/1 units, node A read
  193 to 217 fF when off and node B 147 to 151 fF when conducting (AC current
  into each node at 100 MHz, scratch deck), and the delay at 20 mV overdrive
  was 3.6 to 3.8 us at tt. The cell was resized before layout. At a fixed W/L
  of 6 the gate area goes with L squared, so 3/0.5 units bring the nodes to
  51 to 66 fF at tt, CWA and CWB included. A fifth tail unit (I0 = 125 nA)
  brings the delay to 1.29 us rise and 1.34 us fall at tt, 1.54 us at worst,
  for 270 nA of supply current. The costs are a window about 1.5 mV narrower
  (41.1 mV static at ss_cold, vth = 1.1 V) and an offset sigma of 2.23 mV
  against 1.68 mV. The sigma of the width in the same 30-sample run is
  4.0 mV against 2.0 mV. These figures come from ``signoff sim`` runs of hyst,
  delay, iq and the 30-sample hyst run on the schematic.

Wake and power-down
-------------------

PD pulls the tail mirror gate to VSS. A node HOLD is pulled up while PD is
high or READY is low, and is discharged by two tail units in series (about
IBIAS/2) behind a READY switch, into 50 fF of cap_mim_m3_1. While HOLD is high,
node A is clamped to VDD and Y to VSS. HOLD falls about 8 us after READY at
tt (10 us at ss_cold, 6 us at ff_hot), so the clamp on A opens only once the
tail current flows through B's diode.

* **Clamp released by READY.** A copy of the core whose HOLD discharge is
  gated by READY alone (the plan before the second review) was run through
  the wake bench. After a 100 us PD pulse with OUT high and INP at V_H - 10 mV,
  OUT went to 100.2 % of VDD at tt, ss_cold and ff_hot, a false wake flag on
  every release. With the tail-current copy, the same run peaks at 0.0007 %
  (tt), 0.73 % (ss_cold) and 0.0005 % (ff_hot). The planted fault
  ``tests/faults/clamp_released_by_ready.patch`` kept this case in CI for the
  first cut. With the resized core the same slip peaks at only 0.14 to
  0.84 %, so the fault is no longer caught. When PD rises with OUT high, A is
  clamped and the tail current that still flows pulls B about 0.4 V below A
  within microseconds, so the cell wakes low even when the clamp opens with
  READY.
* **Y during a supply ramp.** A copy whose Y clamp followed PD alone was run
  through biasstart. OUT peaked at 3.70 %, 5.58 % and 2.02 % of VDD at tt,
  ss_cold and ff_hot, the same as with the clamp on HOLD. The peak comes from
  the output inverters while the supply is still low, not from Y. The clamp on
  HOLD is kept, and the ramp_glitch row holds OUT below 10 %.

Benches
-------

* **Thresholds from a fast sweep.** At 1 mV/us the window read 63.7 mV at tt
  against 48.8 mV at 0.1 mV/us, because the cell flips slowly near its fold.
  The first wake bench took V_H at 1 mV/us, which read about 7 mV high and put
  its in-window case only 3 mV inside the window. hyst, delay and wake now
  take the static thresholds from a second transient that starts 5 mV short
  of each threshold of a 0.1 mV/us sweep and passes it at 0.01 mV/us. Once
  against 0.005 mV/us, the width moved by 0.07 mV (tt and ss_cold), so the
  0.01 mV/us reading lies within about 0.2 mV of the static width. hyst also
  prints the swept width (``width_swept_mv``).
* **Input kick at the flip.** The flip of the cell couples back through the
  C_gd of the INP devices and kicks INP by up to 4 mV for about a microsecond
  through its 1 MOhm source. A threshold read when OUT crosses VDD/2 fell
  inside the kick and scattered by up to 1.2 mV. The benches read INP 2 us
  earlier, which costs 0.02 mV on the slow sweep.
* **Symmetric level of a fast cell.** cellstart first found the symmetric
  level from 1 us runs. The resized cell resolves within that time, so the
  level read 1.44 V at ff_hot against 1.38 V, and the release from it woke
  the cell the wrong way for +0.5 mV. The level now comes from four 0.2 us
  runs, each started from the mean of A and B late in the one before.
* **Power-up kick on INP.** At vth = 1.1 V the supply ramp lifts INP above
  INM for about 0.3 us through its 1 MOhm source, and func first counted that
  as an input crossing with no OUT edge. The func measurement now counts INP
  crossings once VDD is up, and still counts every OUT edge from the start.
* **ngspice control blocks.** ``>`` and ``<`` in a ``let`` or ``if`` line
  redirect output to a file, so the decks use ``gt`` and ``lt``. Each
  analysis opens a new plot, so values carried from one transient to the next
  are made before the first one. ``reset`` drops the save list, so it is
  repeated after every ``reset``.

Crossings outside CI
--------------------

The block benches were also run once at supply and temperature crossings, on
the same decks with model headers written by hand in scratch folders, because
``signoff sim --at vdd=...`` stopped with "dt_bias has no schematic" before
``[library] schematic`` was set. These runs are not repeated by CI. They were
made on the first cut (6/1 cell units, I0 = 100 nA, thresholds read at the
crossing of a 0.1 mV/us sweep) and have not been repeated since the resize.

.. list-table::
   :header-rows: 1

   * - Case
     - loop pm_deg
     - biasstart settle_us
     - hyst width_mv (vth 0.7 / 1.1 V)
     - delay fall_us (vth 0.7 / 1.1 V)
   * - ss, 0 C, 1.98 V
     - 78.7
     - 18.7
     - 45.6 / 44.7
     - 4.49 / 4.34
   * - ff, 70 C, 1.62 V
     - 76.8
     - 17.0
     - 53.6 / 52.3
     - 3.29 / 3.19

loop and biasstart also passed at ss, 70 C, 1.62 V (79.8 deg, 21.0 us) and at
ff, 0 C, 1.98 V (75.4 deg, 15.3 us). In the loop and biasstart runs the
resistor followed the process corner.

Review figures
--------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - bias_startup at ss_cold
     - 22.4 us (ramp), 11.5 us (PD release)
     - biasstart, ss_cold, schematic
   * - wake_detect at ss_cold
     - 1 at vth = 0.7 and 1.1 V
     - wake, ss_cold, schematic
   * - pair V_DS at the flip point, ss_cold, 1.62 V, vth = 1.1 V
     - 154.3 mV (4 U_T is 94 mV at 0 C)
     - hyst, ss_cold, vth = 1.1 V, schematic (``vds_flip_mv``, read 0.2 mV past the static V_H)
   * - hysteresis width at ff_hot, vth = 1.1 V
     - 49.89 mV static (50.39 mV at 0.1 mV/us)
     - hyst, ff_hot, vth = 1.1 V, schematic

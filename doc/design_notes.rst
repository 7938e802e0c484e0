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

Resize for delay
----------------

The delay at 20 mV overdrive goes with the capacitance of A and B over the
current that the pair steers, so the cell was resized before layout. The
levers were the length of the cell unit at a fixed W/L of 6 (which keeps
V_SG and so the pair's headroom) and the number of tail units. Every attempt
keeps two units per diode, four per cross-coupled device, and M01 and MA as
one unit each. The figures below come from ``signoff sim`` runs of hyst and
delay at tt, ss_cold and ff_hot (vth = 0.7 and 1.1 V), of iq at tt and of the
30-sample hyst run, all on the schematic with its 5 fF wire loads. The node
capacitance comes from a scratch deck (not committed) that drives 1 A of AC
current into A or B at 100 MHz with the input 100 mV to either side, and
reads C = Im(1/V) / (2 pi f).

.. list-table::
   :header-rows: 1

   * - Attempt
     - A, B (fF)
     - Delay tt (us)
     - Worst delay (us)
     - Offset sigma (mV)
     - Narrowest width (mV)
     - Pair V_DS (mV)
     - Supply (nA)
   * - 0: 6/1 units, I0 = 100 nA
     - 150 to 223
     - 3.84 / 3.94
     - 4.54
     - 1.68
     - 42.4
     - 116
     - 231.5
   * - 1: 3/0.5 units, I0 = 100 nA
     - 50 to 77
     - 1.54 / 1.59
     - 1.84
     - 2.22
     - 40.6
     - 161
     - 233.7
   * - 2: 3/0.5 units, I0 = 125 nA (kept)
     - 51 to 83
     - 1.29 / 1.34
     - 1.54
     - 2.23
     - 41.1
     - 154
     - 270.4
   * - 3: 2.4/0.6 units, I0 = 125 nA
     - 50 to 100
     - 1.29 / 1.34
     - 1.49
     - 2.24
     - 41.7
     - 127
     - 268.9

The delay is rise / fall at vth = 0.7 V, the worst delay is over every corner
and threshold, the narrowest width is the static one at ss_cold and
vth = 1.1 V, and the pair V_DS is read at the flip point at ss_cold,
1.62 V, vth = 1.1 V (4 U_T is 94 mV there). The largest capacitance in each
row is the conducting node at ss_cold and vth = 1.1 V, where 100 mV of
overdrive leaves the INP devices near triode.

Attempt 2 was kept. It keeps W/L at 6, and the fifth tail unit buys about
0.25 us at tt for 37 nA. Attempt 3 has the widest window, but W/L 4 raises
V_SG and cuts the pair's V_DS to 127 mV. The short units cost about 1.5 mV of
window (channel-length modulation of r_h) and raise the offset sigma from
1.68 to 2.23 mV. The sigma of the width in the same run rose from 2.0 to
4.0 mV, so at ss_cold (41 mV nominal) a 3 sigma part sits near 29 mV. No row
holds the width under mismatch, and the 200-sample run of the
characterisation should look at it.

On the extracted core the same sizes give 2.09 us rise and 2.14 us fall at
tt and 2.54 us at worst (ss_cold, vth = 0.7 V), so the 2 us goal at tt is
missed by 0.14 us and stays in ``signoff/pending``. A scratch copy of the tt
delay run without the wiring capacitors on A and B gave 1.29 / 1.44 us, so
the drawn wiring of A and B costs about 0.8 us. Without the wiring on Y and
DOWN it gave 1.84 / 1.79 us.

Drawn core
----------

``layout/dt_core.tcl`` draws the whole of dt_core in Magic from the kit's
device generators and writes ``build/layout/dt_core.gds`` (``make layout``).
Every size and unit count sits in a table at the top of the script, and the
pitches, tracks and rings follow from it. The core is 69.13 x 20.10 um.

* The cell row is one n-well with an n-tap ring, in the order MCLB, dummy,
  MA, CA CB LA LB CA CB | CB CA LB LA CB CA, M01, dummy, MCLA. Each of LA,
  CA, LB and CB is symmetric about the row's axis. A and B run on m3 at
  +1.2 and -1.2 um, outside the two VDD straps on m2, and the gates on A and
  on B have straps of equal length.
* The pair is two rows of six 2/4 units, D A B B A D over D B A A B D. The
  second row is the first mirrored with A and B exchanged, and A and B rise
  on m3 to the cell row at x = +12 and -12 um, with risers of equal
  length.
* The tail row holds DUMMY MT MT MTD MT MT MT MHC1 MHC2 DUMMY, turned 90
  degrees. With five MT units and one diode no exact common centroid exists,
  and the MT centroid lies 1.3 um from MTD.
* The inverters, switches, the DOWN mirror and CHOLD sit in a strip to the
  right, and Y, DOWN and HOLD_B reach the cell row on a channel above its
  n-well ring, away from the A and B tracks.

``signoff run signoff/dt_core.toml`` passes drc (KLayout deck and Magic's
full rules), lvs and pex.

The first drawn version put 31.6 fF of wiring on A and 31.7 fF on B
(``signoff extract``), of which 12.4 fF was to VDD, 6.0 fF to TAIL and
5.8 fF between A and B, and the delay at tt was 2.09 us rise and 2.14 us
fall. Scratch extractions with single vias of A left out showed where it
came from. The cell-row units held 10.6 fF, mostly the sideways coupling
between A's drain strips and the neighbouring VDD source strips, and the
m2 tracks and the risers held the rest. The second version runs A and B on
m3 over the row and in the pair, cuts every track to the length that its
connections need, puts the VDD straps inside the A and B tracks (so A and B
are 2.4 um apart), keeps only the m1 of each unit that its vias need and
only the gate contact that is used, and moves the risers in from 16 to
12 um. A now carries 19.7 fF and B 19.4 fF (VDD 7.6, B 4.7, VSS 2.6, TAIL
2.1 fF), and the delay at tt is 1.84 us rise and 1.93 us fall, inside the
2 us goal. Joining the drain and gate vias of each diode unit with one m2
bar was needed to clear m2.2 once the m2 track was gone.

With the devices, the node capacitance of the extracted core is read by
``make nodecap`` (AC current into A or B at 100 MHz, both states, every
corner and threshold, the whole macro at its operating point) into
``doc/node_capacitance.rst``. It reads 65 to 79 fF at tt, 63 to 76 fF at
ff_hot and 66 to 84 fF at ss_cold, with 86 fF on the conducting node at
ss_cold, vth = 1.1 V, where 100 mV of overdrive leaves the INP devices near
triode. The 80 fF aim therefore holds at tt and ff_hot and is missed by
about 4 fF at ss_cold. A scratch run of the same measurement on the first
drawn version, with IBIAS from a current source, read 77 to 97 fF.

Failures met while drawing:

* **Magic command names.** ``snap`` and ``array`` are Magic commands, so a
  Tcl proc named snap broke the generators and ``array set`` ran Magic's
  array. The geometry procs are named otherwise and use dicts.
* **Units before the generators.** ``units microns`` made the contact
  generator refuse every contact. All device cells are made first, and the
  drawing uses ``snap internal`` with um coordinates.
* **Silent stop.** Magic stops on a script error and still exits 0, which
  left an old GDS in place. The make rule removes the GDS first and fails
  when it is missing or the log holds an error.
* **Integer halves.** ``5 / 2`` is 2 in Tcl, which moved CHOLD onto the HOLD
  via and shorted HOLD to VSS through the bottom plate (LVS found it). Sizes
  are read as reals.
* **DRC at the short units.** At L = 0.5 the kit's via1 left under 0.14 um
  of m1 between a gate strap and a strip via. The script draws its own via1,
  with the m1 surround along y and the m2 surround along x. Further fixes were
  for nwell.2a (the strip well now joins the cell well), difftap.3 at ring
  corners, capm.2b and capm.11 near the MIM, and met1.6 on an unused gate pad.
* **Output high during a supply ramp.** On the extracted core, function and
  ramp_glitch failed at every corner (OUT rose to 50 % of VDD at 5 us of the
  10 us ramp, and ramp_glitch read 42 to 65 %). The schematic's 5 fF on Y had
  held Y down. The extracted Y has as much capacitance to VDD as to VSS, and
  HOLD, with CHOLD to VSS, stayed low until READY had settled at about
  0.9 V of supply, so neither clamp was on while M01 pulled Y up. CHOLD now
  runs from HOLD to VDD in both views, so HOLD follows the ramp and the
  clamps on A and Y hold from the start. That left ramp_glitch at 3.9 to
  8.9 % over the corners and 9.1 % at the worst crossing, with OUT at about
  0.15 V while the supply passed 0.76 V and the output inverters were
  barely on. An OUT clamp MCLO (nfet_01v8_lvt 0.42/0.35, gate HOLD) now
  holds OUT low once the supply passes about 0.35 V. In scratch copies of the
  ss_cold ramp an nfet_01v8 clamp of 0.42/0.15 gave 6.6 % and one of 1/0.15
  gave 5.6 %, and the lvt clamp 4.1 %. In the CI run ramp_glitch now reads
  at most 6.98 % (ss_cold).

Wake and power-down
-------------------

PD pulls the tail mirror gate to VSS. A node HOLD is pulled up while PD is
high or READY is low, and is discharged by two tail units in series (about
IBIAS/2) behind a READY switch, into 50 fF of cap_mim_m3_1 to VDD. While HOLD is high,
node A is clamped to VDD and Y to VSS. In the first cut HOLD fell about 8 us after READY at
tt (10 us at ss_cold, 6 us at ff_hot), so the clamp on A opens only once the
tail current flows through B's diode.

* **Clamp released by READY.** A copy of the core whose HOLD discharge is
  gated by READY alone (the plan before the second review) was run through
  the wake bench. After a 100 us PD pulse with OUT high and INP at V_H - 10 mV,
  the first cut (6/1 units) went to 100.2 % of VDD at tt, ss_cold and ff_hot,
  a false wake flag on every release. The planted fault
  ``clamp_released_by_ready`` kept this case in CI for the first cut. With the
  resized core the same slip peaks at only 0.14 to 0.84 % (schematic), so the
  fault is no longer caught. When PD rises with OUT high, A is clamped and the
  tail current that still flows pulls B about 0.4 V below A within 0.2 us, so
  the cell wakes low even when the clamp opens with READY. We added a second
  in-window case to the wake bench, with PD held for 2 ms as between frames,
  to see whether B drifts back up during a long power-down. It does not (the
  slip peaks at 0.00003 % there), so the fault stays in, is listed in
  ``signoff/pending`` as not caught, and the tail copy is kept as a second
  guard. A third case was run once from a scratch deck on the extracted core,
  with and without the slip: the supply ramps with PD already high, and PD
  is released 100 us later with INP at INM + 12 mV and INM + 19 mV (inside the
  window at every corner). OUT peaked at 0.028 to 0.050 % of VDD over tt,
  ss_cold and ff_hot in both copies. Just before release A sat at VDD and B
  0.33 to 0.55 V below it (with the slip), and inside the window both states
  are stable, so the cell keeps that preset however early the clamp opens.
  The slip cannot be seen at the pins of this core, and the fault stays
  listed as not caught. A slip that the same row does catch, the clamp MCLA
  drained onto B instead of A, is planted as ``clamp_on_b`` in both views and
  wakes the cell high.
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
* **Supply current ringing after PD entry.** In the first PD and wake
  waveform (``benches/pd_wake.sp``) the trapezoidal rule made i(vdd) ring by
  about 1 uA peak after PD entry, around a mean of a few nA. That deck uses
  Gear integration, which removed the ringing and moved READY by 0.04 us.
  biasstart and loop use it too (see the drawn macro below), and the other
  CI benches keep the default method.
* **Model at the first operating point.** The first model gave every deck a
  "singular matrix" warning at its operating point, which ngspice starts
  from all nodes at zero and which the decks reach with the supply still at
  zero. The model now blends its drive with tanh(VDD / 0.1 V), so that it is
  held low and draws nothing at zero supply, and the warnings are gone.
* **Mode latch in its other state after one time step.** Once dt_core had
  its mode latches, the first 30-sample runs of hyst on the schematic read
  width_spread at 17.7 mV at tt, and width_spread_code1 gave no value or a
  figure under 10 mV. In those runs a latch changed state with nothing
  physical to move it. With 1 us steps ngspice settles a latch within one
  step as if it had no memory, and a Newton step can land it in its other
  state. Under the trapezoidal rule this happened while HOLD fell after the
  supply ramp (code 1 read as code 0 in three of 90 runs) and once in the
  step in which OUT flipped, where the solution rang. Under Gear it happened
  while HOLD fell in about one run in thirty, and twice in 234 runs at the
  cell's fold. The trapezoidal runs that went wrong read the right window
  with 0.5 us steps throughout. hyst then took steps of at most 0.5 us while
  HOLD falls (0.1 us since, see hysteresis modes), from the corners of a
  pulse train that drives nothing, and makes a pair of runs once more with 0.5 us steps when it reads no
  consistent window (one run in 234 needed it). The code 0 widths at the
  corners moved by at most 0.021 mV against the deck without these
  measures. hys_change and hys_after_pd use Gear with steps of about 0.1 us
  after the ramp and after each release, because with 1 us Gear steps code 1
  written during PD read as code 0.

Drawn bias generator
--------------------

``layout/dt_bias.tcl`` draws dt_bias in the style of the core's script, and
the drawing helpers of both leaves and the macro now sit in
``layout/draw.tcl``. The block is 65.28 x 74.33 um. The resistor runs
north to south along the west side as twenty straight bodies of 67.75 um,
two for each of the ten 1 MOhm segments of the first cut, with a dummy body
at each side and the joints at alternate ends in m1. The logic strip sits
along the south edge, under one n-well row of the 21 mirror units and two
dummies in the order M T M I M I M T S S I S S T M I M I M T M, which puts
the centroid of every group on the row's axis. The two start-up stacks sit
side by side, the OTA pair is dummy, VREF device, VR device, dummy, and Cc
sits at the east edge away from the pair and the resistor. IBIAS, READY
and PD leave on m3 at the south edge, towards dt_core's strip, and VREF at
the north edge.

``signoff run signoff/dt_bias.toml`` passes drc, lvs and pex (417 fF of
wiring). On the extraction the loop's phase margin is 76.0 deg at worst
(ff_hot) against 76.8 deg on the schematic, and bias_startup reads 24.4 us at
ss_cold against 22.4 us.

Failures met:

* **Start-up that rested on a wire load.** The sense node SENSE is pulled
  down by a few nA while the loop is off and is otherwise held only by its
  capacitance. During a 10 us supply ramp its coupling to VDD, PD_B and
  READY lifted it, READY went high with the bias off, the leg and the START
  branch switched off, and the loop stayed in its zero-current state. The
  schematic started only because of its estimated 5 fF wire load on SENSE,
  and the LVS netlist (no wire loads) and the first extraction never started
  at tt. A metal plate of 8.3 fF under SENSE made the extraction start at
  the three corners in a scratch deck, but it was a capacitor that no
  schematic showed. SENSE
  now carries Csense, a 4 x 4 um cap_mim_m3_1 to VSS, in both views. With it
  the extraction starts from supply ramps of 1, 10 and 100 us at tt, ss_cold
  and ff_hot (a scratch copy of biasstart with the ramp as a parameter), and
  READY rises about 1 us later than without it.
* **The MIM's keep-out.** The G via stack next to Cc broke capm.11 and
  met3.3d. It sits 6.2 um from the plate's centre, and an m4 stub reaches the
  top plate.
* **LOAD on the TAIL riser.** The first LOAD track started at the TAIL riser
  instead of the drain of the VREF device, which lvs found.
* **Sense units at the row's middle.** Clustering the four sense units to
  shorten SENSE broke the start-up at ss before Csense was added, and they
  are spread again.
* **Device probes after extraction.** The extraction renumbers devices, so
  biasstart's probes of the five IBIAS units and of the leg switch voided
  every run. biasstart now wires the two leaves itself with a 0 V source in
  IBIAS, and biasstart and loop read the start-up leg through a copy of the
  stack's last device, held by two controlled sources at the voltages of
  LEG6 and LEG7. Under the trapezoidal rule the copy's charge rang by up to
  22 nA once the stack floated, so both decks use Gear integration. The new
  deck with Gear agrees with the old one (IBIAS 25.09 against 25.08 nA, bias
  start-up 17.81 against 17.73 us at tt on the schematic).
* **Resistor note.** The note on R1 first gave 7.75 MOhm from the base
  model's formula at the drawn width of 0.35 um. The combined models that
  signoff simulates narrow the body to 0.2712 um, so each 67.75 um body is
  0.5 MOhm and R is 10 MOhm, as I_R = 40 nA at tt shows.

Drawn macro
-----------

``layout/duffel_trip.tcl`` reads the two leaves' GDS, places dt_bias above
dt_core with their IBIAS pins in one column and a 2.7 um channel between
them, and draws the rest in dt_core's frame, shifted so that the macro's
lower left corner is the origin. READY, PD, VREF and IBIAS cross the
leaves on m4 and jog on m3 in the channel. VDD runs on an m3 spine along
the west side to dt_core's cell ring and to dt_bias, and VSS is a substrate
tap ring around the macro with m1 ties to both leaves. The nine pins run
west to east in the port order VDD VSS INP INM VREF PD HYS0 HYS1 OUT, and
Magic writes the LEF with everything but the pins covered as an obstruction.
The script finds every leaf pin by its label, so a leaf may move its pins
along the same edge.

VDD and VSS are 1.6 um m4 stripes over the macro's full height, between the
ring's west side and dt_core, so that a chip's m5 straps cross them wherever
they fall. Both sit on the west side, so that they reach the south edge
ahead of INP as the port order has them, and A and B stay clear of them
there. The east side would also have met the hold capacitor and Cc, whose
top plates are m4. VDD drops onto the m3 spine every 4 um from the south
channel to the channel between the leaves, and VSS onto the ring's south and
north sides and the pair ring's tie through pairs of via stacks. Each label covers its whole
stripe. Magic writes the LEF's PIN entries in the order of the port indices,
not by name or place, and the script makes the ports in the macro's order.

HYS0 and HYS1 go straight down on m4 from dt_core's mode ports (m3 pads under
the hold capacitor) to the south edge, so OUT's pin moves east of them and its
m3 jog in the channel runs under both. The script reads the layer of each
mode label and stops with an error if a label is on another layer, or if the
pins would not follow PD from west to east, since the straight drops keep
the port order only while dt_core keeps those ports in that order.

Failures met:

* **Labels read in the wrong cell.** After ``load`` of the second leaf,
  ``findlabel`` left the box where it was and returned the middle of the
  other cell. Selecting the top cell after each ``load`` fixed it.
* **First DRC run.** An m1 tie stopped 0.02 um short of dt_core's VSS rail,
  L-shaped routes left 0.2 um notches at their corners, and the m3 landings
  of the via stacks were under the minimum area. Routes now run half their
  width past each end, the tie overlaps the rail, and each stack has a
  0.5 um m3 pad.
* **A pin cut short in the LEF.** With point labels, Magic wrote each LEF
  pin as the one tile under its label, and VSS's pin came out 0.4 x 0.34 um
  because a via pad split its metal. Each label now covers its pin's metal
  from the edge to the channel, and every pin is at least 1.7 um long.
* **A planted fault that no longer applied.** ``input_pins_exchanged`` is a
  patch with context, and moving VSS's column for the stripes broke its
  context. It was made again against the new pin columns, and the fault
  run checks that it still fails lvs.
* **The Verilog stub's code unknown at release.** The mode latch and OUT were
  ``always @*`` blocks, and Icarus raises no event for a variable's declared
  value, so with the mode pins left at 0 from time zero the latch never ran
  and code 0's window read as unknown. Both are ``always_latch`` now, which
  runs once at time zero.

Width over mismatch
-------------------

The own row width_spread holds mean - 3 sigma and mean + 3 sigma of the
width in 30 samples at INM = 1.1 V to 30 to 80 mV at every corner. The 30
fixed seeds fall on whatever devices the extraction lists in that order, so
any layout change redraws the samples, and the 30-sample sigma moves by
about 13 % from build to build. On the first macro build the 3/0.5 cell gave
27.94 mV at ss_cold, under the limit, where an earlier build had read
31.7 mV. The cell was resized, and every attempt below ran on the extraction
of both leaves (``signoff sim signoff/duffel_trip.toml hyst --corner
tt,ss_cold,ff_hot --at vth=1.1 --samples 30``, delay and iq at tt, hyst and
delay at ss_cold and ff_hot, and ``make nodecap`` for the capacitance and
the pair's V_DS at the flip). Device runs first showed that the cell pfets
stay in weak inversion for any W/L from 0.5 to 8 at these currents (gm/I of
17 to 19 per volt), so the unit's shape buys only about 5 %, and that a
longer unit raises V_SG at ss_cold by 27 mV at L = 0.6 um and 80 mV at
1 um against about 60 mV of spare pair V_DS. Area is the lever, paid in
node capacitance and delay, with I0 raised to win the delay back within the
300 nA goal. A sixth tail unit would have put the supply near 308 nA, so the
five MT units were widened and the diode and the two hold-copy units kept at
1/8, which keeps the hold timing.

.. list-table::
   :header-rows: 1

   * - Build
     - mean - 3 sigma, tt / ss_cold / ff_hot (mV)
     - Delay at tt, rise / fall (us)
     - Supply at tt (nA)
     - A and B at tt (fF)
     - Pair V_DS (mV)
     - Stopped by
   * - 3/0.5 cell, MT 1/8
     - 31.02 / 27.94 / 35.09
     - 1.836 / 1.907
     - 270.7
     - 65 to 79
     - 155.7
     - the row's limit at ss_cold
   * - 3/0.7 cell, MT 1.1/8
     - 35.72 / 32.13 / 40.59
     - 1.986 / 2.035
     - 293.2
     - 81 to 99
     - 115.4
     - the delay goal (fall)
   * - 3/0.65 cell, MT 1.1/8
     - 34.75 / 31.22 / 39.50
     - 1.920 / 1.959
     - 293.5
     - 77 to 94
     - 122.5
     - the 3 mV margin (1.22 mV)
   * - 3/0.68 cell, MT 1.12/8 (kept)
     - 36.83 / 33.23 / 41.78
     - 1.936 / 1.985
     - 298.2
     - 80 to 97
     - 117.5
     - nothing

The kept cell holds the margin at every corner in the 30-sample draw, and
mean + 3 sigma stays at 62.12 mV at worst (ff_hot). Both goals now pass with
little to spare (1.985 us and 298.2 nA). A 100-sample run at ss_cold of the
same build gives a mean of 42.38 mV, a sigma of 3.23 mV and mean - 3 sigma
of 32.68 mV, so the margin there is nearer 2.7 mV than 3.2 mV.

C-to-F oscillator (dt_osc)
--------------------------

duffel_trip_cf reuses dt_bias and dt_core as they are and adds the pump
leaf dt_osc. Three IBIAS units in series sink I_P, about IBIAS / 3 (9.07
nA at tt, against 8.4 nA for a third of IBIAS, which was not looked into
further), and three more feed a 1/8 pfet diode whose mirror sources
the same current. Each current is steered by OUT into CS or into a rail (the sink
from VDD, the source into VSS), so both mirrors keep running across the
edges. A copy of dt_core's hold, discharged at half its rate, ties CS to
INM through a transmission gate after PD release, so the first ramp starts
at the window's centre whatever CS held, and lets go a few microseconds
after the cell's own hold. A NOR latch FIRST, set while CS is tied and
reset by the first rising edge of OUT, adds four more pfet units to the
first ramp. Every figure below is from ``signoff sim
signoff/duffel_trip_cf.toml`` with dt_bias and dt_core extracted and dt_osc
from its schematic. The figures of the tie and of FIRST come from a scratch
copy of the osc deck that also saved inner nodes, which is not committed.

Failures met:

* **Tie too weak at ss_cold.** With a 1/0.5 um transmission gate, CS
  reached only 0.835 V of INM's 0.9 V by the end of the hold at ss_cold,
  with 100 pF preset to 0 V, and the first edge came 436 us after release.
  From VDD, CS was still above V_H when the cell let go, and OUT rose at the
  wake. Both halves are now 4/0.15 um, and CS settles within about 5 mV of
  INM at ss_cold and within 1 mV at tt and ff_hot.
* **Linearity.** With I_P = IBIAS the line through T(5 pF) and T(100 pF)
  read 22 and 47 pF about 0.9 pF high at every corner, against 0.5 pF. The
  comparator's delay at the ramp's own rate is 2.8 to 6.2 us
  (``doc/characterisation/ramp_delay.csv``), twice the plan's estimate, and
  it grows as the ramp slows, so the delay term 2 (t_r + t_f) bends T
  against C_S. The error in pF goes about as I_P^0.75, so the pump current
  was lowered. A third of IBIAS needs a faster first ramp, or the first edge
  at 100 pF misses its 200 us, hence the FIRST latch. The attempts, all
  recorded on the linearity bench:

  .. list-table::
     :header-rows: 1

     * - I_P
       - First ramp
       - linearity, worst (% of 100 pF)
       - first_edge at 100 pF, worst
     * - IBIAS (25 nA at tt)
       - I_P
       - 0.91 (ff_hot), 0.90 (ss_cold), 0.91 (tt)
       - 151 us (ss_cold, widened tie)
     * - IBIAS / 2
       - I_P
       - 0.54 (tt, one run)
       - not run with the widened tie; half a window's ramp alone is
         about 190 us at ss_cold
     * - IBIAS / 3 (kept)
       - 5 I_P until the first edge
       - 0.42 (ff_hot)
       - 103 us (ss_cold)

* **Trapezoidal ringing flipped FIRST.** FIRST was first a set/reset pair
  of switches over a weak keeper. At ff_hot, 100 pF, the trapezoidal rule
  rang at an OUT edge, FIRST flipped for 5 us and the boost put 2.4 mV on
  CS, so one charging ramp was 21 us short of the others (473 against
  494 us). The oscillator's decks then took
  Gear integration, as biasstart, loop and pd_wake do. They are back on the
  trapezoidal rule since the modes (see Hysteresis modes).
* **Ratioed latch flipped under Gear.** At ff_hot, 47 pF, FIRST then set
  within one time step at a falling edge of OUT, and the boosted ramp cut a
  period from 478 to 50 us, so the linearity read 4.05 %. With a 10 ns
  maximum step the same latch held, so the flip was the simulator's, but a
  latch that flips at the step that CI uses is not signed off. FIRST is now
  a static NOR latch with no ratioed fight, and holds at every corner and
  capacitor at the default step.
* **First period.** The boosted first ramp overshoots V_H further, so the
  first period after the first rising edge is longer than the rest (7 to
  9 us at 5 pF in the cf_period records). The oscillator's measurement
  leaves it out, and the host should too.

Hysteresis modes
----------------

HYS1 and HYS0 switch one diode unit and one cross unit per side out of the
cell through pfet switches (1.5/0.15) in the units' sources, so that A and B
keep their drains and gates. M01 and MA are split into halves, one behind a
switch that follows the diode unit's, and two static latches that are
transparent while HOLD is high take the pins, so that a code written while
the macro runs waits for the next power-down. The figures below come from
``signoff sim`` runs at tt unless they say otherwise.

* **Halves of M01 and MA that carried 1.54 units.** The first halves were
  1.5/0.68, half a 3/0.68 unit by area, and code 0's supply read 335.4 nA on
  the schematic against 298.2 nA before. The kit's pfet model bins by width,
  and a 1.5/0.68 device carries 0.77 of a 3/0.68 unit at the same bias
  (a scratch DC deck, V_SG 0.8 V). 1.2/0.88 carries 1.009 of a unit's half at
  tt (1.066 at ss_cold, 0.948 at ff_hot) with about the same gate area, and
  code 0's supply went back to 298.3 nA on the schematic.
* **Latch 1 set to code 2 by HOLD_B in the drawn core.** The first layout
  read 83 mV on the hysteresis row at ff_hot and INM = 1.1 V: Q1 had about
  2.3 fF to HOLD_B and 1.1 fF to DOWN, and the latch followed HOLD_B's edge
  as HOLD fell. HOLD_B now drops straight from its inverter, Q1 and XOFF run
  on m1 under the raised ring, which screens them from DOWN, and an m2 strap
  on VSS separates HOLD_B from XOFF.
* **A latch of the extracted core left at mid-supply.** In 3 of 96 scratch
  runs of the latches closing (codes 0 to 3, the three corners, four step
  settings, trapezoidal rule), a latch of the extracted core stayed near
  0.72 V after HOLD fell. The schematic never did this, and Gear cleared all
  three. The step limits in hyst, hys_change and hys_after_pd (Benches) are
  the measure taken.
* **Code 3 read as code 2 with 0.33 us steps.** The first temperature sweep
  of every code read 75.9 mV for code 3 at tt and 27 C, code 2's window. In
  that run HOLD_B rose in one step of 0.33 us, inside the 0.5 us steps that
  hyst then forced while HOLD fell, and latch 0 came out low with HYS0 high.
  With 0.1 us steps the same run read 96.65 mV, and Gear with 0.5 us steps
  also kept the latch. Every deck that releases the cell (hyst, delay, iq,
  pd, func, wake, wakeup, biasstart, ramp_delay and the oscillator's fixture)
  now takes steps of at most 0.1 us for 50 us after the supply ramp and after
  each PD release, and cellstart and loop, which start from an operating
  point, set the latches to the mode pins' code with ``.ic``. The code 0
  delays at tt read the same as before (1.936 and 1.985 us).
* **V_L read in code 0 after a release in code 1.** In the first CI run with
  the modes, hys_after_pd read 34.97 mV in code 1 at ss_cold: V_H 12.5 mV
  in code 1, then V_L -22.5 mV, code 0's, so latch 0 fell over at the cell's
  flip with 1 us Gear steps. With steps of at most 0.2 us the same run read
  25.5 mV. hys_after_pd and hys_change now take 0.2 us steps throughout
  (about 8 s a run). delay, func, wake and wakeup still take 1 us steps at
  the cell's flip, and hyst repeats a run that reads no consistent window.
* **The oscillator's ratio_spread after the modes.** In the CI run of
  4509a30, ratio_spread read 3.89 % against 1.5 %: sample 17 of 30 read a
  ratio of 6.87 where the others read 8.48 to 8.83. In its 100 pF run, at
  the OUT falling edge at 2652 us and inside one 0.1 us Gear step, FIRST and
  FIRST_B settled together at 0.73 and 0.71 V and stayed there for 100 us.
  That turned the boost on, and the next charging ramp was 4.8 times as
  steep as the others. A first rerun of the deck read 8.78 because it ran
  ngspice without signoff's start-up file (``set ngbehavior=hsa``, found
  through SPICE_USERINIT_DIR). With that file the rerun gave the CI figure
  to the last digit.

  Scratch runs of the ratio deck at 10 pF, 5 to 20 ms long at tt with
  mismatch seeds 1 to 14, then showed the extracted core's mode latches
  changing code at an OUT edge as well. Under Gear, the default settings
  and the variants tried (reltol 1e-4, chgtol 1e-16, Gear of first order)
  gave a code change in 17 of 35 runs, and left FIRST off its rail after an
  edge in others. Two sets of runs kept every latch:

  * 4 runs of 10 ms with dt_core's schematic in place of its extraction;
  * 7 runs of 10 ms under the trapezoidal rule.

  Nothing in the extraction couples enough into the latches to move them:
  the nodes that swing at an edge (Y, Y_B, OUT, A, B, DOWN) put at most
  about 0.7 fC on Q1, and Q1 moved by 6 uV at the edges of a run that kept
  its code. The changes are therefore taken to be numerical. Gear's steps at an edge are
  far longer than a latch's own time constant, and Gear damps the latch's
  unstable mode, so a latch that a Newton step puts near its other state or
  at mid-supply is not pulled back. This explanation was not tested further.

  The oscillator's fixture now uses the trapezoidal rule. With it, the
  following ``signoff sim`` runs on the extracted leaves were made:

  * ratio at tt: ratio_spread 1.06 %, with ratios of 8.42 to 8.83;
  * osc, linearity, cfpd and cscap at ff_hot: every row met, linearity
    0.42 % as before.

  The comparator's decks keep their own integration and step limits. Their
  runs hold the cell running for much shorter than the oscillator's.
* **Power-down current up tenfold.** With the xor gates at 0.42/0.15 the
  power-down current read 2.2 nA at ff_hot in every code against 0.19 nA
  before, 1.95 nA of it through the off pfet of the xor between Q0_B and
  XOFF. At L 0.5 the four xor gates give 0.23 to 0.25 nA on the extracted
  core (pd at ff_hot, codes 0 to 3).
* **A and B capacitance.** The halves alone add about 0.27 fF on A and
  0.35 fF on B on the schematic. The drawn core pays for them by standing the
  clamps MCLA and MCLB beside M01 and MA inside the end dummies, which ends
  the A and B tracks at their risers 1.9 um sooner, and A gains at most
  0.33 fF and B 0.13 fF over the corners (``make nodecap``).

Crossings outside CI
--------------------

``make crossings`` runs loop, biasstart, hyst, delay and cellstart at four
crossings of the specification's ranges (ss at 0 C and 1.98 V, ff at 70 C
and 1.62 V, ss with low R and C, ff with high R and C), from
``crossings/duffel_trip_crossings.toml``, which CI never reads. Its last run,
on the extraction of both drawn leaves with the 3/0.68 cell, is in
``doc/crossings.rst``. Every binding row was met there. The closest calls are
ramp_glitch at 7.02 % of VDD (ss with low R and C) against 10 %, and the
hysteresis width at 43.0 mV (ss at 1.98 V, vth = 1.1 V). The run before it,
with dt_bias from its schematic and the 3/0.5 cell, read 7.09 % and
41.68 mV, and before the OUT clamp was added ramp_glitch read 9.08 % at the
same crossing. The first cut was
also run at two of the crossings from scratch decks, with the same result
(every row met).

The oscillator's shortest benches, cscap and linearity, ran at the same four
crossings (``make crossings-cf``, ``doc/crossings_cf.rst``), with dt_osc from
its schematic. Both rows held, with linearity at 0.38 to 0.42 % of 100 pF
and 0.122 to 0.127 pF on CS.

Review figures
--------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - bias_startup at ss_cold
     - 24.4 us (ramp), 14.3 us (PD release)
     - biasstart, ss_cold, extracted leaves (CI)
   * - wake_detect at ss_cold
     - 1 at vth = 0.7 and 1.1 V
     - wake, ss_cold, extracted leaves (CI), and on the whole extracted
       macro (macro_wake_detect)
   * - pair V_DS at the flip point, ss_cold, 1.62 V, vth = 1.1 V
     - 117.5 mV (4 U_T is 94 mV at 0 C)
     - ``make nodecap``, operating point 0.2 mV past the static V_H of its
       hyst run, extracted leaves (doc/node_capacitance.rst)
   * - hysteresis width at ss_cold, vth = 1.1 V
     - 42.34 mV static (43.3 mV at 0.1 mV/us)
     - hyst, first step of ``make nodecap``, extracted leaves
   * - hysteresis width at ff_hot, vth = 1.1 V
     - 51.65 mV static (52.5 mV at 0.1 mV/us)
     - same hyst run
   * - width_spread, mean - 3 sigma at ss_cold, vth = 1.1 V
     - 33.23 mV in 30 samples, 32.68 mV in 100 samples
     - CI, and a 100-sample ``signoff sim`` hyst run of the same build

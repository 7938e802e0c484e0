Long records and the PD and wake waveform
=========================================

Two of these records are too long to simulate on the transistors, so they
run on the Verilog-A model duffel_trip_va at the wrapper's defaults, which
are the fit at tt (V_s = 43.04 mV, V_os = -0.041 mV, tau = 0.820 us, see
``doc/model.rst``). The third is one short waveform of the whole macro on
transistors, with dt_bias and dt_core extracted by Magic, for the
datasheet's PD and wake timing. ``make records`` runs all three
through ``signoff sim records/duffel_trip_records.toml``, which includes
signoff/duffel_trip.toml, so the kit's models, the cells and the load
inverter come from signoff exactly as in CI. It then writes the CSV files in
``doc/records/`` and the plots in ``doc/plots/``. Each CSV file starts with
the command that made it, and a record that fails keeps its CSV files with
the failure in them, loses its plots, and makes ``make records`` fail.

Every deck feeds INP through 1 MOhm and INM and VREF through 10 kOhm, and
loads OUT with one sky130_fd_sc_hd__inv_1, as the CI benches do. In the last
run the simulations took 0.7 s for the cycling record, 1.6 s for the four
chatter runs and 3.9 s for the transistor waveform, by the script's own
count.

PD cycling between frames
-------------------------

``benches/records_cycling.sp`` runs 10 ms of frames of 1 ms. PD is released
100 us into each frame and asserted again 200 us later, so the macro is
enabled for a fifth of the time. INP sits at INM - 50 mV, INM + 10 mV (inside
the window) or INM + 50 mV, and its pattern changes from frame to frame:

===== =====================================================================
frame INP
===== =====================================================================
0     below the window (also 2, 6 and 9)
1     crosses up 50 us after the release and back down 100 us later
3     above the window before the release
4     inside the window at the release
5     crosses up 50 us after the release and stays above into PD
7     inside at the release, up after 50 us, back inside after 100 us
8     up, down and up again, 50 us apart
===== =====================================================================

``python -m duffel_trip.records`` works out the OUT edges that the input
asks for from a static window of -22.97 to 22.89 mV (the model's folds),
with OUT low while PD is asserted and low at each release, and compares
them with the OUT edges of the record, frame by frame. A frame matches when
the count and the sense agree and each edge comes no more than 2 us early
or 20 us late.

All ten frames matched, with 12 OUT edges for the 12 expected, and the
latest edge came 1.44 us after its cause. Frame 3 rises at the release,
because the input is already above the window, and every frame that is
high at PD entry falls with it. In frame 4 the model wakes low inside the
window, and in frame 7 OUT stays high when INP falls back inside it. The
mean supply current over the 10 ms was 55.06 nA. A frame with OUT low all
through draws 59.8 nA, which is 0.2 x 298.2 nA plus 0.8 x 0.152 nA.

.. image:: plots/records_cycling.png

Chatter on a slow ramp
----------------------

``benches/records_chatter.sp`` releases PD with INP at INM - 50 mV, ramps INP
to INM + 50 mV in 10 ms and back in 10 ms, and adds Gaussian noise. trnoise
cannot be seeded, so the script writes the noise as a PWL
(``build/records/chatter_noise.spice``) before the run, from numpy's
default generator with seed 1, and scales the samples to exactly zero mean
and unit rms. There is a sample every 10 us, joined by straight lines, so
the noise is slow against the model's 1.9 us delay and OUT can follow it.
The same unit noise is scaled to each level (``--at noise_mv=3,7,10,15``),
and noise_mv is its rms over the samples. The rms of the applied waveform
is about 0.82 of that, because of the straight lines.

We count OUT edges in each half of the ramp. A clean crossing has exactly
one edge of the ramp's sense. The edge columns give the ramp's value (INP -
INM without the noise) at the first and last edge of each crossing.

========= ============== ======== ===== ===================
noise rms noise p-p      crossing edges first, last edge
========= ============== ======== ===== ===================
3 mV      21.7 mV        up       1     20.7 mV
\                        down     1     -19.6 mV
7 mV      50.7 mV        up       1     12.2 mV
\                        down     1     -10.9 mV
10 mV     72.5 mV        up       1     9.7 mV
\                        down     1     -6.6 mV
15 mV     108.7 mV       up       9     -2.1, 20.4 mV
\                        down     5     6.7, -6.6 mV
========= ============== ======== ===== ===================

Up to 10 mV rms the window of 45.9 mV holds, although the noise reaches 1.6
times the width peak to peak, and the noise only moves the one edge ahead of
the static threshold. At 15 mV rms both crossings chatter, with edges spread
over 22.5 mV of the ramp going up and 13.3 mV going down. With this seed,
then, chatter starts between 10 and 15 mV rms.

.. image:: plots/records_chatter.png

PD and wake on the transistors
------------------------------

``benches/pd_wake.sp`` ramps VDD in 10 us with PD asserted, releases PD at
100 us with INP at INM - 72 mV (about 49 mV below V_L), steps INP to INM +
42.5 mV (about 19 mV above V_H) at 150 us, 50 us after the release, and
asserts PD again at 200 us with OUT high. It runs at tt with Gear
integration, because the trapezoidal rule rings in I(VDD) by about 1 uA
after PD entry. The script reads the figures below from the whole record
and writes the waveform in 300 bins of 1 us, with the voltages at each bin
centre and IDD averaged over the bin (``pd_wake_waveform.csv``).

=============================================== ==========
reading                                         value
=============================================== ==========
IDD with PD asserted, before the release        0.174 nA
PD release to READY at VDD/2                    5.62 us
PD release until IDD stays within 2 %           17.70 us
peak of OUT from the release to the crossing    0.06 % VDD
IDD enabled, OUT low                            292.8 nA
INP crossing INM to OUT at VDD/2                1.85 us
IDD enabled, OUT high                           229.9 nA
PD at VDD/2 to OUT at VDD/2                     6.4 ns
PD entry until IDD stays below 10 nA            3.82 us
PD entry until IDD stays below 1 nA             19.12 us
IDD over the last 20 us of PD                   0.200 nA
=============================================== ==========

The bias loop overshoots after the release, and IDD averages 1.25 uA over
the bin at 111.5 us before it settles. OUT stays low from the release to the
crossing. PD entry pulls OUT low within a few nanoseconds, while IDD takes
about 20 us to fall below 1 nA. The waveform is at tt only.

.. image:: plots/pd_wake_waveform.png

Limits
------

* The model records hold for the tt fit alone. The model has no bias
  start-up, so after each release it follows the input at once, where the
  transistors wait about 4 us for READY and 19 us for the bias to settle.
* The model's delay is fitted at 20 mV overdrive only, and its inputs have no
  capacitance, so its response to noise is its own and was not compared with
  the transistors. Only one noise bandwidth, a sample every 10 us, was run.
* The chatter record uses one seed, and other seeds were not run.

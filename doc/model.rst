Behavioural model
=================

duffel_trip_va (``model/duffel_trip_va.va``) is a Verilog-A model of the
whole macro, with the macro's pins, for system simulations in which the
transistors would be too slow. It has one continuous internal state s, with
V_d = V(INP) - V(INM)::

    tau ds/dt = tanh(k s + (V_d - V_os) / V_s) - s

With k > 1 the node is bistable, so the window comes from its two folds and
no event function is needed. For k = 2 the folds lie at s = +-0.707 and at a
normalised drive of +-0.533, so the static window is 1.066 V_s wide and is
centred on V_os. OUT switches when s passes zero. For example, the fit at tt
sets V_s = 41.69 mV, whose folds are 44.4 mV apart, and the hyst deck reads
45.09 mV on the model because the deck's sweep adds the model's own lag.

How it works
------------

OUT is driven through r_out (10 kOhm) toward 0.5 (1 + tanh(8 s)) of the
supply, so it sits within 0.1 mV of a rail in either stable state.
Its load current returns through VSS.

PD is compared with VDD/2 through a tanh of 20 mV width. While PD is high the
state is pulled to -1 instead of following the equation, and OUT is driven
low, whatever the input. Releasing PD hands s back to the equation at once,
so s leaves -1 only if the input is above the upper fold.

The VDD current takes one of three fitted values, blended by the same
functions of s and PD: enabled with OUT low, enabled with OUT high, and
powered down. Below about 0.1 V of supply the model draws nothing and is
held low. This also keeps an operating point that starts from all nodes at
zero away from the fold, where the state's own equation would give a
singular matrix.

The model uses no cross, timer, transition, idtmod, absdelay or event,
because OpenVAF compiles them and gets them wrong. ``make model`` compiles it
into ``build/model/duffel_trip_va.osdi``.

Parameters
----------

The wrapper ``spice/duffel_trip_model.spice`` passes the six fitted values
from global parameters (``duffel_trip_v_s`` and so on), whose defaults in the
table below are the fit at tt. The others keep the defaults of the Verilog-A
file.

========== ====== ========= ==================================================
parameter  unit   default   meaning
========== ====== ========= ==================================================
v_s        V      41.69m    scale of the window, which is 1.066 v_s wide
v_os       V      -0.031m   centre of the window in V_d
tau        s      0.812u    time constant of s
k                 2         feedback of s, must be above 1
idd_low    A      270.4n    VDD current, enabled, OUT low
idd_high   A      210.0n    VDD current, enabled, OUT high
idd_pd     A      0.151n    VDD current with PD high
r_out      Ohm    10k       output resistance
out_gain          8         slope of OUT against s
v_logic    V      20m       width of the PD threshold
========== ====== ========= ==================================================

How the model bench fits it
---------------------------

The model bench (``model`` in ``signoff/duffel_trip.toml``, run by
``python -m duffel_trip.model``) runs once for each corner. It builds its
decks from the committed benches ``hyst.sp``, ``delay.sp``, ``iq.sp`` and
``pd.sp`` in the way signoff builds its own. Each deck gets the corner's
header and, for the transistors, the cells that signoff hands over (the
extracted dt_core and the dt_bias schematic), the kit's standard cells for
the load inverter, and the deck itself with its include of the top level
kept or pointed at the model wrapper. The supply and threshold follow as
``.param`` lines after the deck's own. Every deck and log is kept in the run
folder, and ngspice runs with one thread, at most three at once.

1. The transistors are run at INM = 0.9 V on all four decks, and on the hyst
   deck at 0.7 and 1.1 V.
2. The three currents of iq and pd become idd_low, idd_high and idd_pd.
3. V_s, V_os and tau are searched until the model, run on the same hyst and
   delay decks at 0.9 V, reads the transistors' static width, centre and
   mean of rise and fall delay. The first guess takes V_s from the fold
   formula (width / 1.066), V_os from the centre, and tau from the model's
   normalised step response for the deck's 20 mV overdrive, integrated in
   Python. Each run then scales V_s by the ratio of the widths, scales tau
   by the ratio of the delays and moves V_os by the difference of the
   centres. The search stops once the width is within 0.2 %, the centre
   within 0.05 mV and the delay within 0.5 %, and it fails after four runs.
4. The fitted model is run on the hyst deck at 0.7 and 1.1 V, and the worse
   relative width error against the transistors is printed as
   ``hyst_err_pct``, which the row model_hysteresis holds under 10 %.
5. The model is run on the iq and pd decks, and must read back its three
   currents within 1 %.

The fold formula alone would count the sweep's lag twice, since the decks
read the model's lag on top of the transistors' lag that is already in the
width. At tt the first guess reads 45.73 mV against 45.08 mV, and the search
brings V_s down from 42.30 to 41.69 mV.

The bench exits with an error when any ngspice run fails or reports an
error, when a figure is missing, garbled or left at the deck's value for an
OUT that never switched, and when the search does not converge. It prints
these figures (``model.NAME`` in signoff):

.. list-table::
   :header-rows: 1

   * - name
     - unit
     - figure
   * - width_mv
     - mV
     - width of the fitted model at 0.9 V (row model_width, 30 to 80 mV)
   * - centre_mv
     - mV
     - centre of the fitted model at 0.9 V
   * - tau_us, vs_mv, vos_mv
     - us, mV
     - fitted tau, V_s and V_os
   * - rise_us, fall_us
     - us
     - delays of the fitted model at 0.9 V
   * - hyst_err_pct
     - %
     - worst width error at 0.7 and 1.1 V (row model_hysteresis)
   * - err_vth07_pct, err_vth11_pct
     - %
     - width error at 0.7 V and at 1.1 V
   * - width_vth07_mv, width_vth11_mv
     - mV
     - widths of the model at 0.7 and 1.1 V
   * - fet_width_vth07_mv, fet_width_vth11_mv
     - mV
     - widths of the transistors at 0.7 and 1.1 V
   * - fet_width_mv, fet_centre_mv, fet_delay_us
     - mV, us
     - the transistors' figures at 0.9 V that the fit aims at
   * - idd_low_na, idd_high_na, ipd_na
     - nA
     - the transistors' currents, which the model takes
   * - fit_runs
     -
     - runs of each model deck that the search took

Results
-------

These figures come from ``signoff sim signoff/duffel_trip.toml model
--corner CORNER --samples 0``, with the transistors simulated on the
extracted dt_core and the dt_bias schematic. All but the last column are the
model's. Each run took 15 to 20 s.

.. list-table::
   :header-rows: 1

   * - corner
     - width
     - centre
     - V_s
     - tau
     - delay
     - error at 0.7, 1.1 V
     - transistors' width at 0.7, 1.1 V
   * - tt
     - 45.09 mV
     - -0.032 mV
     - 41.69 mV
     - 0.812 us
     - 1.883 us
     - 0.90, 0.87 %
     - 45.50, 44.70 mV
   * - ss_cold
     - 41.71 mV
     - -0.046 mV
     - 38.44 mV
     - 1.022 us
     - 2.185 us
     - 0.94, 1.26 %
     - 42.11, 41.19 mV
   * - ff_hot
     - 50.39 mV
     - -0.038 mV
     - 46.76 mV
     - 0.604 us
     - 1.568 us
     - 0.93, 0.84 %
     - 50.86, 49.97 mV

Every fit took three runs. The transistors' delays were 1.84 and 1.93 us at
tt, and the model's rise and fall are equal, at their mean. The model's
width does not depend on INM, so the error at 0.7 and 1.1 V is the
transistors' own spread of about 1 % over the threshold.

Using the model in ngspice
--------------------------

Run ``make model`` first. A deck that instantiates ``duffel_trip`` runs on
the model when it loads the OSDI file and includes the wrapper in place of
``spice/duffel_trip.spice``::

    .control
    pre_osdi /path/to/duffel-trip/build/model/duffel_trip_va.osdi
    .endc
    .include /path/to/duffel-trip/spice/duffel_trip_model.spice

    xdut vdd vss inp inm vref pd out duffel_trip

ngspice resolves a relative ``pre_osdi`` path against the folder of the top
deck, even when the line sits in an included file, so the wrapper does not
load the file itself. An ``osdi`` line in ``.spiceinit`` serves as well. To
use another corner's fit, set the parameters after the include, for example
``.param duffel_trip_v_s=38.44m duffel_trip_tau=1.022u`` for ss_cold. A deck
can also place the model directly, as an N device with its own card::

    .model cmp_ss duffel_trip_va v_s=38.44m v_os=-0.046m tau=1.022u
    ncmp vdd vss inp inm vref pd out cmp_ss

Limits
------

* There is no bias start-up or wake hold. After PD is released, or once the
  supply is up, s follows the input at once, while the macro waits for
  READY and its hold (bias_startup is 22.4 us at worst).
* Nothing depends on supply or temperature beyond the fit. Each corner has
  its own parameters, and within one the window, delay and currents do not
  follow VDD.
* The window does not depend on INM, while the transistors' width moves by
  about 1 % over 0.7 to 1.1 V.
* The delay is fitted at 20 mV beyond the static thresholds only. At other
  overdrives it follows the model's own step response, which was not
  compared with the transistors.
* The inputs draw no current and have no capacitance, so the kick that the
  transistors' flip gives INP through its source resistance is missing.
* There is no noise and no mismatch. V_os is the typical centre, not the
  offset spread.
* With the supply already up at the operating point and the input inside
  the window, the operating point may settle on the unstable middle state.
  Such a deck should start with PD high or with a supply ramp.

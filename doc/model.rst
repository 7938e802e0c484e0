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
sets V_s = 43.04 mV, whose folds are 45.9 mV apart, and the hyst deck reads
46.54 mV on the model because the deck's sweep adds the model's own lag.

The model holds code 0's window only. Its wrapper
(``spice/duffel_trip_model.spice``) has the mode pins HYS0 and HYS1, so that a
deck runs on either view, but leaves them unread. A system simulation of
another code can scale V_s by hand with the window, which goes as ln r_h
(r_h is 1.5, 3 and 4 in codes 1, 2 and 3).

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
v_s        V      43.04m    scale of the window, which is 1.066 v_s wide
v_os       V      -0.041m   centre of the window in V_d
tau        s      0.820u    time constant of s
k                 2         feedback of s, must be above 1
idd_low    A      298.2n    VDD current, enabled, OUT low
idd_high   A      230.3n    VDD current, enabled, OUT high
idd_pd     A      0.152n    VDD current with PD high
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
extracted dt_bias and dt_core), the kit's standard cells for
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
width. At tt the first guess reads 47.19 mV against 46.53 mV, and the search
brings V_s down from 43.66 to 43.04 mV.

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
--corner CORNER --samples 0`` as the model bench of the CI run, with the
transistors simulated on the extracted dt_bias and dt_core. All but the last
column are the model's.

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
     - 46.54 mV
     - -0.040 mV
     - 43.04 mV
     - 0.820 us
     - 1.959 us
     - 0.92, 0.93 %
     - 46.97, 46.11 mV
   * - ss_cold
     - 43.05 mV
     - -0.048 mV
     - 39.70 mV
     - 1.002 us
     - 2.209 us
     - 0.95, 1.67 %
     - 43.46, 42.34 mV
   * - ff_hot
     - 52.12 mV
     - -0.041 mV
     - 48.37 mV
     - 0.621 us
     - 1.660 us
     - 0.98, 0.91 %
     - 52.63, 51.65 mV

Every fit took three runs. The transistors' delays were 1.94 and 1.99 us at
tt, and the model's rise and fall are equal, at their mean. The model's
width does not depend on INM, so the error at 0.7 and 1.1 V is the
transistors' own spread of about 2 % over the threshold.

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
``.param duffel_trip_v_s=39.70m duffel_trip_tau=1.002u`` for ss_cold. A deck
can also place the model directly, as an N device with its own card::

    .model cmp_ss duffel_trip_va v_s=39.70m v_os=-0.049m tau=1.002u
    ncmp vdd vss inp inm vref pd out cmp_ss

Limits
------

* There is no bias start-up or wake hold. After PD is released, or once the
  supply is up, s follows the input at once, while the macro waits for
  READY and its hold (bias_startup is 24.4 us at worst).
* Nothing depends on supply or temperature beyond the fit. Each corner has
  its own parameters, and within one the window, delay and currents do not
  follow VDD.
* The window does not depend on INM, while the transistors' width moves by
  about 2 % over 0.7 to 1.1 V.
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

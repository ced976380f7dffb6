Fixed-pattern-noise budget
==========================

arkmatch predicts the pixel's sigma/mean of the spike rate from the extracted cell and its own mismatch coefficients, and sign-off holds that prediction against its Monte Carlo. The budget follows the error propagation of the second-generation address-event imager paper (section 3). With f = Iph / Q and Q = Cfb * VDD + Ctot * Vdelay, each device that the kit varies moves ln f by its sensitivity times its own Pelgrom sigma, and the devices are independent, so

    (sigma_f / f)^2 = sum over transistors of (d ln f / d Vth_i * sigma_Vth_i)^2 + sum over MiM capacitors of (d ln f / d ln C_j * sigma_C_j / C_j)^2

The capacitors make up the slope term, which scales the charge per event. The transistors make up the event-threshold term, which moves the end of an integration or of a reset. Each sigma is the single-device coefficient of ``mismatch/pelgrom.toml`` over sqrt(W L), with the drawn sizes of the extracted device: ``a_vt_single`` for the transistors and ``a_c_single`` for the MiM capacitors. The kit draws only each transistor's threshold and each capacitor's value at random (see ``doc/mismatch.rst``), so these are all the terms that its Monte Carlo has.

Two terms lie outside the kit's Monte Carlo: the photocurrent, whose bench source is ideal, and the photodiode's capacitance, which the kit does not vary. They are stated parameters, zero by default (``--photocurrent-sigma`` and ``--photodiode-sigma`` of ``arkmatch budget``, in percent). They are printed apart and never enter fpn_pred or a comparison with Monte Carlo.

Sensitivities
-------------

The sensitivities come from short nominal transients of the extracted cell at the corner in question, by central differences. arkmatch writes the extracted cell once with a source in series with every transistor's gate and every MiM capacitor's width stretched by a parameter, and each run changes only the parameters' values. Inserting sources one at a time would change the netlist's topology between runs, which moved the first landed pixel's rate by 0.065 %. A positive value raises the magnitude of a transistor's threshold (the source lowers an nfet's gate and raises a pfet's) or grows a capacitor by that fraction, with the kit's edge growth counted. Each device is moved by two of its own sigmas either way, so that every difference stands well above the rate bench's null-run floor, about 1e-6 of the rate.

A transient is the rate bench with its stop chain cut at the second rise of VAP: one whole period, from the end of the first reset to the end of the second. Its tran line and options are the bench's own. At tt a period from rise to rise matched the bench's period from fall to fall to 2e-7 of its length, and a run took about a third less time (1.06 s against 1.55 s). f_pred is the rate bench itself on the plain extracted netlist, the run that sign-off makes at zero mismatch. A corner takes 43 runs: f_pred and two for each of the 19 transistors and 2 capacitors.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``python -m arkmatch budget --cell pixel --corner tt``
     - prints every device's share, the two terms, their quadrature sum and the paper's linear sum
   * - ``python -m arkmatch predict --cell pixel``
     - writes ``build/predict/pixel/CORNER.toml`` for every corner, with f_pred, fpn_pred, every share and the SHA-256 of the sizing file and of the extracted cell, and the budget beside it as ``CORNER.txt``. ``make views`` runs it.
   * - ``python -m arkmatch alone --cell pixel --device ml``
     - runs the rate bench over 300 mismatch samples in which only that device varies, and sets the result beside its share
   * - ``make mc``
     - runs the rate rows with 300 samples at each corner (``signoff sim``) and prints arkmatch's bias with its 95 % interval

The rate deck's post script is given its cell (``--cell pixel``). For each run at the prediction's photocurrent it reads the prediction of the run's corner and prints

    rate_ratio = rate_hz / f_pred        rate_dev = (rate_hz - f_pred) / (f_pred * fpn_pred)        fpn_pred

It fails when the prediction is missing, garbled, made for another cell or corner, or stale. A prediction is stale when the sizing file has changed since it was made, or when the cell in the run's ``cells.spice``, the netlist that sign-off simulated, differs from the one it was made from. A prediction that ``make views`` could not make (a planted fault that stops ngspice, for one) is written as an error, so that the views of the fault's other rows are still built and every rate run of that cell fails with the reason. ``make`` fails on such a record.

Runs named below:

* **Predict V** is ``make views`` on the committed sizing, which runs ``arkmatch predict --cell pixel`` at tt, ss and ff.
* **MC-300** is ``make mc``: ``signoff sim signoff/pixel.toml rate --samples 300 --out build/mc``, then ``python -m arkmatch.bias build/mc/spec/values.csv``. It took 6 min 0 s on 8 workers and 45.0 core-minutes, with the three predictions that ``make views`` made again first. The same two commands run by hand before the target existed gave the same figures.
* **Alone ML** is ``python -m arkmatch alone --cell pixel --device ml --samples 300 --corner tt``, seeds 1 to 300.
* **Sign-off P** is ``signoff run signoff/pixel.toml`` on the working tree that became this commit, faults included.
* **Cost C** is ``arkmatch predict --cell pixel --corner tt`` and ``signoff sim signoff/pixel.toml rate --corner tt --samples 60``, each timed with ``/usr/bin/time`` on an otherwise idle 8-core machine.

The budget of the pixel
-----------------------

Predict V gave these shares. Every device not listed has a share under 0.0025 % at each corner. The sigma of a transistor is in mV, that of a capacitor in percent, and a sensitivity is per volt for a transistor and per unit of ln C for a capacitor.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Sigma
     - d ln f / dx, tt / ss / ff
     - Share (%), tt / ss / ff
   * - ML
     - 0.42 / 16
     - 4.78 mV
     - -1.294 / -1.189 / -1.388
     - 0.618 / 0.568 / 0.663
   * - MRB
     - 4.2 / 8
     - 2.14 mV
     - +1.542 / +1.453 / +1.628
     - 0.329 / 0.310 / 0.348
   * - Cfb
     - 4.4 x 4.4
     - 0.103 %
     - -0.757 / -0.780 / -0.732
     - 0.078 / 0.081 / 0.076
   * - MN2
     - 0.42 / 1
     - 12.6 mV
     - +0.015 / +0.015 / +0.015
     - 0.019 / 0.019 / 0.020
   * - MLR
     - 0.42 / 2
     - 13.5 mV
     - +0.009 / +0.008 / +0.009
     - 0.012 / 0.011 / 0.012
   * - MP2
     - 0.42 / 4
     - 9.55 mV
     - -0.009 / -0.009 / -0.010
     - 0.009 / 0.009 / 0.009
   * - MP1
     - 0.42 / 4
     - 9.55 mV
     - -0.009 / -0.008 / -0.010
     - 0.008 / 0.008 / 0.010
   * - MRST
     - 0.42 / 1
     - 19.1 mV
     - -0.003 / -0.003 / -0.003
     - 0.006 / 0.005 / 0.006
   * - Cm
     - 10.5 x 10.5
     - 0.043 %
     - -0.096 / -0.086 / -0.107
     - 0.004 / 0.004 / 0.005

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_pred (Hz)
     - 21.921
     - 19.487
     - 24.797
   * - slope term (%)
     - 0.078
     - 0.081
     - 0.076
   * - event-threshold term (%)
     - 0.701
     - 0.647
     - 0.749
   * - fpn_pred, quadrature sum (%)
     - 0.705
     - 0.652
     - 0.753
   * - linear sum (%)
     - 0.779
     - 0.728
     - 0.825

ML and MRB carry the event-threshold term, as the first-stage design expected. Vdelay is set by the ratio of the reset current to the first stage's current, and both mirror VB, so a higher |Vth| in ML slows the first stage, lengthens the overshoot and lowers the rate, while a higher |Vth| in MRB slows the reset and shortens it. The relative reset leaves the first inverter (MN1 and MP1) under 0.01 %.

The paper's figures
-------------------

The paper's figures are for its own 0.6 um pixel, and are set here beside arkmatch's for comparison only.

.. list-table::
   :header-rows: 1

   * - Term
     - Paper, section 3
     - arkmatch, pixel at tt
   * - slope (photocurrent and integrating capacitance)
     - 1.3 %
     - 0.078 % (Cfb and Cm; the photocurrent is a stated parameter, zero here)
   * - event threshold
     - 2.8 %
     - 0.701 %
   * - linear sum
     - 4.1 %
     - 0.779 %
   * - quadrature sum
     - not given
     - 0.705 %

The paper adds its two terms linearly, an upper bound, and its measured sensor had 1.4 %. arkmatch's terms are independent draws in the kit's Monte Carlo, so the quadrature sum is the prediction, and the linear sum is printed beside it.

Against Monte Carlo
-------------------

MC-300 ran the rate bench over 300 samples at each corner, the same seeds at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Measured sigma/mean (%)
     - fpn_pred (%)
     - Bias, measured over predicted
     - 95 % interval
   * - tt
     - 0.689
     - 0.705
     - 0.977
     - 0.905 to 1.062
   * - ss
     - 0.637
     - 0.652
     - 0.977
     - 0.904 to 1.062
   * - ff
     - 0.736
     - 0.753
     - 0.977
     - 0.905 to 1.062

The bias lies within 3 % of one at every corner, and its interval holds one. In the same run, the mean of rate_ratio was 1.0004 to 1.0005 and the sigma of rate_dev 0.977 at every corner. The interval is the chi-square interval of a 300-sample sigma, whose error is about 4 %. A 60-sample sigma has about 9 %, so sign-off's 60-sample fpn_prediction rows have a 95 % range of about 0.82 to 1.18 for an unbiased prediction. The equal bias at the three corners comes from the shared seeds: a sample draws the same normal deviates at every corner.

Alone ML checks the largest share by itself. With only ML varying, the rate's sigma/mean over 300 samples was 0.610 % (0.565 to 0.663 %) against ML's share of 0.618 %, a ratio of 0.987 (0.914 to 1.073).

Cfb's share by hand
-------------------

The closed form gives Cfb's share without a simulation. With Vdelay held, Q = Cfb * VDD + Ctot * Vdelay and Ctot containing Cfb give

    d ln f / d ln Cfb = -Cfb * (VDD + Vdelay) / Q

At tt, the kit's parameter file gives Cfb = 41.41 fF for 4.4 x 4.4 um (``kit.mim_capacitance``), Q = Iph / f = 4 pA / 21.921 Hz = 182.5 fC, and the reset bench gives Vdelay = 0.137 V. The sensitivity is -41.41 * 3.437 / 182.5 = -0.780, against -0.757 from arkmatch's differences. The coefficient gives sigma_C / C = 0.4552 % um / 4.4 um = 0.1035 %, so the share by hand is 0.0807 % against arkmatch's 0.0783 %, 3 % apart. The closed form holds Vdelay fixed and counts no wiring between VM and VAP, which the extracted cell has. Which of the two makes the difference was not measured.

Cost
----

In Cost C the prediction at tt took 43 runs, 12.2 s on 8 workers and 77.0 core-seconds (user and system time, ngspice and Python). The 60-sample Monte Carlo it replaces took 25.8 s and 174.0 core-seconds for its 63 runs (60 samples and the three nominal runs that ``signoff sim`` makes of the rate rows). The prediction costs 44 % of that Monte Carlo and gives every device's share besides. ``make views`` predicts three corners, about 225 core-seconds.

Planted faults
--------------

Sign-off P ran the three faults of the prediction:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Target
     - Result
   * - inv1_short_l_predicted
     - MN1 and MP1 at L = 0.5 um (``tests/faults/inv1_short_l.patch``)
     - spec:fpn_predicted
     - Missed, and listed in ``signoff/pending``. fpn_pred read 0.734 % at tt and 0.669 % at ss, far under the 2 % limit and beside the 0.72 % and 0.65 % that the Monte Carlo of inv1_short_l measured, because the relative reset cancels the first inverter's threshold. At ff the prediction could not be made: ML's run at +2 sigma stopped in ngspice ('Timestep too small') as VM passed under the rail, so the row errors there.
   * - swap_w_l
     - arkmatch's area term takes L for W and W for L (``tests/faults/swap_w_l.patch``)
     - spec:fpn_prediction
     - Missed, and listed. The kit's law depends on W * L alone, so no sigma changes, and fpn_prediction read 1.092 to 1.095 over 60 samples as in the clean run.
   * - drop_l
     - arkmatch's area term uses W alone (``tests/faults/drop_l.patch``)
     - spec:fpn_prediction
     - Caught. fpn_pred rose to 2.63, 2.43 and 2.82 % at tt, ss and ff, and fpn_prediction read 0.293 over 60 samples at each corner, under 0.8. Against MC-300's measured sigma the ratio is 0.261 to 0.262, outside the 0.66 to 1.69 that a prediction fault must reach to count.

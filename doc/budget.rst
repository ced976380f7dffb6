Fixed-pattern-noise budget
==========================

arkmatch predicts the pixel's sigma/mean of the spike rate from the extracted cell and its own mismatch coefficients, and sign-off holds that prediction against its Monte Carlo. The budget follows the error propagation of the second-generation address-event imager paper (section 3). With f = Iph / Q and Q = Cfb * VDD + Ctot * Vdelay, each device that the kit varies moves ln f by its sensitivity times its own Pelgrom sigma, and the devices are independent, so

    (sigma_f / f)^2 = sum over transistors of (d ln f / d Vth_i * sigma_Vth_i)^2 + sum over MiM capacitors of (d ln f / d ln C_j * sigma_C_j / C_j)^2

The capacitors make up the slope term, which scales the charge per event. The transistors make up the event-threshold term, which moves the end of an integration or of a reset. Each sigma is the single-device coefficient of ``mismatch/pelgrom.toml`` over sqrt(W L), with the drawn sizes of the extracted device: ``a_vt_single`` for the transistors and ``a_c_single`` for the MiM capacitors. The kit draws only each transistor's threshold and each capacitor's value at random (see ``doc/mismatch.rst``), so these are all the terms that its Monte Carlo has.

Two terms lie outside the kit's Monte Carlo: the photocurrent, whose bench source is ideal, and the photodiode's capacitance, which the kit does not vary. They are stated parameters, zero by default (``--photocurrent-sigma`` and ``--photodiode-sigma`` of ``arkmatch budget``, in percent). They are printed apart and never enter fpn_pred or a comparison with Monte Carlo.

With the dark-current mirror
----------------------------

The pixel now holds a dark-current mirror on VM (``doc/pixel.rst``, Dark-current mirror). MK1 and MK2 are thick-oxide pfets like the others, so the budget moves their thresholds as it moves every transistor's, and D2, a ``diode_pw2nd_05v5`` like the photodiode, is told apart from it by its cathode, which is not on VM. The largest shares of the pixel with ML at 0.82/16 um and MRB at 1.62/8 um are these (CI-07fe8ce, ``make views``):

.. list-table::
   :header-rows: 1

   * - Corner
     - MRB (%)
     - ML (%)
     - MK2 (%)
     - MK1 (%)
     - Cfb (%)
     - fpn_pred (%)
   * - tt
     - 0.489
     - 0.463
     - 0.182
     - 0.180
     - 0.080
     - 0.725
   * - ss
     - 0.466
     - 0.446
     - 0.184
     - 0.182
     - 0.082
     - 0.700
   * - ff
     - 0.514
     - 0.480
     - 0.169
     - 0.167
     - 0.078
     - 0.747

The figures in the rest of this page (Predict V, MC-300, the hand check and the cost) are of the pixel before the mirror and were not run again.

Sensitivities
-------------

The sensitivities come from short nominal transients of the extracted cell at the corner in question, by central differences. arkmatch writes the extracted cell once with a source in series with every transistor's gate and every MiM capacitor's width stretched by a parameter, and each run changes only the parameters' values. Inserting sources one at a time would change the netlist's topology between runs, which moved the first landed pixel's rate by 0.065 %. A positive value raises the magnitude of a transistor's threshold (the source lowers an nfet's gate and raises a pfet's) or grows a capacitor by that fraction, with the kit's edge growth counted. Each device is moved by two of its own sigmas either way, so that every difference stands well above the rate bench's null-run floor, about 1e-6 of the rate.

A transient is the rate bench with its stop chain set to one period, so that it ends at the second rise of VAP: one whole period, from the end of the first reset to the end of the second. Its window, stop chain and options are the bench's own. On the hand sizing at tt, a period from rise to rise matched the bench's period from fall to fall to 2e-7 of its length, and a run took about a third less time (1.06 s against 1.55 s). f_pred is the rate bench itself on the plain extracted netlist, the run that sign-off makes at zero mismatch. It runs first, so that a cell whose bench can't run (a quarter of Cm, for one) stops there. Each extracted transistor and capacitor is named after the schematic device of the same model and nets whose size agrees within 0.011 um, because the layout generators round a size to the grid. A corner takes 43 runs: f_pred and two for each of the 19 transistors and 2 capacitors. The differences run six to an ngspice process, each run setting its values with ``alterparam`` and ``reset``, which spares the kit's start-up of about 0.5 s a run. Four runs of ML and MRB on the hand sizing read the same rates in one process as in four, to 5e-7.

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
     - runs the rate decks of the three cells with 300 samples at each corner (``signoff sim``) and prints arkmatch's bias with its 95 % interval

The rate deck's post script is given its cell (``--cell pixel``). For each run at the prediction's photocurrent it reads the prediction of the run's corner and prints

    rate_ratio = rate_hz / f_pred        rate_dev = (rate_hz - f_pred) / (f_pred * fpn_pred)        fpn_pred

It fails when the prediction is missing, garbled, made for another cell or corner, or stale. A prediction is stale when the sizing file has changed since it was made, or when the cell in the run's ``cells.spice``, the netlist that sign-off simulated, differs from the one it was made from. A prediction that ``make views`` could not make (a planted fault that stops ngspice, for one) is written as an error, so that the views of the fault's other rows are still built and every rate run of that cell fails with the reason. ``make`` fails on such a record.

Runs named below:

* **CI-07fe8ce** is ``.ci/run`` on a clean clone of commit 07fe8ce, the pixel with the dark-current mirror: ``make views`` writes the predictions, and ``signoff run`` holds them against 60 samples at tt, ss and ff.
* **Fault T** is ``signoff run --only faults`` with a scratch copy of ``signoff/pixel.toml`` that keeps the faults drop_l and swap_w_l alone, on the working tree of the commit after 07fe8ce, which adds fpn_prediction_tt. Its clean run was stopped once both faults had reported.
* **Alone MK2** is ``python -m arkmatch alone --cell pixel --device mk2 --corner tt --samples 100`` on the same tree.
* **Predict V** is ``make views`` on the working tree that became this commit, which runs ``arkmatch predict`` for the three cells at tt, ss and ff. The pixel's ML and MRB are those that ``arkmatch size`` chose (``doc/sizing.rst``).
* **MC-300** is ``make mc`` on the same tree: ``signoff sim signoff/pixel.toml rate rate_b rate_c --samples 300 --out build/mc``, then ``python -m arkmatch.bias build/mc/spec/values.csv``. It took 15 min 53 s on 8 workers and 122.4 core-minutes.
* **Alone MRB** is ``python -m arkmatch alone --cell pixel --device mrb --samples 300 --corner tt``, seeds 1 to 300, and **Alone ML** the same for ML.
* **Sign-off S** is ``signoff run signoff/pixel.toml`` on the same tree, faults included.
* **Cost C** is ``arkmatch predict --cell pixel --corner tt`` and ``signoff sim signoff/pixel.toml rate --corner tt --samples 60``, each timed with ``/usr/bin/time`` on an otherwise idle 8-core machine.
* **MC-300 H** is ``make mc`` at commit 51bc495, on the pixel alone, with the hand sizing that came before (ML 0.42/16 um, MRB 4.2/8 um).

The budget of the pixel
-----------------------

Predict V gave these shares for the pixel. Every device not listed has a share under 0.002 % at each corner. The sigma of a transistor is in mV, that of a capacitor in percent, and a sensitivity is per volt for a transistor and per unit of ln C for a capacitor.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Sigma
     - d ln f / dx, tt / ss / ff
     - Share (%), tt / ss / ff
   * - MRB
     - 1.47 / 8
     - 3.61 mV
     - +1.422 / +1.355 / +1.493
     - 0.513 / 0.489 / 0.539
   * - ML
     - 0.74 / 16
     - 3.60 mV
     - -1.356 / -1.298 / -1.415
     - 0.488 / 0.467 / 0.509
   * - Cfb
     - 4.4 x 4.4
     - 0.103 %
     - -0.772 / -0.789 / -0.754
     - 0.080 / 0.082 / 0.078
   * - MN2
     - 0.42 / 1
     - 12.6 mV
     - +0.014 / +0.014 / +0.014
     - 0.018 / 0.018 / 0.018
   * - MLR
     - 0.42 / 2
     - 13.5 mV
     - +0.007 / +0.007 / +0.008
     - 0.010 / 0.009 / 0.010
   * - MP2
     - 0.42 / 4
     - 9.55 mV
     - -0.009 / -0.008 / -0.009
     - 0.008 / 0.008 / 0.009
   * - MP1
     - 0.42 / 4
     - 9.55 mV
     - -0.007 / -0.006 / -0.008
     - 0.007 / 0.005 / 0.008
   * - Cm
     - 10.5 x 10.5
     - 0.043 %
     - -0.087 / -0.081 / -0.093
     - 0.004 / 0.004 / 0.004
   * - MRST
     - 0.42 / 1
     - 19.1 mV
     - -0.002 / -0.002 / -0.002
     - 0.004 / 0.003 / 0.004

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_pred (Hz)
     - 22.414
     - 19.720
     - 25.617
   * - slope term (%)
     - 0.080
     - 0.082
     - 0.078
   * - event-threshold term (%)
     - 0.709
     - 0.677
     - 0.742
   * - fpn_pred, quadrature sum (%)
     - 0.713
     - 0.682
     - 0.746
   * - linear sum (%)
     - 0.789
     - 0.758
     - 0.820

ML and MRB carry the event-threshold term. Vdelay is set by the ratio of the reset current to the first stage's current, and both mirror VB, so a higher |Vth| in ML slows the first stage, lengthens the overshoot and lowers the rate, while a higher |Vth| in MRB slows the reset and shortens it. Their shares are nearly equal because ``arkmatch size`` gave them gate areas in proportion to their sensitivities. The hand sizing before it (ML 0.42/16 um, MRB 4.2/8 um) had ML's share at 0.618 % and MRB's at 0.329 % at tt, for 0.705 % in all, with 40.3 um2 of gate against the 23.6 um2 now. The relative reset leaves the first inverter (MN1 and MP1) under 0.01 %.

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
     - 0.080 % (Cfb and Cm; the photocurrent is a stated parameter, zero here)
   * - event threshold
     - 2.8 %
     - 0.709 %
   * - linear sum
     - 4.1 %
     - 0.789 %
   * - quadrature sum
     - not given
     - 0.713 %

The paper adds its two terms linearly, an upper bound, and its measured sensor had 1.4 %. arkmatch's terms are independent draws in the kit's Monte Carlo, so the quadrature sum is the prediction, and the linear sum is printed beside it.

Against Monte Carlo
-------------------

MC-300 ran each cell's rate deck over 300 samples at each corner, the same seeds at every corner. The bias is the measured sigma/mean over fpn_pred, which ``arkmatch.bias`` takes as the sigma of rate_dev over the mean of rate_ratio. The interval is the chi-square interval of a 300-sample sigma, whose error is about 4 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Sigma of rate_dev
     - Mean of rate_ratio
     - Bias
     - 95 % interval
   * - pixel
     - tt
     - 1.0141
     - 1.0006
     - 1.014
     - 0.938 to 1.102
   * - pixel
     - ss
     - 1.0133
     - 1.0006
     - 1.013
     - 0.938 to 1.101
   * - pixel
     - ff
     - 1.0149
     - 1.0006
     - 1.014
     - 0.939 to 1.103
   * - pixel_b
     - tt
     - 0.9907
     - 0.9996
     - 0.991
     - 0.918 to 1.077
   * - pixel_b
     - ss
     - 0.9877
     - 0.9996
     - 0.988
     - 0.915 to 1.074
   * - pixel_b
     - ff
     - 0.9947
     - 0.9996
     - 0.995
     - 0.921 to 1.082
   * - pixel_c
     - tt
     - 0.9591
     - 0.9988
     - 0.960
     - 0.889 to 1.044
   * - pixel_c
     - ss
     - 0.9596
     - 0.9988
     - 0.961
     - 0.890 to 1.044
   * - pixel_c
     - ff
     - 0.9585
     - 0.9987
     - 0.960
     - 0.889 to 1.043

The bias lies within 4 % of one for every cell at every corner, and every interval holds one. pixel_c, with the largest sigma/mean, reads the lowest bias, and its mean rate lies 0.12 to 0.13 % under f_pred, the largest offset of the three.

A 60-sample sigma has about 9 % error, so sign-off's 60-sample fpn_prediction rows have a 95 % range of about 0.82 to 1.18 for an unbiased prediction. The shared seeds make the bias of one cell nearly equal at the three corners, because a sample draws the same normal deviates at every corner. On the hand sizing, MC-300 H measured a bias of 0.977 (0.905 to 1.062) at tt, ss and ff.

Alone MRB and Alone ML check the two largest shares by themselves. With only MRB varying, the rate's sigma/mean over 300 samples at tt was 0.529 % (0.490 to 0.575 %) against MRB's share of 0.513 %, a ratio of 1.030 (0.954 to 1.120). With only ML varying it was 0.482 % (0.446 to 0.524 %) against 0.488 %, a ratio of 0.987 (0.914 to 1.073). The shares add in quadrature to 0.708 %, and each lies inside its device's interval. On the hand sizing the same run for ML gave 0.610 % against a share of 0.618 %.

Cfb's share by hand
-------------------

The closed form gives Cfb's share without a simulation. With Vdelay held, Q = Cfb * VDD + Ctot * Vdelay and Ctot containing Cfb give

    d ln f / d ln Cfb = -Cfb * (VDD + Vdelay) / Q

At tt, the kit's parameter file gives Cfb = 41.41 fF for 4.4 x 4.4 um (``kit.mim_capacitance``), Q = Iph / f = 4 pA / 22.414 Hz = 178.5 fC, and the reset bench gives Vdelay = 0.125 V (Sign-off S). The sensitivity is -41.41 * 3.425 / 178.5 = -0.795, against -0.772 from arkmatch's differences. The coefficient gives sigma_C / C = 0.4552 % um / 4.4 um = 0.1035 %, so the share by hand is 0.0822 % against arkmatch's 0.0799 %, 3 % apart. The closed form holds Vdelay fixed and counts no wiring between VM and VAP, which the extracted cell has. Which of the two makes the difference was not measured. The same check on the hand sizing gave 0.0807 % against 0.0783 %.

Cost
----

In Cost C the prediction at tt took 43 runs in eight ngspice processes, 12.4 s on 8 workers and 62.9 core-seconds (user and system time, ngspice and Python). The 60-sample Monte Carlo it replaces took 23.7 s and 164.0 core-seconds for its 63 runs (60 samples and the three nominal runs that ``signoff sim`` makes of the rate rows). The prediction costs 38 % of that Monte Carlo and gives every device's share besides. ``make views`` took 9.4 core-minutes in Predict V for the three cells at three corners, layouts and extractions included.

Identical runs are reused from ``build/predict/memo``, where arkmatch keeps every finished run under the SHA-256 of its deck and netlist text, so a reused run costs no processor time and the cost line of the budget counts it as reused. The key doesn't cover the kit's model files, ngspice or arkmatch's reading of the waveforms, so after you change any of them you should run ``make clean``, which removes the memo with the rest of ``build``.

Planted faults
--------------

CI-07fe8ce ran the three faults of the prediction on the pixel with the dark-current mirror, and Fault T the two that now target the row at tt alone. Both patches change arkmatch's area term, which moves every corner alike, so swap_w_l and drop_l are judged by fpn_prediction_tt, a copy of fpn_prediction at tt, and their build predicts the pixel at tt alone. That spares two thirds of their Monte Carlo runs.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Target
     - Result
   * - inv1_short_l_predicted
     - MN1 and MP1 at L = 0.5 um (``tests/faults/inv1_short_l.patch``)
     - spec:fpn_predicted
     - Missed, and listed in ``signoff/pending``. fpn_pred read 0.753 % at tt and 0.717 % at ss, far under the 2 % limit and beside the 0.65 % and 0.62 % that the Monte Carlo of inv1_short_l measured, because the relative reset cancels the first inverter's threshold. At ff the prediction could not be made: one of its runs stopped in ngspice ('Timestep too small') as VM passed under the rail, so the row errors there.
   * - swap_w_l
     - arkmatch's area term takes L for W and W for L (``tests/faults/swap_w_l.patch``)
     - spec:fpn_prediction_tt
     - Missed, and listed. The kit's law depends on W * L alone, so no sigma changes, and fpn_prediction_tt read 1.149 over 60 samples, as fpn_prediction did at tt in the clean run.
   * - drop_l
     - arkmatch's area term uses W alone (``tests/faults/drop_l.patch``)
     - spec:fpn_prediction_tt
     - Caught. fpn_prediction_tt read 0.356 over 60 samples, under 0.8. On the pixel before the mirror, fpn_pred rose to 2.43, 2.33 and 2.54 % at tt, ss and ff under this patch, and against MC-300's measured sigma the ratio was 0.297 to 0.298, outside the 0.66 to 1.69 that a prediction fault must reach to count.

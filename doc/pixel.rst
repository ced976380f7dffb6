Event pixel
===========

The pixel integrates its photocurrent on VM and fires when VM falls through the switching threshold Vsw of a current-limited first stage. Cfb then kicks VM down by dVm, the address-event handshake runs, and the reset source charges VM back up through MLR until the first stage switches back. Cfb kicks VM up by dVm again, so each period removes

    Q = Cfb * VDD + Ctot * Vdelay

from VM, where Vdelay is the reset's overshoot past Vsw, and the rate is f = Iph / Q. The README gives the ports and the set-up. This page gives the sizing, the figures of the signed-off pixel and the checks of those figures by hand.

Runs named below:

* **Sign-off S** is ``signoff run signoff/pixel.toml`` on the working tree that became this commit: the extracted pixel at tt, ss and ff, 60 mismatch samples at each corner, with ML and MRB as ``arkmatch size`` chose them (``doc/sizing.rst``).
* **Corners F** is ``signoff sim`` of the rate, reset and handshake benches on the same extracted pixel with a scratch configuration that adds the sf and fs corners (27 C, 3.3 V) and a sigma/mean row over 60 samples at those two corners.
* **Load M** is ``signoff sim signoff/pixel.toml rate --samples 0 --at cvm=10f`` on the same pixel: the rate bench with 10 fF more on VM.
* **Lin A** is ``signoff sim signoff/pixel.toml linearity --corner tt,ss,ff --samples 0`` on the same pixel, before the dark-current remedy.
* **Lin T** is Lin A's deck at tt run again with ``ngspice -b`` on one thread under ``/usr/bin/time``, to time it.
* **Rate H** is ``signoff sim signoff/pixel.toml rate --corner tt --samples 0`` on the same pixel, once with ``--at iph=1p`` and once with ``--at iph=100p``.

Runs on the hand sizing that came before, with ML at 0.42/16 um and MRB at 4.2/8 um:

* **Sign-off T** is ``make test`` on the working tree that became commit 7eb65a0: ``signoff run signoff/pixel.toml`` at tt, ss and ff, 60 mismatch samples at each corner, then the null-run floor.
* **Sign-off R** is the same on an earlier state of the work, with MP2 at 0.42/2 um, MN2 at 1/0.5 um and the first layout of the current-limited pixel.
* **Corners E** and **Load L** are Corners F and Load M on that sizing.
* **Probe S** is a set of schematic probes made while sizing: ngspice decks of the pixel with the benches' periphery and bias, written by a script outside the project, with a series gate source on each transistor for the sensitivities, and a 0 V source in each supply branch to split the current. They are not sign-off.
* **Split X** is the rate bench at tt on the extracted pixel with a 0 V source in each transistor's VDD connection, over one period. It is not sign-off.
* **Floor A**, **Floor B** and **Floor C** are ``python -m arkmatch.floor`` at tt on the extracted pixel: A on the pixel of commit 38730d4 (the plain first inverter) with that commit's rate bench, B on the hand sizing with this bench, and C on this pixel and bench, the check that ``make test`` ran in CI on this commit.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Role
   * - D1
     - 4.2 x 4.2
     - photodiode, ``diode_pw2nd_05v5``, cathode on VM
   * - Cm
     - 10.5 x 10.5
     - integrating capacitor, 226.8 fF
   * - Cfb
     - 4.4 x 4.4
     - feedback capacitor from VAP, 41.4 fF
   * - MN1, MP1
     - 0.42/16, 0.42/4
     - first stage; MN1's length raises Vsw
   * - ML
     - 0.74/16
     - limiter in series with MP1, about 1 nA from VB; width from ``arkmatch size``
   * - MRB
     - 1.47/8
     - reset source from VB, a few nA; width from ``arkmatch size``
   * - MRST, MLR
     - 0.42/1, 0.42/2
     - reset switch, and relative-reset cut-off gated by VAP
   * - MFB1, MFB2
     - 0.42/0.5
     - positive feedback from VDD to N1, gated by VAP and ACK_X
   * - MN2, MP2
     - 0.42/1, 0.42/4
     - second inverter; MP2's length caps its crossover current
   * - MN3, MP3, NAND, pull-downs
     - 0.42/0.5 and 1/0.5
     - request inverter, reset NAND and open-drain requests

Sizing
------

The architecture's probe sizing (ML 0.42/4, MRB 4.2/2, MN1 0.42/4, MP2 and MN2 1/0.5) ran at 22 to 29 Hz in Probe S, but drew 4.4 nA at tt and 5.2 nA at ff, and VM fell to 0.11 V at sf. Splitting the supply by branch showed 1.0 nA in ML and 3.0 nA in MP2. VM crosses Vsw at the photocurrent's pace, so N1 spends hundreds of microseconds between 0.4 and 1 V, and VAP only starts to fall once MN2 fights MP2's full current. The feedback pair can't help until then. A long MP2 caps that crossover near its own saturation current: at 0.42/2 the supply fell to 1.1 to 1.6 nA on the schematic (Probe S). After extraction the coupling from N1 to VM and to VAP (about 1 fF each in the first layout) slowed N1 further, and Sign-off R measured 1.68 to 2.08 nA. MP2 at 0.42/4, MN2 at 0.42/1, and a layout that keeps both couplings under 0.25 fF brought it to 1.34 to 1.53 nA.

The kit's thick-oxide pfet model gives nearly the same subthreshold current whatever the width: at the bias's VB, a 0.42/16 um pfet carries 1.13 nA and a 4.2/16 um one 1.60 nA (Probe S). The reset current is therefore set by MRB's length, and a reset current of tens of nanoamperes would need a 1 to 2 um long MRB, with a larger threshold spread. MRB at 4.2/8 um gives about 3 nA, which keeps Vdelay near 0.14 V and the reset near 55 us. For the same reason the bench's bias diode is made of ten copies of ML's own size, which mirrors 1.04 nA into ML at every corner.

With the limiter, Vdelay follows the thresholds of ML and MRB, which set the ratio of the reset current to the first stage's current. Probe S gave d ln f / dVth of -1.1 to -1.4 /V for ML and +1.2 to +1.6 /V for MRB, and under 0.02 /V for every other transistor. The hand sizing, ML at 0.42/16 um and MRB at 4.2/8 um, put sigma/mean at 0.71 to 0.82 % over the five corners (Sign-off T, Corners E), but spent five times more gate area on MRB than on ML, although their sensitivities are alike. ``arkmatch size`` now chooses both widths for 0.75 % at the worst corner: ML at 0.74/16 um and MRB at 1.47/8 um, 23.6 um2 of gate against 40.3 um2 before (``doc/sizing.rst``). The narrower MRB carries a little less reset current and the wider ML a little more first-stage current, so Vdelay fell by 12 mV at tt and the rate rose by 2 %.

Vsw sits where MN1 carries the limiter's current. At 0.42/4 um that was 0.54 V at sf, which left 0.10 V under VM's trough. MN1 at 0.42/16 um raised Vsw by about 90 mV, and the trough is now at least 0.21 V at every corner (Sign-off S, Corners F).

Figures
-------

All figures are on the extracted pixel, from Sign-off S, and from Corners F at sf and fs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - rate at 4 pA (Hz)
     - 22.41
     - 19.72
     - 25.62
     - 22.57
     - 22.26
     - 10 to 60
   * - rate at 3 pA (Hz)
     - 16.89
     - 14.86
     - 19.30
     - 17.00
     - 16.77
     - 10 to 60 (stretch)
   * - sigma/mean, 60 samples (%)
     - 0.689
     - 0.658
     - 0.720
     - 0.680
     - 0.697
     - 2
   * - fpn_pred, arkmatch's prediction (%)
     - 0.713
     - 0.682
     - 0.746
     -
     -
     - 2
   * - sigma of rate_dev, 60 samples
     - 0.966
     - 0.966
     - 0.966
     -
     -
     - 0.8 to 1.3333
   * - mean of rate_ratio, 60 samples
     - 1.0000
     - 1.0000
     - 1.0000
     -
     -
     - 0.99 to 1.01
   * - VM lowest (V)
     - 0.293
     - 0.306
     - 0.280
     - 0.207
     - 0.378
     - at least 0
   * - VM highest (V)
     - 1.253
     - 1.288
     - 1.217
     - 1.174
     - 1.332
     - at most 3.3
   * - Vsw (V)
     - 0.709
     - 0.738
     - 0.680
     - 0.629
     - 0.789
     -
   * - dVm, measured kick (V)
     - 0.419
     - 0.434
     - 0.403
     - 0.425
     - 0.413
     -
   * - Vdelay (V)
     - 0.125
     - 0.117
     - 0.133
     - 0.120
     - 0.130
     -
   * - supply at 4 pA (nA)
     - 1.51
     - 1.34
     - 1.69
     - 1.48
     - 1.57
     - 5 (stretch)
   * - handshake cycles in order
     - 5
     - 4
     - 5
     - 5
     - 5
     - at least 3

The bounding box is 24.26 x 19.77 um, 479.6 um2, against 625 um2. The photodiode's junction is 17.64 um2, of which 16.92 um2 is open, a fill factor of 3.53 %. With no photocurrent no event came in the rate bench's 220 ms window at any corner, so rate_dark reads 0, which means under about 9 Hz. The first reset came at 72 to 165 us in all 180 mismatch runs of Sign-off S. Load M moved the rate by -0.38 % (tt), -0.31 % (ss) and -0.46 % (ff) for 10 fF added on VM, which the readout's rate-shift budget uses. The measured kick includes the first stage's own coupling onto VM, so Vdelay here is the swing above Vsw that Cfb's step does not account for.

Hand checks
-----------

**Ctot and the rate.** At tt the charge per event is Iph / f = 4 pA / 22.41 Hz = 178.5 fC, and over the measured swing of 0.543 V that is Ctot = 329 fF. Adding up the parts gives about 330 fF: Cm 226.8 fF and Cfb 41.4 fF (the kit's MiM law with its plate growth), 27.4 fF of extracted wiring on VM, about 17 fF of photodiode and 14.5 fF of MN1's gate between 0.7 and 1.26 V (a 1 MHz AC probe of each device at tt), and a few femtofarads of MP1's gate and MLR's drain. These parts were counted on the hand sizing's layout, whose VM wiring and devices on VM are the same. dVm by hand is then 3.3 V * 41.4 fF / 330 fF = 0.41 V against the 0.42 V measured.

**Supply current.** This check was made on the hand sizing, where ML was a copy of the bias diode's 0.42/16 um unit. The limiter carries the bias diode's 10 nA divided by its ten copies, 1.0 nA, while MN1 holds N1 low, which is the whole period but the event and the reset, about 55 us of 46 ms. By hand that is 1.0 nA, against the 1.43 nA measured at tt in Sign-off T, a ratio of 1.43. The rest is the second inverter's crossover: Split X gave 1.035 nA in ML, 0.360 nA in MP2 and 0.024 nA in the other devices at tt. The sized ML is 0.74 um wide, and the kit's pfet carries a little more current when wider (1.13 nA at 0.42/16 um and 1.60 nA at 4.2/16 um at the same VB in Probe S), so Sign-off S measured 1.51 nA at tt.

**Fill factor.** The junction is 4.2 x 4.2 um = 17.64 um2. The contact row's local interconnect covers a strip 0.17 um wide along 4.16 um of one edge, 0.707 um2, and its tab covers 0.06 x 0.17 um = 0.010 um2 more, so 16.92 um2 is open. Over the 479.6 um2 bounding box that is a fill factor of 3.53 %. A KLayout count of the hand sizing's GDS (junction less every layer from local interconnect to capm over it) gave 16.92 um2 open of 17.64 um2, and the generator draws the photodiode and its contact row the same for every sizing.

**Load on VM.** Adding C to Ctot adds C * Vdelay to Q, and the slower reset ramp lowers Vdelay by about n UT * C / Ctot, so d ln f is about -C (Vdelay - n UT) / Q. With n UT near 40 mV that is -10 fF * 0.097 V / 182.5 fC = -0.53 % at tt, against -0.42 % in Load L, on the hand sizing. On the sized pixel the same sum gives -10 fF * 0.085 V / 178.5 fC = -0.48 %, against -0.38 % in Load M.

Proportionality
---------------

The linearity testbench holds the pixel with the rate bench's periphery and bias, and runs the rate bench's stop chain at 1, 2, 4, 10, 20, 40 and 100 pA in one ngspice process. Each current is set with ``alterparam`` and ``reset``, runs two whole periods after the first reset and writes a file of its own. The window is the rate bench's, 220 ms from 4 pA up and 220 ms x 4 pA / Iph below, so it is 880 ms at 1 pA, where the first reset and two periods take 345 ms at tt.

``python3 -m arkmatch.waves linearity`` reads the rate r at each photocurrent I as the rate bench does, from the first two falls of VAP after the first reset. It fits the line through the origin by least squares, k = sum(r I) / sum(I^2), and prints ``prop_err_pct``, the largest of ``|r / I - k| / k`` over the seven currents, in percent. The row proportionality holds it to 5 % as a stretch goal. A missing current, a file that can't be read, or a current with fewer than two events fails the post script with the file named, and no figure is printed. Note that the fit weights each current by I^2, so the 100 pA point all but sets k, and the largest deviation can't fall there.

.. list-table:: Rates of Lin A
   :header-rows: 1

   * - Photocurrent (pA)
     - tt (Hz)
     - ss (Hz)
     - ff (Hz)
     - rate / Iph at tt (Hz/pA)
   * - 1
     - 5.794
     - 5.099
     - 6.620
     - 5.794
   * - 2
     - 11.35
     - 9.985
     - 12.97
     - 5.673
   * - 4
     - 22.41
     - 19.72
     - 25.62
     - 5.604
   * - 10
     - 55.37
     - 48.70
     - 63.30
     - 5.537
   * - 20
     - 109.6
     - 96.35
     - 125.4
     - 5.481
   * - 40
     - 215.9
     - 189.6
     - 247.2
     - 5.398
   * - 100
     - 519.7
     - 454.7
     - 596.5
     - 5.197
   * - k (Hz/pA)
     - 5.236
     - 4.585
     - 6.007
     -
   * - prop_err_pct (%)
     - 10.65
     - 11.21
     - 10.21
     - limit 5 (stretch)

The rate per picoampere falls steadily with the photocurrent at every corner, by 10.3 % from 1 to 100 pA at tt, so the largest deviation is at 1 pA at every corner, and the row misses its stretch limit by about a factor of two. The rates at 4 pA are those of the rate bench (Figures). These figures are on the pixel before the dark-current remedy, a compensating junction mirror on VM that is being added to the pixel, and they must be rerun on that pixel.

One run of the bench, seven currents at tt, took 13.95 s of processor time on one thread (Lin T). Lin A's three corners took 46 s of processor time in all, on a machine shared with other runs. Lin A has no mismatch samples, and the bench was not run at sf or fs.

**Two points by hand.** Rate H read 5.79385725 Hz at 1 pA and 519.669233 Hz at 100 pA, which are Lin A's rates at tt to all nine printed digits, so rate / Iph is 5.7939 and 5.1967 Hz/pA in both. The two points alone give k = (5.7939 x 1 + 519.67 x 100) / (1 + 100^2) = 5.1968 Hz/pA, and a deviation at 1 pA of 5.7939 / 5.1968 - 1 = 11.49 % (and -0.001 % at 100 pA). Lin A's seven points give the higher k of 5.2361 Hz/pA, because every current between lies above the line through 100 pA, so its figure at 1 pA is the lower 10.65 %.

Numerical floor
---------------

.. list-table::
   :header-rows: 1

   * - Run
     - Pixel and bench
     - Null runs
     - Floor (sigma/mean)
     - Smallest measured sigma/mean
     - Time per run
   * - Floor A
     - plain first inverter, reltol 1e-5, 100 us step limit
     - 15
     - 0.0056 %
     - 0.19 % (commit 38730d4)
     - 2.1 to 3.3 s
   * - Floor B
     - the hand sizing, abstol 1e-15, trtol 1, 300 us step limit, stop at the third rise
     - 16
     - 0.00009 %
     - 0.713 % (Sign-off T)
     - 1.9 to 2.7 s, mean 2.2 s
   * - Floor C
     - the sized pixel, the same bench
     - 16
     - 0.00008 %
     - 0.658 % (CI)
     - 1.99 to 2.54 s, mean 2.29 s

Floor A was measured with the same tool, so its null runs differ from the architecture's 16 runs (0.075 %) in the gates chosen, and it found a floor 13 times lower. On the schematic of this pixel, Probe S gave 13 % with ngspice's default abstol and trtol, 0.0008 % with abstol 1e-15, 0.02 % with the stop at the third rise but default trtol, and 0.00001 % with trtol 1 as well, which is why the bench keeps all three. The machine was shared with other runs during every floor, so the times are upper bounds for one thread. The means of 2.2 and 2.29 s are a little over the 2 s a run that the budget allows.

The hot end
-----------

The photodiode's reverse current grows about 350 times from 27 C to 85 C, the hot end of the pixel's range. At 85 C it discharges VM with about 14.2 pA (Hot C), more than the 4 pA of the nominal light, so every cell fires too fast at every corner (Hot A). VM stays inside the rails (Hot B). The rows rate_hot, rate_hot_b and rate_hot_c stand open until the dark-current remedy is built.

The dark bench holds VM at 1.0 V with a voltage source, leaves the acknowledges idle, runs an operating point and prints ivm_fa, the net current in fA that the cell's junctions and devices drive into VM. A negative figure discharges VM, as light does. The rows junction_vm, junction_vm_b and junction_vm_c print it at 27 and 85 C and gate nothing.

Runs named here, all on the extracted cells of commit c26e9bf, before the remedy:

* **Hot A** is ``signoff sim signoff/pixel.toml rate rate_b rate_c --corner tt,ss,ff --samples 0 --at temp=85 --at iph=4p,0``.
* **Hot B** is ``signoff sim signoff/pixel.toml reset reset_b reset_c --corner tt,ss,ff --samples 0 --at temp=85``.
* **Hot C** is ``signoff sim signoff/pixel.toml dark dark_b dark_c --corner tt,ss,ff --samples 0 --at temp=27,85``.
* **Cold D** is ``signoff sim signoff/pixel.toml dark --corner tt --samples 0 --at temp=-40``.
* **Junction P** is a set of ngspice probes of the pixel's dark deck at tt from Hot C and Cold D, run by hand: with D1 or MLR left out of the extracted pixel, with gmin at 1e-15 or 1e-18 S, and of D1's junction alone with 1.0 V across it at -40, 27, 30 and 85 C. It is not sign-off.

.. list-table::
   :header-rows: 1

   * - Figure
     - Cell
     - tt
     - ss
     - ff
     - Limit
     - Run
   * - rate at 4 pA, 85 C (Hz)
     - pixel
     - 96.79
     - 85.22
     - 110.55
     - 10 to 60
     - Hot A
   * - rate at 4 pA, 85 C (Hz)
     - pixel_b
     - 92.07
     - 81.32
     - 104.76
     - 10 to 60
     - Hot A
   * - rate at 4 pA, 85 C (Hz)
     - pixel_c
     - 96.55
     - 85.24
     - 110.13
     - 10 to 60
     - Hot A
   * - rate with no light, 85 C (Hz)
     - pixel
     - 75.70
     - 66.66
     - 86.45
     - -
     - Hot A
   * - rate with no light, 85 C (Hz)
     - pixel_b
     - 71.92
     - 63.53
     - 81.82
     - -
     - Hot A
   * - rate with no light, 85 C (Hz)
     - pixel_c
     - 75.44
     - 66.61
     - 86.04
     - -
     - Hot A
   * - supply at 4 pA, 85 C (nA)
     - pixel
     - 2.59
     - 2.31
     - 2.89
     - 5 (stretch)
     - Hot A
   * - supply at 4 pA, 85 C (nA)
     - pixel_b
     - 2.94
     - 2.60
     - 3.31
     - 5 (stretch)
     - Hot A
   * - supply at 4 pA, 85 C (nA)
     - pixel_c
     - 2.96
     - 2.74
     - 3.21
     - 5 (stretch)
     - Hot A
   * - VM highest, 85 C (V)
     - pixel
     - 1.178
     - 1.213
     - 1.142
     - at most 3.3
     - Hot B
   * - VM highest, 85 C (V)
     - pixel_b
     - 1.244
     - 1.275
     - 1.212
     - at most 3.3
     - Hot B
   * - VM highest, 85 C (V)
     - pixel_c
     - 1.215
     - 1.253
     - 1.175
     - at most 3.3
     - Hot B
   * - VM lowest, 85 C (V)
     - pixel
     - 0.204
     - 0.215
     - 0.192
     - at least 0
     - Hot B
   * - VM lowest, 85 C (V)
     - pixel_b
     - 0.242
     - 0.252
     - 0.232
     - at least 0
     - Hot B
   * - VM lowest, 85 C (V)
     - pixel_c
     - 0.241
     - 0.258
     - 0.225
     - at least 0
     - Hot B
   * - ivm_fa, 27 C (fA)
     - pixel
     - -40.30
     - -40.31
     - -40.26
     - none (stretch)
     - Hot C
   * - ivm_fa, 27 C (fA)
     - pixel_b
     - -40.30
     - -40.31
     - -40.27
     - none (stretch)
     - Hot C
   * - ivm_fa, 27 C (fA)
     - pixel_c
     - -40.30
     - -40.31
     - -40.27
     - none (stretch)
     - Hot C
   * - ivm_fa, 85 C (fA)
     - pixel
     - -14171
     - -14174
     - -14165
     - none (stretch)
     - Hot C
   * - ivm_fa, 85 C (fA)
     - pixel_b
     - -14171
     - -14174
     - -14165
     - none (stretch)
     - Hot C
   * - ivm_fa, 85 C (fA)
     - pixel_c
     - -14171
     - -14174
     - -14165
     - none (stretch)
     - Hot C

The three cells draw the same current from VM, because D1, MLR and the gates of MN1 and MP1 are the same in every sizing. The process corner moves ivm_fa by 0.12 % at most. Hot A's rate_ratio and rate_dev compare each rate with the prediction at 27 C, so they mean nothing at 85 C. Handshake, Monte Carlo, the sf and fs corners and the readout were not run at 85 C.

The two rates of Hot A agree with Hot C. At tt the 4 pA adds 21.09 Hz to the pixel's rate, so each event takes 4 pA / 21.09 Hz = 189.7 fC at 85 C. The dark rate of 75.70 Hz then needs 14.4 pA of leakage, against the 14.17 pA that Hot C reads with VM at 1.0 V.

A dark run takes 0.36 to 0.45 s of one core, most of it spent reading the kit's models, and a rate run at 85 C, tt and 4 pA takes 2.46 to 2.59 s. Both were timed on a shared machine, so they are upper bounds.

**Junction current by hand.** The kit's ``diode_pw2nd_05v5`` gives js = 2.75e-15 A/um2 and jsw = 6e-16 A/um at tref = 30 C, with n = 1.2928, eg = 1.05 eV and xti = 2. D1's 17.64 um2 and 16.8 um then give 48.51 fA + 10.08 fA = 58.59 fA at 30 C. The diode law scales this by (T/Tref)^(xti/n) * exp((T/Tref - 1) * eg / (n * kT/q)), which is 0.9847 * 0.7329 at 27 C, so D1 carries 42.28 fA. At 1.0 V of reverse bias the forward term is negligible. Adding the solver's gmin of 1e-15 S across D1 gives 43.3 fA out of VM, against the 40.30 fA of Hot C at tt, 7 % more. The difference is what else leaks. MLR's drain junction to its n-well on VDD has 2.3 V across it and drives 2.32 fA into VM, almost all of it gmin (0.018 fA with gmin at 1e-18 S in Junction P). The gates of MN1 and MP1 carry nothing measurable. The rest, 0.66 fA, lies in the junction itself, since D1 alone read 41.62 fA in Junction P, 1.6 % under the hand figure.

Note that gmin makes ivm_fa good to a few femtoamperes only. Cold D's +1.30 fA at -40 C is gmin alone (-1.0 fA across D1 and +2.3 fA across MLR's drain junction), and Junction P read -0.0013 fA for the whole cell at -40 C with gmin at 1e-18 S. At 85 C gmin is negligible. There D1 alone read 14.18 pA in Junction P, and MLR's drain junction drove 6.85 fA back into VM, under a thousandth of that. The hand law above gives only 8.98 pA at 85 C, although D1 alone read exactly 58.59 fA at 30 C in Junction P, so ngspice reads the area, the perimeter and tref as given and differs in the temperature law. The cause of that difference was not found. Use the simulated figure, not the hand law, when you size a remedy for the hot end.

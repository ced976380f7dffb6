Event pixel
===========

The pixel integrates its photocurrent on VM and fires when VM falls through the switching threshold Vsw of a current-limited first stage. Cfb then kicks VM down by dVm, the address-event handshake runs, and the reset source charges VM back up through MLR until the first stage switches back. Cfb kicks VM up by dVm again, so each period removes

    Q = Cfb * VDD + Ctot * Vdelay

from VM, where Vdelay is the reset's overshoot past Vsw, and the rate is f = Iph / Q. The README gives the ports and the set-up. This page gives the sizing, the figures of the signed-off pixel and the checks of those figures by hand.

Runs named below:

* **CI-07fe8ce** is ``.ci/run`` on a clean clone of commit 07fe8ce with an empty HOME: ``make test``, so sign-off at tt, ss and ff with 60 mismatch samples, on the pixel with the dark-current mirror and the sizes of ``arkmatch size`` for it.
* **CI-4d8652b** is the same on commit 4d8652b, where pixel_c's island stands 0.095 um further right and its ML is 0.42/8.85 um (Dark-current mirror below).
* **Hot M**, **Hot N** and **Hot O** are ``signoff sim signoff/pixel.toml`` of ``rate rate_b rate_c`` (``--at temp=85 --at iph=4p,1p,0``), ``reset reset_b reset_c`` (``--at temp=85``) and ``dark dark_b dark_c`` (``--at temp=-40,27,85``) at tt, ss and ff with no mismatch samples, on the extracted cells of commit 07fe8ce.
* **Hot P** is ``signoff sim signoff/pixel.toml rate --corner tt --at temp=85`` with sign-off's 60 mismatch samples, on the pixel of commit 5b4d141, before the mirror.
* **Hot S** is ``signoff sim signoff/pixel.toml rate --corner tt --at temp=85`` with sign-off's 60 mismatch samples, on the same pixel.
* **Probe K0** to **Probe K5** are probes made while choosing the remedy, outside sign-off: K0 an operating point of single junctions at 27 and 85 C, K1 and K2 the rate bench on the schematic view with a ``diode_pd2nw_05v5`` on VM, K3 operating points of the schematic view with the mirror, K4 a mirror of two pfets at widths of 0.42 to 2 um and the dark bench's devices at ss and 85 C, and K5 a sweep of MK1's gate voltage for its subthreshold slope at tt and 27 C.
* **Alone MK2** is ``python -m arkmatch alone --cell pixel --device mk2 --corner tt --samples 100``, seeds 1 to 100, on the same pixel.
* **Rate J** is ``signoff sim signoff/pixel.toml rate --corner tt --samples 0 --at iph=1p,100p`` on the same pixel.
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
   * - D2
     - 3.6 x 3.6
     - the dark-current mirror's reference, ``diode_pw2nd_05v5`` under a metal1 plate, cathode on RK
   * - MK1, MK2
     - 0.7/2
     - the dark-current mirror, MK1 diode-connected on RK and MK2 from VDD into VM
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
     - 0.82/16
     - limiter in series with MP1, about 1 nA from VB; width from ``arkmatch size``
   * - MRB
     - 1.62/8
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

All figures in this section are on the extracted pixel before the dark-current mirror, with ML at 0.74/16 um and MRB at 1.47/8 um, from Sign-off S, and from Corners F at sf and fs. The figures of the pixel with the mirror are in Dark-current mirror below.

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

.. list-table:: Rates of CI-07fe8ce, with Lin A's before the mirror
   :header-rows: 1

   * - Photocurrent (pA)
     - tt (Hz)
     - ss (Hz)
     - ff (Hz)
     - rate / Iph at tt (Hz/pA)
     - before the mirror, tt (Hz/pA)
   * - 1
     - 5.547
     - 4.886
     - 6.347
     - 5.547
     - 5.794
   * - 2
     - 11.12
     - 9.781
     - 12.72
     - 5.558
     - 5.673
   * - 4
     - 22.22
     - 19.54
     - 25.43
     - 5.556
     - 5.604
   * - 10
     - 55.32
     - 48.61
     - 63.31
     - 5.532
     - 5.537
   * - 20
     - 109.7
     - 96.37
     - 125.7
     - 5.487
     - 5.481
   * - 40
     - 216.4
     - 189.8
     - 248.0
     - 5.410
     - 5.398
   * - 100
     - 521.2
     - 455.4
     - 599.1
     - 5.212
     - 5.197
   * - k (Hz/pA)
     - 5.250
     - 4.599
     - 6.035
     - 
     - 5.236
   * - prop_err_pct (%)
     - 5.85
     - 6.53
     - 5.42
     - limit 5 (stretch)
     - 10.65

The mirror took the photodiode's 40 fA of dark current off the 1 pA point, where it had added 4 %, so prop_err_pct fell from 10.2 to 11.2 % (Lin A) to 5.4 to 6.5 % (CI-07fe8ce). The row still misses its 5 % stretch limit at every corner, and is printed as missed, because the rate per picoampere still falls by 6 % from 2 to 100 pA. At 100 pA the period is 1.9 ms, and the reset of about 55 us (Sizing), during which VM does not integrate, is 3 % of it. That estimate accounts for about half of the fall, and the rest was not traced. With the dark current gone, the largest deviation is at 2 pA at tt and ff, no longer at 1 pA.

One run of the bench, seven currents at tt, took 13.95 s of processor time on one thread on the pixel before the mirror (Lin T). Neither run has mismatch samples, and the bench was not run at sf or fs.

**Two points by hand.** Rate H read 5.79385725 Hz at 1 pA and 519.669233 Hz at 100 pA before the mirror, Lin A's rates at tt to all nine printed digits. On the pixel with the mirror, Rate J read 5.5471 Hz at 1 pA and 521.2 Hz at 100 pA, CI-07fe8ce's linearity rates at tt to the printed digits. The two points alone give k = (5.5471 x 1 + 521.20 x 100) / (1 + 100^2) = 5.2120 Hz/pA and a deviation at 1 pA of 5.5471 / 5.2120 - 1 = 6.43 %. The seven points give the higher k of 5.2504 Hz/pA, because every current between lies above the line through 100 pA, so the bench's figure at 1 pA is the lower 5.65 %, and its largest, 5.85 %, falls at 2 pA.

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

Dark-current mirror
-------------------

The photodiode's reverse current discharges VM as light does, and it grows about 350 times from 27 C to 85 C (The hot end, below). The mirror cancels it with a current of the opposite sign that follows the same law. D2 is a second ``diode_pw2nd_05v5`` junction, with its anode on VSS like D1's, under a metal1 plate tied to the island's VSS ring so that no light reaches it. MK1, diode-connected from VDD, supplies D2's leakage and sets the gate node RK, and MK2 copies that current from VDD into VM. Both junctions are the kit's same model, so the compensation tracks the photodiode over temperature and process, and no corner moves either junction's current by more than 0.12 % (Hot C).

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - D2
     - 3.6 x 3.6
     - MK2 carries about 1.2 times MK1's current, because its drain sits 2 V lower, so D2 leaks 0.76 times as much as D1 and the rest still discharges VM at every corner
   * - MK1, MK2
     - 0.7/2
     - MLR's length, so that both stack in MLR's column of the island. 1 um is too wide for the 625 um2 bounding box, and at 0.8 um the kit's model bin at ss gives MK2 an impact-ionization current of 1.4 times its drain current, which doubled the mirror's gain (Probe K4)

The layout draws MK2 and MK1 over MLR in its column, with their rings and wells joined to MLR's, and D2 over the photodiode in the same p-well. The VSS ring of the island still closes around every diffusion of VM, now D1, MLR's drain and MK2's drain (``make layout-check``). The bounding box grew from 24.26 x 19.77 um to 24.26 x 25.39 um, 616.0 um2, so the fill factor fell from 3.53 % to 2.75 %. pixel_b is 682.7 um2 and pixel_c 585.8 um2, and the 625 um2 row holds the pixel alone.

The island's VSS ring keeps 0.18 um from the thick-oxide marker round the logic row's rings (hvdifftap.23). Sign-off's DRC does not check that rule, and ``make layout-check`` holds every cell to it. In pixel_c, whose logic row ends furthest right, the rule sets the island's left edge, which the 0.27 um tap spacing alone would put 0.095 um further left. ``arkmatch size`` chooses ML 0.42/8.85 um for pixel_c as drawn now. pixel_c's figures in this section from CI-07fe8ce and Hot M to Hot O are of the earlier drawing, with ML at 0.42/8.86 um. In CI-4d8652b every row of pixel_c is met. Its rate at 4 pA reads 22.06, 19.49 and 25.17 Hz at tt, ss and ff, against 22.07, 19.50 and 25.17 Hz before, and its rate_hot, VM and junction_vm rows moved by one in the last digit printed here at most. The points at 1 pA and with no light of Hot M and the -40 C point of Hot O were not run again for pixel_c. Magic now extracts pixel_c's devices in another order (ML is X15, not X12), so sign-off's fixed seeds give each device other draws. Sigma of rate_dev then reads 0.946, 0.951 and 0.939, and the mean of rate_ratio 0.9955, 0.9958 and 0.9953, a change of about one standard error of the difference between two 60-sample draws.

**Every row after the change.** CI-07fe8ce ran every row of the three cells at 27 C on the pixel with the mirror and the new sizes. All are met:

.. list-table::
   :header-rows: 1

   * - Figure
     - Cell
     - tt
     - ss
     - ff
     - Limit
   * - rate at 4 pA (Hz)
     - pixel / b / c
     - 22.22 / 21.32 / 22.07
     - 19.54 / 18.80 / 19.50
     - 25.43 / 24.31 / 25.17
     - 10 to 60
   * - rate at 3 pA (Hz)
     - pixel
     - 16.67
     - 14.67
     - 19.08
     - 10 to 60 (stretch)
   * - sigma/mean, 60 samples (%)
     - pixel
     - 0.833
     - 0.804
     - 0.853
     - 2
   * - fpn_pred (%)
     - pixel
     - 0.725
     - 0.700
     - 0.747
     - 2
   * - sigma of rate_dev, 60 samples
     - pixel / b / c
     - 1.149 / 1.176 / 1.054
     - 1.148 / 1.175 / 1.059
     - 1.144 / 1.165 / 1.045
     - 0.8 to 1.3333
   * - mean of rate_ratio, 60 samples
     - pixel / b / c
     - 1.0008 / 1.0001 / 0.9989
     - 1.0007 / 1.0001 / 0.9990
     - 1.0008 / 1.0002 / 0.9989
     - 0.99 to 1.01
   * - VM lowest (V)
     - pixel / b / c
     - 0.296 / 0.308 / 0.328
     - 0.308 / 0.318 / 0.346
     - 0.284 / 0.297 / 0.311
     - at least 0
   * - VM highest (V)
     - pixel / b / c
     - 1.253 / 1.285 / 1.285
     - 1.288 / 1.318 / 1.323
     - 1.217 / 1.253 / 1.246
     - at most 3.3
   * - supply at 4 pA (nA)
     - pixel
     - 1.55
     - 1.36
     - 1.75
     - 5 (stretch)
   * - handshake cycles in order
     - pixel
     - 5
     - 4
     - 5
     - at least 3
   * - rate with no light (Hz)
     - pixel
     - 0
     - 0
     - 0
     - no limit (stretch)

The sigma/mean of 60 samples rose from 0.66 to 0.72 % to 0.80 to 0.85 %, of which the mirror's own mismatch is the larger part, and sigma of rate_dev rose with it, because the budget's share for the mirror is low by about a quarter (below). The bounding box of the pixel is 616.0 um2 against the 625 um2 of pixel_area.

**Why a mirror, not a junction to VDD.** The plan was a ``diode_pd2nw_05v5`` junction from VM to an n-well on VDD. The kit's diode model carries a series resistance of a few times 1e-11 Ohm on its anode side, which here is VM. Its conductance of about 1e10 S then sits beside the few times 1e-7 S of VM's capacitance over a time step, so the solver can't resolve VM's own equation (R20 of the design review). Two attempts confirmed it, both on the schematic view at tt and 85 C with a 4 x 4 um ``diode_pd2nw_05v5`` from VM to VDD:

* Probe K1, the rate bench under sign-off's options, made no progress past the first events in 11 minutes of processor time per run and was stopped.
* Probe K2, the same deck with ngspice's KLU solver, reached 17.7 us of simulated time in 180 s and was stopped.

A pfet's drain junction has no inner node, but the thick-oxide pfet's model gives it about 200 times less sidewall current than ``diode_pd2nw_05v5``: a 10 um wide drain and source carried 0.13 pA at 85 C (Probe K0), so 14 pA would need several hundred um2. The mirror keeps every kit junction with its anode on VSS, the safe case, and MK2's drain, which the MOS model computes without an inner node, is the only new device on VM.

**Cost in mismatch.** MK1 and MK2 work in deep subthreshold, so a threshold difference between them moves the copied current by exp(dVth / (n UT)). At 27 C the copied current is about 1 % of the 4 pA, and arkmatch's budget gives each of MK1 and MK2 a share of 0.17 to 0.18 % at tt, ss and ff, with d ln f / dVth of +0.174 /V for MK2 and -0.172 /V for MK1 at tt. The two together carry 10.1 to 13.6 % of the pixel's variance, 27.3 to 34.0 % of pixel_b's and 2.2 to 3.5 % of pixel_c's (CI-07fe8ce). ``arkmatch size`` widened ML and MRB to make up for it in the pixel (0.82/16 and 1.62/8 um against 0.74/16 and 1.47/8 um), but the devices it does not size now give 0.253 % alone, so pixel_b's earlier target of 0.38 % is out of reach and pixel_b is sized for 0.46 % (``doc/sizing.rst``).

By hand, MK2's sensitivity is the copied current over n UT and the photocurrent. At the dark bench's operating point at tt and 27 C, MK2 carries 42.4 fA and MK1 34.1 fA, the mirror's gain being 1.24 (Hot O), and MK1's gate sweep gives n = 1.80 (Probe K5). That makes d ln f / dVth = 42.4 fA / (1.80 * 25.9 mV * 4 pA) = 0.228 /V for MK2, 31 % more than the budget's 0.174 /V. A Monte Carlo with MK2 alone varying measured 0.231 % against the budget's share of 0.182 %, 1.27 times (95 % interval 1.11 to 1.47, Alone MK2), which agrees with the hand figure and not with the budget. The budget's sensitivity for the mirror is therefore low by about a quarter, and the cause was not found. It is why the Monte Carlo over the prediction rose from 0.966 to 1.14 to 1.15 for the pixel and to 1.16 to 1.18 for pixel_b, whose mirror carries the largest part of the variance, still inside the 0.8 to 1.3333 of fpn_prediction (CI-07fe8ce).

Note that the same mismatch sets the pixel-to-pixel spread of the dark current at 85 C. There MK2 copies about 14 pA, and by hand the mirror's ratio spreads by sqrt(2) * 10.5 mV / (1.80 * 30.9 mV), about 27 % for one sigma, so the net dark current of single pixels spreads by about 4 pA at the hot end, as much as the light. Hot S measured it at tt: over 60 samples at 85 C the rate at 4 pA spread from 0 to 56.7 Hz, a sigma of 17 Hz and a sigma/mean of 72.6 %, where the pixel without the mirror read 0.67 % around 97 Hz (Hot P). No row holds the spread at 85 C, since fpn_4pa is specified at 27 C, but the mirror meets the hot-end rows only on average. Larger mirror transistors are the remedy, and the 625 um2 bounding box leaves no room for them.

The hot end
-----------

The photodiode's reverse current grows about 350 times from 27 C to 85 C, the hot end of the pixel's range. At 85 C it discharges VM with about 14.2 pA (Hot C), more than the 4 pA of the nominal light. Without the dark-current mirror every cell fired too fast at every corner (Hot A), while VM stayed inside the rails (Hot B). With the mirror and no mismatch, every cell holds rate_hot and its VM rows at tt, ss and ff (Hot M, Hot N). Over mismatch some pixels give no events at 4 pA and 85 C (Hot S, in the note under Cost in mismatch). The planted fault no_compensation, which draws the pixel without the mirror, fails rate_hot.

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

With the dark-current mirror, on the extracted cells of commit 07fe8ce:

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
     - 20.73
     - 20.62
     - 25.84
     - 10 to 60
     - Hot M
   * - 
     - pixel_b
     - 20.17
     - 20.01
     - 24.79
     - 10 to 60
     - Hot M
   * - 
     - pixel_c
     - 20.90
     - 20.81
     - 25.77
     - 10 to 60
     - Hot M
   * - rate at 1 pA, 85 C (Hz)
     - pixel / b / c
     - 3.86 / 4.17 / 4.24
     - 6.16 / 6.21 / 6.44
     - 7.19 / 7.12 / 7.31
     - -
     - Hot M
   * - rate with no light, 85 C (Hz)
     - all three
     - 0
     - 0
     - 0
     - -
     - Hot M
   * - VM highest, 85 C (V)
     - pixel / b / c
     - 1.180 / 1.235 / 1.212
     - 1.214 / 1.267 / 1.250
     - 1.144 / 1.203 / 1.173
     - at most 3.3
     - Hot N
   * - VM lowest, 85 C (V)
     - pixel / b / c
     - 0.215 / 0.245 / 0.243
     - 0.225 / 0.254 / 0.260
     - 0.203 / 0.234 / 0.227
     - at least 0
     - Hot N
   * - ivm_fa, 27 C (fA)
     - all three
     - +6.30
     - +4.75
     - +5.73
     - stretch
     - Hot O
   * - ivm_fa, 85 C (fA)
     - all three
     - -88.0
     - -498.4
     - -359.7
     - stretch
     - Hot O

The net current into VM at 85 C fell from -14.17 pA to -0.09 to -0.50 pA, 2 to 12 % of the 4 pA, and it still discharges VM as light does, so no dark event arrives in the rate bench's 220 ms window and the 1 pA point still fires. At 27 C the mirror turns -40.3 fA into +4.7 to +6.3 fA, of which about 3 fA is gmin across the drain junctions of MLR and MK2. The rate at 4 pA and 85 C is 7 % under the rate at 27 C at tt, mostly because the reset overshoots further: Vdelay is 0.147 V at 85 C (Hot N) against 0.125 V at 27 C before the mirror (Figures). At ff, -40 C the dark bench's operating point finds no solution, before the mirror as after it, and its post script now fails the run instead of printing the solver's last guess (about 8e7 fA). The rows print 27 C and 85 C only.

The two rates of Hot A agree with Hot C. At tt the 4 pA adds 21.09 Hz to the pixel's rate, so each event takes 4 pA / 21.09 Hz = 189.7 fC at 85 C. The dark rate of 75.70 Hz then needs 14.4 pA of leakage, against the 14.17 pA that Hot C reads with VM at 1.0 V.

A dark run takes 0.36 to 0.45 s of one core, most of it spent reading the kit's models, and a rate run at 85 C, tt and 4 pA takes 2.46 to 2.59 s. Both were timed on a shared machine, so they are upper bounds.

**Junction current by hand.** The kit's ``diode_pw2nd_05v5`` gives js = 2.75e-15 A/um2 and jsw = 6e-16 A/um at tref = 30 C, with n = 1.2928, eg = 1.05 eV and xti = 2. D1's 17.64 um2 and 16.8 um then give 48.51 fA + 10.08 fA = 58.59 fA at 30 C. The diode law scales this by (T/Tref)^(xti/n) * exp((T/Tref - 1) * eg / (n * kT/q)), which is 0.9847 * 0.7329 at 27 C, so D1 carries 42.28 fA. At 1.0 V of reverse bias the forward term is negligible. Adding the solver's gmin of 1e-15 S across D1 gives 43.3 fA out of VM, against the 40.30 fA of Hot C at tt, 7 % more. The difference is what else leaks. MLR's drain junction to its n-well on VDD has 2.3 V across it and drives 2.32 fA into VM, almost all of it gmin (0.018 fA with gmin at 1e-18 S in Junction P). The gates of MN1 and MP1 carry nothing measurable. The rest, 0.66 fA, lies in the junction itself, since D1 alone read 41.62 fA in Junction P, 1.6 % under the hand figure.

Note that gmin makes ivm_fa good to a few femtoamperes only. Cold D's +1.30 fA at -40 C is gmin alone (-1.0 fA across D1 and +2.3 fA across MLR's drain junction), and Junction P read -0.0013 fA for the whole cell at -40 C with gmin at 1e-18 S. At 85 C gmin is negligible. There D1 alone read 14.18 pA in Junction P, and MLR's drain junction drove 6.85 fA back into VM, under a thousandth of that. The hand law above gives only 8.98 pA at 85 C, although D1 alone read exactly 58.59 fA at 30 C in Junction P, so ngspice reads the area, the perimeter and tref as given and differs in the temperature law. The cause of that difference was not found. Use the simulated figure, not the hand law, when you size a remedy for the hot end.

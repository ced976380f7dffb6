Event pixel
===========

The pixel integrates its photocurrent on VM and fires when VM falls through the switching threshold Vsw of a current-limited first stage. Cfb then kicks VM down by dVm, the address-event handshake runs, and the reset source charges VM back up through MLR until the first stage switches back. Cfb kicks VM up by dVm again, so each period removes

    Q = Cfb * VDD + Ctot * Vdelay

from VM, where Vdelay is the reset's overshoot past Vsw, and the rate is f = Iph / Q. The README gives the ports and the set-up. This page gives the sizing, the figures of the signed-off pixel and the checks of those figures by hand.

Runs named below:

* **Sign-off T** is ``make test`` on the working tree that became commit 7eb65a0: ``signoff run signoff/pixel.toml`` on the extracted pixel at tt, ss and ff, 60 mismatch samples at each corner, then the null-run floor.
* **Sign-off R** is the same on an earlier state of the work, with MP2 at 0.42/2 um, MN2 at 1/0.5 um and the first layout of the current-limited pixel.
* **Sign-off P** is the same with arkmatch's predictions and the rows that judge them (P in the table), on the working tree of the budget's commit. Its other figures equal Sign-off T's. ``doc/budget.rst`` gives the budget behind them.
* **Corners E** is ``signoff sim`` of the rate, reset and handshake benches on the extracted pixel with a scratch configuration that adds the sf and fs corners (27 C, 3.3 V) and a sigma/mean row over 60 samples at those two corners.
* **Load L** is ``signoff sim signoff/pixel.toml rate --samples 0 --at cvm=10f``: the rate bench with 10 fF more on VM.
* **Probe S** is a set of schematic probes made while sizing: ngspice decks of the pixel with the benches' periphery and bias, written by a script outside the project, with a series gate source on each transistor for the sensitivities, and a 0 V source in each supply branch to split the current. They are not sign-off.
* **Split X** is the rate bench at tt on the extracted pixel with a 0 V source in each transistor's VDD connection, over one period. It is not sign-off.
* **Floor A** and **Floor B** are ``python -m arkmatch.floor`` at tt: A on the pixel of commit 38730d4 (the plain first inverter) with that commit's rate bench, B on this pixel and bench, both extracted.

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
     - 0.42/16
     - limiter in series with MP1, about 1 nA from VB
   * - MRB
     - 4.2/8
     - reset source from VB, about 3 nA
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

With the limiter, Vdelay follows the thresholds of ML and MRB, which set the ratio of the reset current to the first stage's current. Probe S gave d ln f / dVth of -1.1 to -1.4 /V for ML and +1.2 to +1.6 /V for MRB, and under 0.02 /V for every other transistor. ML at 0.42/16 um and MRB at 4.2/8 um put sigma/mean at 0.71 to 0.82 % over the five corners, under the 1 % that this pixel keeps so that the other sizings have room.

Vsw sits where MN1 carries the limiter's current. At 0.42/4 um that was 0.54 V at sf, which left 0.10 V under VM's trough. MN1 at 0.42/16 um raised Vsw by about 90 mV, and the trough is now at least 0.21 V at every corner (Corners E).

Figures
-------

All figures are on the extracted pixel, from Sign-off T unless another run is named.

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
     - 21.92
     - 19.49
     - 24.80
     - 22.37 (E)
     - 21.47 (E)
     - 10 to 60
   * - rate at 3 pA (Hz)
     - 16.51
     - 14.68
     - 18.68
     - 16.85 (E)
     - 16.18 (E)
     - 10 to 60 (stretch)
   * - sigma/mean, 60 samples (%)
     - 0.771
     - 0.713
     - 0.824
     - 0.742 (E)
     - 0.797 (E)
     - 2
   * - fpn_pred, arkmatch's prediction (%)
     - 0.705 (P)
     - 0.652 (P)
     - 0.753 (P)
     -
     -
     - 2
   * - sigma of rate_dev, 60 samples
     - 1.094 (P)
     - 1.092 (P)
     - 1.095 (P)
     -
     -
     - 0.8 to 1.3333
   * - mean of rate_ratio, 60 samples
     - 1.0002 (P)
     - 1.0002 (P)
     - 1.0003 (P)
     -
     -
     - 0.99 to 1.01
   * - VM lowest (V)
     - 0.289
     - 0.307
     - 0.271
     - 0.210 (E)
     - 0.367 (E)
     - at least 0
   * - VM highest (V)
     - 1.261
     - 1.297
     - 1.226
     - 1.182 (E)
     - 1.341 (E)
     - at most 3.3
   * - Vsw (V)
     - 0.706
     - 0.739
     - 0.672
     - 0.633 (E)
     - 0.779 (E)
     -
   * - dVm, measured kick (V)
     - 0.419
     - 0.434
     - 0.403
     - 0.425 (E)
     - 0.413 (E)
     -
   * - Vdelay (V)
     - 0.137
     - 0.123
     - 0.151
     - 0.124 (E)
     - 0.149 (E)
     -
   * - supply at 4 pA (nA)
     - 1.43
     - 1.34
     - 1.53
     - 1.50 (E)
     - 1.36 (E)
     - 5 (stretch)
   * - handshake cycles in order
     - 5
     - 4
     - 5
     - 5 (E)
     - 5 (E)
     - at least 3

The bounding box is 24.26 x 19.45 um, 471.9 um2, against 625 um2. The photodiode's junction is 17.64 um2, of which 16.92 um2 is open, a fill factor of 3.59 %. With no photocurrent no event came in the rate bench's 220 ms window at any corner, so rate_dark reads 0, which means under about 9 Hz. The first reset came at 55 to 125 us in all 180 mismatch runs of Sign-off T. Load L moved the rate by -0.42 % (tt), -0.33 % (ss) and -0.53 % (ff) for 10 fF added on VM, which the readout's rate-shift budget uses. The measured kick includes the first stage's own coupling onto VM, so Vdelay here is the swing above Vsw that Cfb's step does not account for.

Hand checks
-----------

**Ctot and the rate.** At tt the charge per event is Iph / f = 4 pA / 21.92 Hz = 182.5 fC, and over the measured swing of 0.556 V that is Ctot = 328 fF. Adding up the parts gives about 330 fF: Cm 226.8 fF and Cfb 41.4 fF (the kit's MiM law with its plate growth), 27.4 fF of extracted wiring on VM, about 17 fF of photodiode and 14.5 fF of MN1's gate between 0.7 and 1.26 V (a 1 MHz AC probe of each device at tt), and a few femtofarads of MP1's gate and MLR's drain. dVm by hand is then 3.3 V * 41.4 fF / 330 fF = 0.41 V against the 0.42 V measured.

**Supply current.** The limiter carries the bias diode's 10 nA divided by its ten copies, 1.0 nA, while MN1 holds N1 low, which is the whole period but the event and the reset, about 55 us of 46 ms. By hand that is 1.0 nA, against the 1.43 nA measured at tt, a ratio of 1.43. The rest is the second inverter's crossover: Split X gave 1.035 nA in ML, 0.360 nA in MP2 and 0.024 nA in the other devices at tt.

**Fill factor.** The junction is 4.2 x 4.2 um = 17.64 um2. The contact row's local interconnect covers a strip 0.17 um wide along 4.16 um of one edge, 0.707 um2, and its tab covers 0.06 x 0.17 um = 0.010 um2 more, so 16.92 um2 is open. Over the 471.9 um2 bounding box that is a fill factor of 3.59 %. A KLayout count of the GDS (junction less every layer from local interconnect to capm over it) gave 16.92 um2 open of 17.64 um2.

**Load on VM.** Adding C to Ctot adds C * Vdelay to Q, and the slower reset ramp lowers Vdelay by about n UT * C / Ctot, so d ln f is about -C (Vdelay - n UT) / Q. With n UT near 40 mV that is -10 fF * 0.097 V / 182.5 fC = -0.53 % at tt, against -0.42 % in Load L.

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
     - this pixel, abstol 1e-15, trtol 1, 300 us step limit, stop at the third rise
     - 16
     - 0.00009 %
     - 0.713 % (Sign-off T)
     - 1.9 to 2.7 s, mean 2.2 s

Floor A was measured with the same tool, so its null runs differ from the architecture's 16 runs (0.075 %) in the gates chosen, and it found a floor 13 times lower. On the schematic of this pixel, Probe S gave 13 % with ngspice's default abstol and trtol, 0.0008 % with abstol 1e-15, 0.02 % with the stop at the third rise but default trtol, and 0.00001 % with trtol 1 as well, which is why the bench keeps all three. The machine was shared with other runs during both floors, so the times are upper bounds for one thread. Floor B's mean of 2.2 s is a little over the 2 s a run that the budget allows.

Design review findings
======================

*Design review of the architecture* lists nine findings, R1 to R9. This table gives each one in the project's terms, with the case that fails, its severity, what the design does about it, and the test or run that covers it. A finding whose block is not built yet names the open item that holds it.

Runs named below:

* **Sign-off A** is ``signoff run signoff/pixel.toml`` (signoff 1.6c) as ``.ci/run`` ran it on a clean clone of commit 5e7dd61 with an empty HOME: the extracted pixel at tt, ss and ff, 60 mismatch samples at each corner, and the planted faults.
* **Probe P** is an ngspice run of the reset bench on the schematic with Cm cut to a quarter, at tt, with the kit's photodiode replaced by a plain ngspice junction of the same saturation current and capacitance. It is not a sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 24 24 24

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - A cut Cm escapes once the photodiode loads VM
     - high
     - With a large photodiode, a quarter of Cm keeps VM inside the rails and the rate inside its window, so no row fails.
     - The photodiode is 4.2 x 4.2 um (17.6 um2), and Cm (5.5 x 5.5 um) was chosen after counting its capacitance. A quarter of Cm then drives VM to 3.52 V and -0.29 V (probe P). The faults cm_quarter_high and cm_quarter_low are planted; neither is caught, because ngspice stops with the kit's photodiode model as VM passes -0.1 V (see ``signoff/pending``).
     - Sign-off A (faults), probe P
   * - R2
     - Off-switch leakage into the readout's sense node moves the selected pixel's rate
     - high
     - Three deselected 2 um switches leak 0.36 pA into VM at ff, 9 % of 4 pA.
     - Not built yet: the readout comes later (``unbuilt:cell:readout``, rows mux_leakage and rate_shift).
     - Open
   * - R3
     - Prediction rows judge the wrong cell, read stale predictions and mix in mean error
     - high
     - One rate deck for three cells, predictions copied unchanged under a fault.
     - Not built yet. The rate bench already has a post script, which the prediction rows will extend (``unbuilt:arkmatch:budget``).
     - Open
   * - R4
     - A 60-sample sigma has about 9 % sampling error against the 25 % prediction window
     - high
     - A perfect predictor fails one of nine checks about 12 % of the time.
     - CI keeps 60 samples. The 300-sample target comes with the prediction.
     - Open
   * - R5
     - Photodiode dark current
     - medium
     - A large diode leaks 9 to 17 % of a 1 pA photocurrent at 27 C, and far more when hot.
     - The diode is kept to 17.6 um2. With no photocurrent the rate bench sees fewer than two events in its 220 ms window, so rate_dark reads 0 at every corner, which means below about 9 Hz. The hot crossing has not been run (``unbuilt:study:crossings``).
     - Sign-off A (rate_dark, stretch)
   * - R6
     - Rate bench start point and the case with no events
     - medium
     - Starting VM just above the trip point delays the first event by up to 0.6 s, and a pixel with no events voids the run.
     - The bench holds VM at 0 V and the acknowledges low for the operating point, so the first reset comes through the normal handshake at once. It times the first two falls of VAP after that reset and prints rate_hz = 0 with fewer than two. The first reset came at 1.43 to 1.47 us in all 180 mismatch runs. The vm_short fault cannot reach the rate row, because sign-off refuses to extract shorted ports; lvs catches the same patch.
     - Sign-off A (first_reset_us, vm_short_lvs), ``tests/test_waves.py``
   * - R7
     - Charge sharing on the readout's sense node at a select
     - medium
     - Selecting a pixel whose VM differs by 3.2 V steps VM by about 0.18 V.
     - Not built yet (``unbuilt:cell:readout``, ``unbuilt:bench:injection``).
     - Open
   * - R8
     - Charge injection of a 2 um readout switch
     - low
     - 4 to 19 mV on VM against the 5 mV stretch row.
     - Not built yet (``unbuilt:bench:injection``).
     - Open
   * - R9
     - Reset transistor sizes and the MiM corner spread
     - low
     - A weak MRST puts its own threshold into the reset charge; the MiM corners move a 48 fF capacitor by +15.9 % and -14.4 %, not by about 11 %.
     - MLR is 0.42/8 um and sets the reset current; MRST is 3/0.5 um. The corner spread is read from the kit's parameter files and agrees with the hand values for 48 fF. The MRST sensitivity comes with the budget.
     - ``tests/test_kit.py`` (MiM corners); MRST open

Rate against a hand calculation
-------------------------------

The charge removed per event is Ctot times the swing from the peak down to Vsw. On the extracted netlist Ctot is about 145 fF: Cm 63.8 fF, Cfb 45.1 fF, 15.5 fF of extracted wiring on VM (3.1 fF and 2.3 fF of it is the plates' own fringe), about 14 fF of photodiode between 1.4 V and 2.75 V, and about 7 fF of first-inverter gate. The reset bench at tt gives Vsw = 1.39 V and a peak of 2.75 V, so Q is about 198 fC and the rate at 4 pA is about 20.2 Hz. Sign-off A measured 20.3 Hz at tt.

Design review findings
======================

*Design review of the architecture* lists fourteen findings: R1 to R9 from its first round, and R10 to R14 from its second round, after the first stage was current-limited. A second review of the plan raised four more cases (C1 to C4 below), all of which held. Its third round, R15 to R20, covers the hand-over views, the hot end and the dichromatic pixel, and the two findings of the hot end, R17 and R20, are answered below; the others wait for the blocks they concern. These tables give each one in the project's terms, with the case that fails, its severity, what the design does about it, and the test or run that covers it. A finding whose block is not built yet names the open item that holds it. Rows that cite Sign-off T, Sign-off R, Corners E or Load L give the figures of the hand sizing (ML 0.42/16 um, MRB 4.2/8 um) that came before ``arkmatch size`` chose the pixel's ML and MRB, and ``doc/pixel.rst`` gives the sized pixel's figures.

Runs named below:

* **Sign-off T**, **Sign-off R**, **Corners E**, **Load L**, **Probe S**, **Split X** and **Floor B** are described in ``doc/pixel.rst``: sign-off of the current-limited pixel as ``make test`` runs it, and of an earlier state of it, the extracted pixel at sf and fs, the rate with 10 fF on VM, the schematic probes made while sizing, the supply split by device, and the null-run floor.
* **Sign-off S** is ``signoff run signoff/pixel.toml`` on the working tree that became this commit, with the three sized cells and arkmatch's predictions, and **Sign-off P** the same at commit 51bc495, before the sizings. **MC-300** is ``make mc``'s 300-sample run of the three cells' rate decks at tt, ss and ff, and **MC-300 H** the same at commit 51bc495, both described in ``doc/budget.rst``.
* **Layout F**, **Layout S**, **Clamp N**, **Shift K**, **Probe G**, **Follow A**, **Settle A**, **Leak A**, **Shift B**, **Crossings V** and **Input C** are described in ``doc/readout.rst``: the readout's benches through ``signoff sim`` on its extracted layout and on its schematic, the VDD clamp's numerical noise, the rate-shift bench with two solvers, Netgen on a parameterised subcircuit, the reset benches at the crossings, and the AC input capacitance of a follower.
* **Probe Q** is the rate and reset benches at tt on the extracted pixel with Cm at a quarter (``tests/faults/cm_quarter.patch``), with the kit's photodiode replaced by a plain ngspice junction of the same saturation current and capacitance, and without the reset bench's rail stop. It is not a sign-off run. The same substitution on the nominal pixel read the same VM range to 0.1 mV and a rate 0.4 % higher (22.01 Hz against 21.92 Hz).

First round
-----------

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
     - The photodiode is 4.2 x 4.2 um (17.64 um2), and Cm was sized after counting its capacitance. With the current-limited first stage a quarter of Cm drives VM under VSS but not over VDD (R14). The reset bench stops 50 mV outside either rail, so cm_quarter_low fails vm_low with a figure. cm_quarter_high and cm_quarter stay listed in ``signoff/pending`` with their figures.
     - Sign-off T (faults), Probe Q
   * - R2
     - Off-switch leakage into the readout's sense node moves the selected pixel's rate
     - high
     - Three deselected 2 um switches leak 0.36 pA into VM at ff, 9 % of 4 pA.
     - The readout puts a follower on each VM, so no switch touches VM and the deselected gates leak only between follower outputs and SN, which a follower drives. VM sees only its follower's input gate, to which the kit's models give no current, so the leakage bench reads 0 pA in all eight states at every corner. The rate shift is the follower's input capacitance, 22.5 to 27.5 fF, times the pixel's sensitivity of -0.038 %/fF: -0.78 to -1.15 % by hand at ss to ff, 0.78 to 1.14 % from the rate-shift bench in its seven states on the readout's schematic with the other inputs and PAD at VSS and at VDD, and 0.91 to 1.32 % with the extracted readout, whose wiring adds to VM's load.
     - Layout S, Leak A, Shift B and Input C in ``doc/readout.rst`` (leakage and rate_shift benches), Load M
   * - R3
     - Prediction rows judge the wrong cell, read stale predictions and mix in mean error
     - high
     - One rate deck for three cells, predictions copied unchanged under a fault, and a 10 % error in f_pred that lets a 31 % low prediction pass.
     - The rate deck's post script is given its cell and reads ``build/predict/CELL/CORNER.toml``. ``make views`` writes the predictions from the committed sizing and the extracted cell, and it is the build of every fault that patches a sizing file or arkmatch, so each fault predicts again in its own copy. swap_w_l and drop_l, whose row is the pixel's, build the pixel's views alone (``make views CELLS=pixel``). A prediction holds the SHA-256 of the sizing file and of the extracted cell, and the post script fails when either differs from the sizing file or from the cell in the run's ``cells.spice``. f_pred is the rate bench on that netlist at zero mismatch, and the rate_prediction rows hold the Monte Carlo mean within 1 % of it: 0.9990 to 1.0008 over 60 samples for the three cells in Sign-off S. Each cell has its own rate deck (``rate``, ``rate_b``, ``rate_c``) whose post script is given that cell. ``arkmatch size`` runs in ``make`` and ``make test`` but never in ``make views``, and writes into ``build/sizings/``, which sign-off's ``[[rebuilt]]`` compares with the committed sizings.
     - ``tests/test_budget.py`` (a stale sizing, a stale netlist, a missing and a failed prediction, two cells in both orders, another cell's prediction), Sign-off S (rate_prediction rows, rebuilt, faults)
   * - R4
     - A 60-sample sigma has about 9 % sampling error against the 25 % prediction window
     - high
     - A perfect predictor fails one of nine checks about 12 % of the time.
     - CI keeps 60 samples. ``make mc`` runs 300 at each corner for the three cells and prints arkmatch's bias with its 95 % interval: 1.013 to 1.014 for pixel, 0.988 to 0.995 for pixel_b and 0.960 to 0.961 for pixel_c in MC-300, and 0.977 (0.905 to 1.062) at every corner on the hand sizing in MC-300 H. Sign-off S read 0.966 to 1.090 over its 60 samples. drop_l moves the 300-sample ratio to 0.297 to 0.298, outside 0.66 to 1.69, and is caught. swap_w_l changes no prediction, and stands in ``signoff/pending``.
     - MC-300, MC-300 H, Sign-off S (faults), ``doc/budget.rst``
   * - R5
     - Photodiode dark current
     - medium
     - A large diode leaks 9 to 17 % of a 1 pA photocurrent at 27 C, and far more when hot.
     - The diode is kept to 17.64 um2. With no photocurrent the rate bench sees fewer than two events in its 220 ms window, so rate_dark reads 0 at every corner, which means below about 9 Hz. The hot crossing has not been run (``unbuilt:study:crossings``).
     - Sign-off T (rate_dark, stretch)
   * - R6
     - Rate bench start point and the case with no events
     - medium
     - Starting VM just above the trip point delays the first event by up to 0.6 s, and a pixel with no events voids the run.
     - The bench holds VM at 0 V and the acknowledges low for the operating point, so the first reset comes through the normal handshake at once. It times the first two falls of VAP after that reset and prints rate_hz = 0 with fewer than two. With the 3 nA reset source the first reset came at 55 to 125 us in all 180 mismatch runs. The vm_short fault cannot reach the rate row, because sign-off refuses to extract shorted ports; lvs catches the same patch.
     - Sign-off T (first_reset_us, vm_short_lvs), ``tests/test_waves.py``
   * - R7
     - Charge sharing on the readout's sense node at a select
     - medium
     - Selecting a pixel whose VM differs by 3.2 V steps VM by about 0.18 V.
     - SN is shared by follower outputs only, so charge sharing at a select disturbs a follower, which recovers, and not a VM. Break-before-make decoding closes a gate only after its slow pull-up has risen and opens it at once. The injection bench selects and releases each channel against channel 1 with its input at 0 V and at VDD: 0.45 to 1.15 mV on a floating VM with the extracted readout. The rate bench with SEL switching every 10 ms (state 7 of the rate-shift bench) ran at the same rate as with SEL held, to five digits. The first interval after a select, and after EN rises, is not valid, and the README says so.
     - Layout S and Shift B in ``doc/readout.rst`` (injection and rate_shift benches)
   * - R8
     - Charge injection of a 2 um readout switch
     - low
     - 4 to 19 mV on VM against the 5 mV stretch row.
     - No switch touches VM, so a switch's channel charge lands on SN and the follower output. The injection stretch row reads 0.45 to 1.15 mV against 5 mV.
     - Layout S in ``doc/readout.rst`` (injection bench)
   * - R9
     - Reset transistor sizes and the MiM corner spread
     - low
     - A weak MRST puts its own threshold into the reset charge; the MiM corners move a 48 fF capacitor by +15.9 % and -14.4 %, not by about 11 %.
     - The reset source MRB now sets the reset current, and MRST (0.42/1 um) and MLR (0.42/2 um) are switches in series with it. Probe S gave d ln f / dVth under 0.01 /V for both switches. The corner spread is read from the kit's parameter files and agrees with the hand values for 48 fF.
     - ``tests/test_kit.py`` (MiM corners), Probe S

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 24 24 24

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R10
     - A 1 nA first stage cannot follow MLR's reset, so Vdelay grows
     - high
     - MLR alone passes about 1.5 uA, so VM rises at about 6 V/us and Vdelay reaches about 0.4 V.
     - MRB (4.2/8 um, gate VB) in series with MRST sets the reset current to about 3 nA, and MLR only cuts the reset off. Vdelay is 0.12 to 0.15 V at tt, ss, ff, sf and fs. The kit's pfet model gives nearly the same subthreshold current at any width, so a current of tens of nanoamperes would need a 1 to 2 um long MRB and a larger threshold spread. ML and MRB carry the rate's whole threshold sensitivity (Probe S), and sigma/mean is 0.71 to 0.82 % over 60 samples at all five corners.
     - Sign-off T (reset bench ``vdelay_v``, fpn_4pa), Corners E, Probe S
   * - R11
     - The follower range no longer matches the membrane swing
     - medium
     - A pad_error row swept from 0.3 to 3.0 V passes a follower that hides the trough.
     - The reset bench of the three sized cells over tt, ss, ff, sf and fs and the crossings (-40 and 85 C, 3.0 and 3.6 V at sf, fs, ss and ff, and ss and ff with res and cap swapped) gave 0.082 to 1.485 V, so the follower range is 0 to 1.6 V, its low end at VSS. The follow bench sweeps it for every code with 20 mismatch samples: 15.89 mV at worst against 20 mV on the extracted readout. The rest of the crossing study, every bench of both blocks, is still open (``unbuilt:study:crossings``).
     - Crossings V and Layout F in ``doc/readout.rst``
   * - R12
     - Follower input gates of tens of femtofarads, and an unpowered input that inverts
     - medium
     - An unpowered follower's input loads VM with its whole oxide, about 4.4 % of rate shift.
     - EN low pulls IBIAS to VDD, which turns off every tail, and pulls each input pair's common source to VSS, with the wells at VDD. The gate at 0 to 3.3 V is then never below its source, so the channel cannot invert, and VM sees 23.7 to 27.5 fF of the gate's 143 fF of oxide. The rate moves by 0.78 to 1.14 % with EN low, and by 0.75 to 1.09 % with EN high, on the schematic (Shift B), and by 0.91 to 1.32 % with the extracted readout (Layout S), against 3 %. The budget by hand is in ``doc/readout.rst``.
     - Layout S, Shift B and Input C in ``doc/readout.rst``
   * - R13
     - The limiter moves the crowbar current into the second inverter
     - medium
     - The limited output rises slowly, and the second inverter conducts microseconds at tens of microamperes.
     - MFB1 and MFB2 pull N1 to VDD once VAP starts to fall and let go while ACK_X resets the pixel. That alone was not enough: in Probe S the architecture's sizing still drew 4.4 nA at tt and 5.2 nA at ff, 3.0 nA of it in MP2, because VAP only starts to fall once MN2 overcomes MP2's full current. MP2 is therefore long (0.42/4 um), which caps that crossover, and the layout keeps N1's coupling to VM and to VAP under 0.25 fF. The supply is 1.34 to 1.53 nA at every corner; Split X puts 1.035 nA of the 1.43 nA at tt in ML and 0.360 nA in MP2.
     - Sign-off T (supply, stretch), Corners E, Probe S
   * - R14
     - cm_quarter_high can no longer fail vm_high
     - low
     - With dVm near 0.45 V, a quarter of Cm raises the peak to about 2.45 V only.
     - cm_quarter_high stays in the configuration and in ``signoff/pending`` with its measured peak. cm_quarter_low is caught.
     - Sign-off T (faults), Probe Q

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 24 24

   * - #
     - Case
     - What held
     - What the project does
     - Covered by
   * - C1
     - No row or bench required PAD to follow the selected pixel
     - The readout's rows only bounded disturbance, so a readout that never selects a channel, or selects the wrong one, or clips, would have met them all.
     - The follow bench ramps each code's input over 1.6 to 0 V with the other inputs at VDD or at 0 V and holds PAD to it: 15.89 mV at worst over 20 samples at tt, ss and ff. The settle bench steps VM0 by 1 V into 10 pF and the clamps: 2.92 to 3.42 us. Both are met on the extracted readout.
     - Layout F and Layout S in ``doc/readout.rst`` (pad_error, pad_settle)
   * - C2
     - The operating range could be declared closed with most of it never simulated
     - The planned crossings skipped 3.6 V, sf and fs, and ran only each block's shortest bench.
     - The plan now runs every bench of both blocks at ss, ff, sf and fs, each at -40 and 85 C and at 3.0 and 3.6 V, before the corners count as closed. Not built yet. Corners E ran every pixel bench at sf and fs at 27 C and 3.3 V, where the trough is 0.21 V and the rates 22.4 and 21.5 Hz.
     - Open (``unbuilt:study:crossings``); Corners E in part
   * - C3
     - Charge sharing with the sense node made the 5 mV injection row unreachable
     - A gate that joins VM (about 145 fF) to a sense node of 6 fF at another voltage steps VM by about 0.12 V.
     - Each VM has its own follower and the multiplexer switches the followers' outputs, so no switch joins VM to a shared node. The injection bench reads 0.45 to 1.15 mV at a select or release on the extracted readout, inside the 5 mV row.
     - Layout S in ``doc/readout.rst`` (injection bench)
   * - C4
     - The plain first inverter cannot reach the 5 nA supply row
     - The first inverter drew 332 to 547 nA, nearly all of it while VM ramped through its threshold.
     - The first stage is current-limited (R10, R13), with its bias port VB, the reset source and the feedback, before the budget and the sizings were built. The supply row is met at every corner.
     - Sign-off T (supply, stretch), Corners E

Findings of the project's own runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 24 24 24

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - P1
     - The VDD clamp's model makes PAD's solution unreliable
     - high
     - The kit's ``diode_pd2nw_05v5`` puts its series resistance, about 1e-10 Ohm for 2 x 2 um, on its anode. With the anode on PAD, which only the pad buffer drives, the extracted readout's follow bench read 111.34 mV at ff, sample 11, and 9 of the other 59 samples read 2.2 to 6.8 mV more than with that resistance set to zero. The architecture took a clamp on a driven pad to be safe.
     - The clamp hangs from PAD on a one-square metal1 strap that the layout marks as the kit's metal resistor (0.125 Ohm), so its inner node is not PAD. The follow bench then agrees with the zero-resistance model to 1.6 mV over all 60 runs. The readout's benches use ngspice's KLU solver, because Sparse 1.3 stopped in the rate-shift bench at tt with the strap. With a strap of eight squares KLU stopped too, so the solver choice is checked by the committed design's runs only.
     - Clamp N and Shift K in ``doc/readout.rst``, every ``signoff run`` (follow and rate_shift)
   * - P2
     - Netgen flattens a subcircuit with its default parameters
     - medium
     - The followers are one subcircuit with two parameter sets. In a probe of two instances of one parameterised subcircuit, Netgen compared both flattened devices with the subcircuit's default sizes (Probe G), so LVS of the readout would fail on sizes.
     - ``python -m arkmatch flatten`` expands the readout into one flat subcircuit with each instance's parameters, and sign-off takes that as the readout's schematic. The layout generator draws from the same devices.
     - Probe G in ``doc/readout.rst``, ``tests/test_flatten.py``, sign-off's lvs
   * - P3
     - The kit's pfet bin at 0.8 um doubles the dark-current mirror's gain at ss
     - high
     - With MK1 and MK2 at 0.8/2 um, the dark bench read +19.5 pA into VM at ss and 85 C, and the rate at 4 pA read 0 at tt and ss. The kit's model gave MK2, with 2.3 V across it, an impact-ionization current of 1.4 times its 14 pA drain current (Probe K4).
     - MK1 and MK2 are 0.7/2 um, where a mirror of two pfets copies 1.21 to 1.33 times its input at tt, ss and ff, with 12 pA or 0.05 pA in. Of the widths from 0.42 to 2 um only 0.8 um stands out, with 2.9 at ss (Probe K4). The plan gives the reason.
     - Probe K4 in ``doc/pixel.rst``, rate_hot and junction_vm in every ``signoff run``
   * - P4
     - The dark-current mirror's mismatch spreads the dark current of single pixels at 85 C
     - medium
     - The mirror copies about 14 pA at 85 C, and its two thresholds, 10.5 mV each for one sigma, spread the copy by about 27 % by hand, some 4 pA against the 4 pA of light.
     - None yet. Hot S measured a sigma/mean of 72.6 % at tt and 85 C over 60 samples, rates from 0 to 56.7 Hz. Every row at 85 C is nominal, and fpn_4pa is specified at 27 C, so no row fails. Larger mirror transistors would narrow it, and the 625 um2 bounding box leaves no room for them.
     - Hot S in ``doc/pixel.rst``
   * - P5
     - The dark bench's operating point finds no solution at ff and -40 C
     - low
     - At ff and -40 C ngspice's gmin and source stepping fail, before the mirror as after it, and the bench printed the solver's last guess, about 8e7 fA.
     - The bench's post script, ``python3 -m arkmatch.kit``, fails a run whose log says that source stepping failed. The rows print 27 C and 85 C only.
     - Hot O in ``doc/pixel.rst``, ``tests/test_kit.py``
   * - P6
     - No document bounded the route from VM to the readout
     - medium
     - A route over 37 fF takes rate_shift past 3 % at ff.
     - Keep it under 35 fF (``doc/readout.rst``).
     - Load M in ``doc/pixel.rst``

Third review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 24 24

   * - #
     - Case
     - What held
     - What the project does
     - Covered by
   * - R17
     - The behavioural model's dark current was extrapolated and never checked
     - The net junction current into VM follows neither junction's law once the remedy is in.
     - The rows junction_vm, junction_vm_b and junction_vm_c print the net current into VM from an operating point with VM at 1.0 V, at 27 C and 85 C, at tt, ss and ff, for the model of the hand-over views to take.
     - Hot O in ``doc/pixel.rst``, every ``signoff run``
   * - R20
     - The kit's junction-diode models cannot sit with their anode on a picoampere node
     - A ``diode_pd2nw_05v5`` from VM to VDD, the plan's remedy, stalled the rate bench with the default solver and with KLU (Probe K1, Probe K2).
     - The remedy is a mirror of a second ``diode_pw2nd_05v5`` junction, anode on VSS, into VM through a pfet's drain, which the MOS model computes without an inner node. P1's metal strap was not tried on VM, because it passes the inner node's rounding error on to VM, where only a driven node like PAD can absorb it.
     - Probe K1, Probe K2 and Hot M in ``doc/pixel.rst``

Rate against a hand calculation
-------------------------------

``doc/pixel.rst`` adds up Ctot from its parts and checks the rate, dVm, the supply current, the fill factor and the load sensitivity against the benches.

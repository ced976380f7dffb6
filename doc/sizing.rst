Sizing to a target
==================

``python -m arkmatch size --cell CELL --target X`` sizes the pixel's matched devices so that arkmatch's predicted sigma/mean of the rate, at the worst corner, is at most X percent with the least gate area. The three pixel cells are its output: ``sizings/pixel.toml``, ``sizings/pixel_b.toml`` and ``sizings/pixel_c.toml`` each say in their first lines which command wrote them. ``make`` and ``make test`` run it into ``build/sizings/``, never over the committed files, and sign-off's ``[[rebuilt]]`` compares the two in every run. ``make views`` does not run it, so a planted fault in a sizing file stays in place.

With the dark-current mirror
----------------------------

The dark-current mirror (``doc/pixel.rst``, Dark-current mirror) added MK1 and MK2, whose threshold mismatch the sizer can't reduce. Over tt, ss and ff they carry 10.1 to 13.6 % of the pixel's variance, 27.3 to 34.0 % of pixel_b's and 2.2 to 3.5 % of pixel_c's, and ML with MRB carry the rest but a few percent (CI-07fe8ce). ``make sizings`` on commit 07fe8ce chose the sizes of pixel and pixel_b, and the sizer of CI-4d8652b chose pixel_c's for its island as drawn now (``doc/pixel.rst``, Dark-current mirror). Each was checked for the rate and VM at every corner:

.. list-table::
   :header-rows: 1

   * - Cell
     - Target (%)
     - Rounds
     - ML (um)
     - MRB (um)
     - Sized gate area (um2)
     - Budget at ff (%)
   * - pixel
     - 0.75
     - 2
     - 0.82 / 16
     - 1.62 / 8
     - 26.08
     - 0.7470
   * - pixel_b
     - 0.46
     - 3
     - 3.57 / 16
     - 7.04 / 8
     - 113.44
     - 0.4590
   * - pixel_c
     - 1.6
     - 3
     - 0.42 / 8.85
     - 0.42 / 4.43
     - 5.58
     - 1.5834

pixel_b's target was 0.38 %. With the mirror the sizer stops on it at once: with ML and MRB at their largest widths, 4 and 8.5 um, the base budget gives 0.382 % at ff, and the devices it does not size give 0.253 % alone. Drawn at those widths, pixel_b reads 0.443 %, where a target of 0.40 % stopped after two rounds. The 0.46 % target was chosen while D2 was 3.7 um, when a target of 0.45 % ended its four rounds at 0.4518 % (``make sizings`` on that working tree, before commit 07fe8ce). With the final 3.6 um D2 a target of 0.45 % is met in three rounds at 0.4497 %, and 0.46 % was kept. The targets now span 0.46 to 1.6 %, a factor of 3.5.

Size Q is ``python -m arkmatch size --cell pixel_b --out build/size_check`` at targets of 0.38, 0.40 and 0.45 % on commit f6f050d, which gave the figures for 0.38, 0.40 and 0.45 % above. The sections below describe the method and the cells before the mirror, whose figures (Predict V, Sign-off S, MC-300 S, Brute B) were not run again on the new sizes.

How it sizes
------------

The sizer starts from ``sizings/plan.toml``, which holds every device of the pixel at its least size, and marks the devices it may size. These are ML and MRB, which carry 98.5 to 98.8 % of the variance of the pixel's budget over tt, ss and ff, 94.5 to 95.6 % of pixel_b's and 99.6 to 99.7 % of pixel_c's (Predict V in ``doc/budget.rst``):

.. list-table::
   :header-rows: 1

   * - Device
     - Width
     - Length
   * - ML
     - 0.42 to 4.0 um
     - 16 um, shortened to no less than 4 um
   * - MRB
     - 0.42 to 8.5 um
     - 8 um, shortened to no less than 2 um

The lengths set the currents, because the kit's subthreshold pfet current goes as 1/L and changes little with W, and the ratio of MRB's current to ML's sets Vdelay. The sizer therefore widens the two devices at their lengths, and only once both are at their least width does it shorten both lengths by one factor, which keeps the ratio. At both largest widths Magic's bounding box of the cell was 24.26 x 25.24 um, 612 um2, inside the floorplan's 625 um2 though 0.24 um taller than 25 um. Widening the other transistors of the event threshold would move Vsw and the inverters' currents for shares under 0.02 %, and the capacitors set the rate and the headroom, so they stay at the plan's sizes.

1. The plan at its least sizes is drawn with ``layout/pixel.tcl``, extracted with ``signoff extract`` in a build folder of the sizer's own, and budgeted at tt, ss and ff. The corner with the largest sigma/mean (ff for every cell so far) is the one the target applies to.
2. Each sized device gets a weight, its largest |d ln f / dVth| over the corners times its Pelgrom coefficient. Minimising the gate area sum(W L) under sum(weight^2 / (W L)) <= target^2 gives gate areas in proportion to the weights (the closed form). One scale, found by bisection, sets every area, and the widths are rounded up to 0.01 um inside their bounds.
3. Each round draws and extracts that design, and budgets ML and MRB on it at the worst corner, with the other devices' shares from the base budget. Those shares hardly move with ML and MRB: the sizer's figure and the full prediction of the same design differ by at most 0.0007 % (below). A wider MRB has a larger sensitivity than at its least width, so the first round misses. The next scale is a secant step of ln(sigma/mean) against ln(area) from the last two rounds (or slope -1/2 from one), aimed 1 % under the target. The sizer stops at a design within 3 % under the target, or after four rounds, and keeps the smallest design that met it.
4. The chosen design runs the rate and reset benches at every corner on its extracted netlist. The rate at 4 pA must lie within 10 to 60 Hz and VM must keep 0.2 V from each rail, or the sizer stops and names the corner and the figure.

A target that the largest widths can't meet stops at once with a message that names the devices at their largest widths and the sigma/mean they give. A design whose rounds all miss stops with the closest figure. Because every round is budgeted on its extracted netlist, the committed sizing's sigma/mean at the worst corner is, but for the other devices' shares, the one that ``arkmatch predict`` then makes from the cell's views: 0.7459 against 0.7458 % for pixel, 0.3786 against 0.3779 % for pixel_b, and 1.5840 against 1.5839 % for pixel_c.

Runs named below:

* **Size M** is ``make sizings`` on the working tree that became this commit: ``arkmatch size`` of the three cells from one base budget. It took 2 min 29 s on 8 workers and 5.0 core-minutes.
* **Sign-off S** is ``signoff run signoff/pixel.toml`` on the same tree, with the three cells, 60 samples at each corner.
* **Brute B** is ``arkmatch size --cell pixel_b --target 0.38 --brute``, which adds a grid search and the weights to the same sizing.
* **MC-300 S** is ``make mc`` on the same tree: the rate decks of the three cells with 300 samples at each corner.

The three sizings
-----------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Target (%)
     - ML (um)
     - MRB (um)
     - Sized gate area (um2)
     - Cell (um)
     - Rate at 4 pA, tt (Hz)
   * - pixel
     - 0.75
     - 0.74 / 16
     - 1.47 / 8
     - 23.60
     - 24.26 x 19.77, 479.6 um2
     - 22.41
   * - pixel_b
     - 0.38
     - 3.93 / 16
     - 7.77 / 8
     - 125.04
     - 24.26 x 24.45, 593.2 um2
     - 21.42
   * - pixel_c
     - 1.6
     - 0.42 / 8.65
     - 0.42 / 4.33
     - 5.45
     - 23.44 x 19.45, 455.9 um2
     - 22.33

The cell sizes are the bounding boxes of the GDS. pixel_c reached its target by shortening both lengths, so it draws more current: 2.07 to 2.29 nA at 4 pA over tt, ss and ff, against 1.34 to 1.69 nA for pixel and 1.50 to 2.01 nA for pixel_b (``idd_na`` of the rate decks in Sign-off S). The supply row (a stretch row, at most 5 nA) holds the nominal pixel alone.

The prediction is arkmatch's on the extracted cell (``make views``), the 60-sample figure is sign-off's Monte Carlo (Sign-off S, sigma of rate_dev times fpn_pred over the mean of rate_ratio), and the bias is MC-300 S's 300-sample sigma/mean over the prediction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Predicted (%)
     - 60 samples (%)
     - Sigma of rate_dev, 60 samples
     - Mean of rate_ratio, 60 samples
     - Bias, 300 samples (95 % interval)
   * - pixel
     - tt
     - 0.713
     - 0.689
     - 0.966
     - 1.0000
     - 1.014 (0.938 to 1.102)
   * - pixel
     - ss
     - 0.682
     - 0.658
     - 0.966
     - 1.0000
     - 1.013 (0.938 to 1.101)
   * - pixel
     - ff
     - 0.746
     - 0.720
     - 0.966
     - 1.0000
     - 1.014 (0.939 to 1.103)
   * - pixel_b
     - tt
     - 0.364
     - 0.366
     - 1.006
     - 1.0008
     - 0.991 (0.918 to 1.077)
   * - pixel_b
     - ss
     - 0.351
     - 0.352
     - 1.005
     - 1.0007
     - 0.988 (0.915 to 1.074)
   * - pixel_b
     - ff
     - 0.378
     - 0.380
     - 1.007
     - 1.0008
     - 0.995 (0.921 to 1.082)
   * - pixel_c
     - tt
     - 1.473
     - 1.605
     - 1.088
     - 0.9990
     - 0.960 (0.889 to 1.044)
   * - pixel_c
     - ss
     - 1.357
     - 1.480
     - 1.090
     - 0.9990
     - 0.961 (0.890 to 1.044)
   * - pixel_c
     - ff
     - 1.584
     - 1.723
     - 1.086
     - 0.9990
     - 0.960 (0.889 to 1.043)

The predictions at the worst corner span 0.378 to 1.584 %, a factor of 4.2, and so do the targets, 0.38 to 1.6 %. Every rate, VM and prediction row of the three cells is met in Sign-off S: the rates lie within 18.9 to 25.6 Hz, VM within 0.28 to 1.33 V, and the mean of rate_ratio within 0.9990 to 1.0008.

The closed form and the grid
----------------------------

Brute B compares the sizer's first allocation for pixel_b with a search of the same base budget on a grid of 200 x 200 widths, ML from 0.42 to 4.0 um and MRB from 0.42 to 8.5 um at their plan lengths. For the 0.38 % target the least gate area on the grid that meets it at every corner is 77.90 um2, against 77.92 um2 from the closed form, 0.03 % apart. Both are on the base budget, whose sensitivities are those of the least widths, so both miss the target when drawn (0.4517 % in round 1), which is what the rounds correct.

The closed form gives each device a gate area in proportion to its sensitivity times its coefficient. For pixel_b the base budget gives MRB 16.28e-3 um and ML 16.44e-3 um (largest |d ln f / dVth| over the corners times 12.38 mV um), 49.8 % and 50.2 % of the sum, and the chosen sizing gives them 62.16 and 62.88 um2, 49.7 % and 50.3 % of the sized area.

Tests
-----

``tests/test_size.py`` holds the sizer's model to a target just met and one just missed, an infeasible target with the devices that bind, unequal sensitivities in both orders of the devices, the worst of two corners in both orders, the closed form's area ratio, a grid search within 10 % of it on a two-device model, the shortening of both lengths together and its stop at l_min, the secant slope, rates and VM just past each limit, and garbled plan files. ``sizings/pixel.toml`` and the other two are compared with their rebuilt copies by sign-off in every run.

# arkmatch

arkmatch sizes the matching-critical devices of a relative-reset integrate-and-fire event pixel on SKY130 at 3.3 V, and proves its sizing on signed-off blocks. The first block is the pixel itself, drawn from the thick-oxide devices `nfet_g5v0d10v5` and `pfet_g5v0d10v5`, the MiM capacitor `cap_mim_m3_1` and the junction photodiode `diode_pw2nd_05v5`. The second is a readout that shows any of four pixels' membrane nodes at an analog pad.

## The pixel

The photocurrent discharges the membrane node VM. When VM falls through the switching threshold Vsw of the first stage, the second inverter pulls VAP low, and the feedback capacitor Cfb kicks VM down by dVm = VDD * Cfb / Ctot. The falling VAP asserts the row request REQ_Y_N. The row acknowledge ACK_Y lets the pixel assert the column request REQ_X_N, and once both acknowledges are high the reset NAND pulls RST_N low. The reset source MRB then charges VM through MRST and the relative-reset switch MLR, whose gate is VAP, until VM climbs back through Vsw. VAP rises, MLR turns off, and Cfb kicks VM up again, so each integration starts a fixed step above Vsw wherever Vsw lies. The charge per event is Cfb * VDD + Ctot * Vdelay, where Vdelay is the reset's overshoot past Vsw, and the spike rate is Iph divided by that charge. The design follows *Noise Reduction in Retinomorphic Photo Circuits*, sections 3.3.3 and 3.5.

The first stage is current-limited, so that the pixel draws 1.34 to 1.69 nA at tt, ss and ff (Sign-off S in doc/pixel.rst) instead of the 332 to 547 nA of a plain inverter whose transistors both conduct while VM ramps slowly through Vsw:

- The limiter ML, in series with MP1, carries about 1 nA from the bias VB, so Vsw sits where the long MN1 carries that current, 0.68 to 0.74 V (Sign-off S).
- MRB, from the same VB, sets the reset current to a few nA, slow enough for the limited stage to follow, so Vdelay stays at 0.12 to 0.13 V (Sign-off S). MLR only cuts the reset off.
- MFB1 and MFB2 pull the first stage's output to VDD once VAP starts to fall, and let go while ACK_X resets the pixel. MP2 is long, which caps the second inverter's crossover current while its input rises slowly.
- The photodiode's dark current grows about 350 times from 27 C to 85 C, where it reaches 14 pA. A dark-current mirror cancels it: D2, a 3.6 x 3.6 um copy of the photodiode's junction under a metal1 plate, sinks its own leakage from MK1, and MK2 copies that current into VM from VDD. The junctions share one law over temperature and process, so with no mismatch the net current into VM is -0.09 to -0.50 pA at 85 C and +4.7 to +6.3 fA at 27 C (CI-07fe8ce, doc/pixel.rst). The threshold mismatch of MK1 and MK2 spreads it between pixels by about 4 pA by hand, so at 85 C some pixels give no events at 4 pA (Hot S in doc/pixel.rst, P4 in doc/design_review.rst).

[doc/pixel.rst](doc/pixel.rst) gives the sizing, the measured figures and the hand checks.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.3 V for every device, the reset included |
| VSS | supply | ground and substrate |
| VM | analog | membrane node, where benches inject the photocurrent |
| REQ_Y_N | open-drain output | row request, active low |
| ACK_Y | input | row acknowledge |
| REQ_X_N | open-drain output | column request, active low, asserted only while ACK_Y is high |
| ACK_X | input | column acknowledge, which resets the pixel while ACK_Y is high |
| VB | analog input | bias of the limiter and the reset source, shared by every pixel of an array |

The requests are open-drain pull-downs. Their pull-ups, the acknowledge delays and the bias belong to the row and column periphery, which the benches model. The bias is a diode of ten pfets of the limiter's size (0.42/16 um) fed with 10 nA from the periphery's supply, so that each limiter carries about 1 nA and the pixel's supply current is its own.

Every device size comes from the cell's sizing file, `sizings/pixel.toml` for the pixel. The schematic `xschem/pixel.sch` carries tokens such as `SZ_MN1_W` in place of sizes, and `python -m arkmatch views` fills them in for the netlist and writes the same sizes as a Tcl array for the layout generator `layout/pixel.tcl`. A missing or garbled sizing file stops the build with the file and the field named.

## The readout

Each of four VM nodes drives its own unity-gain follower, a 4:1 transmission-gate multiplexer with break-before-make decoding puts one follower's output on the sense node, and a pad buffer drives PAD, which is clamped to both rails. No switch touches VM. The followers and the pad buffer are one two-stage subcircuit, `xschem/follower.sch`, with two parameter sets in `xschem/readout.sch`. `layout/readout.tcl` draws the readout with its own 64 x 64 um bond pad, and the extracted readout meets mux_leakage, rate_shift, pad_error and pad_settle at tt, ss and ff (Layout F and Layout S in doc/readout.rst). A route from a pixel's VM to its readout input adds its capacitance to VM, so keep it under 35 fF, or rate_shift exceeds 3 % at ff (doc/readout.rst, Hand checks). [doc/readout.rst](doc/readout.rst) gives the circuit, the layout, the benches, the figures and the hand checks.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.3 V and ground |
| VM0 to VM3 | analog | pixel membrane nodes |
| SEL0, SEL1 | input | channel select |
| EN | input | high powers the followers and the pad buffer; low opens every gate |
| IBIAS | analog | the tester sinks 1 uA here |
| PAD | analog output | the selected VM, within 20 mV over 0 to 1.6 V |

When EN rises, each VM steps once, by up to 106 mV on 145 fF (Layout S in doc/readout.rst), because the followers' input channels form. Let a pixel fire once after EN rises, and once after a select, before you time its period. A select or release moves VM by 0.45 to 1.15 mV (Layout S).

| Figure of the readout, from its GDS of `make views` | Value |
|---|---|
| bounding box, the pad included | 345.8 x 95.6 um, 33,040 um2 |
| bond pad | 64 x 64 um of metal5, 60 x 60 um passivation opening |
| clamps on PAD | `diode_pw2nd_05v5` of 10 x 10 um to VSS, `diode_pd2nw_05v5` of 2 x 2 um to VDD on a one-square metal1 strap |

## Set-up

Two commands do everything:

| Command | What it does |
|---|---|
| `make` | installs the Python packages into `.venv`, then builds the views of the three pixel cells (netlists of the schematic and benches, the layouts, their extracted netlists and arkmatch's predictions), fits the mismatch coefficients, sizes the three cells into `build/sizings/` and prints the fixed-pattern-noise budgets |
| `make test` | does the same but for the budget printout, builds and extracts the readout, runs the layout and antenna checks, runs the unit tests, runs `signoff run signoff/pixel.toml`, measures the rate bench's numerical floor and prints `signoff/pending` |

Three more targets are run outside CI. `make mc` runs the rate rows of the three cells with 300 mismatch samples at each corner and prints arkmatch's bias against them, `make mc-fit` repeats the mismatch fit with five times the samples, and `make floor` measures the numerical floor on its own, against the figures of the last `make test`.

`make` needs Python 3.11 as `python3.11` (or `make BASE_PYTHON=...`) and creates `.venv` with numpy, scipy, pandas, spicelib, klayout and pytest. `.ci/run` finds Python 3.11, installs the system packages it needs and calls `make test`. Both run with an empty HOME, since xschem is given a folder of its own under `build/`.

The project needs these tools on PATH, with the SKY130 kit in `$PDK_ROOT/sky130A`:

| Tool | Used for |
|---|---|
| xschem | schematics, symbols and testbenches, netlisted in batch mode |
| ngspice | every simulation |
| Magic | the layout generators, extraction and the antenna check |
| Netgen, KLayout | layout versus schematic and design rules, through sign-off; KLayout's Python module also reads the layouts for the layout check |
| signoff | the project's sign-off: DRC, LVS, extraction, the specification over corners and mismatch, and the planted faults |

spicelib runs ngspice and reads its raw files in the unit-device Monte Carlo. The decks there are written as plain text, since each is a few hundred generated copies of one device, which is simpler to write directly than to build element by element through spicelib's netlist editor. The pixel's benches are run by sign-off, and their waveforms are read with numpy.

## Sign-off

`signoff run signoff/pixel.toml` judges the three pixel cells and the readout against `signoff/pixel.limits.toml`, the locked specification, and against rows of the project's own that hold pixel_b and pixel_c to a rate at 4 pA of 10 to 60 Hz and VM inside the rails, and all three cells to the same at 85 C. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and `SIGNOFF FAIL` fails CI. Every row is met, or stands in `signoff/pending`, on the extracted netlist at the tt, ss and ff corners.

The benches are `benches/rate`, `benches/reset`, `benches/handshake`, `benches/dark` and `benches/linearity`, with `rate_b`, `reset_b`, `dark_b`, `rate_c`, `reset_c` and `dark_c` for the other two cells. Each deck simulates its cell with the row and column periphery. The dark bench prints its figure itself, and the others write their waveforms, from which `python -m arkmatch.waves` prints the figures as `name = number`. The readout's benches `leakage`, `rate_shift`, `injection`, `follow` and `settle` are described in [doc/readout.rst](doc/readout.rst), and `python -m arkmatch.readout` prints their figures. They use ngspice's KLU solver, because the VDD clamp's model joins an inner node to its strap through about 1e-10 Ohm, where the default solver once stopped.

| Bench | Figures |
|---|---|
| rate | `rate_hz` (period between the first two falls of VAP after the first reset; 0 when fewer than two arrive in the window), `idd_na`, `first_reset_us`, and at the predicted photocurrent `rate_ratio`, `rate_dev` and `fpn_pred` |
| reset | `vm_max_v`, `vm_min_v` from the end of the first reset to the second event after it; `vsw_v`, `swing_v` (peak less Vsw), `kick_v` (dVm) and `vdelay_v` (swing less dVm) |
| handshake | `cycles_ok` (cycles whose edges came in four-phase order), `cycles` |
| dark | `ivm_fa`, the net current in fA that the cell drives into VM held at 1.0 V by a source, with the acknowledges idle (negative when it discharges VM, as light does); its post script `python3 -m arkmatch.kit` fails a run whose operating point found no solution |
| linearity | `prop_err_pct` (largest deviation of rate / Iph from the least-squares slope through the origin over 1, 2, 4, 10, 20, 40 and 100 pA, in percent) and the rate at each current, `rate_1p_hz` to `rate_100p_hz` |

The rate bench ends its run at the third rise of VAP, once two whole periods are in, and otherwise at the end of its window. The window is 220 ms at 4 pA and above and with no photocurrent, and 220 ms x 4 pA / Iph below 4 pA, so that a run at 1 pA still holds two periods of about 180 ms. The stop chain is written once, in `benches/rate_stop.spice`, and every bench that times periods includes it inside its control block after setting `periods` and `tstop`, as do the budget's one-period runs. The rate bench's parameter `cvm` (0 by default) puts a capacitor on VM, so `signoff sim signoff/pixel.toml rate --at cvm=10f` gives the rate's sensitivity to a load. The reset bench ends its run with an ngspice `stop when` breakpoint once VM passes 50 mV outside either rail, because the kit's photodiode model stops ngspice ('Timestep too small') near -0.1 V. A pixel that leaves the rails then reads past them and fails vm_high or vm_low with a figure instead of a crash.

At 85 C the rate rows leave out the comparison with the prediction, which is made at the corner's 27 C, so a run there needs no prediction. The planted fault no_compensation draws the pixel without its dark-current mirror, which rate_hot must catch.

The benches run ngspice's gear integration at reltol = 1e-5, abstol = 1e-15 and trtol = 1. The default abstol of 1 pA is a quarter of the photocurrent, and with it the limited first stage's period wanders from run to run. The numerical floor is the spread of the rate over 16 null runs of the extracted pixel at tt, whose netlists differ only by a 1 nV source in series with one gate, a different gate in each. `make test` holds it below a tenth of the smallest sigma/mean that sign-off measured, and [doc/pixel.rst](doc/pixel.rst) gives the figures.

## Mismatch coefficients

`python -m arkmatch fit` (`make fit`) measures the kit's mismatch the way the design will use it. Each run is one ngspice deck holding 800 copies of one device, each drawing its own mismatch from the deck's fixed seed, at the tt corner with the kit's mismatch sections. The transistors, both `nfet_g5v0d10v5` and `pfet_g5v0d10v5`, are run at every W of 0.42, 1 and 5 um and every L of 0.5, 1 and 4 um. The threshold of each copy is the gate voltage at 100 nA x W/L, and its beta the peak transconductance, both at |Vds| = 0.1 V. The MiM capacitors are square, 2.5, 5 and 10 um on a side, and are read by a 1 MHz AC run. Neighbouring copies form pairs, and the fit gives, for a pair,

    sigma(dVth) = A_Vt / sqrt(W L)        sigma(dbeta / beta) = A_beta / sqrt(W L)        sigma(dC / C) = A_C / sqrt(W L)

with W and L the drawn sizes in um. Each coefficient comes with a 95 % interval from the chi-square law of the pooled pair differences, a residual for every geometry, and the single-device figure from each copy's spread about its geometry's mean. The kit draws only the threshold and the capacitance at random, so A_beta is reported as it comes out of the model and does not describe silicon.

The coefficients are written to `mismatch/pelgrom.toml`, which is generated and committed. Sign-off's `[[rebuilt]]` compares it with the file that `make fit` writes in every run, and a test holds each A_Vt and A_C within 15 % of the value that the kit's model files give for the same convention. Decks write the kit's corner sections as direct includes (`arkmatch/kit.py`), because ngspice spends about 9 s reading the kit through `.lib`. [doc/mismatch.rst](doc/mismatch.rst) gives the coefficients.

## Fixed-pattern-noise budget

`python -m arkmatch predict --cell pixel`, which `make views` runs, predicts the rate at zero mismatch (f_pred) and its sigma/mean (fpn_pred) at every corner and writes them to `build/predict/pixel/`. Each device's share is its sensitivity, d ln f / dVth for a transistor or d ln f / d ln C for a MiM capacitor, times its Pelgrom sigma from `mismatch/pelgrom.toml`. The sensitivities come from one-period transients of the extracted cell with each device moved two sigmas either way, and the shares add in quadrature. `python -m arkmatch budget --cell pixel --corner tt` prints every share, the slope and event-threshold terms, their quadrature sum and the linear sum of the second-generation address-event imager paper (section 3).

The rate bench's post script is told its cell and prints `rate_ratio` (rate over f_pred), `rate_dev` ((rate - f_pred) / (f_pred * fpn_pred)) and `fpn_pred` for each run, and it fails when the prediction is missing, or stale against the sizing file or the netlist that sign-off simulated. The rows fpn_predicted, fpn_prediction and rate_prediction judge these figures. For the pixel, fpn_pred is 0.700 to 0.747 % over tt, ss and ff (CI-07fe8ce). ML and MRB carry 84.9 to 88.6 % of its variance, and MK1 and MK2 of the dark-current mirror 10.1 to 13.6 %. On the pixel before the mirror, 300 Monte Carlo samples measured 1.013 to 1.014 times the prediction (MC-300), and that run was not repeated. Both runs are described in doc/budget.rst. [doc/budget.rst](doc/budget.rst) gives the method, the shares, the bias, the hand check and the cost.

## Sizing to a target

`python -m arkmatch size --cell CELL --target X` widens ML and MRB, which carry almost all of the budget, so that the predicted sigma/mean at the worst corner is at most X percent with the least gate area, and shortens both together once both are at their least width. It starts from `sizings/plan.toml`, draws, extracts and budgets each trial, checks the rate and VM at every corner, and writes `build/sizings/CELL.toml`. The committed sizings are its output, and sign-off compares them with the rebuilt copies. The same schematic, layout generator and benches serve the three cells, and the decks `benches/rate_b.spice`, `reset_b.spice`, `dark_b.spice`, `rate_c.spice`, `reset_c.spice` and `dark_c.spice` are the nominal ones with the cell's name put in by the Makefile.

| Cell | Target | ML | MRB | Predicted at ff | Cell (GDS bounding box) |
|---|---|---|---|---|---|
| pixel | 0.75 % | 0.82 / 16 um | 1.62 / 8 um | 0.747 % | 616.0 um2 |
| pixel_b | 0.46 % | 3.57 / 16 um | 7.04 / 8 um | 0.459 % | 682.7 um2 |
| pixel_c | 1.6 % | 0.42 / 8.85 um | 0.42 / 4.43 um | 1.583 % | 585.8 um2 |

The predictions are those of CI-4d8652b (doc/pixel.rst). The dark-current mirror's own threshold mismatch gives about 0.25 % that the sizer can't reduce, so pixel_b is sized for 0.46 %, and its earlier target of 0.38 % is out of reach (with ML and MRB at their largest widths pixel_b reads 0.443 %, Size Q in doc/sizing.rst).

[doc/sizing.rst](doc/sizing.rst) gives the method, each sizing's predicted and measured sigma/mean at every corner, and the comparison with a grid search.

## Layout

`layout/pixel.tcl` draws each pixel cell in Magic with the kit's transistor and MiM generators, from the same sizes as the netlist, and writes `build/gds/CELL.gds` (the environment variable CELL names the cell, `pixel` by default). No GDS is committed. The photodiode is drawn by the generator itself, with one contact row along the edge that faces MLR and no local interconnect, contact or metal over the rest of the junction, and a closed ring of substrate tap tied to VSS surrounds it, MLR and MK2, the three diffusions of VM. The capacitors sit over the transistors and clear of the photodiode.

| Figure of the pixel, from its GDS of `make views` | Value |
|---|---|
| bounding box | 24.26 x 25.39 um, 616.0 um2 |
| photodiode junction | 4.2 x 4.2 um, 17.64 um2, extracted as `diode_pw2nd_05v5` with its area and perimeter |
| open junction area | 16.92 um2 (0.72 um2 lies under the contact row) |
| fill factor | 2.75 % (open junction area over the bounding box) |
| mirror's junction D2 | 3.6 x 3.6 um above the photodiode, covered by a metal1 plate tied to the VSS ring |

The mirror stands in the photodiode's island. MK2 and MK1 are stacked over MLR in its column, with their wells joined to MLR's, and D2 sits over the photodiode. MK2's drain is the third diffusion of VM inside the ring.

`layout/readout.tcl` draws the readout from its flat schematic, which `python -m arkmatch flatten` writes, because Netgen gives a flattened subcircuit's devices their default parameters. Its devices stand in rows, each column a follower over its own select logic, and its nets run on metal2 tracks between the rows and metal3 trunks across them. Both generators share the drawing procedures of `layout/draw.tcl`.

Sign-off's LVS takes taps for wires, it does not run the kit's antenna rules, and its DRC does not check hvdifftap.23, so `make test` runs two checks of the project's own on every layout first:

| Check | Command | Fails with |
|---|---|---|
| layout | `make layout-check` runs `layout/check.py`: in each pixel cell, a closed ring of substrate tap on VSS around every diffusion of VM; in the readout, on PAD, a `diode_pw2nd_05v5` to VSS and a `diode_pd2nw_05v5` to VDD of at least the schematic's areas; in every cell, 0.18 um from the thick-oxide marker to any diffusion or tap outside it (hvdifftap.23) | "guard ring", "pad clamp" or "thick-oxide marker" |
| antenna | `make antenna` runs `layout/antenna.py`, which runs Magic's `antennacheck` through `layout/antenna.tcl` | "antenna" |

Each check prints what it found and fails on a missing or garbled GDS as on a fault. The planted faults no_guard_ring and no_pad_clamps patch the generators so that `make layout-check` must fail.

## Folders

| Folder | Contents |
|---|---|
| `arkmatch/` | the Python package: sizing files, the readout's flat netlist, bench measures, the numerical floor, kit includes, unit-device Monte Carlo and Pelgrom fits, the budget, predictions and the Monte Carlo bias |
| `mismatch/` | the fitted mismatch coefficients, generated by `make fit` |
| `xschem/` | schematics and symbols of the pixel, the readout and its follower |
| `benches/` | testbench schematics, the periphery with its bias, and the ngspice decks that sign-off runs |
| `sizings/` | the sizer's plan, and the sizing of each pixel cell that `arkmatch size` wrote |
| `layout/` | Magic Tcl generators of the pixel cells and the readout, their shared drawing procedures, the layout check and the antenna check |
| `signoff/` | `pixel.toml`, the locked `pixel.limits.toml` and `pending` |
| `doc/` | the pixel's design and figures, the readout, the mismatch coefficients, the fixed-pattern-noise budget, sizing to a target, and the design review table |
| `tests/` | pytest tests, `cases/`, `fixtures/` and `faults/` (planted patches) |

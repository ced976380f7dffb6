# arkmatch

arkmatch sizes the matching-critical devices of a relative-reset integrate-and-fire event pixel on SKY130 at 3.3 V, and proves its sizing on signed-off blocks. The first block is the pixel itself, drawn from the thick-oxide devices `nfet_g5v0d10v5` and `pfet_g5v0d10v5`, the MiM capacitor `cap_mim_m3_1` and the junction photodiode `diode_pw2nd_05v5`.

## The pixel

The photocurrent discharges the membrane node VM. When VM falls through the switching threshold Vsw of the long-channel first inverter, the second inverter pulls VAP low, and the feedback capacitor Cfb kicks VM down by VDD * Cfb / Ctot. The falling VAP asserts the row request REQ_Y_N. The row acknowledge ACK_Y lets the pixel assert the column request REQ_X_N, and once both acknowledges are high the reset NAND pulls RST_N low. MRST then charges VM through the relative-reset switch MLR, whose gate is VAP, until VM climbs back through Vsw. VAP rises, MLR turns off, and Cfb kicks VM up again, so each integration starts a fixed step above Vsw wherever Vsw lies. The charge per event is Cfb * VDD + Ctot * Vdelay, and the spike rate is Iph divided by that charge. The design follows *Noise Reduction in Retinomorphic Photo Circuits*, sections 3.3.3 and 3.5.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.3 V for every device, the reset included |
| VSS | supply | ground and substrate |
| VM | analog | membrane node, where benches inject the photocurrent |
| REQ_Y_N | open-drain output | row request, active low |
| ACK_Y | input | row acknowledge |
| REQ_X_N | open-drain output | column request, active low, asserted only while ACK_Y is high |
| ACK_X | input | column acknowledge, which resets the pixel while ACK_Y is high |

The requests are open-drain pull-downs. Their pull-ups and the acknowledge delays belong to the row and column periphery, which the benches model.

Every device size comes from `sizings/pixel.toml`. The schematic carries tokens such as `SZ_MN1_W` in place of sizes, and `python -m arkmatch views` fills them in for the netlist and writes the same sizes as a Tcl array for the layout generator. A missing or garbled sizing file stops the build with the file and the field named.

## Set-up

Two commands do everything:

| Command | What it does |
|---|---|
| `make` | builds the views (netlists of the schematic and benches, the layout and its extracted netlist) and fits the mismatch coefficients |
| `make test` | does the same, runs the unit tests, runs `signoff run signoff/pixel.toml` and prints `signoff/pending` |

Two more targets are run by hand. `make mc-fit` repeats the mismatch fit with five times the samples, and `make floor` runs the rate bench on the extracted pixel at two time-step limits.

`.ci/run` installs what these need into a virtual environment (Python 3.11 with numpy, scipy, pandas, spicelib and pytest) and calls `make test`. It runs with an empty HOME, since xschem is given a folder of its own under `build/`.

The project needs these tools on PATH, with the SKY130 kit in `$PDK_ROOT/sky130A`:

| Tool | Used for |
|---|---|
| xschem | schematics, symbols and testbenches, netlisted in batch mode |
| ngspice | every simulation |
| Magic | the layout generator and extraction |
| Netgen, KLayout | layout versus schematic and design rules, through sign-off |
| signoff | the project's sign-off: DRC, LVS, extraction, the specification over corners and mismatch, and the planted faults |

spicelib runs ngspice and reads its raw files in the unit-device Monte Carlo. The decks there are written as plain text, since each is a few hundred generated copies of one device, which is simpler to write directly than to build element by element through spicelib's netlist editor. The pixel's benches are run by sign-off, and their waveforms are read with numpy.

## Sign-off

`signoff run signoff/pixel.toml` judges the pixel against `signoff/pixel.limits.toml`, the locked specification. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and `SIGNOFF FAIL` fails CI. Every row is met, or stands in `signoff/pending`, on the extracted netlist at the tt, ss and ff corners.

The benches are `benches/rate`, `benches/reset` and `benches/handshake`. Each deck simulates the pixel with the row and column periphery and writes its waveforms, and `python -m arkmatch.waves` prints the figures as `name = number`.

| Bench | Figures |
|---|---|
| rate | `rate_hz` (period between the first two falls of VAP after the first reset; 0 when fewer than two arrive in 220 ms), `idd_na`, `first_reset_us` |
| reset | `vm_max_v`, `vm_min_v`, `vsw_v`, `swing_v` over the first whole cycle |
| handshake | `cycles_ok` (cycles whose edges came in four-phase order), `cycles` |

## Mismatch coefficients

`python -m arkmatch fit` (`make fit`) measures the kit's mismatch the way the design will use it. Each run is one ngspice deck holding 800 copies of one device, each drawing its own mismatch from the deck's fixed seed, at the tt corner with the kit's mismatch sections. The transistors, both `nfet_g5v0d10v5` and `pfet_g5v0d10v5`, are run at every W of 0.42, 1 and 5 um and every L of 0.5, 1 and 4 um. The threshold of each copy is the gate voltage at 100 nA x W/L, and its beta the peak transconductance, both at |Vds| = 0.1 V. The MiM capacitors are square, 2.5, 5 and 10 um on a side, and are read by a 1 MHz AC run. Neighbouring copies form pairs, and the fit gives, for a pair,

    sigma(dVth) = A_Vt / sqrt(W L)        sigma(dbeta / beta) = A_beta / sqrt(W L)        sigma(dC / C) = A_C / sqrt(W L)

with W and L the drawn sizes in um. Each coefficient comes with a 95 % interval from the chi-square law of the pooled pair differences, a residual for every geometry, and the single-device figure from each copy's spread about its geometry's mean. The kit draws only the threshold and the capacitance at random, so A_beta is reported as it comes out of the model and does not describe silicon.

The coefficients are written to `mismatch/pelgrom.toml`, which is generated and committed. Sign-off's `[[rebuilt]]` compares it with the file that `make fit` writes in every run, and a test holds each A_Vt and A_C within 15 % of the value that the kit's model files give for the same convention. Decks write the kit's corner sections as direct includes (`arkmatch/kit.py`), because ngspice spends about 9 s reading the kit through `.lib`.

The benches run ngspice's gear integration at reltol = 1e-5 with the time step held to 100 us. `make floor` runs the rate bench on the extracted pixel at tt with that limit and with 25 us: on commit 5e7dd61 the two rates differed by 0.0009 %, against a smallest measured sigma/mean of 0.19 %, and the run took 1.6 to 1.7 s of one thread (three runs). With reltol = 1e-4, the rate of one ff mismatch sample moved by up to 0.07 % across eight step settings, which is why the benches use 1e-5.

## Layout

`layout/pixel.tcl` draws the pixel in Magic with the kit's device generators, from the same sizes as the netlist, and writes `build/gds/pixel.gds`. No GDS is committed.

## Folders

| Folder | Contents |
|---|---|
| `arkmatch/` | the Python package: sizing files, bench measures, kit includes, unit-device Monte Carlo and Pelgrom fits |
| `mismatch/` | the fitted mismatch coefficients, generated by `make fit` |
| `xschem/` | schematic and symbol of the pixel |
| `benches/` | testbench schematics and the ngspice decks that sign-off runs |
| `sizings/` | the sizing of each pixel cell |
| `layout/` | Magic Tcl generators |
| `signoff/` | `pixel.toml`, the locked `pixel.limits.toml` and `pending` |
| `doc/` | design review table and the mismatch coefficients with their runs |
| `tests/` | pytest tests, `cases/`, `fixtures/` and `faults/` (planted patches) |

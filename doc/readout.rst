Readout
=======

The readout lets you watch any of four pixels' membrane nodes at one analog pad without moving their rate. Each VM drives the input of its own unity-gain follower, a 4:1 multiplexer of transmission gates puts one follower's output on the sense node SN, and a pad buffer copies SN to PAD. No switch touches a VM node, so a pixel sees only its follower's input gate whatever is selected. The schematic is ``xschem/readout.sch``, and the layout generator ``layout/readout.tcl`` draws it.

.. list-table::
   :header-rows: 1
   :widths: 12 20 50

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.3 V and ground
   * - VM0 to VM3
     - analog
     - pixel membrane nodes, each seen by one follower input
   * - SEL0, SEL1
     - input, 3.3 V logic
     - channel select
   * - EN
     - input, 3.3 V logic
     - high powers the followers and the pad buffer; low opens every gate
   * - IBIAS
     - analog
     - bias: the tester sinks 1 uA from the diode-connected pfet MB
   * - PAD
     - analog output
     - pad buffer output on a 64 um bond pad, clamped by a ``diode_pw2nd_05v5`` to VSS and, through a metal1 strap, a ``diode_pd2nw_05v5`` to VDD

Circuit
-------

Every follower is ``xschem/follower.sch``, a two-stage Miller amplifier with its output tied to its inverting input. The pfet input pair feeds an nfet mirror, the nfet M6 is the output stage with the pfet current source M7, and the MiM CC compensates between the first stage's output X and OUT. The input pair's wells sit at VDD. A single-stage follower was tried first: its gain of about 300 left 3 mV of error per volt and 8 mV at 0.1 V from each stage (Probe F), too much for two stages in series inside 20 mV. With two stages, the pair of followers with no mismatch puts PAD within 1.7 to 2.4 mV of VM from 0.05 to 1.6 V at tt, ss and ff (Follow N). At VM = 0 V PAD stays 8.5 to 9.2 mV above it, because each output stage's pull-down runs out of gain as its drain nears VSS, and that floor is part of every sample's pad error.

The same subcircuit serves both roles with two parameter sets:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Instance
     - Input pair (um)
     - Mirror (um)
     - Output stage
     - CC
   * - XF0 to XF3, on VM
     - 8 / 6
     - 16 / 3
     - M6 4/2, M7 0.5 uA
     - 10 x 10 um
   * - XBUF, on PAD
     - 24 / 4
     - 24 / 3
     - M6 64/1, M7 8 uA
     - 22 x 22 um

Each tail carries 0.5 uA. The input pairs are large because their offset adds straight into PAD's error: the pair of followers gave a sigma of 2.0 to 2.1 mV for the pad error over 20 samples at each corner (Follow A below). EN low pulls IBIAS to VDD through MOFF, so every tail and M7 is off, and ENB pulls each input pair's common source to VSS through MS. The input channel then cannot invert under any VM from 0 to 3.3 V, and VM sees the gate's depletion capacitance only.

With EN high the readout draws 13.7 uA from VDD at tt, ss and ff, and with EN low 1.0 uA, which is the tester's bias current flowing through MOFF (Supply O). By hand, the bias, four followers at 0.5 uA in each tail and M7, and the pad buffer's 0.5 uA tail and 8 uA M7 make 13.5 uA.

SEL0, SEL1 and EN are decoded by four NAND3 gates. Each channel's gate drive G passes a slow inverter whose pull-up is a 0.42/8 um pfet and whose pull-down is fast, so a gate closes only after its decoded select has stayed asserted for that rise and opens at once, which is break before make. A code that passes through another on its way (01 to 10) lasts too short a time to close that channel.

The diode to VSS is 10 x 10 um and the diode to VDD 2 x 2 um. The kit's ``diode_pd2nw_05v5`` model puts its series resistance (600 pOhm at unit area, divided by the area) on the anode, so the diode adds an inner node that a conductance of billions of siemens ties to its anode net. On PAD, which only the pad buffer drives, ngspice then resolves PAD to a few millivolts at best. At 10 x 10 um that left up to 0.4 V of numerical noise around a steady 0.8 V with no change of the supply current, and 0.16 mV at 2 x 2 um (Probe D). ``diode_pw2nd_05v5`` has its resistance on the VSS side and shows no such noise at 10 x 10 um.

The extracted readout showed that 2 x 2 um is not enough either (Clamp N). With the diode on PAD, the follow bench read 111.34 mV at ff, sample 11, where PAD wandered by up to 70 mV for 100 us, and 9 other samples of the 60 lay more than 2 mV above the same runs with the model's resistance set to zero. The VDD clamp therefore hangs from PAD on a metal1 strap of one square, which the layout marks as the kit's metal resistor ``res_generic_m1`` (RPADC, 0.125 Ohm), so that its inner node is no longer PAD. With the strap the follow bench agreed with the zero-resistance runs to 1.6 mV at worst over all 60 runs, which is the bench's own spread between solvers. The strap changes nothing that the clamp does. In the rate-shift bench, which holds PAD with a source, ngspice's default Sparse 1.3 solver stopped at tt ('Timestep too small' at 90.2 ms in state 2), and the KLU solver ran every corner, with rates within 0.01 % of Sparse 1.3's at ss and ff (Shift K), so the readout's five benches use KLU.

Follower range
--------------

The range is the reset bench's lowest trough to its highest peak over every corner and crossing, with 0.1 V of margin. Over the three pixel cells at tt, ss, ff, sf and fs at 27 C and 3.3 V, and at sf, fs, ss and ff at -40 and 85 C and at 3.0 and 3.6 V, and ss with res and cap low and ff with them high (Crossings V below), VM ran from 0.082 V (pixel, sf, 85 C, 3.6 V) to 1.485 V (pixel_c, fs, -40 C, 3.6 V). The follow bench therefore sweeps 0 to 1.6 V: the low end cannot go under VSS.

Layout
------

``layout/readout.tcl`` draws the readout in Magic from the flat schematic. Netgen gives a subcircuit's devices the defaults of its parameters when it flattens one, so the followers' two parameter sets would not survive layout versus schematic. ``python -m arkmatch flatten`` therefore expands the schematic's netlist into one flat subcircuit (``build/views/readout.spice``), which sign-off's LVS compares and simulates, and writes its devices as a Tcl array for the generator. The flat netlist and xschem's hierarchical one gave the same settling time to eight digits, an injection step 0.18 uV apart and no leakage at tt (Flat H). Every device comes from the kit's Magic generators with its own guard ring. A transistor wider than 8 um is folded into fingers of equal width, and the pad buffer's sixteen output sources are two rows of eight fingers.

The devices stand in five rows, from the bottom: the select logic's nfets, its pfets with the bias, the followers' nfets with the clamps, their pfets, and the compensation capacitors. Each column holds one follower over the select logic of its own channel, with its capacitor above it. Gates leave each device upwards on metal1 and sources, drains and guard rings downwards. In the channel between two rows every net takes a metal2 track, the pins that rise into the channel below those that fall into it, and nets that span channels, or reach one from both sides, run on metal3 trunks. VDD, VSS and PAD run 1 um wide. The capacitors' plates come down on metal4 to vias 1.6 um under their bottom plates, clear of the MiM rules' 1.34 um to other metal3. The bond pad is 64 x 64 um of metal5 over a metal4 plate, with a 60 x 60 um passivation opening, and joins PAD's trunk on a 3 um metal4 strap.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Figure, from the GDS of ``make views``
     - Value
   * - bounding box, the pad included
     - 345.8 x 95.6 um, 33,040 um2
   * - bond pad
     - 64 x 64 um metal5, 60 x 60 um opening
   * - clamps
     - ``diode_pw2nd_05v5`` 10 x 10 um, ``diode_pd2nw_05v5`` 2 x 2 um on a 1 x 1 um metal1 strap

The layout passes sign-off's DRC, LVS and extraction. ``layout/check.py`` finds on PAD a ``diode_pw2nd_05v5`` of 100 um2 to VSS and a ``diode_pd2nw_05v5`` of 4 um2 to VDD, as the schematic gives, and Magic's antenna check finds no violation over its 143 devices.

Benches and figures
-------------------

Each bench deck is netlisted from its schematic in ``benches/`` and instantiates the readout by name, and ``python -m arkmatch.readout`` prints its figures.

.. list-table::
   :header-rows: 1
   :widths: 14 40 30

   * - Bench
     - What it does
     - Figures
   * - leakage
     - operating points with EN low and high, channel 0 or channel 1 selected, and the other inputs and PAD both at VSS or both at VDD, with VM0 at 0.8 V
     - ``leak_pa``, the largest current of the four VM sources
   * - rate_shift
     - the rate bench on the extracted pixel, alone (state 0) and with VM on channel 0 in seven states: EN low (1, 2), channel 0 selected (3, 4), channel 1 selected (5, 6), each with the other inputs and PAD at VSS and at VDD, and SEL0 switching every 10 ms between channel 0 and channel 1 (7)
     - ``shift_pct``, the largest change from state 0, and ``rate_N_hz``
   * - injection
     - VM0, VM2 and VM3 float on 145 fF at 0.5, 1.4 and 3.0 V. EN rises at 10 us, then each channel is selected and released against channel 1, whose input is held at 0 V and then at VDD
     - ``inj_mv``, the largest change of a floating VM from 1 us before to 40 us after a select or release; ``powerup_mv``, the same at EN's rise
   * - follow
     - each code for 1.1 ms: 0.1 ms at 1.6 V, then a 1 ms ramp to 0 V, with the other inputs at VDD (codes 0 and 2) or at 0 V (codes 1 and 3)
     - ``pad_error_mv``, the largest abs(PAD - VM) once the code and the other inputs have been still for 100 us, and ``errorN_mv`` for each code
   * - settle
     - VM0 steps from 0.3 to 1.3 V and back into 10 pF plus the clamps
     - ``settle_us``, the longer of ``rise_us`` and ``fall_us``, the time after which PAD stays within 10 mV of its final value

The ramp of the follow bench runs downwards. A sample whose offset is negative clips PAD at VSS near 0 V, and an upward ramp timed the follower's recovery from that clip as error: Follow U read 22.9 mV at 0.03 V for a sample whose steady error was 9.3 mV, where the downward ramp reads 16.2 mV at worst over all samples.

These figures are from ``signoff sim`` on the extracted readout and pixel (Layout F and Layout S below), as ``signoff run`` simulates them. The spec items of ``signoff run`` in CI-6564ed4 read the same figures to all printed digits. The pixel has since gained its dark-current mirror (``doc/pixel.rst``), and CI-07fe8ce, on that pixel, read rate_shift at 1.07 / 0.90 / 1.30 % and every other readout row as below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Row
     - Limit
     - tt / ss / ff
     - Run
   * - mux_leakage (leak_pa)
     - at most 0.5 pA
     - 0 / 0 / 0 pA
     - Layout S
   * - rate_shift (shift_pct)
     - at most 3 %
     - 1.09 / 0.91 / 1.32 %
     - Layout S
   * - pad_error, 20 samples
     - at most 20 mV
     - worst 15.89 mV (tt, sample 3), 7.31 mV at best
     - Layout F
   * - pad_settle
     - at most 20 us
     - 3.02 / 3.42 / 2.92 us
     - Layout S
   * - injection (stretch)
     - at most 5 mV
     - 0.45 / 0.69 / 1.15 mV
     - Layout S

On the schematic the same benches read 0.94 / 0.78 / 1.14 % of rate shift, 16.17 mV of pad error, 2.77 to 3.03 us of settling and 0.29 to 0.41 mV of injection (Follow A, Settle A and Shift B). The schematic's pad error carries the clamp's numerical noise described above, because its VDD clamp still sat on PAD then.

The kit's 5 V transistor models give a gate no current, so every VM current reads exactly 0 in the leakage bench.

EN's rise moves each floating VM once, by 58 mV at most on 145 fF in the first sizing of the followers (Injection P), by 92 mV in the sizing above on the schematic (Settle A, ff) and by 105.6 to 106.1 mV on the extracted readout (Layout S). The tester must let a pixel fire once after EN rises before its period counts, and likewise the first interval after a select.

Hand checks
-----------

Rate shift. An AC analysis of the readout's VM0 at 100 Hz and tt (Input C) read an input capacitance of 23.7 to 27.5 fF with EN low and 22.5 to 26.2 fF with EN high, for VM from 0.3 to 1.3 V. That is about 17 % of the input gate's 143 fF of oxide (48 um2 at 2.97 fF/um2 for 11.6 nm). The pixel's rate moves by -0.38 % for 10 fF on VM at tt (Load M in ``doc/pixel.rst``), so 25 fF gives about -0.95 %. At ss and ff the sensitivity is -0.31 and -0.46 % for 10 fF, which gives -0.78 and -1.15 %. The rate-shift bench read 0.94, 0.78 and 1.14 % at tt, ss and ff, all in state 1 or 2, with EN low (Shift B). With EN high the shift was 0.90, 0.75 and 1.09 %, the same in states 3 to 7 to five digits, so switching SEL every 10 ms moved the rate by nothing that the bench resolves. The pixel alone ran at 22.41, 19.72 and 25.62 Hz, as in Sign-off S.

Route to the readout. The rate-shift bench joins the extracted readout straight to the extracted pixel, with no route between them. On a chip a route joins VM to the readout input, and its capacitance adds to VM and slows the pixel further, by Load M's sensitivity above (measured on the pixel before the dark-current mirror). With the readout's own 1.07 / 0.90 / 1.30 % (CI-07fe8ce in ``doc/pixel.rst``), 3 % leaves room for about 51, 68 and 37 fF, so keep the route under 35 fF, or rate_shift exceeds 3 % at ff. No bench of the project runs the pixel with a route.

Settling. The pad buffer's X node slews at its tail current over CC, 0.5 uA / 1.0 pF = 0.5 V/us, and PAD can rise at M7's 8 uA over 10.2 pF = 0.78 V/us, so a 1 V step slews for about 2 us. The closed loop then settles with a time constant of CC / gm1, 1.0 pF over 6.9 uS (0.25 uA per side in weak inversion at n = 1.4) or 0.15 us, and 4.6 of those take the last 1 V to 10 mV in 0.67 us. The sum is 2.7 us, against 2.8 to 3.0 us in Settle A and 2.9 to 3.4 us on the extracted readout (Layout S).

Runs
----

* **CI-6564ed4**: ``.ci/run`` on a clean clone of commit 6564ed4 with an empty HOME.
* **Layout F**: ``signoff sim signoff/pixel.toml follow --corner tt,ss,ff --samples 20`` on the extracted readout of this commit.
* **Layout S**: ``signoff sim signoff/pixel.toml settle injection leakage rate_shift --corner tt,ss,ff`` on the extracted readout and pixel of this commit.
* **Clamp N**: the 60 runs of the follow bench on the extracted readout with its VDD clamp on PAD and no strap, run again with the clamp's model copied and its series resistance set to zero, and the same for the readout with the strap. The copies ran outside sign-off, with sign-off's decks and settings.
* **Shift K**: the rate-shift bench at tt, ss and ff on the readout with the strap, with Sparse 1.3 and with KLU. With a strap of eight squares (1 Ohm) KLU stopped too, in state 4 at tt, so the solver does not make every clamp network safe.
* **Flat H**: the settle, injection and leakage benches at tt on the readout's schematic, once with the flat netlist that sign-off simulates and once with xschem's hierarchical netlist in its place, outside sign-off with its decks and settings.
* **Probe G**: Netgen's ``lvs`` with the kit's setup on a scratch pair of netlists: two nfets with numeric sizes against two instances of a subcircuit whose sizes are parameters (W 2 and 8, L 1 and 3, defaults 1 and 1). It matched the circuits and reported the W and L of both devices against the defaults.
* **CI-5349df0**: ``.ci/run`` on a clean clone of commit 5349df0 with an empty HOME.
* **Crossings V**: the reset, reset_b and reset_c benches through ``signoff sim`` with a scratch configuration that adds the corners named above, on the extracted cells of commit c0e468c.
* **Follow A**: ``signoff sim signoff/pixel.toml follow --corner tt,ss,ff --schematic --samples 20`` on this commit's readout. The bench's time step is held to 10 us. With 5 us, in CI-5349df0, the worst figure was the same to all printed digits and the run took 38 % more processor time.
* **Follow U**: the same with the follow bench's ramp running upwards, on the same readout.
* **Follow N**: ``signoff sim signoff/pixel.toml follow --corner tt,ss,ff --schematic --samples 0`` on commit 6c381d5, with no mismatch.
* **Settle A**: ``signoff sim signoff/pixel.toml settle injection --corner tt,ss,ff --schematic`` on this commit's readout.
* **Shift B**: ``signoff sim signoff/pixel.toml rate_shift --corner tt,ss,ff`` on this commit, which simulates the readout's schematic and the extracted pixel.
* **Shift A**: the same at commit 5349df0, before state 7 was added, read 0.938, 0.777 and 1.138 % at tt, ss and ff.
* **Leak A**: ``signoff sim signoff/pixel.toml rate_shift leakage --corner tt,ss,ff --schematic`` on this commit. Its rate_shift figures (0.82, 0.67 and 1.03 %) are of the pixel's schematic, and are not used.
* **Injection P**: the injection bench at tt, ss and ff on the first sizing of the followers (input pair 6/4 um, mirror 12/2 um, pad buffer pair 12/4 um and mirror 16/2 um).
* **Input C**: the AC analysis above, a scratch deck of the readout's schematic netlist at tt.
* **Probe F**: a scratch deck at tt, ss and ff of a five-transistor follower (input pair 6/4 um, mirror 12/2 um, 0.5 uA tail) driving four more in parallel into 10 pF, its input swept from 0 to 1.8 V, with no mismatch.
* **Probe D**: a scratch deck at tt of the pad buffer alone, its input held at 0.8 V by a source and stepped by 10 mV, with each clamp alone at 100 um2 and the pd2nw clamp at 1, 2, 4, 10 and 25 um2, over 100 us.
* **Supply O**: an operating point of the same scratch deck at tt, ss and ff, VM0 to VM3 at 0.8 V, channel 0 selected, with EN low and high.

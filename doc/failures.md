# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. The first five were seen in hand runs of farna_core and farna_bias alone at tt, with the tank nodes driven by ideal sources and 0.3 pF on each output.

## Output common mode stuck at 0.34 V

- Seen: first core at tt, ideal tank drive. The CMFB pair was fully switched and the NMOS pair sat in triode.
- Cause: the PMOS tail (pfet_01v8, W 1000, L 0.15) could not carry 5 mA at 0.25 V source-drain with the gate the CMFB could reach.
- Fix: the PMOS tail and its diode became pfet_01v8_lvt (L 0.35, W 1200 against W 14).

## NMOS tail at 3.9 mA instead of 5 mA

- Cause: the tail sits at 0.2 V drain-source while its diode in farna_bias sits at 0.75 V, and at L 0.25 the difference costs about 20% of the current.
- Fix: the tail is 62.5 times the bias unit (W 1250) rather than 50 times.

## Core gain of 17 dB against 24 dB budgeted

- Cause: at L 0.15 the NMOS pair has gm/gds near 17, so its output resistance (about 530 ohm) and the PMOS pair's set the gain, not R_L.
- Fix: NMOS pair at L 0.25 (gm/gds near 50) and R_L raised to about 1 kohm. The lvt PMOS pair at L 0.35 stays the limit (gm/gds near 10).

## CMFB offset of 160 mV

- Cause: the PMOS tail runs close to triode, so the tail-to-diode ratio was 36 rather than 50 and the diode needed 136 uA of the 160 uA CMFB tail.
- Fix: diode narrowed from W 24 to W 14, which balances the CMFB pair at tt. The offset at the other corners is printed by the startup bench as the output common mode.

## Input coupling loss of 1.8 dB

- Cause: with the core gain raised, the Miller capacitance of the NMOS pair made the gate load about 1.5 pF against a 4 pF Cc.
- Fix: Cc of 8 pF on every gate.

## Sequencer dead after the first analysis

- Seen: loopback bench with op, ac and tran in one deck. ngspice printed "This VVP simulation has already run and can not be reused" and the sequencer's ports vanished.
- Cause: the Icarus co-simulation runs once for each ngspice process, and two instances in one netlist crash ngspice.
- Fix: every deck that holds the sequencer runs one transient only. The reset case moved to benches/reset.sp, and the application case with the test pins open to benches/chain_open.sp.

## MIM plates the wrong way round in the schematic

- Seen: reading farna_core.spice before drawing it. The comment put the Cc bottom plate on the tank side, but each Cc listed the tank node first, and the kit's cap_mim_m3_1 takes its top plate first, as Magic extracts it.
- Cause: the plate order of the device was taken to be bottom first.
- Fix: the Cc instances list the gate node first, so the metal3 bottom plate and its parasitic sit on the tank, where tuning absorbs them, and the layout and LVS agree with the schematic.

## Loopback error near 1 dB over mismatch

- Seen: loopback bench over 16 fixed-seed mismatch samples at tt (`signoff sim signoff/farna.toml loopback --corner tt --samples 16`). The bench compared two instances, one in NORMAL and one in LOOPBACK, and read up to 1.20 dB. With one instance stepped through the modes it still read 0.98 dB.
- Cause: two instances draw two mismatch samples, which no tester sees. The rest is the tank's common mode in LOOPBACK. The tone enters on tankp alone and the 14.8 pF tank carries tankn along with it, so the common mode was about 20 times the differential voltage, and the pairs' mismatch turned it into a gain error.
- Fix: the loopback bench runs every mode on one instance, switching the coil out with a resistor. farna_tank has four 1.48 pF units from each node to vss and eight across the tank, the same 14.8 pF differential. The same run reads at most 0.072 dB.

## Tail headroom of 0.160 V at ss, -40 C, low passives

- Seen: startup bench at the crossing ss, 1.62 V, -40 C, low res and cap (`make crossings`, schematic). The NMOS tail had 0.160 V against the project's 0.15 V, before any CMFB offset from mismatch.
- Cause: the NMOS replica sets the tail's drain-source voltage as 100 uA through a res_high_po, and the low res corner takes 14% off it.
- Fix: the replica resistor went from 2.2 to 2.5 kohm. The same run reads 0.182 V, and the crossing is now a project corner, so the headroom row is judged there in CI.

## Chain bench over 6 minutes on the extracted core

- Seen: `signoff sim signoff/farna.toml chain --corner tt` on the first extraction stopped at its 6 minute limit, where the schematic took 30 s.
- Cause: Magic extracts every finger of a multi-finger MOS as a device of its own, so the core became 1,776 BSIM4 instances.
- Fix: the project's own extraction (`make layout`) runs Magic with the same capacitance threshold and merges the fingers that share every net, model, length and width into one device with w summed and nf counted, as the schematic has them (layout/merge_fingers.tcl). signoff checks it against the schematic and against Magic's own wiring capacitance. The chain now takes 36 s at tt, and the gain at tt agrees with the finger-level netlist within 0.05 dB.

## Wire loads under the estimate

- Seen: the extracted netlist (build/layout/farna_core.spice from `make layout`) has about 181 fF on each core output against the 30 fF estimate, 431 fF on sn, 659 fF on sp and 327 fF on pg against 20 fF each.
- Cause: the outputs run beside the sp and sn straps over the 2 um fingers, which the estimate left out.
- Fix: none in the layout. The extraction replaced the estimates in every bench. `signoff sim signoff/farna.toml ac --corner tt` read 15.86 dB with the estimates and 15.07 dB on the extraction, 0.8 dB less. Magic also counts the metal4-to-metal3 area over each MIM as wiring (about 382 fF beside each Cc), which adds about 5% to Cc in simulation.

## Load resistor noise probe lost in the extraction

- Seen: the noise bench failed on the extracted core with "vector onoise_r.xdut.xcore.xrl1.rbody is not available".
- Cause: extracted devices are renumbered, so R_L has no schematic name in the netlist that is simulated.
- Fix: the row that shows poly resistors make noise now reads one 20 kohm tank tie in farna_tank, which stays a schematic block (`tie_noise`).

## Gain spread at the hot crossings

The gain falls at 105 C because gm falls at a fixed reference current, in the pairs and in the followers. On the first extracted core the crossing ss, 105 C, low passives read -2.46 dB against tt, and ss_hot_low's lowest in-band gain was 12.37 dB. Each attempt below was run with `signoff sim` at tt and the four crossings.

- Attempt 1, buffer bias. vbuf moved from 0.78 to 0.86 of the supply, so that the followers' sinks stay saturated at 1.62 V and 105 C, and Cb grew from 1.0 to 1.5 pF. Schematic spread -2.43 to -2.28 dB at ss_hot_low, with 0.4 dB more gain everywhere. Kept. A bias at 0.92 of the supply stalled the cmfb step transient of two mismatch samples at 2 ps a step, so 0.86 was taken.
- Attempt 2, follower in stronger inversion (80/0.18 instead of 160/0.25) with attempt 1. On the schematic ss_hot_low read -2.31 dB, but ff, 105 C, 1.62 V, high passives fell from -2.19 to -2.45 dB. Rejected.
- Attempt 3, R_L doubled (res_high_po 1.41 um wide) with attempt 2. ss_hot_low read -2.21 dB on the extracted core, but ff_hot_high read -2.55 dB, a miss, because the PMOS pair's output resistance then sets the gain and it falls at 105 C on the ff corner. Rejected.
- Also tried: 25% more core current collapsed the gain at ss_hot_low (PMOS tail out of headroom at 1.62 V), and 33% more follower current raised the gain but not the spread.

With attempt 1 the extracted core reads -2.30 dB at ss_hot_low, -2.02 at ff_hot_high and +2.13 at ff_cold_high (`signoff run signoff/farna.toml`, crossing_spread_db 2.30). That is within plus or minus 2.5 dB, but the 0.20 dB of room is under two sigma of the gain's mismatch at tt (0.144 dB), so the item stays in signoff/pending. A bias that makes gm follow temperature would remove it, which the specified bench reference through mirrors cannot do.

## Layout

Each was met while drawing farna_core with layout/farna_core.tcl and checked with `signoff run signoff/farna_core.toml`.

- Devices off position. `magic::gencell` puts a cell's lower-left corner at the box, not its centre, so a wrapper moves each instance onto its centre point.
- Gates contacted at one end only. Below L of 0.26 um the generator alternates the gate contacts between top and bottom, so poly, local-interconnect and metal1 bars along both ends of every unit join all gate ends.
- capm.11 at a strap between stacked MIM units. Magic wants any metal3 edge other than the plate's own 1.34 um clear of the cap, so the plates are joined only in each unit's wide right margin, and mid enters the Miller cap's bottom plate through that margin.
- met3.6 minimum area at metal2-to-metal4 via stacks, mended with a 0.6 um metal3 pad in the stack.
- licon.7, li.5 and met1.4 at the corners of one guard ring, whose corners were given right to left. The corner coordinates are sorted before drawing.
- 256 metal1 spacing errors in the PMOS pair from a sign error that took the gate stubs across the source and drain strips.
- outp and outn missing from the first extraction until their labels were placed on the metal3 buses.
- LVS refused the schematic's wire-load capacitors as ideal elements. They left farna_core.spice once the extraction carried the real loads.

## Tails out of saturation

- Seen: the saturation bench (`signoff sim signoff/farna.toml saturation --corner NAME`, extracted core) on the core as first drawn. The PMOS tail sat under its vdsat at seven of the eight corners, by 34 mV at tt and 115 mV at ss_hot_low, and the CMFB tail by 39 to 88 mV at ss_cold, ss_hot, ss_hot_low and ss_cold_low. The headroom row (vds at least 0.15 V) passed throughout.
- Cause: the replica set the PMOS tail's vds near 0.22 V, under its vdsat of 0.26 to 0.33 V, and the CMFB pair (lvt, W 20) needed so much gate drive at -40 C that 0.81 V at its gates left the tail 0.09 to 0.14 V. With the PMOS tail in triode the diode carried more than half the CMFB current, and the output common mode fell 83 to 100 mV under vcm at the low-supply crossings.
- Fix: PMOS tail of 3600 um (vdsat 0.19 to 0.21 V at 105 C); its replica a 40 um lvt diode, at 1/7.4 of the pair's density, under 4.8 kohm, so that the tail keeps I R plus a gate-voltage difference that shrinks at 105 C, where the pair needs the room; CMFB pair of 144 um in 8 um fingers and its tail of 144 um, 2:1 from a 72 um diode in farna_bias; vcm from a replica of the CMFB pair over a resistor fed from vdd, so that the CMFB tail keeps (vdd - vcm) Rx/Rup at every resistor corner and vcm falls with the threshold at 105 C; NMOS replica resistor from 2.5 to 2.3 kohm. The same bench reads at least 57.6 mV at every corner (tail_p at ss_hot_low).

## Gain at the hot crossings with the tails saturated

Each attempt was run on the schematic with `signoff sim ... --schematic` at the eight corners (saturation) and at tt, ss_hot_low and ff_hot_high (ac); the reference is the first drawn design's schematic, 13.96 dB lowest in-band gain at ss_hot_low and a 500 MHz spread of -2.28 dB against tt.

- Attempt 1, a pure MOS replica for vbp (a narrow lvt diode from vdd) and vcm at half the supply. Every margin above 60 mV, but ss_hot_low fell to 12.73 dB: the PMOS pair lost 0.2 V of vds, and its output resistance sets the gain. Rejected.
- Attempt 2, vcm lowered to 0.42 of the supply to give the PMOS side the room. ss_hot_low came back to 13.5 dB, but the NMOS-input CMFB lost its tail at -40 C (-26 mV at ss_cold). Rejected.
- Attempt 3, a PMOS-input CMFB, which works at a low vcm. At ss_cold the lvt PMOS pair needed 0.83 V of gate drive, so its tail had 0.14 V with vcm at 0.4 of the supply. Rejected.
- Attempt 4, the design above. Lowest in-band gain at ss_hot_low 13.82 dB on the schematic and 12.76 dB on the extracted core, spread -2.33 dB against tt (extracted). Kept.

## Device sizes written as expressions

- Seen: while sizing the tail monitor copy, `signoff sim signoff/farna.toml loopback --schematic` read 81 to 114 uA over the corners with the copy's width written as `w={wtm}`, and 93.6 to 104.6 uA with the same width written as a number.
- Cause: a kit transistor whose w or nf is a brace expression carried 12% more current at ff_hot_high than the same device written with numbers, in a deck where both sat on the same nets (hand runs of the loopback deck's netlist). The kit's subcircuit parameters are evaluated differently for it.
- Fix: every device size in the schematics is a number. The sizing sweeps that used expressions were repeated with numbers before any size was taken.

## CMFB step stalled in mismatch samples

- Seen: `signoff sim signoff/farna.toml cmfb --corner tt` with 16 mismatch samples. Samples 8 and 9 ran the closed-loop step for over 18 minutes of CPU; the others took seconds.
- Cause: Newton took about 27 iterations a time point and the step stayed near 1 ps, with a 143 to 286 GHz ringing of some 70 uV on a follower output. Gear integration cured sample 8 but not sample 9, and smaller time steps cured one and not the other.
- Fix: the cmfb bench sets `option rshunt=1e9` before its transient. Every sample now runs its step in about 10 s, with overshoot 0.68 to 0.84% at tt.

## Junction areas of the merged netlist

- Seen: the NMOS pair halves had drain areas of 37.70 and 30.16 um2 in build/layout/farna_core.spice, and the merged netlist read 0.08 dB above the finger-level one.
- Cause: ext2spice gives a subcell's per-finger areas to its first placement only; every later placement of the same generated unit gets the whole net's area on one finger and zero on the rest.
- Fix: layout/extract.tcl flattens the core before extracting, so that Magic writes each finger's own strips (a strip between two fingers split between them), and layout/merge_fingers.tcl refuses a finger with no area or perimeter on a side and drops the dummies. Both pair halves now read 30.16 um2 on drain and source.

## Rail parameter lost in the model bench

- Seen: `signoff sim signoff/farna.toml model --corner tt` stopped with "Undefined parameter [core_rail_scale]" in model_front.sp.
- Cause: the rail resistors in farna_top took their value from a `.param` outside the subcircuit, and the model bench copies only the farna_top subcircuit from spice/farna_top.spice.
- Fix: the resistors hold their drawn values as numbers, and the rail bench (benches/rail.sp) doubles them with `alter` in its control block. The model bench reads 0.0019 dB of model error at tt again.

## Layout of the redrawn core

Each was met drawing the tail's supply straps, the twelve-row PMOS tail and the wider CMFB with layout/farna_core.tcl, and checked with Magic's DRC and `signoff run signoff/farna_core.toml --only drc,lvs,pex`.

- LU.3 on 595 fingers in the middle rows of the PMOS tail, more than 15 um from the n-tap ring. An n-tap stripe between the sixth and seventh rows mends it. Its metal1 stops short of the pg straps and reaches vdd through the vdd straps.
- nwell.2a and hvi.5 between the two PMOS n-wells once the tail ring grew downwards. The tail moved up 1.2 um.
- `max()` of a joined list inside `expr` is a parse error in Tcl; the metal4 strap ends use `tcl::mathfunc::max` over the list.

## Drawn rail resistance

The core's supply current reaches its sources through these straps, with the sheet and via resistances of the kit's technology LEF (sky130_fd_sc_hd__max.tlef: metal2 0.145, metal3 and metal4 0.056 ohm a square; via1 15, via2 and via3 8 ohm a cut).

| Path | Element | Squares or cuts | Resistance |
|---|---|---|---|
| vss | bus, metal3 2 um by 87 um | 43.5 squares end to end | 2.44 ohm end to end |
| vss | six straps, metal3 0.8 um by 15 um | 19 squares each | 1.06 ohm each |
| vss | strap to each of five source tracks | 2 via2 cuts | 4 ohm, 30 crossings |
| vss | source track between straps, metal2 0.45 um by 16 um | 35.6 squares | 5.2 ohm a span |
| vss | source strips | one via1 each, 315 strips | 0.048 ohm together |
| vdd | bus, metal4 2 um by 120 um | 60 squares end to end | 3.37 ohm end to end |
| vdd | six straps, metal3 0.8 um by 45 um | 56 squares each | 3.1 ohm each |
| vdd | strap to bus | 8 via3 cuts | 1 ohm a strap |
| vdd | strap to each of twelve source tracks | 2 via2 cuts | 4 ohm, 72 crossings |
| vdd | source track between straps, metal2 0.45 um by 16 um (32 um where mid passes) | 35.6 squares | 5.2 ohm a span |
| vdd | source strips | one via1 each, 912 strips | 0.016 ohm together |

Solved as a resistor network with the 5.2 mA tail current drawn evenly from the source strips and each bus fed at its middle, the current-weighted mean source sits 0.50 ohm times the current above the vss pin (0.60 ohm at the farthest strip), of which metal3 gives 0.28, via2 0.16, via1 0.05 and metal2 0.04 ohm, and 0.78 ohm below the vdd pin (0.90 ohm at the farthest), of which metal4 gives 0.32, metal3 0.21, via3 0.18, via2 0.06, via1 and metal2 0.02 ohm each. farna_top puts 0.5 ohm in the core's vss and 0.8 ohm in its vdd, and the rail bench doubles both with `alter` before its ac run (gain_rail row). With the NMOS tail's diode now on the tail's own source strap, ss_hot_low reads 12.76 dB at the drawn resistance and at twice it (ac bench, extracted core).

## Sequencer flow

- rst_n had no input delay, so check_setup flagged it and OpenSTA timed its bounded paths from time zero instead of from 2 ns after the clock edge, where the tester releases it. rst_n now has the same input delays as step under its 5 ns bound, and the worst setup slack at ss_100C_1v60 went from 4.31 to 2.31 ns (hand OpenSTA run on the routed 6_final.odb).

## Control register

- Seen: the first `make logic` with the register's reset cases reported "state not NORMAL in reset" twice (at 10370 and 11840 ns), in NOISE and LOOPBACK. Cause: the bench's reset task dropped rst_n in the same time step as a falling clk edge, and the checker on that edge read the state before the asynchronous reset had landed. Fix: the task drops rst_n 1 ns after the moment it is called, which is never a clock edge, and the same run then reported 0 failures.
- Seen: the first draft of the planted register fault, with the outputs taken from the shifter's next value while sen is high, did not build in Verilator (UNOPTFLAT, an apparent loop through contents_next and shifter_next), and signoff counts a build that fails as a crash, not a catch. Fix: the patch takes the shifted bits from the shifter and sdi_sync directly, builds, and gives 368 failures (`signoff sim signoff/farna.toml logic --corner tt` on a patched copy).

## Model and datasheet

- The model bench's first fit of the input and follower high-pass corners took the 50 MHz gain as the mid-band gain, which read a 2 MHz corner as 1.998 MHz in tests/test_model_bench.py. The corner is now solved from both points exactly.
- The front deck of the model bench saved only the tank and load nodes, and ngspice then refused the .noise analysis ("no data saved"). The deck saves everything.
- The first noise contributor table added each poly resistor's `_thermal` part to its total, so R_L read 0.130 instead of 0.092 nV/rtHz at tt (noise bench, extracted core). A vector that extends another by `_` or `.` is now taken as a part of it, and the devices' sum matches irn_nv (1.184 nV/rtHz at tt).
- A 2 uV line in the model's long record came out at 5 dB of SNR, too close to the noise to find the peak (it picked 545 MHz). The record uses 20 uV, 25.5 dB at tt.

## Tuning bank

These were met in hand ngspice runs of farna_top with the coil, with the corner headers and the netlist of a `signoff sim` run (extracted farna_core, the other blocks from their schematics), before the trim bench existed.

- Seen: the first hand runs gave the LNA a gain of -30 dB, and every resonance read from them was wrong. Cause: the deck included Magic's extraction of farna_core directly, whose ports come in another order than the schematic's, so the core was wired to the wrong nets. signoff's own netlist maps the ports by name. Fix: hand runs take the run folder's cells.spice, as the command benches do.
- Seen: with the first fixed part (eight 1.48 pF units across the tank and four from each node, 14.8 pF) the bank's all-off resonance was far above 555 MHz at every corner, but with every bit on at ff_cold the tank resonated at 444.7 MHz, 0.3 MHz inside the 445 MHz bound. Cause: the fixed part was sized from the plan's non-MIM estimate, while the LNA's input and the bank's residue came out smaller. Fix: the fixed MIM fell to 8.65 pF and the unit rose from 9.6 to 9.9 um, which leaves 8 to 12 MHz at both ends of the range at every corner.
- Seen: the noise figure from the EMF at 450 MHz at tt read 3.505 dB against 3.5 with the planned 800 um MSB and 20 kohm ties. The noise at the loads was 51% farna_core, 44.6% the coil and 1.3% the bank's switches. Cause: the bank's loss sits across the coil, so besides its own noise it lowers the tank impedance against the LNA's voltage noise. Fix: switches of 25 um a unit (MSB 1600 um) and 40 kohm ties, 3.373 dB at tt in the same run. The wider switches' residue is counted in the range above.

## Test-mode windows and the documents

- Seen: a tone_gain window of 1.5 dB either side of the tt figure (-34.37 dB) cannot hold at every corner's own temperature and supply. `signoff sim signoff/farna.toml loopback` at the eight corners showed it first, and in the `make test` run behind README the loopback bench reads -36.99 dB at ss_hot_low, -36.37 at ss_hot, -36.17 at ff_hot_high and -32.01 at ff_cold_high, all outside it. Cause: the tone gain follows the LNA's gain, which moves about 5 dB over temperature and supply, not the 0.8 dB the window was set against. At 27 C and 1.8 V the process and passive corners span -35.25 to -33.73 dB. Fix: the tight window is judged at 27 C and 1.8 V, where a tester runs, over every corner and over mismatch (tone_gain, tone_gain_mismatch), and the wide window stays at every corner's own conditions (tone_gain_corners).
- Seen: `make crossings` then reported the tight tone_gain window as missed at three crossings. Cause: doc/crossings.py took the tightest limit of every row on a figure, including a row bound to its own supply and temperature, which the crossings do not run. Fix: such a row is shown at the crossings and not judged there, with a test case of its own.
- Seen: the first `.ci/run` on a clean clone failed in pytest, with the datasheet's bank cases not found. Cause: the cases sat under folders named spec/, which .gitignore keeps out for signoff's run folders, so they were never committed. Fix: the cases are flat files in tests/cases/ that the test lays out in a temporary folder.
- Seen: the datasheet that `.ci/run` regenerated on a clean clone differed from the committed one in the order of two planted faults. Cause: signoff lists faults in the order they finish, and doc/datasheet.py kept that order. Fix: the fault table is sorted by name, with a test in both orders.

## Trim bench

- Seen: a hand run of the first sweep deck, with ngspice's output and errors in one log. The kit's IKR warnings, printed again at every reset, were spliced into the middle of printed lines ("Doing analysis at TEMP = 27.000Warning: ..."). Cause: ngspice buffers its output but not its errors. Fix: the trim decks write their figures to files of their own (`wrdata`, `print ... >>`) and the log is only searched for errors.
- Seen: the hand run of the sweep deck skipped the all-on noise run ("no data saved for Noise analysis"), and the first `signoff sim signoff/farna.toml trim --corner tt` stopped at the all-on gain ("RHS ... invalid"). Cause: the sweep saves only the tank nodes, .noise refuses to run under a save list, and the gain needs the outputs. Fix: the save list is deleted after the sweep, before the all-on gain.
- Seen: after that fix the same run's noise file held `const.noise_code_450` where `noise_code_450` was expected, and the bench stopped with no figure. Cause: `print` prefixes each name with its plot when the vectors come from two plots. Fix: the code is copied into the noise plot before it is printed.
- The register's reset code, 50, did not centre the tank on 500 MHz at tt. `signoff sim signoff/farna.toml trim --corner tt` on the extracted core read 492.4 MHz at code 50 and put code 45 nearest (500.28 MHz). Cause: the code was picked from a hand run whose core was wired to the wrong nets (see Tuning bank). Fix: the bank was resized from trim bench runs and the reset code is 46, which the same bench puts at 500.44 MHz on the redrawn core.

## Second channel

- Seen: the first farna_coil_wide wrote its resistance with `pi`, and ngspice stopped with "Undefined parameter [pi]". Cause: ngspice's parameter parser has no pi. Fix: 2 pi x 500 MHz is written as a number.
- Seen: the first-cut pad metal of 0.3 pF a pad was low. A capacitance-only Magic extraction of the kit's pad layout gives 0.85 pF, mostly the core side's coupling to the I/O rails. Fix: farna_pad carries the extracted figures, split by rail.
- Seen: one pad at 0 V read 0.338 pF of diodes, where the diode models give 0.419 pF by hand. Cause: the kit's pad netlist passes each ESD diode pj=1.02e+08, but the kit's diode subcircuits take perim, so ngspice drops every sidewall without a warning (`show` gives a perimeter of 1 um). Fix: farna_pad adds the missing 82 fF a pad as a capacitor at 0 V; with perim=102 ngspice reads 0.420 pF.
- Seen: with 40 um switch units and 10.4 um MIM units the 6 nH coil reached only 550.3 MHz at ss_hot (trim_wide bench). Cause: about 3.1 pF of non-MIM capacitance across channel 2's tank and an open-switch residue above the per-um estimate. Fix: 10.7 um units and a fixed part smaller by 1.4 pF. With the pad diodes' sidewalls added later, the CI run of 03ee4d6 leaves 15.7 MHz at the low end (429.3 MHz at ss_hot_low) and 11.2 MHz at the high end (566.2 MHz at ss_hot).
- Seen: with each bit's switch written as one wide instance, the noise figure with the 6 nH coil at 550 MHz read 4.52 dB where 2.42 dB was expected. Cause: the kit's model gives every instance one fixed body network of about 50 ohm whatever its width, and its noise reached the tank through the open junctions. Fix: each bit is 2^k instances of 40 um sharing the row's diffusion. Giving each instance its own end diffusion cost about 10 MHz at the top of the range.
- At -40 C every operating point of farna_dual fails its first Newton attempt and falls back to gmin stepping, at every code. The trim_wide sweep skips that attempt (`.option noopiter`), which took ss_cold_low from 2 min 13 s to 1 min 23 s. Removing any one of channel 2's blocks left the failure in place. Cause, found later in hand runs: at ff, -40 C an NMOS that is on and holds an otherwise open node at vss does not converge from a distant start (the node runs down to about 1e-160 V), while from within millivolts of vss it converges in 7 iterations, and every CMOS driver in farna_dual is such a node. trim_wide now starts every code from code 0's operating point as nodesets wherever a one-point trial shows the direct solve holds, and keeps `noopiter` only where it fails (ff_cold and ff_cold_high in those runs).

## Power-down

- Seen: with the first farna_enable, channel 2 read 9.86 dB at ss_cold and 9.08 dB at ss_cold_low (dual_ac), farna_top's lowest in-band gain fell from 12.76 to 11.63 dB at ss_hot_low (ac bench), and the trim bench read a noise figure of 5.37 dB at 450 MHz at ss_cold_low. Cause: the tail feed's pass switch was an nfet_01v8 with its source near 0.8 V and its body at vss, which cannot carry 100 uA at the slow corners at 1.62 V, so the tail diode's gate fell and the tail current with it. 40 um was still not enough. Fix: lvt pass devices. farna_top's 500 MHz gain at ss_hot_low is then 12.99 dB against 13.01 dB before the enable (ac bench).
- Seen: under the default trapezoidal rule, channel 2's tank in the wake-up bench pumped up to 1.77 V over microseconds and its common mode collapsed. Cause: the kit's ESD diodes in the pad have an internal series resistance under 1 nohm, which leaves the matrix ill-conditioned. Gear holds tt and the ss corners. At the ff corners the tank still wanders by some hundred mV, and in two CI runs dual_wakeup read 9.7 to 9.8 us at ff_hot_high and 10.8 to 11.0 us at ff_cold and ff_cold_high against 10 us, 11.0 us being the length of the bench. With the diodes' series resistance set to 0 in a scratch copy, as the kit's own ESD wrappers do, the three read 2.80 to 3.10 us. The row stays in signoff/pending, because the pad is the kit's cell.
- Seen: in the first `make test` with farna_enable in farna_top, the chain bench did not finish at ss_hot and ff_cold_high in 18 minutes, where the other corners took 2 to 4 minutes. Hand runs of the ss_hot deck: without farna_enable it took 1 min 55 s, with gear integration 1 min 52 s, and without only the enable's two output pull-down switches (2 um NMOS, off while the channel is on) 2 min 6 s, while extra decoupling on the switched bias nodes did not help. Fix: 100 kohm resistors hold the outputs at 0 V in place of the switches.
- A `meas ... find at=` on a one-point AC sweep fails ("out of interval"), so the dual decks use `let` and `print`. A `save` line in a noise deck aborts the noise analysis.

## Transmit blanking

- Seen: with blank closing only the tank short, a burst whose EMF gave 1.5 V at the tank still left 0.15 V across the short, and the gain stayed 1.1 dB low 0.37 us after the burst at tt (recovery bench by hand, 1.6 us record). Cause: the EMF drives the short through the coil's 20 ohm of reactance, so the short takes the burst down by only about 20 dB, and 0.15 V at the tank is over twice the compression point. The followers clipped and charged the DC blocks as without blank. A transmission gate across each core's outputs on blank (an output mute) cured it: the same burst recovered to 1 dB in 17 ns. At the 0.95 V burst the short alone recovers in 17 ns too (recovery bench at tt, blank held, mute left out). The mute cost about 0.1 dB of gain at every corner, and the mismatch spread at ss_hot_low was already at 2.55 dB against the 2.5 dB goal, so it was taken out. A burst well above 1 V at the tank is not covered.
- Seen: the first burst level was set from a tank-to-EMF ratio of 1.945, which turned out to be v(tankp, tankn) over v(emf), the EMF source's node voltage to ground and not the EMF. The burst then gave 1.5 V at the tank. Fix: the burst's EMF (0.18 V) was set from transient runs at tt, where it gives 0.95 V peak differential at the tank. The tank also compresses: 0.31 V of EMF gives only 1.26 V.

## Model from the EMF

- Seen: the model's core gain came from a deck of the core alone, which read 1.08 dB above the channel at ss_hot_low and hid the channel's gain there. Fix: the core's gain is measured with the core in farna_top.
- Seen: the first tone injection left out the current's drop across the tank's series resistance, so the tone at the tank read 8% low with the short closed. The logic bench's blank check in LOOPBACK caught it, and the drop is now in the model.
- The noise fit from two of the test sources leaves 0.24 dB of error at 500 MHz at tt (model_noise_500). A least-squares fit over all three would tighten it.

## CMFB step stalled again

- Seen: in the first `make test` with farna_enable in farna_top, mismatch sample 6 of the cmfb bench at tt ran its closed-loop step for over 8 minutes of CPU, where the others took seconds, although the bench sets rshunt. Fix: gear integration for the step. Sample 6 then takes 19 s by hand, and the nominal run at tt reads 0.936% of overshoot against 0.932% under the trapezoidal rule.

## Off current read as a unit slip

- Seen: one CI run failed dual_off_current with 0.01 uA against 10 uA. signoff takes a figure three decades under its limit for a figure printed in the wrong unit, and the planted fault on that row then failed as well because its row failed without the fault. The figure itself is right: channel 2 off leaks only junction and ESD-diode currents, and the two earlier runs read 0.02 and 0.1 uA. Fix: the dual_power bench declares off_current_ua as printed in its unit (`as_printed`), as the loopback bench does for atest_off_ua.

## Register protocol

- Seen: a one-clock glitch on sen after reset committed a shifted code (trim1 92, trim2 0, en2 on), and a 10-clock pulse loaded trim1 3. Cause: the copy fired on every fall of the synchronised sen. Fix: the register counts the bits shifted while sen is high and copies only at exactly 24. The logic bench drives pulses of 1, 23, 25 and 48 bits, each followed by a full load.
- Seen: with sen rising 10 ps before a clock edge and each sdi bit 10 ps after one, a load of 0x0c014 committed 0x0600a. The README said the pins change "a few ns" after the edge and the bench drove them 3 ns after it, outside the SDC's 0.5 to 2.0 ns window. Fix: the SDC's window is the interface, given in the README's pin table, and the bench loads at both limits.
- Seen: a step synchroniser of one flop passed both logic benches, because the bench checked the state only after the press. Fix: the bench requires GAP on exactly the third rising edge after step rises.
- Seen: trim1's reset code changed through farna_logic's parameter passed both logic benches, because the bench read its expected value from the same parameter, and a change of farna_reg's default alone was overridden by the top. Fix: one localparam in farna_reg, typed values in the bench, and tests/test_reset_code.py holds both to benches/board.inc.
- Seen: with the bit count in place, sen flops that reset high no longer changed any output. Fix: a bench case with a load that starts on the first edge after reset release.
- Seen: unflopped_outputs counted the port buffers that Yosys inserts as logic. Fix: the flow traces each output through buffers and inverters to a flip-flop.
- Seen: a report over about 4 KB came out garbled at the 4 KB boundaries ("(VIOLATED)4 (VIOLATED)"), from sta::redirect_string and from any single `puts` of that size in openroad. Fix: each report is written to a file and copied into the log a line at a time.

## Bank switch drivers

- Seen: no cell of sky130_fd_sc_hd meets the flow's 1.5 ns slew limit into a bank's MSB gate (1.90 pF on channel 1 and 5.95 pF on channel 2, measured as charge over a 0 to 1.8 V ramp at tt), while the SDC put 20 fF on every output. Fix: each switch gate has its own two-stage driver of kit devices from vdd inside the bank, every trim pin presents 15.9 fF, and the SDC's output loads come from the gates each port reaches plus a route estimate. A hand run of the flow with the old gates as loads on the five largest trim ports (up to 6.05 pF) stopped in global placement's repair with RSZ-2008.
- Seen: a first driver of four stages a bit (174 transistors over both banks) gave 0.20 ns of skew but made each Newton iteration of farna_dual 2.5 times as costly, and the chain bench at tt went from 258 to 370 s, over its time-out. Fix: two stages (60 transistors) with a MIM pad on each middle node.
- Seen: without the pads the small bits, with their faster drivers, switched first and the bits spread to 0.72 ns at ss_cold. Fix: each middle node is padded to 0.9 of the capacitance that channel 2's MSB stage presents, which balanced the bits best across the corners.
- Seen: buf_2 reaches half the supply 0.47 ns after its input when rising and 0.27 ns when falling at tt (0.85 and 0.39 ns at ss_cold), which a conventional first stage passed on as 0.56 ns of skew at ss_cold. Fix: a first stage of equal NMOS and PMOS widths, which trips low.

- Seen: with the bank drivers first named xdrive6n1, xdrive6n2 and so on, the saturation bench's post script stopped with "m.xdut.xbank.xdrive0p is listed twice". Cause: ngspice's `show` cuts device names to its column width, so the two stages of a bit's driver printed the same name. Fix: the stages are named xin and xout, which stay apart in that width in farna_top and farna_dual.

## Bench time

- Seen: the twelve standard cells between the co-simulated logic and the analog blocks (92 BSIM4 devices) switched once, at reset, but were evaluated at every time step, and took about half of the chain bench's time and two thirds of the reset bench's. Fix: each output is the co-simulation's bridge through a 30 ps ramp and the drive resistance of the flow's output cell, from the kit's Liberty. Side by side at tt the chain bench went from 237 to 129 s, chain_open from 212 to 111 s and reset from 68 to 25 s, with the chain gain moving by 0.0003 dB and the reset bench's figures unchanged (hand runs before the bank drivers landed).
- Seen: the first driver model was of sky130_fd_sc_hd__clkdlybuf4s15_1 (about 6 kohm), the cell that the flow put on every port while the SDC loaded each output with 20 fF. With the SDC's loads taken from the gates each port reaches, the flow puts buf_2 and buf_4 there, and the model follows them.
- Seen: with the bank drivers in farna_dual, the trim_wide bench took 411 s at ff_cold and 362 s at ff_cold_high (hand runs of the bench alone), against its 8-minute time-out, because every one of its 600 operating points stepped gmin from scratch. Fix: every code's operating point starts from code 0's solution as nodesets where a one-point trial converges directly, with gmin steps of a factor of 2, and the two coils sweep at once. ff_cold then took 129 s and tt 55 s. In the CI runs before and after, the datasheet's trim_wide table differs only in two top resonances by 0.1 MHz in the last printed digit (694.3 against 694.2 MHz at ss_hot with 4 nH, 608.7 against 608.6 MHz at ss_hot_low with 6 nH), which holds the bank drivers and the new start together.
- Tried and not kept, because a figure moved: a 40 ps maximum step in the chain bench (gain 15.43 against 15.55 dB), a shorter lead-in before the chain's tone (the gain read from 350 to 650 ns still drifts by about 0.005 dB per 200 ns after the co-simulation's outputs step at t = 0), bypass (-0.26 dB), a 10 ns step in dual_wakeup (3.017 against 3.044 us), and in trim_wide a larger gminfactor (faster at tt, slower at ff_cold). The KLU solver made the chain bench 2.6 times slower.
- Seen: the recovery figures depend on the time step. At tt, 20 and 40 ps maximum steps under the trapezoidal rule and 20 ps under gear all give 0.017 us to 1 dB and 0.023 us to 0.2 dB. At 10 ps, gear gives 0.045 and 0.135 us, with a smooth recovery of the gain from -1.06 dB 40 ns after the burst to -0.11 dB 200 ns after it, while the trapezoidal rule ends the record with the gain still more than 1 dB off, which points at the trapezoidal rule's undamped ringing rather than the circuit (hand runs of the bench's deck at tt, 10 and 18 minutes). At ff_cold the trapezoidal rule at 10, 20, 30 and 40 ps gives 0.014, 0.016, 0.032 and 0.016 us to 1 dB. The bench stays at 20 ps. The 1 dB row holds with a wide margin in every run that settles, but the stretch figure to 0.2 dB is not converged in the step, and its 0.023 us at tt may be several times too short.

## Mismatch draws after the bank drivers

- Seen: in the first CI run with the bank drivers, the goal crossing_spread_mismatch_db read 2.503 dB against 2.5, where it had read 2.432. Cause: the drivers' 28 transistors sit in farna_bank, ahead of the core in farna_top's netlist, so in every fixed-seed mismatch sample each core device takes another random draw. Every mismatch row moved in the same run (gain_mismatch from 14.97 to 14.87 dB, loopback_mismatch from 0.067 to 0.059 dB), while the nominal gain at 500 MHz moved by under 0.0001 dB. The goal stands in signoff/pending with its figure.

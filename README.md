# FARNA

FARNA is a 450 to 550 MHz differential low-noise receive front end for a portable high-field NMR spectroscopy chip on SKY130 (sky130A). The receive coil and an on-chip MIM capacitor form a parallel tank with a passive gain near its Q of 5.5. A complementary current-reuse LNA amplifies the tank voltage. Its NMOS and PMOS input pairs are stacked on one 5 mA current and AC-coupled from the tank, with their drains tied, and two series res_high_po resistors across the outputs set the gain. A CMFB amplifier senses their midpoint and steers the PMOS tail. A source follower on each side drives an AC-coupled 50 ohm cable. For production testers, which have no coil, a small sequencer can short the input for a noise test, inject a tone through a capacitive attenuator, and route a copy of the bias current to a test pin.

Every block is transistors from the sky130A PDK. farna_core, the LNA with its CMFB, is drawn in Magic and every bench simulates its extraction. The other blocks are simulated from their schematics.

## Block diagram

```
 coil (bench)                       farna_core                            farna_buffer (x2)
 EMF -- 6.53 nH -- 3.74 ohm --+ tankp -- Cc --> NMOS and PMOS pairs --+ lnap -- Cb --> follower --> outp -- pad, 10 nF, 50 ohm
                              |                 drains tied, R_L      |              in own p-well
                              + tankn -- Cc --> across the outputs ---+ lnan -- Cb --> follower --> outn -- pad, 10 nF, 50 ohm
                              |                 mid --> CMFB --> PMOS tail (Miller Cm)
  farna_tank   tuning MIM, 20 kohm ties to vss
  farna_short  TG across the tank (short_on)
  farna_inject tone -- TG (tone_on) -- inj -- 0.1 pF --> tankp, shunt on inj (tone_gnd), interlocked
  farna_bias   iref 100 uA --> mirrors, replicas, vcm, vbuf, atest copy (mon_on), pull-downs on rst_n clk step
  farna_seq    clk rst_n step --> short_on tone_on tone_gnd mon_on state[2:0]   (SystemVerilog)
```

## Results

Every figure below comes from `signoff run signoff/farna.toml`, which `make test` runs, with farna_core simulated from its extraction (capacitance only) and the other blocks from their schematics. The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ss_hot (ss, 1.62 V, 105 C, high R and C) and ff_cold (ff, 1.98 V, -40 C, low R and C). The project adds the four crossings of the specification's ranges as corners, so every row is judged there too: ss_hot_low (ss, 1.62 V, 105 C, low), ff_hot_high (ff, 1.62 V, 105 C, high), ss_cold_low (ss, 1.62 V, -40 C, low) and ff_cold_high (ff, 1.98 V, -40 C, high). Noise is simulated at 105 C at each process corner.

| Figure | Limit | tt | Worst locked corner | Worst crossing |
|---|---|---|---|---|
| Gain, tank to 50 ohm loads, lowest over 450 to 550 MHz | at least 12 dB | 15.24 dB | 13.44 dB (ss_hot) | 12.92 dB (ss_hot_low) |
| Gain spread at 500 MHz against tt | within 2.5 dB | | 1.78 dB (ss_hot) | 2.30 dB (ss_hot_low) |
| Gain flatness over the band (stretch) | 0.5 dB | 0.22 dB | 0.25 dB (ss_hot) | 0.24 dB (ss_hot_low) |
| Lowest gain over 16 mismatch samples at tt | at least 12 dB | 15.01 dB | | |
| Input-referred noise at 500 MHz, 105 C | at most 2.3 nV/rtHz | 1.43 | 1.52 (ff_cold) | |
| Input-referred noise at 500 MHz, 27 C (stretch) | at most 1.5 nV/rtHz | 1.18 | | |
| Output S22, worst side | at most -10 dB | -21.2 dB | -15.8 dB (ff_cold) | -13.8 dB (ff_cold_high) |
| Output S22 over 16 mismatch samples at tt | at most -10 dB | -19.9 dB | | |
| Loopback against normal gain | at most 1 dB | 0.005 dB | 0.008 dB (ss_hot) | 0.005 dB (ff_hot_high) |
| Loopback over 16 mismatch samples at tt | at most 1 dB | 0.065 dB | | |
| CMFB phase margin | at least 55 deg | 87.1 deg | 84.6 deg (ff_cold) | 85.4 deg (ff_cold_high) |
| CMFB phase margin, drawn core alone | at least 55 deg | 86.9 deg | 84.6 deg (ff_cold) | |
| Supply power | at most 32 mW | 20.8 mW | | |
| Start-up to a settled output common mode | at most 10 us | 2.6 us | 3.5 us (ss_hot) | 3.2 us (ff_hot_high) |
| Whole chain, damped 500 MHz tone | at least 12 dB | 15.70 dB | 13.98 dB (ss_hot) | 13.46 dB (ss_hot_low) |
| Model against transistors, gain at 500 MHz (model bench) | at most 0.5 dB | 0.004 dB | 0.005 dB (ss_hot) | 0.006 dB (ss_hot_low) |
| Model gain, lowest over 450 to 550 MHz | at least 12 dB | 15.21 dB | 13.41 dB (ss_hot) | 12.89 dB (ss_hot_low) |

The sequencer's rows have no process corner. The Verilator bench around the sequencer and the model reports 0 failures and the Icarus reset test 0 unknown outputs. After the stock OpenROAD flow on sky130hd at a 10 ns clock with a 5% derate, the worst setup slack is 2.31 ns (the bounded rst_n path at ss_100C_1v60), the worst hold slack 0.166 ns (ff_n40C_1v95), with no routing violation. doc/datasheet.md lists every row with its limit, worst figure, corner and source.

The drawn core alone is judged by `signoff run signoff/farna_core.toml`: zero DRC errors in Magic and KLayout, an LVS match, 37,064 um2, and the CMFB margin on the core with its bias and the followers' input load (the row above). In the last CI run both configurations ended in `SIGNOFF PASS`, with four planted faults caught (Cm returned to vdd by `cmfb_pm`, a follower short of a digit of width by `gain_model`, a common-centroid unit on the wrong device by LVS, and step synchronizer flops resetting low by `logic_bench`). One item stands in `signoff/pending`: `crossing_spread`. The spread at ss_hot_low holds, but its 0.20 dB of room is under two sigma of the gain's mismatch (doc/failures.md records three attempts).

![Damped tone at the tank and the loads](doc/chain_tt.png)

The plot is made by `make main` (chain bench at tt, extracted core) through `doc/plot_chain.py`.

![farna_core layout](doc/farna_core_layout.png)

The layout is drawn by `layout/farna_core.tcl` and pictured by `make layout-png`. The NMOS and PMOS input pairs are four units each, in ABBA over BAAB with dummies at both row ends, the PMOS pair sits in its own n-well on its common source, R_L and the CMFB pair are interdigitated with dummies, and the coupling MIM arrays flank the pairs they feed.

The crossing table with every figure of the short benches at each crossing's own temperature is `doc/crossings.md`, written by `make crossings`.

The real-number model (`model/farna_model.sv`) covers the tank-to-gate coupling, the core gain with its output pole, the followers into 50 ohm, the high-pass corners, a seeded noise source, the tone attenuator and the shorting switch. The model bench (`benches/model.tcl`) simulates the blocks at each corner, fits the model's parameters, sweeps the model over the band in Icarus and compares it with the whole chain on transistors in the same run. The sequencer is checked by a self-checking Verilator bench around the model (`tb/farna_tb.sv`) and an Icarus reset test (`tb/farna_reset_tb.sv`), and goes through the stock OpenROAD flow on sky130hd (`flow/flow.tcl`). `doc/datasheet.md` holds every row with its worst figure, corner and source, the curves, the largest noise contributors and the model's long record.

## Electromigration

Capacitance-only extraction shows neither IR drop nor current density, so every path of the 5 mA tail current in farna_core is checked by hand against the kit's limits. The kit gives them at a junction temperature of 90 C (sky130_fd_sc_hd__max.tlef: 2.8 mA/um on metal1 and metal2, 6.8 mA/um on metal3 and metal4, 0.29 mA a via1 cut, 0.48 mA a via2 or via3 cut). We scale them to 105 C by Black's equation, with a current exponent of 2 and an activation energy of 0.9 eV, which gives exp[(0.9 eV / 2k)(1/378 K - 1/363 K)] = 0.56. The currents are the largest over the eight corners, with the tail at 5.2 mA, shared over straps and cuts as a resistor network of the drawn layout gives them (doc/failures.md, "Drawn rail resistance").

| Path | Drawn | Current | Limit at 90 C | Limit at 105 C |
|---|---|---|---|---|
| vss pin, metal3 bus | 2.0 um | 5.2 mA | 13.6 mA | 7.7 mA |
| vss straps, metal3 (six) | 0.8 um | 1.33 mA | 5.4 mA | 3.1 mA |
| NMOS tail source track to a vss strap | 2 via2 cuts | 0.28 mA | 0.96 mA | 0.54 mA |
| NMOS tail source track, metal2 | 0.45 um | 0.19 mA | 1.26 mA | 0.71 mA |
| source or drain strip of any tail finger | 1 via1 cut | 0.02 mA | 0.29 mA | 0.16 mA |
| NMOS tail drain track to an sn strap | 2 via2 cuts | 0.27 mA | 0.96 mA | 0.54 mA |
| sn straps, metal3 (four) | 1.2 um | 1.3 mA | 8.2 mA | 4.6 mA |
| sn strap to an NMOS pair source track | 3 via2 cuts | 0.68 mA | 1.44 mA | 0.81 mA |
| NMOS pair source track, metal2 | 0.45 um | 0.41 mA | 1.26 mA | 0.71 mA |
| pair unit drain track, metal2 | 0.45 um | 0.22 mA | 1.26 mA | 0.71 mA |
| pair unit drain to metal4, at each of two points | 2 via2 and 2 via3 cuts | 0.33 mA | 0.96 mA | 0.54 mA |
| output strap, metal4, one a row and device | 1.0 um | 1.3 mA | 6.8 mA | 3.8 mA |
| output strap to the output bus | 6 via3 cuts | 1.3 mA | 2.88 mA | 1.63 mA |
| output bus, metal3 | 1.6 um | 2.6 mA | 10.9 mA | 6.1 mA |
| PMOS pair source track, metal2 | 0.45 um | 0.27 mA | 1.26 mA | 0.71 mA |
| sp strap to a PMOS pair source track | 3 via2 cuts | 0.46 mA | 1.44 mA | 0.81 mA |
| sp straps, metal3 (six) | 1.2 um | 0.9 mA | 8.2 mA | 4.6 mA |
| PMOS tail drain track to an sp strap | 2 via2 cuts | 0.07 mA | 0.96 mA | 0.54 mA |
| PMOS tail source track to a vdd strap | 2 via2 cuts | 0.11 mA | 0.96 mA | 0.54 mA |
| vdd straps, metal3 (six) | 0.8 um | 1.13 mA | 5.4 mA | 3.1 mA |
| vdd strap to the vdd bus | 8 via3 cuts | 1.13 mA | 3.84 mA | 2.17 mA |
| vdd pin, metal4 bus | 2.0 um | 5.2 mA | 13.6 mA | 7.7 mA |
| substrate ring, metal1 (CMFB tail return) | 0.34 um | 0.18 mA | 0.95 mA | 0.54 mA |

The tightest is the sn strap to an NMOS pair source track, at 84% of the 105 C limit. The two supply pins are 2 um buses, and the substrate rings carry none of the tail current. Cut counts were read from build/layout/farna_core.gds.

## Running it

Two commands do all the set-up on a fresh machine:

```
make main    # the whole chain at tt; writes doc/chain_tt.png
make test    # builds, runs the tests and signs off; .ci/run calls this
```

`make` alone builds the sequencer's co-simulation image, the core's layout (`build/layout/farna_core.gds` and `.mag`) and the extracted netlist that the benches simulate (`build/layout/farna_core.spice`). Both commands install the Python packages they need (numpy, scikit-rf, matplotlib, pytest) into `build/venv` from `requirements.txt`.

The tools must be on the machine: ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Verilator 5, Magic with tclsh, Netgen and KLayout (for the layout and its checks), Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3 with venv, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run that ends in `SIGNOFF PASS` is signed off; its last line says which. `make test` prints `signoff/pending`, the list of what is not met yet.

`signoff sim signoff/farna.toml BENCH --corner tt` runs one bench at one corner while designing. `make test` ends with `make datasheet`, which draws the curves from the sign-off run, runs `make model-record` (a 41 us damped tone with noise through the model, 58 times the 700 ns that the chain bench simulates on transistors in about 50 s at tt) and writes `doc/datasheet.md`. `make flow` and `make logic` run the sequencer's flow and its two benches by hand into `build/`. `make crossings` runs the short benches at tt and the four crossings and writes doc/crossings.md; it takes about 1.5 minutes on 8 cores. The decks in `tests/blocks/` check single blocks by hand with plain ngspice. They were run at tt, ss 105 C and ff -40 C while the blocks were sized, and CI does not run them.

## Benches

| Bench | Measures |
|---|---|
| ac | gain over 400 to 600 MHz with the coil in place, flatness |
| noise | input-referred noise at 500 MHz, the shorted-input noise a tester reads, switch on-resistance |
| s22 | S-parameters of both outputs, written as Touchstone, worst side from `benches/s22_post.py` |
| loopback | one instance stepped through the modes: loopback against normal gain, tone path in LOOPBACK and NORMAL, atest current |
| reset | the sequencer in ngspice steps to LOOPBACK, then rst_n falls; overlap of the tone switches |
| cmfb | Tian double injection in the sense wire, margin from `benches/tian_post.py`, closed-loop step |
| startup | supply ramp, settling, idle power and the least drain-source voltage in the core |
| chain, chain_open | damped tone through the coil with the sequencer in ngspice, and with the test pins open |
| core_cmfb | Tian probe on the drawn core alone with farna_bias and both followers (signoff/farna_core.toml) |
| model | block runs at the corner, the model's fitted parameters, its band sweep and its 500 MHz gain against the whole chain on transistors |
| logic | Verilator bench around the sequencer and the model, and the Icarus reset test (no corners) |
| flow | the stock OpenROAD flow on sky130hd for the sequencer, slack at ss_100C_1v60 and ff_n40C_1v95 with a 5% derate, routing violations (no corners) |

## Changes from the plan

- farna_core has two more ports, `mid` (the R_L midpoint) and `sense` (the CMFB sense gate). farna_top joins them. The wire between them is where the cmfb bench places its probe, so the loop is measured with no DC break and no source inside the core.
- The PMOS tail is pfet_01v8_lvt, like the PMOS pair, and the NMOS pair uses L of 0.25 um. doc/failures.md gives the reasons.
- The chain gain at tt is 15.7 dB on the extracted core against the 17.8 dB of the budget. The lvt PMOS pair's own output resistance (gm/gds near 10) holds the core gain near 22 dB, the followers lose about 6 dB into 50 ohm (hand runs of the core and of the buffer alone at tt), and the drawn wiring costs about 0.8 dB (doc/failures.md).
- farna_tank has four units from each tank node to vss and eight across the tank, the same 14.8 pF differential. In LOOPBACK the tone enters on tankp alone, and without them the tank's common mode turned the pairs' mismatch into a gain error near 1 dB.
- The followers' gate bias vbuf is 0.86 of the supply and Cb is 1.5 pF, which lifts the gain at the hot corners. The PMOS pair is 296 um wide (148 fingers), so that each device splits into four equal units.
- The benches simulate the project's own extraction of farna_core (`make layout`): Magic's netlist with the parallel fingers of each device merged into one device with nf, as in the schematic. signoff checks it against the schematic and against Magic's wiring capacitance.

## Repository

`spice/` holds one block a file, `benches/` the ngspice decks, their post scripts and the model bench, `rtl/` the sequencer, `model/` the real-number model, `tb/` the logic bench and the reset test, `flow/` the sequencer's co-simulation build and its OpenROAD flow, `layout/` the Magic script of farna_core, its extraction and the finger merge, `signoff/` the two sign-off configurations with their locked limits and the pending list, `tests/` the measurement tests, their cases and the planted faults (`tests/faults/`), and `doc/` the datasheet with its template, generator and plots, the design review table, the failure notes and the crossing table with its generator.

# FARNA

FARNA is a 450 to 550 MHz differential low-noise receive front end for a portable high-field NMR spectroscopy chip on SKY130 (sky130A). The receive coil and on-chip MIM capacitors form a parallel tank with a passive gain near its Q of 5.5. A 7-bit binary bank of switched MIM capacitors re-centres the tank on any Larmor frequency from 450 to 550 MHz at every corner, set through a 24-bit serial register. A complementary current-reuse LNA amplifies the tank voltage. Its NMOS and PMOS input pairs are stacked on one 5 mA current and AC-coupled from the tank, with their drains tied, and two series res_high_po resistors across the outputs set the gain. A CMFB amplifier senses their midpoint and steers the PMOS tail. A source follower on each side drives an AC-coupled 50 ohm cable. For production testers, which have no coil, a small sequencer can short the input for a noise test, inject a tone through a capacitive attenuator, and route the NMOS tail's monitor current to a test pin. The monitor mirrors the NMOS tail's bias and sinks about 1/50 of the tail current in a working part, but a part whose CMFB tail or PMOS tail is dead still reads inside the 90 to 110 uA window, so BIASMON does not screen those faults. A blank pin shorts the tank during a transmit pulse.

The two-channel die, farna_dual, holds this channel for the on-chip coil beside a second channel for an off-chip coil of 4 to 6 nH with a Q of 15 to 30 (bond wires included). The second channel has the same drawn LNA and followers behind the kit's analog pads with their ESD diodes, and an 8-bit bank. One bias block serves both channels, and each can be powered down by its enable bit in the register. farna_top, the single channel, is what the specification's rows judge.

Every block is transistors from the sky130A PDK. farna_core, the LNA with its CMFB, is drawn in Magic and every bench simulates its extraction. The other blocks are simulated from their schematics with estimated wire loads. The real-number model (`model/farna_model.sv`) starts at the coil's EMF, so a system team can simulate the receiver from its source.

## Block diagram

```
 farna_dual
 channel 1, on-chip coil              farna_core                              farna_buffer (x2)
 EMF -- 6.53 nH -- 3.74 ohm --+ tankp1 -- Cc --> NMOS and PMOS pairs --+ lnap1 -- Cb --> follower --> outp1 -- 10 nF, 50 ohm
                              |                  drains tied, R_L      |               in own p-well
                              + tankn1 -- Cc --> across the outputs ---+ lnan1 -- Cb --> follower --> outn1 -- 10 nF, 50 ohm
                              |                  mid --> CMFB --> PMOS tail (Miller Cm)
                              |                  NMOS tail diode and its 1:50 monitor mirror (imon) on the tail's source strap
  farna_tank   8.65 pF fixed MIM, 20 kohm ties to vss
  farna_bank   7 bits of 2^k x 0.101 pF, MIM -- NMOS switch -- MIM, 40 kohm ties (trim1_6..trim1_0)
  farna_short  TG across the tank (short_on OR blank)
  farna_inject tone -- TG (tone_on) -- inj -- 0.1 pF --> tankp1, shunt on inj (tone_gnd), interlocked
  farna_enable en1 low: tail feed cut, tail, CMFB, sink and follower gates to vss; 100 kohm on each output

 channel 2, off-chip coil through two bond wires
 EMF -- coil -- 1 nH --+ pad2p -- farna_pad (ESD diodes, pad metal) --+ tankp2 -- same core and followers --> outp2, outn2
                       + pad2n -- farna_pad -------------------------+ tankn2
  farna_bank_wide 8 bits of 2^k x 0.114 pF with its fixed part and ties (trim2_7..trim2_0)
  farna_short, farna_inject and farna_enable (en2) as on channel 1, on the same pins

 shared
  farna_bias   iref 100 uA --> mirrors, a tail feed for each channel, replicas, vcm, vbuf, monitor switch to atest
               (mon_on), pull-downs on rst_n clk step sdi sen blank
  farna_logic  farna_seq: clk rst_n step --> short_on tone_on tone_gnd mon_on state[2:0]   (SystemVerilog)
               farna_reg: clk rst_n sdi sen --> sdo trim1[6:0] trim2[7:0] en1 en2
  about 200 pF of MOS decoupling across vdd and vss

 farna_top is channel 1 with farna_bias and its enable tied on (tankp, tankn, outp, outn, trim6..trim0).
```

## Results

Every figure below comes from `signoff run signoff/farna.toml` as `make test` ran it in `.ci/run` on a clean clone of commit e6595b5 (the figures of ed362d8 are the same netlists), with farna_core simulated from its extraction (capacitance only, with the drawn strap resistance of its supplies added in farna_top and farna_dual) and the other blocks from their schematics, at the banks' reset codes. The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ss_hot (ss, 1.62 V, 105 C, high R and C) and ff_cold (ff, 1.98 V, -40 C, low R and C). The project adds the four crossings of the specification's ranges as corners, so every row is judged there too: ss_hot_low (ss, 1.62 V, 105 C, low), ff_hot_high (ff, 1.62 V, 105 C, high), ss_cold_low (ss, 1.62 V, -40 C, low) and ff_cold_high (ff, 1.98 V, -40 C, high). Noise is simulated at 105 C at each process corner. The specification's rows judge farna_top, the single channel.

| Figure | Limit | tt | Worst locked corner | Worst crossing |
|---|---|---|---|---|
| Gain, tank to 50 ohm loads, lowest over 450 to 550 MHz | at least 12 dB | 15.09 dB | 12.87 dB (ss_hot) | 12.76 dB (ss_hot_low) |
| Gain spread at 500 MHz against tt | within 2.5 dB | | 2.22 dB (ss_hot) | 2.32 dB (ss_hot_low) |
| Gain spread at ss_hot_low, lowest of 16 mismatch samples | within 2.5 dB | | | 2.50 dB, missed by 0.003 dB (signoff/pending) |
| Gain flatness over the band (stretch) | 0.5 dB | 0.22 dB | 0.23 dB (ss_hot) | 0.24 dB (ss_hot_low) |
| Lowest gain over 16 mismatch samples at tt | at least 12 dB | 14.87 dB | | |
| Gain with twice the drawn rail resistance | at least 12 dB | | | 12.76 dB (ss_hot_low) |
| Input-referred noise at 500 MHz, 105 C | at most 2.3 nV/rtHz | 1.47 | 1.57 (ff_cold) | |
| Input-referred noise at 500 MHz, 27 C (stretch) | at most 1.5 nV/rtHz | 1.23 | | |
| Output S22, worst side | at most -10 dB | -22.3 dB | -16.5 dB (ff_cold) | -15.0 dB (ff_cold_high) |
| Output S22 over 16 mismatch samples at tt | at most -10 dB | -20.8 dB | | |
| Loopback against normal gain | at most 1 dB | 0.001 dB | 0.003 dB (ss_hot) | 0.003 dB (ss_hot_low) |
| Loopback over 16 mismatch samples at tt | at most 1 dB | 0.059 dB | | |
| CMFB phase margin | at least 55 deg | 69.2 deg | 65.7 deg (ff_cold) | 66.2 deg (ss_cold_low) |
| CMFB phase margin, drawn core alone | at least 55 deg | 70.0 deg | 66.4 deg (ff_cold) | |
| Least vds over vdsat of the tails, pairs, CMFB tail and follower sinks | at least 50 mV | 110 mV | 71 mV (ss_hot) | 58 mV (ss_hot_low) |
| Supply power | at most 32 mW | 20.9 mW | | |
| Start-up to a settled LNA output common mode (cmmid) | at most 10 us | 1.5 us | 1.6 us (ss_hot) | 1.6 us (ff_hot_high) |
| Whole chain, damped 500 MHz tone | at least 12 dB | 15.55 dB | 13.35 dB (ss_hot) | 13.28 dB (ss_hot_low) |
| Model against transistors, gain at 500 MHz (model bench) | at most 0.5 dB | 0.004 dB | 0.008 dB (ss_hot) | 0.008 dB (ff_cold_high) |
| Model gain, lowest over 450 to 550 MHz | at least 12 dB | 15.07 dB | 12.85 dB (ss_hot) | 12.73 dB (ss_hot_low) |
| Tone gain in LOOPBACK at 27 C and 1.8 V | -35.87 to -32.87 dB | -34.37 dB | -34.86 dB (ff_cold) | -35.25 dB (ss_hot_low) |
| BIASMON current at 0.4 V | 90 to 110 uA | 103.6 uA | 92.9 uA (ss_cold) | 92.9 uA (ss_cold_low) |

The tuning bank is judged by the trim bench at each corner over all 128 codes, and the noise figure from the EMF at the code nearest each frequency, with the coil's own noise included and the coil at the corner's temperature.

| Figure | Limit | tt | Worst locked corner | Worst crossing |
|---|---|---|---|---|
| Lowest resonance over the codes | at most 445 MHz | 407.2 MHz | 433.5 MHz (ff_cold) | 434.6 MHz (ss_hot_low) |
| Highest resonance over the codes | at least 555 MHz | 592.7 MHz | 562.9 MHz (ss_hot) | 565.2 MHz (ff_cold_high) |
| Largest step between codes inside 445 to 555 MHz | at most 3 MHz | 2.10 MHz | 2.39 MHz (ss_cold) | 2.43 MHz (ff_hot_high) |
| Steps the wrong way | 0 | 0 | 0 | 0 |
| Noise figure at 450 MHz | 3.5 dB at tt, 4.5 dB elsewhere | 3.40 dB | 3.84 dB (ss_hot) | 3.94 dB (ss_hot_low) |
| Noise figure at 500 MHz | 3.5 dB at tt, 4.5 dB elsewhere | 2.97 dB | 3.36 dB (ss_hot) | 3.49 dB (ss_hot_low) |
| Noise figure at 550 MHz | 3.5 dB at tt, 4.5 dB elsewhere | 2.64 dB | 2.95 dB (ss_hot) | 3.12 dB (ss_hot_low) |
| Input-referred noise at 500 MHz, every bit on | 1.5 nV/rtHz at tt, 2.3 elsewhere | 1.24 | 1.54 (ss_hot) | 1.54 (ss_hot_low) |

![Resonance against code at every corner](doc/trim_resonance.png)

![Noise figure from the EMF at the trimmed code](doc/trim_nf.png)

### Second channel

farna_dual is judged with channel 2 at its reset code 79 on the 5 nH, Q 20 bench coil and channel 1 on its coil at code 46, vdd and vss each through a bond wire of 1 nH and 0.1 ohm. Channel 2's figures are referred to its pads. The trim_wide bench steps all 256 codes with the class corners of the coil, 4 nH with Q 15 and 6 nH with Q 30, bond wires included, and computes the noise figure as the trim bench does, from the coil's and both wires' resistances at the corner's temperature.

| Figure | Limit | tt | Worst locked corner | Worst crossing |
|---|---|---|---|---|
| Channel 2 gain, pads to 50 ohm loads, lowest over 450 to 550 MHz | at least 12 dB | 15.08 dB | 12.83 dB (ss_hot) | 12.73 dB (ss_hot_low) |
| Channel 2 gain spread at 500 MHz against tt | within 2.5 dB | | 2.25 dB | 2.33 dB |
| Channel 2 lowest gain over 16 mismatch samples at tt | at least 12 dB | 14.91 dB | | |
| Channel 2 input-referred noise at 500 MHz, 105 C | at most 2.3 nV/rtHz | 1.47 | 1.71 (ff_cold) | |
| Channel 2 output S22, worst side | at most -10 dB | -24.1 dB | -17.6 dB (ff_cold) | -16.9 dB (ff_cold_high) |
| Crosstalk, channel 2's output over channel 1's at 500 MHz | at most -40 dB | -124.9 dB | -123.3 dB (ff_cold) | -121.0 dB (ss_hot_low) |
| Power with both channels on | at most 44 mW | 40.2 mW | | |
| Power with channel 2 off | at most 22 mW | 20.8 mW | | |
| Current of channel 2 while off | at most 10 uA | 0.07 uA | | |
| Channel 2's outputs while off | at most 20 mV | 0.16 mV | 1.19 mV (ss_hot) | |
| Wake-up of channel 2 from en2 to a settled common mode | at most 10 us | 3.0 us | 11.00 us (ff_cold), open | 10.83 us (ff_cold_high), open |
| 4 nH coil, lowest resonance over the codes | at most 445 MHz | 402.9 MHz | 429.0 MHz (ff_cold) | 429.3 MHz (ss_hot_low) |
| 6 nH coil, highest resonance over the codes | at least 555 MHz | 595.4 MHz | 566.2 MHz (ss_hot) | 579.6 MHz (ff_hot_high) |
| Largest step between codes inside 445 to 555 MHz, 4 and 6 nH | at most 3 MHz | 1.45, 2.14 MHz | 1.79, 2.52 MHz (ss_cold) | 1.66, 2.48 MHz (ff_cold_high) |
| Steps the wrong way | 0 | 0 | 0 | 0 |
| Noise figure at 450, 500, 550 MHz, 4 nH coil | 3.5 dB at tt, 4.5 dB elsewhere | 2.70, 2.39, 2.16 dB | 3.19, 2.83, 2.53 dB (ss_hot) | 3.20, 2.87, 2.61 dB (ss_hot_low) |
| Noise figure at 450, 500, 550 MHz, 6 nH coil | 3.5 dB at tt, 4.5 dB elsewhere | 1.71, 1.55, 1.59 dB | 1.98, 1.71, 1.49 dB (ss_hot, ss_hot, ff_cold) | 2.02, 1.86, 1.84 dB (ss_hot_low) |

The crosstalk row sees the shared supply, bias and test nodes only: the benches give the coils and bond wires no mutual inductance and the die no substrate, so it is not a figure for coupling between the coils. The wake-up and off-current figures move from run to run, where every other figure repeats. The off current is the difference of two supply currents of about 11 mA, and it has read -0.07 to 0.1 uA in five CI runs, so its resolution is about 0.1 uA. dual_wakeup misses at the ff corners and stands in `signoff/pending`: the kit's ESD diodes in the pads have an internal series resistance under 1 nohm, which makes channel 2's tank wander in the transient, and the ff runs do not settle inside the bench's 11 us. With that resistance set to 0 in a scratch copy the same corners read 2.80 to 3.10 us (doc/failures.md).

### Blanking and the model

| Figure | Limit | tt | Worst of the rows' corners |
|---|---|---|---|
| Recovery to 1 dB after a 1 us burst of 0.95 V at the tank, blank held | at most 0.2 us | 0.017 us | 0.017 us (tt; ff_cold 0.016, ss_cold_low 0.014) |
| Recovery to 0.2 dB, blank held (stretch) | | 0.023 us | 0.023 us (tt) |
| Tank voltage during the burst, blank held (stretch) | | 53 mV | 53 mV (tt) |
| 1 dB compression point at the tank (stretch) | | 58.8 mV | |

Without blank the same burst clips the followers and charges the DC blocks, and the gain returns within 1 dB 0.75 to 2.02 us after the burst and within 0.2 dB 1.58 to 2.14 us after it over the eight corners (`make recovery-open`, doc/recovery.md).

The model bench compares the real-number model from the EMF with the transistors at every corner, where its parameters were not fitted too. Every row holds within 0.5 dB. The largest errors are 0.44 dB for channel 1's noise at 550 MHz (ss_cold_low), 0.13 dB for its EMF-to-load gain at 550 MHz (ff_cold), 0.22 dB for channel 2's EMF-to-load gain at 550 MHz (ff_cold) and 0.21 dB for its noise at 500 MHz (tt). doc/datasheet.md has every parameter and error at every corner.

### Bank drivers

Each switch gate of both banks has its own driver of two inverters from vdd inside the bank, so a trim pin presents 15.9 fF and the logic's buf_2 cells drive them within the flow's slew limit. The first stage is the same in every bit, the last has a seventeenth of its switch gate's capacitance, and a MIM pad on the node between them gives every bit about the same delay. The drivers draw only leakage (40 nA for both banks at tt, from an operating point of the two banks). The drivers bench steps both codes from 63 to 64 and back through the flow's buf_2 and a route of 0.1 pF and 450 ohm a pin. Its figures on the schematic, from the CI run of ed362d8:

| Figure | Limit | tt | Worst |
|---|---|---|---|
| Skew between the bits' gates at half the supply | at most 0.5 ns | 0.089 ns | 0.245 ns (ss_hot) |
| Slowest 10-90% edge at a switch gate | at most 1.5 ns | 0.467 ns | 0.660 ns (ss_hot) |
| Smallest settled gate swing over the supply | at least 99% | 99.96% | 99.91% (ss_hot_low) |

The skew limit keeps the detuning while the code passes through other codes to about half a radian of the tank's phase, which dies away within a few of the tank's time constants.

### Logic and the drawn core

The logic has no process corner. The Verilator bench around the sequencer, the register and the model, built with the model bench's parameters from a tt run of the blocks, reports 0 failures, with blank checked in every state, and the Icarus reset test 0 unknown outputs. After the stock OpenROAD flow on sky130hd at a 10 ns clock with a 5% derate, and with each output loaded by the gates it reaches plus a route estimate, farna_logic has a worst setup slack of 1.76 ns (the bounded rst_n path at ss_100C_1v60) and a worst hold slack of 0.160 ns (ff_n40C_1v95), with no routing violation, no unconstrained item, no slew or capacitance violation, every output port of the synthesised netlist driven from a flip-flop through buffers alone, and buf_2 on every trim port of the final netlist, the cell that the drivers bench simulates. doc/datasheet.md lists every row with its limit, worst figure, corner and source.

The drawn core alone is judged by `signoff run signoff/farna_core.toml`: zero DRC errors in Magic and KLayout, an LVS match, 49,371 um2, and the CMFB margin on the core with its bias and the followers' input load. In the CI run of ed362d8 farna_core ended in `SIGNOFF PASS` and farna in `SIGNOFF OPEN`, with dual_wakeup and the mismatch spread goal (2.503 dB against 2.5, after the bank drivers gave every core device new random draws) open in signoff/pending, and nine planted faults were caught (Cm returned to vdd by `cmfb_pm`, a follower short of a digit of width by `gain_model`, a common-centroid unit on the wrong device by LVS, step synchronizer flops resetting low, register outputs following the shift register and a register that loads on every fall of sen by `logic_bench`, a bank bit at the next bit's size by `trim_reversals`, bit 5's capacitance taken for bit 6 in the model by `model_emf_500`, and channel 2's followers biased past its enable by `dual_off_current`). Over 16 mismatch samples at tt the BIASMON current spreads from 95.5 to 112.3 uA (a stretch row), so a 90 to 110 uA window at test would reject a few good parts.

![Damped tone at the tank and the loads](doc/chain_tt.png)

The plot is made by `make main` (chain bench at tt, extracted core) through `doc/plot_chain.py`.

![farna_core layout](doc/farna_core_layout.png)

The layout is drawn by `layout/farna_core.tcl` and pictured by `make layout-png`. The NMOS and PMOS input pairs are four units each, in ABBA over BAAB with dummies at both row ends, the PMOS pair sits in its own n-well on its common source, R_L is two segments a side interdigitated between dummies, the CMFB pair is interdigitated with dummies, and the coupling MIM arrays flank the pairs they feed. The NMOS tail's diode and its monitor copy sit on the tail's own source strap, so the tail current does not follow the resistance of the core's ground return.

The crossing table with every figure of the short benches at each crossing's own temperature is `doc/crossings.md`, written by `make crossings`.

The real-number model (`model/farna_model.sv`) covers the tank-to-gate coupling, the core gain with its output pole, the followers into 50 ohm, the high-pass corners, a seeded noise source, the tone attenuator and the shorting switch. The model bench (`benches/model.tcl`) simulates the blocks at each corner, fits the model's parameters, sweeps the model over the band in Icarus and compares it with the whole chain on transistors in the same run. The sequencer and the register are checked by a self-checking Verilator bench around the model (`tb/farna_tb.sv`) and an Icarus reset test (`tb/farna_reset_tb.sv`), and go through the stock OpenROAD flow on sky130hd as one digital top (`flow/flow.tcl`). `doc/datasheet.md` holds every row with its worst figure, corner and source, the bank's figures at every corner, the curves, the largest noise contributors and the model's long record.

## Control register

The tester or the chip's controller sets the banks and the channel enables through a 24-bit serial register beside the sequencer (`rtl/farna_reg.sv`). sdi and sen are synchronous to rising clk and pass the same two flops, so they stay aligned. sdi is shifted in most significant bit first while sen is high. The register counts the bits, and it copies a load only when sen was high for exactly 24 of them. On the third rising edge after sen falls every output is loaded at once, so the bank never sees a partial code, and a glitch on sen or a shorter or longer pulse changes no output. sen must stay low for at least three clocks between loads. While sen is high, sdo shifts out the previous contents two clocks behind sdi, so a second load reads back the first. rst_n loads the reset values, and with the test pins open the pull-downs hold them.

| Pin | Direction | Timing |
|---|---|---|
| clk | input | 10 ns period; the other pins are timed against its rising edge |
| rst_n | input | asynchronous, active low, asserted and released at any time |
| sdi, sen | input | synchronous, each changing 0.5 to 2.0 ns after a rising clk edge (setup 8 ns, hold 0.5 ns at the pins, as flow/farna_logic.sdc sets them) |
| step | input | may be asynchronous; the sequencer enters GAP on the third rising clk edge after step rises and the next state on the fourth, one edge later when step rises inside a flop's setup time. step must stay high for at least 13 ns and then low for at least 13 ns before its next rise: one 10 ns clk period plus 3 ns for the first synchronizer flop's setup and hold time, which the kit's ss_100C_1v60 Liberty puts at 2.9 ns or less together, at slews up to 5 ns, for every rising-edge sky130_fd_sc_hd flop with an asynchronous set or reset. A shorter high or low can fall between two rising clk edges and be missed |
| sdo | output | changes on rising clk, two clocks behind sdi |
| blank | input | asynchronous; acts in farna_short, not in the logic |

| Bits | Name | Reset | Use |
|---|---|---|---|
| 6:0 | trim1 | 46 | channel 1 bank, resonance nearest 500 MHz at tt |
| 14:7 | trim2 | 79 | channel 2 bank, resonance nearest 500 MHz at tt with the 5 nH, Q 20 coil |
| 15 | en1 | 1 | channel 1 on (farna_dual) |
| 16 | en2 | 0 | channel 2 on (farna_dual) |
| 23:17 | reserved | 0 | read 0, never stored |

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

`make` alone builds the logic's co-simulation image, the core's layout (`build/layout/farna_core.gds` and `.mag`) and the extracted netlist that the benches simulate (`build/layout/farna_core.spice`). Both commands install the Python packages they need (numpy, scikit-rf, matplotlib, pytest) into `build/venv` from `requirements.txt`.

The tools must be on the machine: ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Verilator 5, Magic with tclsh, Netgen and KLayout (for the layout and its checks), Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3 with venv, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run that ends in `SIGNOFF PASS` is signed off; its last line says which. `make test` prints `signoff/pending`, the list of what is not met yet.

`signoff sim signoff/farna.toml BENCH --corner tt` runs one bench at one corner while designing. `make test` ends with `make datasheet`, which draws the curves from the sign-off run, runs `make model-record` (a 41 us damped tone with noise through the model, 58 times the 700 ns that the chain bench simulates on transistors in 97 to 135 s at tt) and writes `doc/datasheet.md`. `make flow` and `make logic` run the logic's flow and its two benches by hand into `build/`, and `make logic` exits non-zero on any failure or unknown output. `make recovery-open` runs the recovery bench without blank at every corner, with the compression bench at tt, and writes doc/recovery.md and doc/recovery.png; those runs gate nothing and take about 8 CPU-minutes a corner, so CI leaves them out. `make mutants` applies each of twenty mutants of the register and the sequencer (`tests/mutants/`) to a scratch copy and runs both logic benches on it at tt, a line a mutant (killed or survived); it took about 11 minutes on two cores and CI leaves it out, and doc/design_review.rst holds the verdicts. `make crossings` runs the short benches at tt and the four crossings and writes doc/crossings.md; it took 3 min 12 s on 8 cores in its last run. The decks in `tests/blocks/` check single blocks by hand with plain ngspice. They were run at tt, ss 105 C and ff -40 C while the blocks were sized, and CI does not run them.

## Benches

| Bench | Measures |
|---|---|
| ac | gain over 400 to 600 MHz with the coil in place, flatness |
| noise | input-referred noise at 500 MHz, the shorted-input noise a tester reads, switch on-resistance |
| s22 | S-parameters of both outputs, written as Touchstone, worst side from `benches/s22_post.py` |
| loopback | one instance stepped through the modes: loopback against normal gain, tone path in LOOPBACK and NORMAL, atest current |
| reset | the logic in ngspice steps to LOOPBACK, then rst_n falls; overlap of the tone switches |
| cmfb | Tian double injection in the sense wire, margin from `benches/tian_post.py`, closed-loop step |
| startup | supply ramp, settling of the LNA's output common mode (cmmid), idle power and the least drain-source voltage in the core |
| saturation | vds over vdsat of the tails, pairs, CMFB tail and follower sinks after an op, each device found by its nets in the run's netlist (`benches/saturation_post.py`) |
| rail | the ac bench's gain with twice the drawn rail resistance in the core's vdd and vss |
| trim | command bench (`benches/trim.tcl`): the resonance of all 128 bank codes, the largest step and the reversals, the noise figure from the EMF at the code nearest each frequency from 450 to 550 MHz, the noise with every bit on and the tone gain at both ends |
| trim_wide | command bench (`benches/trim_wide.tcl`): trim's figures for channel 2 in farna_dual over all 256 codes, with the off-chip coil at the class corners 4 nH, Q 15 and 6 nH, Q 30 |
| dual_ac, dual_noise, dual_s22 | channel 2's gain, noise at 105 C and S22 in farna_dual at its reset code with the 5 nH, Q 20 coil, referred to its pads, vdd and vss through bond wires |
| dual_crosstalk | channel 2's output over channel 1's at 500 MHz with channel 1 driven by its EMF and channel 2's coil in place |
| dual_power | idle power with channel 2 off, and its off current as farna_dual with en2 low less farna_top, from one transient |
| dual_wakeup | supply ramp with channel 2 off, its output level while off, then en2 rising: time to a settled common mode, and the power with both on |
| recovery | 1 us burst of 0.95 V at the tank with blank held over it, then a probe tone: time to a gain within 1 dB and 0.2 dB (`benches/recovery_post.py`) |
| compression | 500 MHz tone in rising steps: the 1 dB compression point at the tank (`benches/compression_post.py`) |
| chain, chain_open | damped tone through the coil with the logic in ngspice and the bank at the register's reset code, the logic's outputs through the drive resistance of the flow's output cells, and with the test pins open |
| core_cmfb | Tian probe on the drawn core alone with farna_bias and both followers (signoff/farna_core.toml) |
| model | block runs at the corner, the model's fitted parameters, and the model from the EMF against the transistors at 450, 500 and 550 MHz, for the noise and in NOISE mode |
| logic | the model bench's parameter decks at tt, then the Verilator bench around the sequencer, the register and the model built with those values, and the Icarus reset test |
| flow | the stock OpenROAD flow on sky130hd for farna_logic, slack at ss_100C_1v60 and ff_n40C_1v95 with a 5% derate, routing violations, unconstrained items, slew and capacitance violations, and the output ports of the synthesised netlist not driven from a flip-flop through buffers and inverters alone, and the final netlist's cell on each trim port against the drivers bench's (no corners) |
| drivers | the flow's output cells into both banks' drivers and switch gates through a route estimate, the code stepped from 63 to 64 and back: skew between the bits, the slowest gate edge and the gate swing (`benches/drivers_post.py`) |

### Bench times

Each figure is the wall time of `signoff sim signoff/farna.toml BENCH --corner tt --samples 0 -j 1`, four benches at a time on the 8-core machine, set-up included, on commit c5b2ecd (trim_wide on e6595b5, after its operating points were seeded from code 0). The flow is the longest. `.ci/run` on a clean clone of ed362d8 took 28 min 30 s on 8 cores, where the aim is 20 minutes.

| Bench | Time at tt | Bench | Time at tt |
|---|---|---|---|
| flow | 170 s | cmfb | 48 s |
| chain | 135 s | reset | 34 s |
| chain_open | 124 s | noise | 30 s |
| recovery | 120 s | startup | 28 s |
| compression | 98 s | rail | 26 s |
| dual_power | 86 s | loopback, saturation | 25 s |
| dual_wakeup | 83 s | ac, s22, dual_noise | 23 s |
| trim | 71 s | dual_ac | 21 s |
| trim_wide | 61 s | dual_crosstalk | 20 s |
| logic | 60 s | dual_s22 | 19 s |
| model | 53 s | drivers | 6 s |

Five benches stay above 90 s. The chain benches simulate 700 ns at a 20 ps step with the logic co-simulated, and a 40 ps step moved their gain by 0.12 dB. The recovery bench needs the 1 us burst and the recovery after it at the same step, and its step is already marginal (doc/failures.md). The compression bench steps a tone through ten levels of 60 ns, and it runs at tt only. The flow is the stock OpenROAD run on three cores. The same chain bench took 97 s at tt with fewer benches beside it. Every time-out in signoff/farna.toml is at least three times the bench's time at tt.

## Changes from the plan

- farna_core has two more ports, `mid` (the R_L midpoint) and `sense` (the CMFB sense gate). farna_top joins them. The wire between them is where the cmfb bench places its probe, so the loop is measured with no DC break and no source inside the core.
- The PMOS tail is pfet_01v8_lvt, like the PMOS pair, and the NMOS pair uses L of 0.25 um. doc/failures.md gives the reasons.
- The chain gain at tt is 15.7 dB on the extracted core against the 17.8 dB of the budget. The lvt PMOS pair's own output resistance (gm/gds near 10) holds the core gain near 22 dB, the followers lose about 6 dB into 50 ohm (hand runs of the core and of the buffer alone at tt), and the drawn wiring costs about 0.8 dB (doc/failures.md).
- farna_tank has four units from each tank node to vss beside the units across the tank. In LOOPBACK the tone enters on tankp alone, and without them the tank's common mode turned the pairs' mismatch into a gain error near 1 dB. With the bank beside it the fixed part is 8.65 pF.
- The bank's switches are 25 um a unit (1600 um for the MSB), twice the plan's, and its switch nodes are tied by 40 kohm, not 20. With the plan's switches the noise figure at 450 MHz at tt read 3.505 dB against 3.5, and the open switches' larger residue is counted in the range (doc/failures.md).
- vcm comes from a replica of the CMFB pair over a resistor, not from half the supply, so that it falls with the threshold at 105 C, where the PMOS pair needs the headroom. The PMOS tail is 3600 um and the CMFB pair and tail 144 um, so that every tail stays saturated at every corner (doc/failures.md).
- The register's sen and sdi flops reset low, the level the pull-downs hold, where step's reset high, so a load can start with sen high on the first edge after release.
- The followers' gate bias vbuf is 0.86 of the supply and Cb is 1.5 pF, which lifts the gain at the hot corners. The PMOS pair is 296 um wide (148 fingers), so that each device splits into four equal units.
- Channel 2's bank has 10.7 um units (0.114 pF a step) and 40 um switch instances, 2^k of them a bit, and its pads add 0.63 pF across the tank with their metal, not 0.23 pF. Its MIM takes about 66,000 um2.
- farna_top contains the same farna_enable as farna_dual's channels, with its enable tied on, so the specification's rows judge the channel as it is built there.
- The benches simulate the project's own extraction of farna_core (`make layout`): Magic's flat netlist with the parallel fingers of each device merged into one device with nf, as in the schematic, each device with the junction areas of its own strips and the dummies dropped. signoff checks it against the schematic and against Magic's wiring capacitance.

## Repository

`spice/` holds one block a file, with farna_top (one channel) and farna_dual (two) as the levels above them, `benches/` the ngspice decks, their post scripts and the model, trim and trim_wide command benches, `rtl/` the sequencer, the register and their digital top, `model/` the real-number model, `tb/` the logic bench and the reset test, `flow/` the logic's co-simulation build and its OpenROAD flow, `layout/` the Magic script of farna_core, its extraction and the finger merge, `signoff/` the two sign-off configurations with their locked limits and the pending list, `tests/` the measurement tests, their cases and the planted faults (`tests/faults/`), and `doc/` the datasheet with its template, generator and plots, the design review table, the failure notes, and the crossing and recovery tables with their generators.

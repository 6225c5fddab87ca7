# FARNA datasheet

FARNA is a differential low-noise receive front end for a 500 MHz NMR coil, on SKY130 (sky130A). The coil and an on-chip MIM capacitor form a parallel tank with a passive gain near its Q of 5.5. A complementary current-reuse LNA amplifies the tank voltage: its NMOS and PMOS input pairs are stacked on one 5 mA current, AC-coupled from the tank with their drains tied, and two series res_high_po resistors across the outputs set the gain. A CMFB amplifier holds the output common mode by steering the PMOS tail. A source follower on each side drives an AC-coupled 50 ohm cable. A 7-bit binary bank of MIM capacitors re-centres the tank on any Larmor frequency from 450 to 550 MHz at every corner, set through a 24-bit serial register. A blank pin shorts the tank during a transmit pulse. A small sequencer, clocked by a production tester, can short the input for a noise test, inject a tone through a capacitive attenuator, and route the NMOS tail's monitor current to a test pin. The monitor mirrors the NMOS tail's bias and sinks about 1/50 of the tail current in a working part, but a part whose CMFB tail or PMOS tail is dead still reads inside the 90 to 110 uA window, so BIASMON does not screen those faults.

The two-channel die, farna_dual, holds this channel for the on-chip coil and a second channel with the same LNA and followers behind the kit's analog pads, for an off-chip coil of 4 to 6 nH with a Q of 15 to 30, re-centred by an 8-bit bank. One bias block serves both, and each channel can be powered down from the register.

## Operating conditions

| Item | Value |
|---|---|
| Supply vdd | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | -40 to 105 C |
| Reference current into iref | 100 uA |
| Receive band | 450 to 550 MHz |
| Coil | 6.53 nH with 3.74 ohm in series (Q of 5.49 at 500 MHz) |
| Tank capacitance | 8.65 pF of fixed MIM and a bank of 127 steps of 0.101 pF (typical density), the LNA's input and the open switches' residue on top |
| Channel 2 coil (farna_dual) | 4 to 6 nH with a Q of 15 to 30 at 500 MHz, both 1 nH, 0.1 ohm bond wires counted; 5 nH with Q 20 on the bench |
| Channel 2 tank capacitance | 3.77 pF of fixed MIM across the tank, 4 x 1.43 pF from each node to vss, and a bank of 255 steps of 0.114 pF, the pads, the LNA's input and the residue on top |
| Output load, each side | 0.5 pF pad, 10 nF DC block, 50 ohm cable |
| Tester tone source | 50 ohm, DC-coupled at 0 V |
| Tester clock on clk | 100 MHz (10 ns), the period the sequencer and the register are timed at |

## Pins

| Pin | Direction | Use |
|---|---|---|
| tankp, tankn | analog in | tank node, coil and tuning capacitor across them |
| outp, outn | analog out | follower outputs, to the pads and the AC-coupled 50 ohm loads |
| tone | analog in | tester tone, reaches the tank only in LOOPBACK |
| atest | analog out | in BIASMON sinks the monitor current, forced to 0.4 V by the tester: a mirror of the NMOS tail's bias, about 1/50 of the tail current (about 100 uA) in a working part; a part whose CMFB tail or PMOS tail is dead still reads inside 90 to 110 uA, so BIASMON does not screen those faults |
| iref | analog in | 100 uA bias reference |
| clk | digital in | tester clock, 100 kohm pull-down |
| rst_n | digital in | asynchronous reset, active low, 100 kohm pull-down |
| step | digital in | each pulse advances one state (GAP on the third rising clk edge after it rises), may be asynchronous; it must stay high for at least 13 ns and then low for at least 13 ns before its next rise (one clk period plus the first synchronizer flop's setup and hold time), and a shorter high or low can be missed; 100 kohm pull-down |
| sdi | digital in | register data, most significant bit first, synchronous to rising clk (changes 0.5 to 2.0 ns after an edge), 100 kohm pull-down |
| sen | digital in | register enable, synchronous as sdi; shifts while high and loads on its fall after exactly 24 bits, 100 kohm pull-down |
| sdo | digital out | register read-back, the previous contents |
| blank | digital in | shorts every tank while high, asynchronously, 100 kohm pull-down |
| vdd, vss | supply | 1.8 V and ground |
| tankp1, tankn1 | analog in | farna_dual: channel 1's tank, on-chip coil |
| pad2p, pad2n | analog in | farna_dual: channel 2's analog pads with ESD diodes, off-chip coil through bond wires |
| outp1, outn1, outp2, outn2 | analog out | farna_dual: each channel's follower outputs |

farna_dual has one set of the other pins for both channels. Its benches put vdd and vss each through a bond wire of 1 nH and 0.1 ohm, and the die carries about 200 pF of MOS decoupling.

In the application clk, rst_n, step, sdi, sen and blank are left open. Their pull-downs hold the sequencer and the register in reset, so the front end stays in NORMAL with the bank at its reset code.

## Tuning bank

The bank sits across the tank beside the fixed MIM. Bit k is two stacks of 2^k MIM units (9.9 x 9.9 um each) in series through an NMOS switch of 2^k x 25 um, with the MIM bottom plates on the tank side and 40 kohm ties holding both switch nodes at 0 V. A bit that is on adds 2^k x 0.101 pF across the tank at typical MIM density. An open switch still couples part of its unit through its junctions, which the fixed part absorbs: a hand ngspice run of one switch at tt gave 0.61 fF per um of width on each open node, about 7% of the unit. The switches are twice the width that a unit Q of 30 at ss, 105 C needs, because the bank's loss sits across the coil and set the noise figure at 450 MHz at tt.

The reset code 46 centres the tank on 500 MHz at tt. Another Larmor frequency, or another corner, takes the code whose resonance is nearest. The trim bench steps every code at every corner, takes the peak of the tank voltage over the EMF as the resonance, and computes the system noise figure from the EMF at the chosen code with the coil's own noise included, coil at the corner's temperature.

@TRIM@

![Resonance against code at every corner](trim_resonance.png)

![Noise figure from the EMF at the trimmed code over the band](trim_nf.png)

The figures and curves come from the trim bench of the same `signoff run` (extracted core, other blocks from their schematics). The tone gain in LOOPBACK follows the code, because the attenuator divides C_inj against the tank capacitance. Its row holds at the reset code.

### Channel 2

Channel 2's bank (farna_bank_wide) is built as channel 1's with one more bit. Bit k is two stacks of 2^k MIM units of 10.7 x 10.7 um in series through 2^k NMOS switches of 40 um each, which keeps each switch's body network as small as the kit's model draws it. The pads' ESD diodes, the pad metal (0.85 pF a pad, from a capacitance extraction of the kit's pad layout) and the LNA's input sit across the tank beside the fixed part. The trim_wide bench steps all 256 codes at every corner with the two class corners of the coil, and computes the noise figure from the EMF as the trim bench does, with the coil's and both bond wires' resistances as the source, at the corner's temperature.

@TRIM_WIDE@

## Control register

The register is 24 bits, shifted in on sdi most significant bit first while sen is high, on rising clk. sdi and sen are synchronous to clk and change 0.5 to 2.0 ns after a rising edge (a setup time of 8 ns and a hold time of 0.5 ns), and both pass the same two flops. The register counts the bits, and a load is copied only when sen was high for exactly 24 of them, on the third rising edge after sen falls, when every output is loaded from the shift register at once. A bank never sees a partial code, and a glitch on sen or a shorter or longer pulse changes no output. While sen is high, sdo shifts out the previous contents, two clocks behind sdi, so a second load reads back the first. sen must stay low for at least three clocks between loads. rst_n loads the reset values. Every output comes from a flip-flop through buffers alone. Each trim pin drives a bank driver's 15.9 fF input, and the bank's own drivers switch its gates.

| Bits | Name | Reset | Use |
|---|---|---|---|
| 6:0 | trim1 | 46 | channel 1 bank, resonance nearest 500 MHz at tt |
| 14:7 | trim2 | 79 | channel 2 bank, resonance nearest 500 MHz at tt with the 5 nH, Q 20 coil |
| 15 | en1 | 1 | channel 1 on (farna_dual) |
| 16 | en2 | 0 | channel 2 on (farna_dual) |
| 23:17 | reserved | 0 | read 0, never stored |

## Test modes

The sequencer synchronises step with two flops and advances one state on each step pulse as long as the pin table gives. Every change passes through one GAP cycle with all enables low, so a switch always opens before another closes. rst_n returns NORMAL at once, and the interlock in farna_inject keeps the tone's series switch and shunt apart even then.

| State | state[2:0] | Enables high | What the tester does |
|---|---|---|---|
| NORMAL | 0 | tone_gnd | measures gain with a coil, or nothing |
| NOISE | 1 | short_on, tone_gnd | reads the output noise with the tank shorted |
| LOOPBACK | 2 | tone_on | drives a 500 MHz tone into tone and reads the outputs |
| BIASMON | 3 | tone_gnd, mon_on | forces atest to 0.4 V and reads the monitor current |
| GAP | 4 | none | one clock between any two states |

A tester sequence is: hold rst_n low, release it with step low, then pulse step once for each state. With no coil, LOOPBACK gives the tone gain from the tone pin to the loads and NOISE gives the shorted-input noise, both in the specification's units. The tone gain's window is 1.5 dB either side of the tt figure at 27 C and 1.8 V (row tone_gain below). The process and passive corners at that temperature and supply take up at most 0.9 dB of it, so a part that has lost more than about 1 dB of gain fails. BIASMON reads the monitor device in farna_core, which shares the gate of the NMOS tail's diode. farna_bias feeds that diode a fixed current, so the monitor follows the tail's bias and not the current that flows through the tail and the pairs: in a working part it sinks about 1/50 of the tail current, and a part whose CMFB tail or PMOS tail is dead still reads inside the 90 to 110 uA window. BIASMON therefore does not screen those faults. Over mismatch at tt the monitor current spreads by about 4.5% (row monitor_mismatch), so a 90 to 110 uA window can reject a few good parts.

## Power-down and blanking

In farna_dual each channel has an enable from the register (en1, en2). While en is low, farna_enable cuts the channel's tail feed and pulls its NMOS tail, CMFB tail, follower sink and follower gates to vss, so the channel draws nothing from its core, CMFB and followers, and 100 kohm from each output to vss holds it at 0 V. The reference, the mirrors, the dividers and the register stay on while either channel is on. A channel that is switched on settles as at start-up: the dual_wakeup row gives the time from en2 rising to both its core's and its outputs' common mode within 10 mV of their final values. farna_top, the single channel, has the same block with its enable tied on.

blank closes every channel's tank short while it is high, whatever the sequencer holds, and releases it when it falls. It acts in farna_short's own gate drive, as an OR with short_on, so the logic's outputs stay flop-driven and the tone interlock is unchanged. A tester or the transmitter drives it over the whole transmit pulse. The recovery bench drives a 1 us, 500 MHz burst whose EMF gives 0.95 V peak differential at the tank at tt with blank low, holds blank from 10 ns before the burst to its end, and reads a small probe tone's gain in 20 ns windows; the rows recovery_blank_1db and recovery_blank_02db below give the time from the end of the burst. Without blank the same burst clips the followers and charges the DC blocks, and the gain takes a few microseconds to return. `make recovery-open` runs that case at every corner outside CI and writes doc/recovery.md with the curve below.

![Gain after the burst, with and without blank](recovery.png)

## Results

@RUNS@

Source names where a figure comes from: "extracted core" means farna_core simulated from its Magic extraction (capacitance only) with the other blocks from their schematics, "model" the real-number model with its parameters from block runs at the same corner, "RTL" the sequencer's and the register's SystemVerilog in Verilator or Icarus, "synthesised" their netlist after Yosys in the stock OpenROAD flow, and "routed" the same after the whole flow. Stretch rows are printed and gate nothing.

@RESULTS@

The startup row times the LNA's output common mode (cmmid, the CMFB's sense node) from the start of the 1 us supply and reference ramp to within 10 mV of its final value. The follower outputs (outp, outn) settle later, because they charge their 10 nF DC blocks through the followers.

### Goals

@GOALS@

### Drawn core

@CORE@

### Planted faults

@FAULTS@

### Open items

@PENDING@

## Curves

![Gain over 400 to 600 MHz at every corner](gain_corners.png)

![Input-referred noise against frequency](irn.png)

![S22 over the band](s22.png)

![Damped tone at the tank and the loads, tt](chain_tt.png)

![farna_core layout](farna_core_layout.png)

The gain, noise and S22 curves come from the same `signoff run` as the table (ac, noise and s22 benches), drawn by `doc/plots.py`. The damped tone comes from the chain bench at tt through `doc/plot_chain.py`, and the layout from `make layout-png`.

## Noise contributors

The tables list the largest contributors from the noise bench's .noise at 500 MHz, referred to the tank through the bench's own gain. Devices of farna_core carry the names of its extraction, so each is shown with its terminals. The kit's models leave out gate resistance, which adds about 0.16 nV/rtHz by hand estimate with 2 um fingers.

@CONTRIBUTORS@

## Model

@MODEL@

## Long record

@RECORD@

# FARNA

FARNA is a 450 to 550 MHz differential low-noise receive front end for a portable high-field NMR spectroscopy chip on SKY130 (sky130A). The receive coil and an on-chip MIM capacitor form a parallel tank with a passive gain near its Q of 5.5. A complementary current-reuse LNA amplifies the tank voltage. Its NMOS and PMOS input pairs are stacked on one 5 mA current and AC-coupled from the tank, with their drains tied, and two series res_high_po resistors across the outputs set the gain. A CMFB amplifier senses their midpoint and steers the PMOS tail. A source follower on each side drives an AC-coupled 50 ohm cable. For production testers, which have no coil, a small sequencer can short the input for a noise test, inject a tone through a capacitive attenuator, and route a copy of the bias current to a test pin.

Every block is transistors from the sky130A PDK. The core is not drawn yet, so every figure below comes from the schematic with estimated wire loads.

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

Every figure is from the schematic (estimated wire loads, junction areas on every MOS), made by `signoff run signoff/farna.toml`, which `make test` runs. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ss_hot (ss, 1.62 V, 105 C, high R and C) and ff_cold (ff, 1.98 V, -40 C, low R and C). Noise is simulated at 105 C at each process corner.

| Figure | Limit | tt | Worst corner |
|---|---|---|---|
| Gain, tank to 50 ohm loads, lowest over 450 to 550 MHz | at least 12 dB | 15.7 dB | 13.9 dB (ss_hot) |
| Gain spread at 500 MHz against tt | within 2.5 dB | | 1.76 dB (ss_hot) |
| Gain flatness over the band (stretch) | 0.5 dB | 0.12 dB | 0.15 dB (ss_hot) |
| Lowest gain over 16 mismatch samples at tt | at least 12 dB | 15.4 dB | |
| Input-referred noise at 500 MHz, 105 C | at most 2.3 nV/rtHz | 1.46 | 1.55 (ff_cold) |
| Input-referred noise at 500 MHz, 27 C (stretch) | at most 1.5 nV/rtHz | 1.22 | |
| Output S22, worst side | at most -10 dB | -27.2 dB | -18.9 dB (ff_cold) |
| Loopback against normal gain | at most 1 dB | 0.00 dB | 0.00 dB |
| CMFB phase margin | at least 55 deg | 80 deg | 76 deg (ff_cold) |
| Supply power | at most 32 mW | 20.5 mW | |
| Start-up to a settled output common mode | at most 10 us | 2.4 us | 3.2 us (ss_hot) |
| Whole chain, damped 500 MHz tone | at least 12 dB | 15.7 dB | 13.8 dB (ss_hot) |

![Damped tone at the tank and the loads](doc/chain_tt.png)

The plot is made by `make main` (chain bench at tt, schematic) through `doc/plot_chain.py`.

The project's own rows (shorted-input noise, core headroom, CM step, tone path, bias monitor, reset in LOOPBACK, the application case with the test pins open) are listed with their figures in `build/signoff/farna/spec/table.md` after a run. The real-number model, the logic bench, the OpenROAD flow and the drawn core are not built yet. They stand in `signoff/pending`, which `make test` prints.

## Running it

Two commands do all the set-up on a fresh machine:

```
make main    # the whole chain at tt; writes doc/chain_tt.png
make test    # builds, runs the tests and signs off; .ci/run calls this
```

`make` alone builds the sequencer's co-simulation image. Both commands install the Python packages they need (numpy, scikit-rf, matplotlib, pytest) into `build/venv` from `requirements.txt`.

The tools must be on the machine: ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, GNU make, Python 3 with venv, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run that ends in `SIGNOFF PASS` is signed off. Today the run ends in `SIGNOFF OPEN`, because the parts listed in `signoff/pending` are not built.

`signoff sim signoff/farna.toml BENCH --corner tt` runs one bench at one corner while designing. The decks in `tests/blocks/` check single blocks by hand with plain ngspice. They were run at tt, ss 105 C and ff -40 C while the blocks were sized, and CI does not run them.

## Benches

| Bench | Measures |
|---|---|
| ac | gain over 400 to 600 MHz with the coil in place, flatness |
| noise | input-referred noise at 500 MHz, the shorted-input noise a tester reads, switch on-resistance |
| s22 | S-parameters of both outputs, written as Touchstone, worst side from `benches/s22_post.py` |
| loopback | loopback against normal gain, tone path in LOOPBACK and NORMAL, atest current |
| reset | the sequencer in ngspice steps to LOOPBACK, then rst_n falls; overlap of the tone switches |
| cmfb | Tian double injection in the sense wire, margin from `benches/tian_post.py`, closed-loop step |
| startup | supply ramp, settling, idle power and the least drain-source voltage in the core |
| chain, chain_open | damped tone through the coil with the sequencer in ngspice, and with the test pins open |

## Changes from the plan

- farna_core has two more ports, `mid` (the R_L midpoint) and `sense` (the CMFB sense gate). farna_top joins them. The wire between them is where the cmfb bench places its probe, so the loop is measured with no DC break and no source inside the core.
- The PMOS tail is pfet_01v8_lvt, like the PMOS pair, and the NMOS pair uses L of 0.25 um. doc/failures.md gives the reasons.
- The chain gain at tt is 15.7 dB against the 17.8 dB of the budget. The lvt PMOS pair's own output resistance (gm/gds near 10) holds the core gain near 22 dB, and the followers lose about 6 dB into 50 ohm (hand runs of the core and of the buffer alone at tt).

## Repository

`spice/` holds one block a file, `benches/` the ngspice decks and their post scripts, `rtl/` the sequencer, `flow/seq.mk` its build, `signoff/` the sign-off configuration with its locked limits and the pending list, `tests/` the measurement tests and their cases, and `doc/` the design review table, the failure notes and the plot script.

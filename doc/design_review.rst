Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases by hand and reported only faults they could show. A second reading of the plan
and the specification added three cases (R1 to R3), the mismatch and crossing runs on the
drawn core three more (R4 to R6), and the model and logic work one more (R7). A second round
on the plan of the tuning bank and the control register added B1 to B5, and a reading of the
drawn core, its extraction and the benches added C1 to C9. The review's cases on transmit
blanking and the model, and the faults met while the second channel and its power-down were
built, are D1 to D7. A third round on the noise figure, the monitor, the register's protocol
and the bank's drivers, with reviews of the landed bank, register and redrawn core, added E1 to
E15. The table keeps each finding, its severity, what was done and the test or
run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - CM loop has the mirror pole and a high-impedance output CM node, under 15 deg of margin
       at ff_cold without compensation
     - serious
     - Miller capacitor Cm (1.46 pF) from the PMOS tail gate to the R_L midpoint. The
       midpoint is in fact loaded by the pairs' output resistance, so the loop is not an
       integrator (the cmfb bench reads 27 dB of loop gain at tt).
     - ``cmfb_pm`` and ``cm_overshoot`` (cmfb bench) at every corner, ``cmfb_pm_mismatch``,
       ``core_cmfb_pm`` on the drawn core alone (signoff/farna_core.toml), ``startup``
   * - A loop broken at the PMOS tail gate hides the mirror pole
     - serious
     - Tian double injection in the wire from the midpoint to the CMFB sense gate, with no DC
       break. The wire leaves farna_core as two ports (``mid``, ``sense``) that farna_top joins,
       so the probe sits at the parent level. The closed-loop step is taken through the same
       probe source.
     - cmfb bench, ``pm_deg`` and ``overshoot_pct``; tests/test_tian_post.py
   * - Follower body effect costs 1.4 dB at ss, 105 C, low passives
     - serious
     - Each follower in its own p-well in a deep n-well, body tied to source, with the
       pw2dn and ps2dn diodes in the schematic.
     - ``gain_band`` at the four locked corners and the four crossings, which are project
       corners of signoff/farna.toml; ``make crossings`` (doc/crossings.md)
   * - Shorting TG at vdd/2 is off at ss_cold
     - serious
     - Tank tied to vss by 20 kohm res_high_po, inj tied to vss, atest forced at 0.4 V.
     - ``irn_shorted`` at every corner; ``short_ron_ohm`` printed by the noise bench
   * - PMOS half of the stack does not fit at ss_cold
     - serious
     - pfet_01v8_lvt pair (L 0.35 um) with its n-well on the common source, replica
       branches setting each tail near 0.22 V, lvt PMOS tail.
     - ``headroom`` (least tail and pair drain-source voltage) at every corner and crossing,
       ``headroom_mismatch``
   * - Gain spread misses at ss, 105 C, low passives
     - serious
     - None within the specified bias scheme, which cannot make gm track temperature. The
       crossings were run on the extracted core and kept as project corners. A higher follower
       bias and a larger Cb took the worst crossing from -2.46 to -2.30 dB (`make crossings`, ss, 105 C, low
       passives). Two other attempts are recorded in doc/failures.md. The 0.20 dB of room is
       under two sigma of the gain's mismatch, so the item stands in ``signoff/pending``.
     - ``crossing_spread_db`` goal (at most 2.5 dB) in every ``signoff run``; doc/crossings.md;
       ``crossing_spread`` in ``signoff/pending``
   * - Asynchronous reset from LOOPBACK breaks break-before-make
     - serious
     - Gate interlock in farna_inject: the series gate needs the shunt gate sensed off, the
       shunt needs the series gate low, and the shunt wins when both are asked for.
     - ``reset_overlap``, ``reset_from_loopback`` and ``reset_series_on`` (reset bench, sequencer
       in ngspice, enables through a model of the flow's output cells); reset in LOOPBACK in the logic bench
       (``logic_bench``)
   * - Held or asynchronous step skips states
     - serious
     - Two-flop synchronizer and rising-edge detector, one state a press.
     - ``logic_bench`` (step held 20 cycles)
   * - Input coupling loss understated
     - minor
     - Cc of 8 pF on every gate, sized in hand runs of the core alone with its Miller load.
     - ac bench
   * - ss_cold, not ff_cold, is the high-gain corner
     - minor
     - Budget only. In ``signoff run`` ff_cold comes out highest (+1.1 dB) with ss_cold at
       +0.9 dB.
     - ``gain_spread_db`` goal
   * - Floating digital inputs in the application
     - minor
     - 100 kohm res_high_po pull-downs on rst_n, clk and step in farna_bias.
     - ``chain_open`` and ``chain_open_mode`` (chain with the test pins open)
   * - state[1:0] cannot show GAP
     - minor
     - state[2:0], 4 in GAP.
     - ``logic_bench`` (state reads 4 in GAP on every change)
   * - Gate resistance and load noise
     - minor
     - Coil resistor and loads are noiseless in the benches. The gate-resistance hand
       estimate (about 0.16 nV/rtHz) is outside the models and goes in the datasheet.
     - noise bench; the noise contributors section of doc/datasheet.md
   * - lvt CMFB pair needs a long channel
     - minor
     - nfet_01v8_lvt pair with L of 1 um.
     - ``headroom``; CMFB tail margin is not printed yet
   * - CI time
     - minor
     - Corners and samples run side by side. The logic's outputs reach the analog blocks through
       a model of the flow's output cells, and trim_wide seeds every operating point (E6, E7).
       ``signoff sim`` of the chain takes 97 to 135 s at tt. ``.ci/run`` on a clean clone of
       ed362d8 took 28 min 30 s on 8 cores, against the aim of 20 minutes.
     - CI wall time
   * - Tank detunes with the MIM corner
     - minor
     - The 7-bit tuning bank (farna_bank) re-centres the tank from 445 to 555 MHz at every
       corner. The specification's rows stay tank-referred and run at the reset code.
     - ``trim_reach_low``, ``trim_reach_high`` and the noise figure rows (trim bench)
   * - R1. Tone injection or the bias monitor can be dead while every row passes, because
       delta_db is a ratio of tank and load voltages
     - serious
     - Rows on the tone pin itself: tone-to-load gain in LOOPBACK with a lower and an upper
       limit, its leakage in NORMAL, and the atest current at 0.4 V in BIASMON and in NORMAL.
     - ``tone_gain``, ``tone_leak``, ``monitor_on``, ``monitor_off`` (loopback bench)
   * - R2. Releasing reset with step high moves the sequencer out of NORMAL
     - serious
     - Synchronizer and edge-detect flops reset to 1, so a low must be sampled before an edge
       counts.
     - ``logic_bench`` (release with step high and with step low); the
       planted fault ``step_sync_reset_low`` is caught by ``logic_bench``
   * - R3. Loopback and model agreement rows bound one sign only
     - serious
     - ``delta_db`` is the absolute difference. ``gain_error_db`` must be the absolute
       difference too, and the model bench prints it so.
     - loopback bench; ``model_agreement`` (model bench) at every corner, with both signs in
       tests/test_model_bench.py
   * - R4. The loopback row reads about 1e-12 dB on the symmetric schematic, so nothing can make
       it fail, and the bench compared two instances, which a mismatch run would give two samples
     - serious
     - The loopback bench steps one instance through the modes, with the coil switched out by a
       resistor. Over 16 mismatch samples the tank's common mode in LOOPBACK, about 20 times its
       differential voltage because the tone enters on tankp alone, gave 0.98 dB. farna_tank now
       has four units from each node to vss beside the units across it (now four, with the bank
       beside them).
     - ``loopback`` at every corner, ``loopback_mismatch`` (16 samples at tt)
   * - R5. The NMOS tail keeps 0.160 V at ss, -40 C, 1.62 V, low passives, which mismatch in
       the CMFB can take under 0.15 V
     - serious
     - NMOS replica resistor from 2.2 to 2.5 kohm (0.182 V there).
     - ``headroom`` at ss_cold_low, ``headroom_mismatch``
   * - R6. A circuit slip in the common-mode loop or a unit of a common-centroid pair wired to
       the wrong device could pass unseen
     - minor
     - Planted faults: Cm returned to vdd in the schematic and the layout alike, and one pair
       unit marked B where the pattern has A.
     - ``miller_to_vdd`` caught by ``cmfb_pm``; ``pair_unit_swapped`` caught by ``lvs``
   * - R7. A slip that costs gain in a schematic block, or a sequencer slip, could leave the
       model and the logic bench passing
     - minor
     - The model takes its parameters from block runs at each corner, so a circuit change
       moves it. Planted faults: the follower's width short of a digit, and the step
       synchronizer flops resetting low.
     - ``follower_width_digit`` caught by ``gain_model``; ``step_sync_reset_low`` caught by
       ``logic_bench``
   * - B1. The bank's switches were 2.7 times too resistive: a 300 um MSB gives a unit Q of 22
       at tt and 11 at ss, 105 C
     - serious
     - Switches of 25 um per unit (MSB 1600 um), a unit Q near 100 at tt from a hand run of
       one switch (760 ohm um at tt, 1110 ohm um at ss, 105 C, 1.62 V). The planned 800 um
       MSB read 3.505 dB at 450 MHz at tt against 3.5 in a hand run, because the bank's loss
       sits across the coil, so the switches were doubled (doc/failures.md).
     - ``trim_nf_450_typical`` and the other noise figure rows, ``trim_irn_all_on``
   * - B2. The range bounds left out the open switches' capacitance
     - serious
     - The off residue (about 7% of each unit with these switches, 0.61 fF per um in the same
       hand run) and the MIM bottom plates
       are in the simulated range, which is judged on the extracted core at every corner. The
       fixed MIM (8.65 pF) was set from those runs, to leave about 8 to 12 MHz at both ends.
     - ``trim_reach_low`` and ``trim_reach_high`` at every corner
   * - B3. Six bits missed the step, and a step taken over every code counts codes far outside
       the band
     - serious
     - 7 bits of 0.101 pF, the step judged between adjacent codes that both resonate inside
       445 to 555 MHz, and a 24-bit register from the start.
     - ``trim_step`` and ``trim_reversals`` at every corner; ``bank_bit2_size`` planted fault
       caught by ``trim_reversals``
   * - B4. A noise row with every bit on below the landed LNA's own noise
     - serious
     - Limits of 1.5 nV/rtHz at tt and 2.3 at every corner, and at 105 C at tt and ff_cold.
     - ``trim_irn_all_on_typical``, ``trim_irn_all_on``, ``trim_irn_all_on_hot``
   * - B5. A noise figure of 3.5 dB at every corner cannot be met at 450 MHz and 105 C
     - serious
     - At most 3.5 dB at tt and 4.5 dB at every other corner, coil at the corner's temperature.
     - ``trim_nf_450_typical``, ``trim_nf_500_typical``, ``trim_nf_550_typical``,
       ``trim_nf_450``, ``trim_nf_500``, ``trim_nf_550``
   * - C1. Electromigration: single via1 cuts at 0.5 to 0.63 mA against 0.29 mA, pair drains
       through one via2 at 1.25 mA against 0.48 mA, 2.5 mA in the 0.34 um ring metal1
     - serious
     - Via arrays and metal3 and metal4 straps on every path of the tail current, 2 um supply
       buses as the vdd and vss pins, limits derated to 105 C. The tightest path is at 84% of
       its limit.
     - README, section Electromigration (hand count of cuts from the GDS and a resistor
       network of the straps); ``drc`` and ``lvs`` in signoff/farna_core.toml
   * - C2. The NMOS tail's diode sat in farna_bias beyond the core's ground return: 10 ohm in vss
       took the lowest in-band gain at ss_hot_low from 12.92 to 11.30 dB
     - serious
     - The diode (xmtd) is drawn beside the tail on its own source strap and farna_bias feeds it
       100 uA. farna_top carries the drawn rail resistance (0.8 ohm vdd, 0.5 ohm vss,
       doc/failures.md). With 10 and 16 ohm the gain there reads 12.50 dB.
     - ``gain_rail`` (rail bench, twice the drawn resistance, ss_hot_low)
   * - C3. R_L was two single segments side by side
     - minor
     - Two series segments a side in the order dummy, outp, outn, outn, outp, dummy.
     - ``lvs``; ac bench
   * - C4. The finger merge gave the two halves of a pair different junction areas (37.70
       against 30.16 um2) and read 0.08 dB above the finger-level netlist
     - minor
     - The core is extracted flat, so each finger keeps its own strips, and the merge refuses
       a finger with none. Both halves read 30.16 um2 and the merged netlist reads 0.04 dB
       below the finger-level one at tt.
     - tests/test_merge_fingers.py; ``make layout``, which fails on such a finger
   * - C5. The headroom row read vds, not saturation: the PMOS tail sat in triode at tt and the
       CMFB tail at ss_cold_low
     - serious
     - PMOS tail of 3600 um, a PMOS replica at lower density, a wider CMFB pair and tail, and
       a vcm from a replica of the CMFB pair that falls with the threshold at 105 C.
     - ``saturation_margin`` (saturation bench, at least 50 mV at every corner); the
       ``headroom`` row stays
   * - C6. The bias monitor copied iref, so a dead tail read 100 uA
     - minor
     - A 1:50 copy of the NMOS tail (xmtm) on the tail's gate and source strap, out through the
       core's imon port to the monitor switch.
     - ``monitor_on``, ``monitor_off``; ``monitor_mismatch`` (stretch) prints its spread
   * - C7. tone_gain's 8 dB window could pass a part with 1 dB less gain
     - minor
     - A window 1.5 dB either side of the tt figure, judged at 27 C and 1.8 V, where a tester
       runs, over every process and passive corner and over mismatch. The wide window stays at
       every corner's own temperature and supply, where the gain moves 5 dB.
     - ``tone_gain``, ``tone_gain_mismatch``, ``tone_gain_corners`` (loopback bench)
   * - C8. The layout picture predated the gate labels
     - minor
     - Regenerated from the redrawn core.
     - ``make layout-png``
   * - C9. signoff/pending held a met figure as a note about its margin
     - minor
     - The margin is measured: a stretch row on the 500 MHz gain over 16 mismatch samples at
       ss_hot_low, and a goal on its distance from tt.
     - ``gain500_ss_hot_low_mismatch`` and the ``crossing_spread_mismatch_db`` goal
   * - D1. A 1 us, 500 MHz burst of 0.95 V at the tank clipped the followers, charged the 10 nF
       DC blocks and left the gain within 1 dB only 0.92 us after the burst at tt
     - serious
     - A blank pin (100 kohm pull-down in farna_bias) closes every tank short through a NOR with
       short_on in farna_short's own gate drive, with no clock in its path. A burst of 0.95 V
       at the tank leaves tens of mV across the short, under the 1 dB compression point. A
       larger burst of 1.5 V leaves 0.15 V and still clips the followers; an output mute that
       cured it cost 0.1 dB of gain and was taken out (doc/failures.md).
     - ``recovery_blank_1db`` (recovery bench at tt, ff_cold and ss_cold_low), with
       ``recovery_blank_02db`` and ``recovery_blank_tank`` printed; ``compression_tank`` at tt;
       the case without blank at every corner in ``make recovery-open`` (doc/recovery.md), outside CI
   * - D2. A burst drives an open bank switch's nodes to about -0.5 V, and they recover through
       their ties in 0.2 us (channel 1 MSB) to 0.8 us (channel 2 MSB)
     - minor
     - With blank held the tank sits at tens of mV during the burst, so the nodes are not driven.
       Channel 1 is covered by the recovery bench. No bench drives channel 2 with a burst.
     - ``recovery_blank_1db`` (channel 1 only)
   * - D3. The model's 500 MHz agreement was true by construction, its noise and the short's leak
       were flat, and it started at the tank, not at the coil's EMF
     - serious
     - The model starts at the EMF with the coil, a tank whose capacitance and loss follow the
       code bit by bit, the short as its resistance, and a receiver noise with
       a correlated current into the tank, fitted from four source impedances. The model bench
       compares it where it was not fitted.
     - ``model_gain_450``, ``model_gain_550``, ``model_emf_450`` to ``model_emf_550``,
       ``model_noise_450`` to ``model_noise_550``, ``model_noise_mode``, ``model_leak`` (model
       bench, every corner); planted fault ``model_bit_capacitance``
   * - D4. The logic benches used the model's typed-in parameters, and the monitor current was
       typed in
     - minor
     - The logic bench runs the model bench's parameter decks at tt through signoff's header and
       netlist and builds Verilator and Icarus with those values. The monitor current is measured.
       The bench checks blank in every state and across GAP.
     - ``logic_bench``, ``logic_reset``
   * - D5. Channel 2's range must count the pads' ESD diodes, the pad metal and the open
       switches' residue
     - serious
     - farna_pad adds 0.85 pF of pad metal a pad, from a capacitance extraction of the kit's pad
       layout, and 82 fF for the diodes' sidewalls, which the kit's pad netlist loses (it passes
       pj where the diode subcircuits take perim). The wide bank's unit, switch and fixed part were sized from trim_wide runs at
       both class corners, which measured about 3.1 pF of non-MIM capacitance across the tank.
     - ``trim_wide_reach_low``, ``trim_wide_reach_high``, ``trim_wide_step_*``,
       ``trim_wide_reversals_*``, ``trim_wide_nf_*`` (trim_wide bench, every corner)
   * - D6. The first channel enable's NMOS pass on the tail feed starved the tail at ss, -40 C,
       1.62 V (channel 2 read 9.08 dB at ss_cold_low)
     - serious
     - lvt pass devices on the tail feed and the CMFB and sink gates; the vbuf pass stays PMOS.
     - ``gain_band`` and ``dual_gain_band`` at every corner
   * - D7. A channel that is off must draw at most 10 uA with its outputs at a defined level, and
       wake within 10 us
     - serious
     - farna_enable cuts the channel's tail feed and pulls its tail, CMFB, sink and follower
       gates to vss while en is low, and 100 kohm holds each output at 0 V.
     - ``dual_off_current``, ``dual_off_level``, ``dual_power_one``, ``dual_power_both``,
       ``dual_wakeup`` (open at the ff corners, signoff/pending); planted fault
       ``dual_buffers_always_on``

   * - E1. A glitch on sen committed a code: one clock of sen after reset set en2 and loaded
       trim1 92 and trim2 0, and a 10-clock pulse loaded trim1 3
     - serious
     - The register counts the bits shifted while sen is high and copies only at exactly 24.
     - ``logic_bench``: pulses of 1, 23, 25 and 48 bits change no output, and a full load after
       each loads exactly; planted fault ``register_load_any_pulse``
   * - E2. sdi and sen pass separate synchronisers a bit a clock, and with sen 10 ps before an
       edge and sdi 10 ps after one, a load of 0x0c014 committed 0x0600a
     - serious
     - The pins are synchronous to rising clk inside the SDC's window (0.5 to 2.0 ns after the
       edge, so 8 ns of setup and 0.5 ns of hold), as the README's pin table gives it, and both
       pass the same two flops. The skew case is outside that interface.
     - ``logic_bench``: loads with both pins at 0.5 ns, both at 2.0 ns and each way apart;
       ``flow_setup``, ``flow_hold``
   * - E3. A step synchroniser of one flop passed both logic benches
     - minor
     - The bench requires GAP on exactly the third rising edge after step rises, and the
       README's pin table says so.
     - ``logic_bench`` (mutant 19 below)
   * - E4. No standard cell drives a bank's MSB gate within the flow's 1.5 ns slew limit, and
       the SDC put 20 fF on outputs that drove up to 2.8 pF
     - serious
     - Each switch gate has its own two-stage driver of kit devices inside farna_bank and
       farna_bank_wide, powered from vdd, so a trim pin presents 15.9 fF. The SDC's output
       loads are the gates each port reaches plus 0.1 pF of route a block. The flow's cell on
       each trim port is checked against the cell that the drivers bench simulates. With the old
       design's loads on the largest trim ports (2.0, 1.05, 6.05, 3.08 and 1.59 pF on trim1[6:5]
       and trim2[7:5]) the flow stopped in global placement's repair (RSZ-2008, "wire step
       options empty"), where with the drivers' loads it routes with no violation (hand run of
       ``tclsh flow/flow.tcl``).
     - ``drivers_skew``, ``drivers_edge``, ``drivers_swing`` (drivers bench, every corner),
       ``flow_slew_cap``, ``flow_driver_cells``
   * - E5. unflopped_outputs counted Yosys's port buffers as logic, and a captured report past
       about 4 KB was garbled
     - minor
     - Each output is traced through buffers and inverters to a flip-flop. Each report is
       written to a file and copied into the log a line at a time.
     - ``flow_unflopped``; tests/test_flow_report.py (buffered outputs, logic behind a port
       buffer, a 9.7 KB report)
   * - E6. The seven trim buffer cells cost a third of the chain bench's time, and under a load
       of twice the cores the chain bench and the flow ran past their time-outs
     - serious
     - The long transients take the logic's outputs from the co-simulation's bridges through
       the output resistance and edges of the flow's buf_2 and buf_4. The drivers bench keeps the real
       cells.
     - chain, chain_open and reset benches at every corner; the README's table of bench times
   * - E7. The aim of CI under 20 minutes did not count the long benches
     - minor
     - The recovery without blank runs outside CI (``make recovery-open``), as before. The
       README lists every bench's time at tt and the CI wall time, and each bench's time-out
       stays at three times its time at tt or more.
     - the README's bench times, from the run they name
   * - E8. The register's reset codes lived in farna_logic's parameter and farna_reg's default,
       and the bench read its expected values from the same parameter
     - minor
     - One localparam in farna_reg, typed values in the bench.
     - tests/test_reset_code.py against benches/board.inc; ``logic_bench`` (mutants 9 to 14)
   * - E9. The trim benches heat the coil to the die's temperature, which flatters the hot
       corners by up to 0.72 dB against the 290 K definition (4.66 dB at 450 MHz at ss_hot_low
       against 4.5)
     - serious
     - Not built yet. The trim benches still hold the coil at the die's temperature.
     - open
   * - E10. Wider pairs or more current alone do not close the noise figure at ss_hot_low
     - serious
     - Not built yet (the coupling ratio, the PMOS pair's gm/Id, the stack current).
     - open
   * - E11. BIASMON copies the tail diode's gate, so a dead CMFB tail or PMOS tail reads 103.75 uA
       against 103.64 uA, and one atest pin cannot check two channels
     - serious
     - Not built yet.
     - open
   * - E12. A 290 K source would also cool channel 2's bond wires
     - minor
     - Not built yet.
     - open
   * - E13. In the drawn core the pair gate lines have 25 to 39 ohm of metal2, the CMFB tail
       returns through the guard rings, the R_L halves are routed differently, and two rows of
       the EM table are understated
     - serious
     - Not built yet.
     - open
   * - E14. An off bank bit under a 1 V tank swing conducts at the negative peaks and its nodes
       self-bias to +63 to 70 mV, detuning the tank by at most 0.3 MHz
     - minor
     - None: 0.3 MHz is a tenth of the bank's 3 MHz step.
     - no row; the trim benches find the resonance at small signal
   * - E15. The recovery bench's figures depend on its time step: at tt the time to 0.2 dB reads
       0.023 us at 20 ps and 0.135 us at 10 ps under gear, and the trapezoidal rule at 10 ps never
       settles
     - minor
     - None yet. The 1 dB row holds with a wide margin in every run that settles (0.017 to
       0.045 us against 0.2 us); the 0.2 dB stretch figure is not converged (doc/failures.md).
     - ``recovery_blank_1db`` (recovery bench at 20 ps); hand runs at 10 ps
   * - E16. Documents said BIASMON sees a dead tail, gave step no least width, named no
       start-up node
     - minor
     - README, datasheet: monitor follows tail bias, step 13 ns each way, node cmmid
     - hand runs: dead-tail loopback, Icarus step pulses, startup outputs

Mutants of the logic
--------------------

Twenty mutants of the register and the sequencer, each a patch in ``tests/mutants/``, run one at
a time against both logic benches by ``make mutants`` (outside CI). Its one run, on this RTL
before the bench's reset preamble moved into one task, killed all
twenty, where the benches before E1 to E3 and E8 killed 17 (mutants 10, 11 and 19 survived).
tests/test_reset_code.py also fails on mutants 10, 11, 12 and 14.

.. list-table::
   :header-rows: 1
   :widths: 6 50 12 32

   * - No.
     - Mutant
     - Verdict
     - First failing check
   * - 1
     - sdo from the shifter's other end
     - killed
     - sdo readback
   * - 2
     - sdo one bit late
     - killed
     - sdo readback
   * - 3
     - sdo one bit early
     - killed
     - sdo readback
   * - 4
     - reserved bits stored
     - killed
     - reserved bits read back
   * - 5
     - load on sen's rise
     - killed
     - outputs not loaded
   * - 6
     - copy one edge late
     - killed
     - change off the copy edge
   * - 7
     - sen and sdi with one synchroniser flop
     - killed
     - change off the copy edge, readback
   * - 8
     - sen alone with one synchroniser flop
     - killed
     - wrong code loaded
   * - 9
     - trim1's output reset one code off
     - killed
     - trim1 47 at reset
   * - 10
     - trim1's reset changed through the digital top's parameter
     - killed
     - trim1 47 at reset
   * - 11
     - trim1's reset changed in the register's default only
     - killed
     - trim1 47 at reset
   * - 12
     - trim2's reset one code off
     - killed
     - trim2 78 at reset
   * - 13
     - en2 reset 1 on the outputs
     - killed
     - en2 1 at reset
   * - 14
     - en2 reset 1 on the outputs and the shifter
     - killed
     - en2 1 at reset
   * - 15
     - sen's synchroniser flops reset high
     - killed
     - load from reset release
   * - 16
     - NOISE to LOOPBACK with no GAP
     - killed
     - no GAP on the third edge
   * - 17
     - tone_gnd high in GAP
     - killed
     - enables do not match the state
   * - 18
     - step's edge taken on its fall
     - killed
     - GAP on the fourth edge
   * - 19
     - step with one synchroniser flop
     - killed
     - GAP on the second edge
   * - 20
     - the sequencer's state flops with a synchronous reset
     - killed
     - state 2 at reset

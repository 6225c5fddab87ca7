FARNA test-mode sequencer d_cosim smoke run

* The enables leave through the kit's buffer cells, which need its device models.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../benches/seq_cosim.inc

* SUPPLY AND CLOCK
vdd vdd 0 1.8
vclk clk_src 0 pulse(0 1.8 5n 0.5n 0.5n 4.5n 10n)
rclk clk_src clk 1k

* RESET AND STEP
* Reset is released while step is high, then four long presses run one full
* cycle, a fifth press reaches NOISE and reset is asserted between clock edges.
vrst rst_n 0 pwl(0 0 100n 0 100.5n 1.8 2403n 1.8 2403.5n 0 2500n 0 2500.5n 1.8)
vstep step 0 pwl(0 0 50n 0 50.5n 1.8 400n 1.8 400.5n 0
+ 600n 0 600.5n 1.8 800n 1.8 800.5n 0
+ 1000n 0 1000.5n 1.8 1200n 1.8 1200.5n 0
+ 1400n 0 1400.5n 1.8 1600n 1.8 1600.5n 0
+ 1800n 0 1800.5n 1.8 2000n 1.8 2000.5n 0
+ 2200n 0 2200.5n 1.8 2300n 1.8 2300.5n 0)

xseq clk rst_n step short_on tone_on tone_gnd mon_on vdd farna_seq_dig

.control
tran 0.1n 2.8u

* OUTPUT WORD CHECKS
* Each check reads {short_on, tone_on, tone_gnd, mon_on, state} as a 7-bit
* word: NORMAL 16, NOISE 81, LOOPBACK 34, BIASMON 27, GAP 4.
compose when values 2n 90n 390n 630n 790n 1190n 1590n 1990n 2390n 2404n 2700n
compose want values 16 16 16 4 81 34 27 16 81 16 16
let failures = 0
let index = 0
while index < length(when)
  let moment = when[index]
  let expected = want[index]
  let word = 0
  let weight = 64
  foreach node short_on tone_on tone_gnd mon_on xseq.st2 xseq.st1 xseq.st0
    meas tran level find v($node) at=$&moment
    if level > 0.9
      let word = word + weight
    end
    let weight = weight / 2
  end
  if word = expected
    echo PASS at $&moment s word $&word
  else
    echo FAIL at $&moment s word $&word expected $&expected
    let failures = failures + 1
  end
  let index = index + 1
end
echo smoke failures $&failures
if failures > 0
  quit 1
end
.endc

.end

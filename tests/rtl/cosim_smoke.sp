FARNA test-mode sequencer and control register d_cosim smoke run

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

* SERIAL LOAD
* During the first press, 24 bits 1 ns after the clock edges from 156 ns:
* reserved 0, en2 1, en1 0, trim2 53 and trim1 83, most significant first.
vsen sen 0 pwl(0 0 156n 0 156.5n 1.8 396n 1.8 396.5n 0)
vsdi sdi 0 pwl(0 0 226n 0 226.5n 1.8 236n 1.8 236.5n 0 266n 0 266.5n 1.8 286n 1.8 286.5n 0
+ 296n 0 296.5n 1.8 306n 1.8 306.5n 0 316n 0 316.5n 1.8 336n 1.8 336.5n 0 346n 0 346.5n 1.8
+ 356n 1.8 356.5n 0 376n 0 376.5n 1.8 396n 1.8 396.5n 0)

xlogic clk rst_n step sdi sen short_on tone_on tone_gnd mon_on sdo
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd farna_logic_dig

.control
tran 0.1n 2.8u
let failures = 0

* SEQUENCER WORD
* Each check reads {short_on, tone_on, tone_gnd, mon_on, state} as a 7-bit
* word: NORMAL 16, NOISE 81, LOOPBACK 34, BIASMON 27, GAP 4. The state bits
* end at their bridges, which swing 0 to 1 V.
compose when values 2n 90n 390n 630n 790n 1190n 1590n 1990n 2390n 2404n 2700n
compose want values 16 16 16 4 81 34 27 16 81 16 16
let index = 0
while index < length(when)
  let moment = when[index]
  let expected = want[index]
  let word = 0
  let weight = 64
  foreach node short_on tone_on tone_gnd mon_on
    meas tran level find v($node) at=$&moment
    if level > 0.9
      let word = word + weight
    end
    let weight = weight / 2
  end
  foreach node xlogic.st2 xlogic.st1 xlogic.st0
    meas tran level find v($node) at=$&moment
    if level > 0.5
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

* TRIM1 CODE
* The reset code 46 holds until the load is copied, one clock after the
* synchronised sen falls, and returns with reset.
compose when values 90n 390n 420n 440n 2390n 2450n 2700n
compose want values 46 46 46 83 83 46 46
let index = 0
while index < length(when)
  let moment = when[index]
  let expected = want[index]
  let word = 0
  let weight = 64
  foreach node trim6 trim5 trim4 trim3 trim2 trim1 trim0
    meas tran level find v($node) at=$&moment
    if level > 0.9
      let word = word + weight
    end
    let weight = weight / 2
  end
  if word = expected
    echo PASS at $&moment s trim1 $&word
  else
    echo FAIL at $&moment s trim1 $&word expected $&expected
    let failures = failures + 1
  end
  let index = index + 1
end

* READBACK
* sdo shows the reset contents, two clocks behind sdi: en2 0 at 250 ns,
* en1 1, trim2 bits 7 and 6 (0, 1), trim1 bits 6 and 5 (0, 1).
compose when values 250n 260n 270n 280n 350n 360n 2450n
compose want values 0 1 0 1 0 1 0
let index = 0
while index < length(when)
  let moment = when[index]
  let expected = want[index]
  meas tran level find v(sdo) at=$&moment
  let bit = 0
  if level > 0.9
    let bit = 1
  end
  if bit = expected
    echo PASS at $&moment s sdo $&bit
  else
    echo FAIL at $&moment s sdo $&bit expected $&expected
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

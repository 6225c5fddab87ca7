FARNA trim bench, system noise figure from the EMF at the chosen codes
.include header.spice
.include cells.spice
.include farna_top_wiring.spice
.include board.inc
.csparam supply = {vdd}

* CHOSEN CODES
* code_450 to code_550, written by trim.tcl from the resonance sweep
.include trim_codes.inc

vsupply vdd 0 {vdd}
iref vdd iref 100u

* COIL WITH ITS OWN NOISE
xcoil tankp emf farna_coil_noisy
vemf emf tankn dc 0 ac 1

* MODE PINS
* NORMAL, driven through 1 kohm as from the sequencer
vmode_gnd gnd_drive 0 {vdd}
rmode_gnd gnd_drive tone_gnd 1k
rmode_short short_on 0 1k
rmode_tone tone_on 0 1k
rmode_mon mon_on 0 1k

* TRIM PINS
* farna_trim's sources, set bit by bit from the control section
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 farna_trim

* TESTER PINS
xtester tone tone_drive farna_tester
vtone tone_drive 0 0
vatest atest 0 0.4

xdut tankp tankn outp outn tone atest iref rst_n clk step sdi sen short_on tone_on tone_gnd mon_on
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 blank vdd 0 farna_top
xloadp outp farna_load
xloadn outn farna_load

.control
* EACH TARGET AT ITS CODE
* total output noise and the coil resistor's own part, V/rtHz, from the same run
foreach target 450 460 470 480 490 500 510 520 530 540 550
  let rest = const.code_$target
  let bit = 0
  while bit < 7
    let level = const.supply * (rest - 2 * floor(rest / 2))
    set index = $&bit
    alter @v.xtrim.vbit{$index}[dc] = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  noise v(outp,outn) vemf lin 1 {$target}meg {$target}meg 1
  setplot noise1
  let noise_code_$target = const.code_$target
  let noise_total_$target = onoise_spectrum
  let noise_coil_$target = onoise_r.xcoil.rcoil
  print noise_code_$target noise_total_$target noise_coil_$target >> trim_noise.txt
  destroy all
end
.endc
.end

FARNA model bench, whole chain on transistors at the reset code
.include header.spice
.include cells.spice
.include farna_top_wiring.spice
.include board.inc
.csparam supply = {vdd}

vsupply vdd 0 {vdd}
iref vdd iref 100u

* COIL
* noiseless, so that the noise compared is the receiver's own; rlink takes it
* off for NOISE mode as a tester reads it
xcoil tankp emf farna_coil
vemf emf coil_end dc 0 ac 1
rlink coil_end tankn 1u noisy=0

* MODE PINS
* NORMAL to start, driven through 1 kohm as from the sequencer
vmode_gnd gnd_drive 0 {vdd}
rmode_gnd gnd_drive tone_gnd 1k
vmode_short short_drive 0 0
rmode_short short_drive short_on 1k
rmode_tone tone_on 0 1k
rmode_mon mon_on 0 1k

* TESTER PINS
xtester tone tone_drive farna_tester
vtone tone_drive 0 0
vatest atest 0 0.4

xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 farna_trim
xdut tankp tankn outp outn tone atest iref rst_n clk step sdi sen short_on tone_on tone_gnd mon_on
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 blank vdd 0 farna_top
xloadp outp farna_load
xloadn outn farna_load

.control
* NORMAL
* tank to load and EMF to load, then the output noise over the tank-to-load gain
foreach frequency 450 500 550
  ac lin 1 {$frequency}meg {$frequency}meg
  let chain_gain{$frequency}_db = db((v(outp) - v(outn)) / (v(tankp) - v(tankn)))
  let chain_emf{$frequency}_db = db(v(outp) - v(outn))
  let gain = mag((v(outp) - v(outn)) / (v(tankp) - v(tankn)))
  print chain_gain{$frequency}_db chain_emf{$frequency}_db
  set gain_value = "$&gain"
  noise v(outp,outn) vemf lin 1 {$frequency}meg {$frequency}meg
  let chain_noise{$frequency}_nv = onoise_spectrum / $gain_value * 1e9
  print chain_noise{$frequency}_nv
  destroy all
end
ac lin 1 500meg 500meg
let gain = mag((v(outp) - v(outn)) / (v(tankp) - v(tankn)))
set gain500_value = "$&gain"

* NOISE MODE
* EMF to load with the coil, then the noise with no coil over the normal gain
alter vmode_short dc = const.supply
foreach frequency 450 500 550
  ac lin 1 {$frequency}meg {$frequency}meg
  let chain_leak{$frequency}_db = db(v(outp) - v(outn))
  print chain_leak{$frequency}_db
  destroy all
end
alter rlink 1e12
noise v(outp,outn) vemf lin 1 500meg 500meg
let chain_shorted_nv = onoise_spectrum / $gain500_value * 1e9
print chain_shorted_nv
.endc
.end

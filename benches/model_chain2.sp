FARNA model bench, channel 2 of farna_dual on transistors at its reset code
.include header.spice
.include cells.spice
.include farna_dual_wiring.spice
.include board.inc

* SUPPLY AND REFERENCE
vsupply board_vdd 0 {vdd}
xbondvdd board_vdd vdd farna_bond
xbondvss vss 0 farna_bond
iref board_vdd iref 100u

* COILS
* channel 1 on its on-chip coil with no EMF; channel 2 on the bench coil of
* 5 nH with Q 20, bond wires included, noiseless so that the noise compared is
* the receiver's own
xcoil1 tankp1 emf1 farna_coil
vemf1 emf1 tankn1 0
xcoil2 pad2p pad2n emf2p emf2n farna_coil_wide
vemf2 emf2p emf2n dc 0 ac 1

* MODE PINS
* NORMAL and both channels on, driven through 1 kohm as from the logic
vhigh drive_high 0 {vdd}
rmode_gnd drive_high tone_gnd 1k
rmode_short short_on 0 1k
rmode_tone tone_on 0 1k
rmode_mon mon_on 0 1k
ren1 drive_high en1 1k
ren2 drive_high en2 1k

* TESTER PINS
xtester tone tone_drive farna_tester
vtone tone_drive 0 0
vatest atest 0 0.4

xtrim1 trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 farna_trim
xtrim2 trim2_7 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 farna_trim_wide
xdut tankp1 tankn1 pad2p pad2n outp1 outn1 outp2 outn2 tone atest iref rst_n clk step sdi sen
+ short_on tone_on tone_gnd mon_on en1 en2
+ trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_7 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 blank vdd vss farna_dual
xloadp1 outp1 farna_load
xloadn1 outn1 farna_load
xloadp2 outp2 farna_load
xloadn2 outn2 farna_load

.control

* NORMAL
* pad to load and EMF to load, then the output noise over the pad-to-load gain
foreach frequency 450 500 550
  ac lin 1 {$frequency}meg {$frequency}meg
  let chain_gain{$frequency}_db = db((v(outp2) - v(outn2)) / (v(pad2p) - v(pad2n)))
  let chain_emf{$frequency}_db = db(v(outp2) - v(outn2))
  let gain = mag((v(outp2) - v(outn2)) / (v(pad2p) - v(pad2n)))
  print chain_gain{$frequency}_db chain_emf{$frequency}_db
  set gain_value = "$&gain"
  noise v(outp2,outn2) vemf2 lin 1 {$frequency}meg {$frequency}meg
  let chain_noise{$frequency}_nv = onoise_spectrum / $gain_value * 1e9
  print chain_noise{$frequency}_nv
  destroy all
end
.endc
.end

FARNA trim_wide bench, channel 2 noise figure from the EMF at the chosen codes with one class coil
.include header.spice
.include cells.spice
.include farna_dual_wiring.spice
.include board.inc
.csparam supply = {vdd}

* CLASS COIL AND CHOSEN CODES
* coil_ltotal, coil_qtotal and code_450 to code_550, written by trim_wide.tcl
* for each coil in turn from its resonance sweep
.include trim_wide_coil.inc
.include trim_wide_codes.inc

* SUPPLY AND REFERENCE
* each rail through a bond wire of 1 nH and 0.1 ohm
vsupply vdd_board 0 {vdd}
lvdd vdd_board vdd_wire 1n
rvdd vdd_wire vdd 0.1 noisy=0
lvss vss vss_wire 1n
rvss vss_wire 0 0.1 noisy=0
iref vdd iref 100u

* CHANNEL 1 COIL
* quiet, at channel 1's reset code
xcoil1 tankp1 emf1 farna_coil
vemf1 emf1 tankn1 dc 0 ac 0

* CHANNEL 2 COIL WITH ITS OWN NOISE
* the coil's and both wires' resistances at the circuit's temperature
xcoil2 pad2p pad2n emfp emfn farna_coil_wide_noisy ltotal={coil_ltotal} qtotal={coil_qtotal}
vemf2 emfp emfn dc 0 ac 1

* MODE PINS
* NORMAL, both channels on, driven through 1 kohm as from the register
vmode_gnd gnd_drive 0 {vdd}
rmode_gnd gnd_drive tone_gnd 1k
rmode_short short_on 0 1k
rmode_tone tone_on 0 1k
rmode_mon mon_on 0 1k
venable enable_drive 0 {vdd}
renable1 enable_drive en1 1k
renable2 enable_drive en2 1k

* TRIM PINS
xtrim1 trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 farna_trim
xtrim2 trim2_7 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 farna_trim_wide

* TESTER PINS
xtester tone tone_drive farna_tester
vtone tone_drive 0 0
vatest atest 0 0.4

xdut tankp1 tankn1 pad2p pad2n outp1 outn1 outp2 outn2 tone atest iref rst_n clk step sdi sen
+ short_on tone_on tone_gnd mon_on en1 en2
+ trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_7 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 blank vdd vss farna_dual
xloadp1 outp1 farna_load
xloadn1 outn1 farna_load
xloadp2 outp2 farna_load
xloadn2 outn2 farna_load

.control
* EACH TARGET AT ITS CODE
* total output noise and the coil's and wires' own parts, V/rtHz, from the same run
foreach target 450 500 550
  let rest = const.code_$target
  let bit = 0
  while bit < 8
    let level = const.supply * (rest - 2 * floor(rest / 2))
    set index = $&bit
    alter @v.xtrim2.vbit{$index}[dc] = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  noise v(outp2,outn2) vemf2 lin 1 {$target}meg {$target}meg 1
  setplot noise1
  let noise_code_$target = const.code_$target
  let noise_total_$target = onoise_spectrum
  let noise_coil_$target = onoise_r.xcoil2.rcoil
  let noise_wirep_$target = onoise_r.xcoil2.rwirep
  let noise_wiren_$target = onoise_r.xcoil2.rwiren
  print noise_code_$target noise_total_$target noise_coil_$target noise_wirep_$target noise_wiren_$target >> trim_wide_noise.txt
  destroy all
end
.endc
.end

FARNA model bench, channel 2 of farna_dual at its pads, switches and noise parameters
.include header.spice
.include cells.spice
.include farna_dual_wiring.spice
.include board.inc
.csparam supply = {vdd}
.csparam default_code = {trim_wide_code}

* SUPPLY AND REFERENCE
* vdd and vss reach the die through bond wires, as in the dual benches
vsupply board_vdd 0 {vdd}
xbondvdd board_vdd vdd farna_bond
xbondvss vss 0 farna_bond
iref board_vdd iref 100u

* CHANNEL 1
* on its on-chip coil with no EMF
xcoil1 tankp1 emf1 farna_coil
vemf1 emf1 tankn1 0

* CHANNEL 2 SOURCE
* The pads are channel 2's tank node. An EMF behind rsource and lsource, whose
* values the noise fit steps; rlink takes the source off for the probe and LOOPBACK.
rsource pad2p source_mid 1 noisy=0
lsource source_mid emf 1n
vemf emf source_end dc 0 ac 1
rlink source_end pad2n 1u noisy=0
iprobe pad2n pad2p dc 0 ac 0

* MODE PINS
* driven through 1 kohm as from the logic, NORMAL and both channels on to start
vmode_gnd gnd_drive 0 {vdd}
rmode_gnd gnd_drive tone_gnd 1k
vmode_short short_drive 0 0
rmode_short short_drive short_on 1k
vmode_tone tone_drive_on 0 0
rmode_tone tone_drive_on tone_on 1k
rmode_mon mon_on 0 1k
ren1 gnd_drive en1 1k
ven2 en2_drive 0 {vdd}
ren2 en2_drive en2 1k

* TESTER PINS
xtester tone tone_drive farna_tester
vtone tone_drive 0 dc 0 ac 0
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
print default_code

* RECEIVER ACROSS THE PADS
* 1 A into pad2p with the source off, at 500 MHz: at the reset code, with every bit
* off, and with each bit alone on
alter rlink 1e12
alter iprobe acmag = 1
ac lin 1 500meg 500meg
let admittance = 1 / (v(pad2p) - v(pad2n))
let default_f = imag(admittance) / (2 * pi * 500e6)
let default_s = real(admittance)
let default_ohm = mag(v(pad2p) - v(pad2n))
print default_f default_s
set default_ohm_value = "$&default_ohm"

foreach index 0 1 2 3 4 5 6 7
  alter @v.xtrim2.vbit{$index}[dc] = 0
end
ac lin 1 500meg 500meg
let admittance = 1 / (v(pad2p) - v(pad2n))
let tank_f = imag(admittance) / (2 * pi * 500e6)
let tank_s = real(admittance)
print tank_f tank_s
set zero_f = "$&tank_f"
set zero_s = "$&tank_s"

foreach index 0 1 2 3 4 5 6 7
  alter @v.xtrim2.vbit{$index}[dc] = const.supply
  ac lin 1 500meg 500meg
  let admittance = 1 / (v(pad2p) - v(pad2n))
  let bit{$index}_f = imag(admittance) / (2 * pi * 500e6) - $zero_f
  let bit{$index}_s = real(admittance) - $zero_s
  print bit{$index}_f bit{$index}_s
  alter @v.xtrim2.vbit{$index}[dc] = 0
end

* back to the reset code
setplot const
let rest = const.default_code
let bit = 0
while bit < 8
  let level = const.supply * (rest - 2 * floor(rest / 2))
  set index = $&bit
  alter @v.xtrim2.vbit{$index}[dc] = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end

* SHORT
alter vmode_short dc = const.supply
ac lin 1 1meg 1meg
let short_ohm = mag(v(pad2p) - v(pad2n))
print short_ohm
alter vmode_short dc = 0

* TONE PATH
alter iprobe acmag = 0
alter vmode_gnd dc = 0
alter vmode_tone dc = const.supply
alter @vemf[acmag] = 0
alter @vtone[acmag] = 1
ac lin 1 500meg 500meg
let inject_f = mag((v(pad2p) - v(pad2n)) / v(tone)) / (2 * pi * 500e6 * $default_ohm_value)
print inject_f
alter vmode_gnd dc = const.supply
alter vmode_tone dc = 0
alter @vtone[acmag] = 0
alter @vemf[acmag] = 1

* INPUT COUPLING AND CORE GAIN
alter rlink 1u
alter rsource 1u
alter lsource 1p
foreach frequency 1 50 500
  ac lin 1 {$frequency}meg {$frequency}meg
  let coupling_{$frequency}meg = mag((v(xdut.xcore2.gnp) - v(xdut.xcore2.gnn)) / (v(pad2p) - v(pad2n)))
  let core_{$frequency}meg = mag((v(xdut.lnap2) - v(xdut.lnan2)) / (v(xdut.xcore2.gnp) - v(xdut.xcore2.gnn)))
  print coupling_{$frequency}meg core_{$frequency}meg
  destroy all
end

* NOISE PARAMETERS
* output noise over the pad-to-load gain at 500 MHz from none, 1 ohm with 4 nH,
* 1 ohm with 10 nH and an open source
alter rsource 1u
alter lsource 1p
ac lin 1 500meg 500meg
let gain = mag((v(outp2) - v(outn2)) / (v(pad2p) - v(pad2n)))
set gain_value = "$&gain"
noise v(outp2,outn2) vemf lin 1 500meg 500meg
let noise_zero_nv = onoise_spectrum / $gain_value * 1e9
print noise_zero_nv
destroy all

alter rsource 1
alter lsource 4n
ac lin 1 500meg 500meg
let gain = mag((v(outp2) - v(outn2)) / (v(pad2p) - v(pad2n)))
set gain_value = "$&gain"
noise v(outp2,outn2) vemf lin 1 500meg 500meg
let noise_four_nv = onoise_spectrum / $gain_value * 1e9
print noise_four_nv
destroy all

alter rsource 1
alter lsource 10n
ac lin 1 500meg 500meg
let gain = mag((v(outp2) - v(outn2)) / (v(pad2p) - v(pad2n)))
set gain_value = "$&gain"
noise v(outp2,outn2) vemf lin 1 500meg 500meg
let noise_ten_nv = onoise_spectrum / $gain_value * 1e9
print noise_ten_nv
destroy all

alter rsource 1e12
alter lsource 1p
ac lin 1 500meg 500meg
let gain = mag((v(outp2) - v(outn2)) / (v(pad2p) - v(pad2n)))
set gain_value = "$&gain"
noise v(outp2,outn2) vemf lin 1 500meg 500meg
let noise_open_nv = onoise_spectrum / $gain_value * 1e9
print noise_open_nv
destroy all
.endc
.end

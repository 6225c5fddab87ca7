FARNA model bench, core in the channel, tank node, switches, noise parameters and monitor
.include header.spice
.include cells.spice
.include farna_top_wiring.spice
.include board.inc
.csparam supply = {vdd}
.csparam default_code = {trim_code}

vsupply vdd 0 {vdd}
iref vdd iref 100u

* SOURCE
* An EMF behind rsource and lsource, whose values the noise fit steps. rlink
* takes the source off for the probe and LOOPBACK, which a tester runs without a coil.
rsource tankp source_mid 1 noisy=0
lsource source_mid emf 1n
vemf emf source_end dc 0 ac 1
rlink source_end tankn 1u noisy=0
iprobe tankn tankp dc 0 ac 0

* MODE PINS
* driven through 1 kohm as from the sequencer, NORMAL to start
vmode_gnd gnd_drive 0 {vdd}
rmode_gnd gnd_drive tone_gnd 1k
vmode_short short_drive 0 0
rmode_short short_drive short_on 1k
vmode_tone tone_drive_on 0 0
rmode_tone tone_drive_on tone_on 1k
vmode_mon mon_drive 0 0
rmode_mon mon_drive mon_on 1k

* TESTER PINS
xtester tone tone_drive farna_tester
vtone tone_drive 0 dc 0 ac 0
vatest atest 0 0.4

xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 farna_trim
xdut tankp tankn outp outn tone atest iref rst_n clk step sdi sen short_on tone_on tone_gnd mon_on
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 blank vdd 0 farna_top
xloadp outp farna_load
xloadn outn farna_load

.control
print default_code

* BIAS MONITOR
* current sunk from atest at 0.4 V in BIASMON
alter vmode_mon dc = const.supply
op
let monitor_ua = -i(vatest) * 1e6
print monitor_ua
alter vmode_mon dc = 0

* RECEIVER ACROSS THE TANK
* 1 A into tankp with the source off, at 500 MHz: at the reset code, with every bit
* off, and with each bit alone on. Parallel C and G of each; a bit's share is its
* difference from code 0.
alter rlink 1e12
alter iprobe acmag = 1
ac lin 1 500meg 500meg
let admittance = 1 / (v(tankp) - v(tankn))
let default_f = imag(admittance) / (2 * pi * 500e6)
let default_s = real(admittance)
let default_ohm = mag(v(tankp) - v(tankn))
print default_f default_s
set default_ohm_value = "$&default_ohm"

foreach index 0 1 2 3 4 5 6
  alter @v.xtrim.vbit{$index}[dc] = 0
end
ac lin 1 500meg 500meg
let admittance = 1 / (v(tankp) - v(tankn))
let tank_f = imag(admittance) / (2 * pi * 500e6)
let tank_s = real(admittance)
print tank_f tank_s
set zero_f = "$&tank_f"
set zero_s = "$&tank_s"

foreach index 0 1 2 3 4 5 6
  alter @v.xtrim.vbit{$index}[dc] = const.supply
  ac lin 1 500meg 500meg
  let admittance = 1 / (v(tankp) - v(tankn))
  let bit{$index}_f = imag(admittance) / (2 * pi * 500e6) - $zero_f
  let bit{$index}_s = real(admittance) - $zero_s
  print bit{$index}_f bit{$index}_s
  alter @v.xtrim.vbit{$index}[dc] = 0
end

* back to the reset code
setplot const
let rest = const.default_code
let bit = 0
while bit < 7
  let level = const.supply * (rest - 2 * floor(rest / 2))
  set index = $&bit
  alter @v.xtrim.vbit{$index}[dc] = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end

* SHORT
* on-resistance at 1 MHz, where the tank's capacitance does not shunt it
alter vmode_short dc = const.supply
ac lin 1 1meg 1meg
let short_ohm = mag(v(tankp) - v(tankn))
print short_ohm
alter vmode_short dc = 0

* TONE PATH
* LOOPBACK without the coil; the tone's current over the tank voltage it makes
alter iprobe acmag = 0
alter vmode_gnd dc = 0
alter vmode_tone dc = const.supply
alter @vemf[acmag] = 0
alter @vtone[acmag] = 1
ac lin 1 500meg 500meg
let inject_f = mag((v(tankp) - v(tankn)) / v(tone)) / (2 * pi * 500e6 * $default_ohm_value)
print inject_f
alter vmode_gnd dc = const.supply
alter vmode_tone dc = 0
alter @vtone[acmag] = 0
alter @vemf[acmag] = 1

* INPUT COUPLING AND CORE GAIN
* with the EMF across the tank, as the core sits in the channel
alter rlink 1u
alter rsource 1u
alter lsource 1p
foreach frequency 1 50 500
  ac lin 1 {$frequency}meg {$frequency}meg
  let coupling_{$frequency}meg = mag((v(xdut.xcore.gnp) - v(xdut.xcore.gnn)) / (v(tankp) - v(tankn)))
  let core_{$frequency}meg = mag((v(xdut.lnap) - v(xdut.lnan)) / (v(xdut.xcore.gnp) - v(xdut.xcore.gnn)))
  print coupling_{$frequency}meg core_{$frequency}meg
  destroy all
end

* NOISE PARAMETERS
* Output noise over the tank-to-load gain at 500 MHz, from sources other than the
* coil: none (the EMF across the tank), 1 ohm with 4 nH, 1 ohm with 10 nH, and open.
alter rlink 1u
alter rsource 1u
alter lsource 1p
ac lin 1 500meg 500meg
let gain = mag((v(outp) - v(outn)) / (v(tankp) - v(tankn)))
set gain_value = "$&gain"
noise v(outp,outn) vemf lin 1 500meg 500meg
let noise_zero_nv = onoise_spectrum / $gain_value * 1e9
print noise_zero_nv
destroy all

alter rsource 1
alter lsource 4n
ac lin 1 500meg 500meg
let gain = mag((v(outp) - v(outn)) / (v(tankp) - v(tankn)))
set gain_value = "$&gain"
noise v(outp,outn) vemf lin 1 500meg 500meg
let noise_four_nv = onoise_spectrum / $gain_value * 1e9
print noise_four_nv
destroy all

alter rsource 1
alter lsource 10n
ac lin 1 500meg 500meg
let gain = mag((v(outp) - v(outn)) / (v(tankp) - v(tankn)))
set gain_value = "$&gain"
noise v(outp,outn) vemf lin 1 500meg 500meg
let noise_ten_nv = onoise_spectrum / $gain_value * 1e9
print noise_ten_nv
destroy all

alter rsource 1e12
alter lsource 1p
ac lin 1 500meg 500meg
let gain = mag((v(outp) - v(outn)) / (v(tankp) - v(tankn)))
set gain_value = "$&gain"
noise v(outp,outn) vemf lin 1 500meg 500meg
let noise_open_nv = onoise_spectrum / $gain_value * 1e9
print noise_open_nv
destroy all
.endc
.end

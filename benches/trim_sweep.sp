FARNA trim bench, resonance of every code, noise with every bit on, tone path at both ends
.include header.spice
.include cells.spice
.include farna_top_wiring.spice
.include board.inc
.csparam supply = {vdd}

vsupply vdd 0 {vdd}
iref vdd iref 100u

* COIL
* Switched out by rcoil_link for LOOPBACK, which a tester runs without it. The link
* is 1 uohm, which changes the response by under 1 ppm, where 1 mohm changes it 250 ppm.
xcoil tankp emf farna_coil
vemf emf coil_end dc 0 ac 1
rcoil_link coil_end tankn 1u noisy=0

* MODE PINS
* driven through 1 kohm as from the sequencer, NORMAL to start
vmode_gnd gnd_drive 0 {vdd}
rmode_gnd gnd_drive tone_gnd 1k
rmode_short short_on 0 1k
vmode_tone tone_drive_on 0 0
rmode_tone tone_drive_on tone_on 1k
rmode_mon mon_on 0 1k

* TRIM PINS
* farna_trim's sources, set bit by bit from the control section
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 farna_trim

* TESTER PINS
xtester tone tone_drive farna_tester
vtone tone_drive 0 dc 0 ac 0
vatest atest 0 0.4

xdut tankp tankn outp outn tone atest iref rst_n clk step sdi sen short_on tone_on tone_gnd mon_on
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 blank vdd 0 farna_top
xloadp outp farna_load
xloadn outn farna_load

.control
save tankp tankn
set wr_singlescale
set appendwrite

* EVERY CODE
* The bits are altered in place, not through alterparam and reset, because a
* reset parses the whole netlist again and costs three times the sweep itself.
* Each code appends rows of frequency, |v(tankp,tankn)/EMF| and the code.
let code = 0
while code < 128
  let rest = code
  let bit = 0
  while bit < 7
    let level = const.supply * (rest - 2 * floor(rest / 2))
    set index = $&bit
    alter @v.xtrim.vbit{$index}[dc] = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  ac lin 231 300meg 760meg
  let response = mag(v(tankp) - v(tankn))
  let mark = response * 0 + const.code
  wrdata trim_response.txt response mark
  destroy all
  let code = code + 1
end

* EVERY BIT ON
* The pins still hold code 127. The sweep's save list goes, because .noise
* refuses to run with it.
delete all
ac lin 1 500meg 500meg
let gain = mag((v(outp) - v(outn)) / (v(tankp) - v(tankn)))
set gain_value = "$&gain"
noise v(outp,outn) vemf lin 1 500meg 500meg
let irn_all_on_nv = onoise_spectrum / $gain_value * 1e9
print irn_all_on_nv >> trim_figures.txt

* LOOPBACK WITHOUT COIL
alter vmode_gnd dc = 0
alter vmode_tone dc = const.supply
alter rcoil_link 1e12
alter @vemf[acmag] = 0
alter @vtone[acmag] = 1
ac lin 1 500meg 500meg
let tone_gain_code127_db = db((v(outp) - v(outn)) / v(tone))
print tone_gain_code127_db >> trim_figures.txt
let bit = 0
while bit < 7
  set index = $&bit
  alter @v.xtrim.vbit{$index}[dc] = 0
  let bit = bit + 1
end
ac lin 1 500meg 500meg
let tone_gain_code0_db = db((v(outp) - v(outn)) / v(tone))
print tone_gain_code0_db >> trim_figures.txt
.endc
.end

FARNA trim_wide bench, resonance of every channel 2 code with one class coil
.include header.spice
.include cells.spice
.include farna_dual_wiring.spice
.include board.inc
.csparam supply = {vdd}

* CLASS COIL
* coil_ltotal and coil_qtotal, written by trim_wide.tcl for each coil in turn
.include trim_wide_coil.inc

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

* CHANNEL 2 COIL
xcoil2 pad2p pad2n emfp emfn farna_coil_wide ltotal={coil_ltotal} qtotal={coil_qtotal}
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

* STARTING POINT
* sweep_mode and the start of every code's operating point (nodesets, or gmin
* stepping from scratch), written by trim_wide.tcl
.include trim_wide_start.inc

* Gmin steps of at most a factor of 2, where ngspice's default is 10. At ff,
* -40 C the larger steps fail and retry so often that gmin stepping takes
* three times the iterations.
.option gminfactor=2

.control
* OPERATING POINT AT CODE 0
if const.sweep_mode = 1
  let bit = 0
  while bit < 8
    set index = $&bit
    alter @v.xtrim2.vbit{$index}[dc] = 0
    let bit = bit + 1
  end
  op
  wrnodev trim_wide_start.txt
  quit
end

* TRIAL OF A START
* Codes that turn every bit over. trim_wide.tcl keeps a start only if no
* operating point here falls back from the direct Newton solve.
if const.sweep_mode = 2
  foreach code 255 85 170
    let rest = $code
    let bit = 0
    while bit < 8
      let level = const.supply * (rest - 2 * floor(rest / 2))
      set index = $&bit
      alter @v.xtrim2.vbit{$index}[dc] = $&level
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
    op
  end
  quit
end

* SWEEP
save pad2p pad2n
set wr_singlescale
set appendwrite

* FIRST CODE
* A coarse sweep over every class coil's range finds code 0's resonance. Figures
* that outlive a sweep leave its plot as strings, because destroy takes the
* plot's vectors with it.
let bit = 0
while bit < 8
  set index = $&bit
  alter @v.xtrim2.vbit{$index}[dc] = 0
  let bit = bit + 1
end
ac lin 121 300meg 900meg
let response = mag(v(pad2p) - v(pad2n))
let top = 0
let index = 1
while index < length(response)
  if response[index] > response[top]
    let top = index
  end
  let index = index + 1
end
let peak = real(frequency[top])
set peak_value = "$&peak"
destroy all
let centre = $peak_value
let step = 0
let last = 0

* EVERY CODE
* Each code gets a window of 7 points, 1 MHz apart, centred on the resonance of
* the code before less the last step. A peak on the window's edge moves the
* window there and sweeps again, at most 20 times; a code that never settles
* writes no rows, which the script then refuses. Bits are altered in place,
* because a reset parses the whole netlist again.
let spacing = 1e6
let code = 0
while code < 256
  let rest = code
  let bit = 0
  while bit < 8
    let level = const.supply * (rest - 2 * floor(rest / 2))
    set index = $&bit
    alter @v.xtrim2.vbit{$index}[dc] = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  let tries = 0
  while tries < 20
    let low = centre - 3 * spacing
    let high = centre + 3 * spacing
    ac lin 7 $&low $&high
    let response = mag(v(pad2p) - v(pad2n))
    let top = 0
    let index = 1
    while index < 7
      if response[index] > response[top]
        let top = index
      end
      let index = index + 1
    end
    if top > 0
      if top < 6
        let mark = response * 0 + const.code
        wrdata trim_wide_response.txt response mark
      end
    end
    let peak = real(frequency[top])
    set peak_value = "$&peak"
    set top_value = "$&top"
    destroy all
    let peak = $peak_value
    let top = $top_value
    let tries = tries + 1
    if top > 0
      if top < 6
        break
      end
    end
    let centre = peak
  end
  if code > 0
    let step = last - peak
  end
  let last = peak
  let centre = peak - step
  let code = code + 1
end
.endc
.end

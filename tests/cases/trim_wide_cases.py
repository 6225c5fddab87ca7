"""Writes the trim_wide bench's test tables in this folder: python3 tests/cases/trim_wide_cases.py."""
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
CODES = 256
TARGETS = (450, 500, 550)
POINTS = 7
SPACING = 1e6


def window(resonance, offset):
    """Seven points 1 MHz apart around a resonance, shifted by offset so the top is off the grid."""
    centre = round(resonance / SPACING) * SPACING + offset
    return [centre + SPACING * (index - POINTS // 2) for index in range(POINTS)]


def parabola_rows(resonances, windows=None):
    """Rows of frequency, magnitude and code; each code's magnitude is a parabola with its top at the resonance."""
    rows = []
    for code, resonance in enumerate(resonances):
        for frequency in (windows or {}).get(code, window(resonance, 0.25e6 * (code % 3 - 1))):
            magnitude = 5.0 - ((frequency - resonance) / 10e6) ** 2
            rows.append(f" {frequency:.10e}  {magnitude:.10e}  {code:.10e} ")
    return rows


def write(name, rows):
    (HERE / name).write_text("\n".join(rows) + "\n")


def nearest(resonances, target):
    return min(range(CODES), key=lambda code: (abs(resonances[code] - target), code))


# PARABOLAS
# 1.2 MHz a code from 700.4 MHz down to 394.4 MHz, with steps made uneven. Out of
# the band: 3.3 MHz from code 19 into code 20, and 3.3 MHz from code 121 (556.3 MHz)
# into code 122. In the band: 2.3 MHz from code 150 comes before 1.9 MHz into 190.
base = [700.4e6 - 1.2e6 * code for code in range(CODES)]
resonances = list(base)
resonances[19] += 1.0e6
resonances[20] -= 1.1e6
resonances[121] += 1.1e6
resonances[122] -= 1.0e6
resonances[150] += 1.1e6
resonances[190] -= 0.7e6
rows = parabola_rows(resonances)
write("trim_wide_response.txt", rows)

# the larger in-band step second: 1.9 MHz from code 150, 2.6 MHz from code 189 into 190
late = list(base)
late[150] += 0.7e6
late[189] += 0.3e6
late[190] -= 1.1e6
write("trim_wide_response_late_step.txt", parabola_rows(late))

# Three reversals: code 1 above code 0 (701.0 MHz, the highest), code 128 above
# code 127, and code 255 above code 254 (393.0 MHz, the lowest); 3.3 MHz from
# code 128 is the largest step in the band.
reversed_resonances = list(base)
reversed_resonances[1] = 701.0e6
reversed_resonances[128] = 548.9e6
reversed_resonances[254] = 393.0e6
write("trim_wide_response_reversed.txt", parabola_rows(reversed_resonances))

# code 201 no lower than code 200, a flat step
flat = list(base)
flat[201] = flat[200]
write("trim_wide_response_flat.txt", parabola_rows(flat))

# BAD TABLES
missing = [row for row in rows if float(row.split()[2]) != 77]
write("trim_wide_response_missing_code.txt", missing)
garbled = list(rows)
garbled[300] = " 5.0000000000e+08  garbage  4.2000000000e+01 "
write("trim_wide_response_garbled.txt", garbled)
short = list(rows)
short[400] = " 5.0000000000e+08  4.9000000000e+00 "
write("trim_wide_response_short_row.txt", short)
nan = list(rows)
nan[600] = nan[600].split()[0] + "  nan  " + nan[600].split()[2]
write("trim_wide_response_nan.txt", nan)
write("trim_wide_response_empty.txt", [])
write("trim_wide_response_edge.txt", parabola_rows(resonances, {10: window(resonances[10] + 4e6, 0)}))
write("trim_wide_response_falling.txt", parabola_rows(resonances, {30: window(resonances[30], 0)[::-1]}))
write("trim_wide_response_two_points.txt", parabola_rows(resonances, {40: window(resonances[40], 0)[2:4]}))
write("trim_wide_response_code_256.txt", rows + [" 5.0000000000e+08  4.9000000000e+00  2.5600000000e+02 "])
write("trim_wide_response_out_of_band.txt", parabola_rows([700e6 - 0.5e6 * code for code in range(CODES)]))

# PARALLEL RLC
# |Z| of 150 ohm, 4 nH and 12 pF plus 0.1 pF a code peaks exactly at
# 1/(2 pi sqrt(LC)); each code's window is 1 MHz apart and off its peak
inductance, resistance = 4e-9, 150.0
rlc_rows = []
for code in range(CODES):
    capacitance = 12e-12 + 0.1e-12 * code
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    for frequency in window(resonance, 0.4e6):
        omega = 2 * math.pi * frequency
        admittance = complex(1 / resistance, omega * capacitance - 1 / (omega * inductance))
        rlc_rows.append(f" {frequency:.10e}  {1 / abs(admittance):.10e}  {code:.10e} ")
write("trim_wide_response_rlc.txt", rlc_rows)

# NOISE
# Coil 6 nV/rtHz and each wire 2 nV/rtHz at the output, 6.633 nV/rtHz together;
# 1 dB of noise figure at 450 MHz, 2 dB at 500 and 3 dB at 550 over that sum.
# Over the coil alone each would read 0.876 dB higher.
codes = {target: nearest(resonances, target * 1e6) for target in TARGETS}
coil, wire = 6.0e-9, 2.0e-9
source = math.sqrt(coil ** 2 + 2 * wire ** 2)
lines = []
for target in TARGETS:
    figure = 1.0 + 0.02 * (target - 450)
    lines += [f"noise_code_{target} = {codes[target]:.10e}",
              f"noise_total_{target} = {source * 10 ** (figure / 20):.10e}",
              f"noise_coil_{target} = {coil:.10e}",
              f"noise_wirep_{target} = {wire:.10e}",
              f"noise_wiren_{target} = {wire:.10e}"]
write("trim_wide_noise.txt", lines)


def replace(name, old, new):
    write(name, [new if line.startswith(old + " ") else line for line in lines])


# total below the coil and wires at 500 MHz, as if total and coil were swapped
replace("trim_wide_noise_swapped.txt", "noise_total_500", f"noise_total_500 = {coil:.10e}")
write("trim_wide_noise_zero_source.txt",
      [line.split()[0] + " = 0" if line.startswith(("noise_coil_450 ", "noise_wirep_450 ", "noise_wiren_450 "))
       else line for line in lines])
replace("trim_wide_noise_negative_wire.txt", "noise_wiren_550", f"noise_wiren_550 = {-wire:.10e}")
replace("trim_wide_noise_nan.txt", "noise_total_550", "noise_total_550 = nan")
write("trim_wide_noise_missing.txt", [line for line in lines if not line.startswith("noise_wirep_550 ")])
replace("trim_wide_noise_other_code.txt", "noise_code_500", f"noise_code_500 = {codes[500] - 1:.10e}")
write("trim_wide_noise_error.txt", lines[:6] + ["Error: no such vector onoise_r.xcoil2.rcoil"] + lines[6:])
write("trim_wide_noise_twice.txt", lines + [lines[2]])

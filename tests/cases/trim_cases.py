"""Writes the trim bench's test tables in this folder: python3 tests/cases/trim_cases.py."""
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
CODES = 128
TARGETS = range(450, 551, 10)


def parabola_rows(resonances, grid, code_grids=None):
    """Rows of frequency, magnitude and code; each magnitude is a parabola with its top at the resonance."""
    rows = []
    for code, resonance in enumerate(resonances):
        for frequency in (code_grids or {}).get(code, grid):
            magnitude = 5.0 - ((frequency - resonance) / 100e6) ** 2
            rows.append(f" {frequency:.10e}  {magnitude:.10e}  {code:.10e} ")
    return rows


def write(name, rows):
    (HERE / name).write_text("\n".join(rows) + "\n")


def nearest(resonances, target):
    return min(range(CODES), key=lambda code: (abs(resonances[code] - target), code))


# PARABOLAS
# 1.5 MHz a code from 600.3 MHz, with steps made uneven at codes 5, 30, 40 and 80.
# Out of the band: 2.7 MHz into code 5, 2.5 MHz from code 30 (556.3 MHz). In the
# band: 2.1 MHz from code 40 comes before 1.9 MHz into code 80.
GRID = [380e6 + 40e6 * index for index in range(8)]
base = [600.3e6 - 1.5e6 * code for code in range(CODES)]
resonances = list(base)
resonances[5] -= 1.2e6
resonances[30] += 1.0e6
resonances[40] += 0.6e6
resonances[80] -= 0.4e6
rows = parabola_rows(resonances, GRID)
write("trim_response.txt", rows)

# the larger in-band step second: 1.8 MHz from code 40, 2.4 MHz into code 80
late = list(base)
late[40] += 0.3e6
late[80] -= 0.9e6
write("trim_response_late_step.txt", parabola_rows(late, GRID))

# Three reversals: code 1 above code 0 (the highest), code 64 above code 63, and
# code 127 above code 126 (the lowest); 3.7 MHz from code 64 is the largest step.
reversed_resonances = list(base)
reversed_resonances[1] = 601.0e6
reversed_resonances[64] = 506.5e6
reversed_resonances[126] = 409.0e6
write("trim_response_reversed.txt", parabola_rows(reversed_resonances, GRID))

# code 101 no lower than code 100, a flat step
flat = list(base)
flat[101] = flat[100]
write("trim_response_flat.txt", parabola_rows(flat, GRID))

# BAD TABLES
rows_per_code = len(GRID)
missing = rows[:77 * rows_per_code] + rows[78 * rows_per_code:]
write("trim_response_missing_code.txt", missing)
garbled = list(rows)
garbled[300] = " 5.0000000000e+08  garbage  3.0000000000e+01 "
write("trim_response_garbled.txt", garbled)
short = list(rows)
short[400] = " 5.0000000000e+08  4.9000000000e+00 "
write("trim_response_short_row.txt", short)
nan = list(rows)
nan[600] = nan[600].split()[0] + "  nan  " + nan[600].split()[2]
write("trim_response_nan.txt", nan)
write("trim_response_empty.txt", [])
edge = list(resonances)
edge[10] = 700e6
write("trim_response_edge.txt", parabola_rows(edge, GRID))
write("trim_response_grid.txt", parabola_rows(resonances, GRID, {20: [frequency + 1e6 for frequency in GRID]}))
write("trim_response_out_of_band.txt", parabola_rows([620e6 - 0.1e6 * code for code in range(CODES)], GRID))

# PARALLEL RLC
# |Z| of 91 ohm, 6.53 nH and 10.5 pF plus 0.0985 pF a code peaks exactly at
# 1/(2 pi sqrt(LC)), sampled every 4 MHz
inductance, resistance = 6.53e-9, 91.0
rlc_grid = [392e6 + 4e6 * index for index in range(59)]
rlc_rows = []
for code in range(CODES):
    capacitance = 10.5e-12 + 0.0985e-12 * code
    for frequency in rlc_grid:
        omega = 2 * math.pi * frequency
        admittance = complex(1 / resistance, omega * capacitance - 1 / (omega * inductance))
        rlc_rows.append(f" {frequency:.10e}  {1 / abs(admittance):.10e}  {code:.10e} ")
write("trim_response_rlc.txt", rlc_rows)

# NOISE
# 1 dB of noise figure at 450 MHz rising by 0.2 dB every 10 MHz, 3 dB at 550 MHz
codes = {target: nearest(resonances, target * 1e6) for target in TARGETS}
coil = 7.0e-9
lines = []
for target in TARGETS:
    figure = 1.0 + 0.02 * (target - 450)
    lines += [f"noise_code_{target} = {codes[target]:.10e}",
              f"noise_total_{target} = {coil * 10 ** (figure / 20):.10e}",
              f"noise_coil_{target} = {coil:.10e}"]
write("trim_noise.txt", lines)


def replace(name, old, new):
    write(name, [new if line.startswith(old + " ") else line for line in lines])


total_500 = next(line for line in lines if line.startswith("noise_total_500 ")).split()[2]
swapped = [line for line in lines]
swapped[swapped.index(f"noise_total_500 = {total_500}")] = f"noise_total_500 = {coil:.10e}"
swapped[swapped.index(f"noise_coil_500 = {coil:.10e}")] = f"noise_coil_500 = {total_500}"
write("trim_noise_swapped.txt", swapped)
replace("trim_noise_nan.txt", "noise_total_550", "noise_total_550 = nan")
write("trim_noise_missing.txt", [line for line in lines if not line.startswith("noise_coil_550 ")])
replace("trim_noise_other_code.txt", "noise_code_500", f"noise_code_500 = {codes[500] - 1:.10e}")
write("trim_noise_error.txt", lines[:6] + ["Error: no such vector onoise_r.xcoil.rcoil"] + lines[6:])
write("trim_noise_twice.txt", lines + [lines[1]])
replace("trim_noise_zero_coil.txt", "noise_coil_450", "noise_coil_450 = 0.0000000000e+00")

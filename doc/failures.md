# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. The first five were seen in hand runs of farna_core and farna_bias alone at tt, with the tank nodes driven by ideal sources and 0.3 pF on each output.

## Output common mode stuck at 0.34 V

- Seen: first core at tt, ideal tank drive. The CMFB pair was fully switched and the NMOS pair sat in triode.
- Cause: the PMOS tail (pfet_01v8, W 1000, L 0.15) could not carry 5 mA at 0.25 V source-drain with the gate the CMFB could reach.
- Fix: the PMOS tail and its diode became pfet_01v8_lvt (L 0.35, W 1200 against W 14).

## NMOS tail at 3.9 mA instead of 5 mA

- Cause: the tail sits at 0.2 V drain-source while its diode in farna_bias sits at 0.75 V, and at L 0.25 the difference costs about 20% of the current.
- Fix: the tail is 62.5 times the bias unit (W 1250) rather than 50 times.

## Core gain of 17 dB against 24 dB budgeted

- Cause: at L 0.15 the NMOS pair has gm/gds near 17, so its output resistance (about 530 ohm) and the PMOS pair's set the gain, not R_L.
- Fix: NMOS pair at L 0.25 (gm/gds near 50) and R_L raised to about 1 kohm. The lvt PMOS pair at L 0.35 stays the limit (gm/gds near 10).

## CMFB offset of 160 mV

- Cause: the PMOS tail runs close to triode, so the tail-to-diode ratio was 36 rather than 50 and the diode needed 136 uA of the 160 uA CMFB tail.
- Fix: diode narrowed from W 24 to W 14, which balances the CMFB pair at tt. The offset at the other corners is printed by the startup bench as the output common mode.

## Input coupling loss of 1.8 dB

- Cause: with the core gain raised, the Miller capacitance of the NMOS pair made the gate load about 1.5 pF against a 4 pF Cc.
- Fix: Cc of 8 pF on every gate.

## Sequencer dead after the first analysis

- Seen: loopback bench with op, ac and tran in one deck. ngspice printed "This VVP simulation has already run and can not be reused" and the sequencer's ports vanished.
- Cause: the Icarus co-simulation runs once for each ngspice process, and two instances in one netlist crash ngspice.
- Fix: every deck that holds the sequencer runs one transient only. The reset case moved to benches/reset.sp, and the application case with the test pins open to benches/chain_open.sp.

## Loopback error near 1 dB over mismatch

- Seen: loopback bench over 16 fixed-seed mismatch samples at tt (`signoff sim signoff/farna.toml loopback --corner tt --samples 16`). The bench compared two instances, one in NORMAL and one in LOOPBACK, and read up to 1.20 dB. With one instance stepped through the modes it still read 0.98 dB.
- Cause: two instances draw two mismatch samples, which no tester sees. The rest is the tank's common mode in LOOPBACK. The tone enters on tankp alone and the 14.8 pF tank carries tankn along with it, so the common mode was about 20 times the differential voltage, and the pairs' mismatch turned it into a gain error.
- Fix: the loopback bench runs every mode on one instance, switching the coil out with a resistor. farna_tank has four 1.48 pF units from each node to vss and eight across the tank, the same 14.8 pF differential. The same run reads at most 0.072 dB.

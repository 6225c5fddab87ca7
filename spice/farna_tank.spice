.subckt farna_tank tankp tankn vss
* Every unit is 26.7 x 26.7 um (1.44 pF). Four units across the tank and four
* from each node to vss add up to 8.65 pF across it, the part that the bank
* does not switch.
.param unit = 26.7

* TUNING CAPACITOR, TOP PLATE ON TANKP
xcp1 tankp tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcp2 tankp tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}

* TUNING CAPACITOR, TOP PLATE ON TANKN
xcn1 tankn tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcn2 tankn tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}

* COMMON-MODE CAPACITORS
* The tone enters on tankp alone. These hold tankn near vss in LOOPBACK, so the
* tank's common mode stays near its differential voltage and the pairs' mismatch
* cannot turn it into a gain error.
xcgp1 tankp vss sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcgp2 tankp vss sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcgp3 tankp vss sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcgp4 tankp vss sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcgn1 tankn vss sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcgn2 tankn vss sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcgn3 tankn vss sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcgn4 tankn vss sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}

* DC TIES
* 20 kohm to hold the tank at 0 V, far above the tank impedance at 500 MHz
xtiep tankp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xtien tankn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
.ends farna_tank

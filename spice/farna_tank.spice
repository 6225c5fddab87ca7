.subckt farna_tank tankp tankn vss
* Every unit is 27.05 x 27.05 um (1.48 pF), ten units give 14.8 pF
.param unit = 27.05

* TUNING CAPACITOR, TOP PLATE ON TANKP
xcp1 tankp tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcp2 tankp tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcp3 tankp tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcp4 tankp tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcp5 tankp tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}

* TUNING CAPACITOR, TOP PLATE ON TANKN
xcn1 tankn tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcn2 tankn tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcn3 tankn tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcn4 tankn tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcn5 tankn tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}

* DC TIES
* 20 kohm to hold the tank at 0 V, far above the tank impedance at 500 MHz
xtiep tankp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xtien tankn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
.ends farna_tank

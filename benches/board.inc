* Bench parts outside the IP. The coil resistance and the 50 ohm loads are noiseless,
* because their noise is not the front end's own.

* RECEIVE COIL
* 6.53 nH and 3.74 ohm, Q of 5.49 at 500 MHz; the EMF source goes between emf and tankn
.subckt farna_coil tankp emf
lcoil tankp coil_mid 6.53n
rcoil coil_mid emf 3.74 noisy=0
.ends farna_coil

* OUTPUT LOAD
* bond pad, DC block and a 50 ohm cable
.subckt farna_load out
cpad out 0 0.5p
cblock out cable 10n
rcable cable 0 50 noisy=0
.ends farna_load

* TESTER TONE
* 50 ohm source, DC-coupled at 0 V
.subckt farna_tester tone drive
rsource drive tone 50 noisy=0
.ends farna_tester

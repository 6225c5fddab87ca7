Tian probe reversed on the ideal two-pole loop
* Same loop as tian_twopole.sp with the voltage probe turned around (+ at the loop input y)

* LOOP
g1 a 0 y 0 10m
r1 a 0 1k
c1 a 0 160p
g2 b 0 a 0 10m
r2 b 0 1k
c2 b 0 1.3p
e1 x 0 b 0 -1
ry y 0 1g

* PROBE
vtian y x dc 0 ac 1
itian 0 x dc 0 ac 0

.control
ac dec 40 100k 10g
wrdata tian_voltage.txt v(x) i(vtian)
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 40 100k 10g
wrdata tian_current.txt v(x) i(vtian)
.endc
.end

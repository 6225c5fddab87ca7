Tian probe known answer with a finite output and input impedance at the break
* T(s) = gm1 R1 gm2 R2 rin / (rin + rout) / ((1 + s R1 C1)(1 + s R2 C2)) = 75

* LOOP
g1 a 0 y 0 10m
r1 a 0 1k
c1 a 0 160p
g2 b 0 a 0 10m
r2 b 0 1k
c2 b 0 1.8p
e1 e 0 b 0 -1
rout e x 1k
rin y 0 3k

* PROBE
vtian x y dc 0 ac 1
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

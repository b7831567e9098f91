* Transient whose node runs away in finite time: 1 mA charges 1 nF, and the load feeds the node
* v(a)^2 mA more, so v(a) follows a tangent that reaches infinity near 1.57 us
.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1
C1 a 0 1n
I1 0 a 1m
B1 0 a i = v(a) * v(a) * 1m
.ic v(a)=0
.control
set num_threads=1
tran 10n 10u uic
wrdata tran.txt v(a)
.endc
.end

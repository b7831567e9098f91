* Operating point that no node voltage solves: the source pushes 1 mA into node a and the load
* pushes 1 + v(a)^2 mA more, so the currents at a never sum to zero
.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1
I1 0 a 1m
B1 a 0 i = -(1 + v(a) * v(a)) * 1m
.control
set num_threads=1
op
wrdata op.txt v(a)
.endc
.end

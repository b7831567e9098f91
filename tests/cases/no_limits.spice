* Divider that solves at once but sets no iteration limits
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
op
wrdata op.txt v(b)
.endc
.end

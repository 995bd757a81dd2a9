* pileguard slow deck: a two million point transient of one RC low-pass, for interrupt tests
v1 in 0 sin(0 1 1meg)
r1 in out 1k
c1 out 0 1n
.control
save out
tran 1n 2m
echo pg done = 1
.endc
.end

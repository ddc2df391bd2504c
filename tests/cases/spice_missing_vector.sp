* rc with a missing vector
v1 a 0 pulse(0 1 0 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 10p 4n
let x = v(nosuch)
echo "x = $&x"
.endc
.end

* tian probe check
.param a0=1000 fp=1e6 r1=10k cl=10p cin=5p
* amplifier from x, inverting, one pole
e1 y0 0 x 0 {-a0}
r0 y0 y 1k
c0 y 0 {1/(2*3.14159265*fp*1k)}
r1 y a {r1}
cl a 0 {cl}
* probe: series source from a to x, current into x
vi a x dc 0 ac 1
ii 0 x dc 0 ac 0
cin x 0 {cin}
.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 1e10
alter vi ac = 0
alter ii ac = 1
ac dec 50 1 1e10
let v1 = ac1.v(x)
let i1 = ac1.i(vi)
let v2 = ac2.v(x)
let i2 = ac2.i(vi)
wrdata tian.txt real(v1) imag(v1) real(i1) imag(i1) real(v2) imag(v2) real(i2) imag(i2)
.endc
.end

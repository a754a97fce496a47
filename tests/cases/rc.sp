rc low-pass written by wrdata for the reader tests
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1n
.control
set wr_singlescale
set wr_vecnames
ac dec 2 1k 1meg
let t = v(b)
wrdata rc_ac.txt t v(b)
.endc
.end

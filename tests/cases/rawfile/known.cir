raw file known answers
.option num_threads=1
vin in 0 dc 0 ac 1 sin(0 0.8 50000.0)
r1 in out 1k
c1 out 0 1n
.control
tran 0.2u 40u
let vod = v(out) - v(in)
write tran_binary.raw v(in) vod
ac dec 10 1k 10meg
write ac_binary.raw v(out)
set filetype=ascii
setplot tran1
write tran_ascii.raw v(in) vod
setplot ac1
write ac_ascii.raw v(out)
.endc
.end

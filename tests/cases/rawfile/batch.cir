raw file from batch mode
.option num_threads=1
vin in 0 dc 0 ac 1 sin(0 0.8 50000.0)
r1 in out 1k
c1 out 0 1n
.tran 0.2u 20u
.ac dec 10 1k 10meg
.save v(in) v(out)
.end

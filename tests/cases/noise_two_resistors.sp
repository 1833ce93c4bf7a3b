two resistors of known thermal noise
* r1 reaches out through the divider with gain 3/4, r2 with gain 1/4.
* At 27 C, onoise_r1 is sqrt(4 k T r1) * 3/4 = 3.05 nV/rtHz if ngspice
* writes densities, and its square if it writes power.
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 3k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
noise v(out) vin dec 10 1k 10meg 1
setplot noise1
wrdata noise.txt all
ac dec 10 1k 10meg
wrdata gain.txt v(out)
.endc
.end

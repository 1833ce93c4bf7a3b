railamp DC output drive with the output at 0.9 V, source and sink
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 dc 0.9
vlink fb inn 0

* positive iload draws current out of the output, which the output pfet sources
iload out 0 dc 0

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(out)
dc iload 0 12m 50u
wrdata drive_source.txt v(out)
dc iload 0 -6m -50u
wrdata drive_sink.txt v(out)
.endc
.end

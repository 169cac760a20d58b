* bench.sp  One block
xdut supply 0 en out cm block
.end

wrdata layouts for the reader tests
va a 0 pwl(0 0 1n 1.8 2n 0)
ra a b 1k
cb b 0 0.5p
.control
set num_threads=1
tran 100p 2n
wrdata wrdata_paired.txt v(a) v(b)
set wr_vecnames
wrdata wrdata_paired_names.txt v(a) v(b)
set wr_singlescale
wrdata wrdata_single_names.txt v(a) v(b)
unset wr_vecnames
wrdata wrdata_single.txt v(a) v(b)
.endc
.end

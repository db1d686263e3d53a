* RC step for the wrdata reader cases
v1 in 0 pulse(0 1 0 1n 1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
tran 1n 4n
wrdata wrdata_pairs.txt v(in) v(out)
set wr_singlescale
wrdata wrdata_single.txt v(in) v(out)
set wr_vecnames
wrdata wrdata_single_names.txt v(in) v(out)
unset wr_singlescale
wrdata wrdata_pairs_names.txt v(in) v(out)
meas tran vmax max v(out)
meas tran tcross when v(out)=0.5
print v(out)[2]
let x = 3
print x
echo "note = nope"
.endc
.end

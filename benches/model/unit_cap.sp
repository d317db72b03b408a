model unit_cap: one 3 x 3 um cap_cmim unit of the biquad
.option num_threads=1

vdrive drive 0 dc 0 ac 1
xunit drive 0 cap_cmim w=3u l=3u

.control
set noaskquit
ac lin 1 1meg 1meg
let current = vdrive#branch
let unit_ff = -imag(current)/(2*pi*1e6)*1e15
echo "unit_ff $&unit_ff" > unit_cap.txt
.endc
.end

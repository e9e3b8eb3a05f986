RC low-pass with a 1 us time constant
V1 in 0 DC 0 PULSE(0 1 0 1n 1n 10u 20u) AC 1
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
tran 10n 3u
let iout = (v(in) - v(out)) / 1k
write rc_binary.raw time v(out) iout i(v1)
set filetype=ascii
write rc_ascii.raw time v(out) iout i(v1)

* Append one AC point at the corner frequency
ac lin 1 159.155k 159.155k
set appendwrite
write rc_ascii.raw v(out)
set filetype=binary
write rc_binary.raw v(out)
.endc
.end

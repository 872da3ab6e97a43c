* raw reader test case
* Regenerate in this folder with `ngspice -b raw_probe.sp`. It writes raw_probe_binary.bin
* (two transient plots, the second appended) and raw_probe_ascii.txt (the first plot only).
* The names avoid the .raw extension, which the repository ignores.

vdd vdd 0 1.2
rload vdd 0 2k
va a 0 pwl(0 0 1n 0 1.1n 1.2 4n 1.2 4.1n 0)
r1 a b 1k
c1 b 0 1p

.control
set num_threads=1
tran 0.1n 6n
write raw_probe_binary.bin v(a) v(b) i(vdd)
set filetype=ascii
write raw_probe_ascii.txt v(a) v(b) i(vdd)
set filetype=binary
set appendwrite
tran 0.5n 2n
write raw_probe_binary.bin v(b) i(vdd)
.endc
.end

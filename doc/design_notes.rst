Design notes
============

Each entry is a failure met while building Tulvane, with its cause and the fix that was kept.

One Icarus simulation per ngspice process
-----------------------------------------

The first loop deck gave each digital stand-in its own d_cosim instance on Icarus, next to the
logic. ngspice stopped with "This VVP simulation has already run and can not be reused", because
libvvp holds one simulation per process. Verilator is no way out: two libraries built by vlnggen
crashed ngspice, since every library exports the same class names, and one Verilator library
beside the Icarus logic crashed it too. The logic keeps the one Icarus instance, and the digital
stand-ins are built from XSPICE's own gates and flip-flops, which can be placed any number of
times.

d_cosim delays its outputs by 1 ns
----------------------------------

The stand-in enable rose 1.14 ns after the reference instead of the 0.1 ns written in its
Verilog, and the divided edge came almost a DCO period late. The d_cosim model has its own
output delay parameter, 1 ns by default. The logic's model now sets ``delay`` to 150 ps, a
flip-flop's clock to output, and every XSPICE gate and bridge sets its delays explicitly.

Wire loads
==========

Until a block is drawn, each of its routed nets carries an estimated wire capacitance to ``vss``,
drawn in its schematic as a capacitor named ``C_wire_<block>_<net>`` with the route length written
beside it. The kit's MOS wrapper already gives every device its junction areas and perimeters
(``as`` is 0), so only the wires are added. A block that is drawn loses these capacitors, and its
extracted layout takes their place.

The rule
--------

Wire capacitance is 0.2 fF per um of route. The OpenROAD layer figures of the kit's ihp-sg13g2
platform (``setRC.tcl`` in OpenROAD-flow-scripts) give 0.169, 0.183 and 0.166 fF/um for Metal2,
Metal3 and Metal4, and we round up for vias and neighbouring wires.

Each net's route length comes from a sketch of its block's floor plan. Devices sit in rows of
3.78 um, the height of the kit's standard cells, and take about 0.5 um of row each. That is a
little more than the kit's ``sg13g2_dfrbpq_1`` flip-flop (32 devices in 27 sites of 0.48 um)
because our devices are wider. A net's length is the span of its pins in that sketch, plus 3.78 um
for each row it crosses and a short stub into each cell. A node inside one gate or flip-flop gets
2 um. A node between just two series devices is shared diffusion and gets none. Routes between
blocks belong to the top level, so the tables stop at the block's pins.

ref_buffer
----------

The 11.5 um square MIM capacitor sits at the left, the ``rhigh`` meander beside it, and the four
inverters in one row of about 6 um to their right, in signal order.

=================  ==========  =========
net                route (um)  wire (fF)
=================  ==========  =========
amp                12          2.4
gate               8           1.6
ref_in             6           1.2
ref_clk            4           0.8
sq1, sq2           2 each      0.4 each
=================  ==========  =========

The block carries 34 um, 6.8 fF in all.

divider
-------

Two rows of 40 um share a supply rail. The top row holds the clock buffer and bits 0, 1 and 2
with the carry into bits 3 and 4. The bottom row holds the retiming flip-flop under the clock
buffer, the terminal-count gates, then bits 3 and 4. The pins are on the left edge. The counter
clock ``ck`` runs as a trunk along the shared rail with a stub into each bit, and ``tc_b`` and
``clear`` follow it.

========================  ==========  =========
net                       route (um)  wire (fF)
========================  ==========  =========
ck                        50          10
clear                     46          9.2
tc_b                      44          8.8
q0                        36          7.2
q0_b                      28          5.6
q4_b                      26          5.2
q1_b, q2_b                25 each     5 each
c3, c3_b                  24 each     4.8 each
q1                        20          4
n3, n4                    18 each     3.6 each
q3_b                      17          3.4
n0, n1, n2                14 each     2.8 each
div_clk, q3, tc           10 each     2 each
dco_clk, q2               6 each      1.2 each
q4                        5           1
has_high, has_low, rt_ck  4 each      0.8 each
the other 35 nodes        2 each      0.4 each
========================  ==========  =========

The block carries 572 um, 114 fF in all.

bbpd
----

Two rows of 38 um mirror each other across their shared rail, the reference half in the top row
and the divider half in the bottom one, so that every reference net has a twin of the same length.
Each row holds its capture flip-flop at the left (0 to 15 um) and its half of the arbiter, its
``won`` gate and its tap next to it. The output flip-flop, the reset delay and the clear gate take
the right end of both rows. ``ref_cmp``, ``div_clk`` and ``arm`` enter on the left, ``clear`` and
``fast`` on the right.

===================================================  ==========  =========
net                                                  route (um)  wire (fF)
===================================================  ==========  =========
capture_clr_n                                        36          7.2
ref_q, div_q                                         12 each     2.4 each
ref_cmp, div_clk, ref_won_n, div_won_n               8 each      1.6 each
arm, load_clk                                        6 each      1.2 each
ref_first_n, div_first_n, both_n, reset_late         4 each      0.8 each
upper, lower, set_n, reset_n, q_n of each flip-flop  4 each      0.8 each
clear, fast                                          4 each      0.8 each
out_q                                                3           0.6
the other 12 nodes                                   2 each      0.4 each
===================================================  ==========  =========

The block carries 215 um, 43 fF in all.

monitor_counter
---------------

Two rows of about 30 um share a rail. The top row holds the clear inverter, the two window synchroniser
flip-flops, the clock gate and bits 0 to 2 from left to right, and the bottom row carries the ripple
chain back from right to left, bits 3 to 8. The inputs enter on the left, and each ``count`` output
leaves by the nearer edge above or below its bit.

==================================  ==========  =========
net                                 route (um)  wire (fF)
==================================  ==========  =========
clear_b                             40          8
count_clear                         22          4.4
dco_clk                             14          2.8
count0 to count8                    8 each      1.6 each
count_clk_b                         5           1
window, window_meta_b, window_sync  3 each      0.6 each
the other 22 nodes                  2 each      0.4 each
==================================  ==========  =========

The block carries 206 um, 41 fF in all.

out_buffer
----------

One row of about 16 um holds the input inverter, the latch clock chain, both latches and the
NAND. The taper follows in a double-height section of about 10 um, whose last stage has eight
fingers of 4.5 um (PMOS) and 2.5 um (NMOS) with ``drive_b`` along their gates and ``clk_out`` along
their drains to the pin.

======================================================  ==========  =========
net                                                     route (um)  wire (fF)
======================================================  ==========  =========
ck                                                      12          2.4
ckb, ckd, drive_b, clk_out                              8 each      1.6 each
gate_en                                                 6           1.2
dco_clk, out_en, mst, mstb, gate_enb, gated_b, drive_a  3 each      0.6 each
clkb                                                    2           0.4
======================================================  ==========  =========

The block carries 73 um, 15 fF in all.

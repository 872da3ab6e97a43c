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

dco_core
--------

The ring takes three columns of 21 um side by side, one for each stage in ring order from the
left. Each column holds its stage driver at the top (the NAND in the first one, 9 um high), then
the eight band paths from that stage to the next in rows of 2.7 um at most, band 0's wide pair
first (23 um in all), and at the bottom the load bank of the node those paths drive. Half of the
fine bank (on ``a2``) sits under the first column, the other half (on ``a3``) under the second and
the tracking bank (on ``fb``) under the third, each an array of unit cells 16 wide and 14 to 18 um
high. The sizes are the kit's MOS cells: fingers at 0.51 um pitch at minimum length, end
diffusions of 0.34 um, and 0.62 um more each way for a PMOS well. The block is about 68 um by
50 um, with ``en`` and its ``rppd`` at the NAND and the ``dco_clk`` buffer at the right edge.

``n1`` to ``n3`` run from their driver down the input side of their paths. ``a2``, ``a3`` and
``fb`` run down the output side of their paths and through their bank, and then across to the
next column's driver and up its gates. ``fb`` crosses two columns back to the NAND and reaches the
buffer. The band select lines, their complements and the tracking code lines cross all three
columns on their path row or bank, and the fine code lines cross the two fine half-banks. Each
``fine_s`` node runs along its bit's unit cells in both half-banks, with its switch between them.
Each tracking line's input inverter, dummy gates and predriver sit beside its switch. Every
``track_i`` spans as many gates as bit 6's predriver, so each gets bit 6's 17 um, and each
``track_p`` runs along its switch as its ``track_s`` does.
The NAND's stack node ``s1`` is shared diffusion and gets none.

========================================  ==========  =============
net                                       route (um)  wire (fF)
========================================  ==========  =============
fb                                        119         23.8
a2, a3                                    98 each     19.6 each
band_sel0 to band_sel7, track0 to track6  65 each     13.0 each
band_n0 to band_n7, fine_s6               62 each     12.4 each
fine_s5, fine_s4                          56, 53      11.2, 10.6
fine0 to fine6                            44 each     8.8 each
fine_s3, fine_s2, fine_s1                 39, 32, 28  7.8, 6.4, 5.6
n1, n2, n3                                27 each     5.4 each
fine_s0                                   26          5.2
track_i0 to track_i6                      17 each     3.4 each
track_s6, track_s5, track_s4              17, 15, 14  3.4, 3.0, 2.8
track_p6, track_p5, track_p4              17, 15, 14  3.4, 3.0, 2.8
en_d                                      9           1.8
track_s3, track_p3, dco_clk               8 each      1.6 each
en, track_s2, track_p2                    5 each      1.0 each
track_s0, track_s1, fb_n                  3 each      0.6 each
track_p0, track_p1                        3 each      0.6 each
========================================  ==========  =============

The block carries 2,744 um, 548 fF in all, most of it on the static code lines. The ring's own
nodes carry 397 um, 79 fF.

ring_enable
-----------

The 111 devices sit in schematic order in two rows of 28 um on a shared rail, 0.5 um each. The
top row holds the clock inverter, the go gate, both masters and their slaves, the ``en`` driver
and the ``arm`` and ``clear`` gates. The bottom row holds the ``track_mode`` flip-flops and the
replica of the restart path up to the ``ref_cmp`` buffer at its right end. The pins are on the
left edge, so ``ref_cmp`` crosses the bottom row.

=======================================================================  ==========  =========
net                                                                      route (um)  wire (fF)
=======================================================================  ==========  =========
ck_b, ref_clk                                                            38 each     7.6 each
tm, t                                                                    33 each     6.6 each
track_mode, en, ref_cmp                                                  28 each     5.6 each
clear                                                                    26          5.2
arm                                                                      25          5.0
t1m                                                                      20          4.0
x                                                                        19          3.8
mf                                                                       14          2.8
mr, e_r                                                                  12 each     2.4 each
go_b, t1                                                                 10 each     2.0 each
x_copy                                                                   9           1.8
rt_ck                                                                    8           1.6
fb_copy, clk_copy                                                        6 each      1.2 each
c_b, rt_qb                                                               5 each      1.0 each
mr_q, mr_n, mf_q, en_copy, en_copy_d, rt_ck_b, rt_x, rt_y, rt_q, rt_q_b  4 each      0.8 each
run                                                                      3           0.6
mr_p, mf_n                                                               2 each      0.4 each
=======================================================================  ==========  =========

The block carries 460 um, 92 fF in all. Its other nodes are series nodes of shared diffusion.

DCO core layout
===============

``layout/dco_core.py`` draws ``dco_core`` with KLayout's Python module and the kit's PCells, and
``make layout`` writes it to ``build/layout/dco_core.gds``. Every device is placed at coordinates
chosen by hand and every wire is drawn as explicit segments and vias. The device sizes sit in one
table at the top of the script and follow ``cells/dco_core.sch``. A band path is drawn as a number
of unit transmission gates, one 0.28 um NMOS finger and one 0.56 um PMOS finger each, so a changed
unit count moves only that band's rows.

So far the script draws the three ring stages, ``R1`` and band 0's paths in all three stages, with
the wire between the stages as it will be in the whole core. The rest of the core keeps the room
described below.

Floor plan
----------

The three ring stages stand side by side as equal columns, 18.7 um apart, with the NAND on the
left. In each column, from the bottom:

============  =============  =======================================================================
part          y (um)         contents
============  =============  =======================================================================
vss rail      0 to 1.0       Metal1 to Metal3 over a substrate tie along the whole ring
NMOS driver   1.2 to 6.0     the inverter's NMOS, or the NAND's series pair (``M4`` under ``M3``)
N band rows   6.35 to 12.3   five rows of 28 NMOS units, 1.2 um apart; band 0 takes the three
                             nearest the driver
channel       12.35 to 16.9  buses ``a2``, ``a3`` and ``fb`` on Metal4 between two vss shields,
                             the top shield over the first P band row
P band rows   15.4 to 22.95  five rows of 32 PMOS units, 1.45 um apart; band 0 takes the three
                             nearest the driver
PMOS driver   23.2 to 25.6   the inverter's PMOS, or the NAND's ``M1`` and ``M2`` side by side
vdd rail      25.65 to 26.9  Metal1 to Metal3 over a well tie
============  =============  =======================================================================

A stage's output node (``n1``, ``n2``, ``n3``) joins the drains of its driver to one side of its
band paths, so it stays inside its column. The other side of the band paths is the next stage's
input (``a2``, ``a3``, ``fb``). It drops into the channel and runs as a bus across all three
columns and on to the right edge of the core. The three buses have the same length (134.6 um),
each column taps its input and output bus with spines of the same height, and every bus has two
neighbours 0.8 um away, since each outer bus has a vss shield on its outer side.
The fine bank (on ``a2`` and ``a3``) and the tracking bank (on ``fb``) go in the 80 um to the
right of the ring, where the buses already run. That width is an estimate from the banks' device
area, about 1,300 um2 with half again for their wiring, over the core's height. The two unused
band rows on each side of every column are for bands 1 to 7, and the band inverters and the
``dco_clk`` buffer are planned for the strip left of the ring, next to ``R1``.

Band rows share their straps. Each row's even strips go down and its odd strips go up, so a strap
between two rows serves both, and the straps alternate between the stage's two nodes, with ``n``
next to each driver. The gate bar of a band row runs over the row and meets that band's gate
line at the column's left edge.

=======  ===========================================================================
layer    use
=======  ===========================================================================
Metal1   source and drain strips, gate straps over the poly bars, rails
Metal2   horizontal straps over the device rows, rails
Metal3   vertical spines in each column (output node, gate input, band output), rails
Metal4   buses, their shields and the band gate lines between columns
=======  ===========================================================================

The rails are 1.0 um wide on Metal1, Metal2 and Metal3 together, about 0.03 ohm a square with the
sheet resistances of the kit's Magic extraction, and run the full width of the core with the pins
at the left end. At code 0 at the fast corner the ring draws 4.7 mA on average and 6.7 mA at its
peak, which drops about 6 mV along the 56 um of each rail under the ring. The kit's current
density limits are in its process specification, which could not be read on this machine, so the
rails' current rating is still to be checked. The bank rows will bring their own rails, tied to
these by vertical straps.

========== ======= ===============================================================
port       layer   note
========== ======= ===============================================================
en         Metal2  left edge, into ``R1``
band_sel0  Metal4  left edge
band_n0    Metal4  left edge, a port only until the band inverters are drawn
vdd, vss   Metal2  left end of each rail
n1 to n3   Metal3  on each column's node spine, ports only while the rest is undrawn
a2, a3, fb Metal4  right end of each bus, ports only while the rest is undrawn
========== ======= ===============================================================

The partly drawn core
---------------------

Every figure in this section comes from the partly drawn core of commit e1086dc: the ring stages,
``R1`` and band 0, with the NAND at full strength (``M2`` 33 um over 20 fingers, ``M3`` and ``M4``
49.5 um over 30), the inverters at 33 and 16.5 um over 20 and 10 fingers, and band 0 as 71 units
a stage. ``R1`` is drawn 0.5 um long, the kit's shortest, against 0.45 um in the schematic.

The core measures 139.1 by 26.9 um, 59.1 um of it the ring. The kit's deck
(``run_drc.py --no_density --mp=1``, main and extra rules) finds no error in it. A scratch
configuration of kind analog, whose schematic holds only the 15 drawn devices, passes ``drc`` and
``lvs`` in ``signoff run``, and ``signoff extract`` writes its netlist with capacitance only.

Each ring node's extracted capacitance, summed over every capacitor on the node:

=====  =========  ====================  ====================  ===============
node   extracted  of it, across its     of it, to the         schematic
       (fF)       band path (fF)        other buses (fF)      estimate (fF)
=====  =========  ====================  ====================  ===============
n1     37.1       12.2                                        5.4
n2     28.0       12.2                                        5.4
n3     27.7       12.2                                        5.4
a2     45.1       12.2                  9.6                   19.6
a3     44.8       12.2                  17.7                  19.6
fb     49.0       12.2                  9.6                   23.8
=====  =========  ====================  ====================  ===============

``n1`` carries more than ``n2`` and ``n3`` because its straps run over the NAND's 30-finger
NMOS, 7.2 fF of it to the series node ``s1``. ``fb`` carries more than ``a2`` and ``a3`` because
the NAND takes it on two gate bars with a spine of its own, 3.2 fF of it to ``n1``. The coupling
across a band path costs little, since both sides of a conducting path move together.

Code 0 was measured with the tuning bench's deck and loads (``benches/dco_core_tune.py``, band 0,
fine 0, tracking 64), one ngspice thread per run, on four netlists: the schematic as committed,
the schematic with the drawn sizes and its estimated wire loads, the drawn part's extracted
netlist in place of those 15 devices and of the estimated wire on its nets (the other 111 devices
and their estimates as in the schematic), and the last again with the schematic's estimates for
the six ring nodes added back as a stand-in for the wire of the parts not yet drawn.

=======  ============  ===========  ===========================  ==================  ===========
corner   schematic as  schematic,   drawn part extracted, the    the same, plus the  extracted
         committed     drawn sizes  rest schematic               estimates           over drawn
         (MHz)         (MHz)        (MHz)                        (MHz)               sizes
=======  ============  ===========  ===========================  ==================  ===========
slow     1120.2        1321.4       1269.0                       1200.0              0.960
typical  1570.5        1856.3       1804.5                       1707.7              0.972
fast     2163.3        2564.9       2526.5                       2393.9              0.985
=======  ============  ===========  ===========================  ==================  ===========

The netlists and the runs came from a scratch script around the bench's own deck, about 20
CPU-seconds a run with the extracted part and 4 without. At slow the partly extracted core runs
1269 MHz at code 0, 279 MHz above the 990 MHz that the drawn core must reach, and 1200 MHz with
the stand-in estimates. The bench itself, ``python3 benches/dco_core_tune.py --corner slow --quick
--netlist`` on the third netlist, gives the same figure (``f_band0_fine0_mhz = 1268.96``, 432
CPU-seconds for its 20 codes) and reads 180.6 MHz at band 7 with fine code 127.

Still to draw
-------------

- bands 1 to 7 in the free band rows, and the eight band inverters
- the fine and tracking banks to the right of the ring, with their rails and the vertical supply
  straps that make the rails a grid
- the ``dco_clk`` buffer
- the configuration ``signoff/dco_core.toml`` with the whole schematic, its LVS, and the
  extracted core in the DCO bench at three corners
- the planted layout fault

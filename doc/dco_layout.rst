DCO core layout
===============

``layout/dco_core.py`` draws the whole of ``dco_core`` with KLayout's Python module and the kit's
PCells. ``make layout`` writes ``build/layout/dco_core.gds`` and the netlist that LVS compares it
with, and ``make layout-plot`` redraws the picture below. Every device is placed at coordinates
chosen by hand and every wire is drawn as explicit segments and vias.

The script holds no device sizes. It reads every w, l and ng, and ``R1``'s w and l, from the
schematic's netlist ``build/netlist/dco_core.spice`` (``make netlists``), where it finds each device
by its terminals. Band 3's NMOS of the first stage, for instance, is the ``sg13_lv_nmos`` with gate
``band_sel3`` between ``n1`` and ``a2``. It stops with an error naming the device when one is
missing or appears twice, when a length is off the kit's 5 nm grid, when a finger under 0.3 um is
no multiple of 10 nm (the PCell would draw it without contacts), and when the netlist holds an
element it does not draw. Only a tracking bit's dummy gates may be absent, as bit 6's are. A
finger width (w/ng) off the grid is drawn as the PCell floors it, and the script stops if that
takes more than 0.5 % off the device, half of LVS's tolerance. The GDS depends on the netlist in
the Makefile, so a schematic change redraws the core. The heights, the column width and the row
places follow the sizes, while the arrangement of the bands in rows is fixed in the script.

.. image:: plots/dco_core_layout.png

The core measures 234.82 by 28.52 um (6,697 um2). From the left it holds a strip with ``R1`` and
the eight band inverters, the three ring stages as equal columns 13.03 um apart with the NAND
first, the fine and tracking banks, the ``dco_clk`` buffer and the tracking drivers. A channel across the middle carries the stage inputs
``a2``, ``a3`` and ``fb`` on Metal4 from the columns to the banks.

Ring stages
-----------

In each column, from the bottom:

==============  ==============  =================================================================
part            y (um)          contents
==============  ==============  =================================================================
vss rail        0 to 1.6        Metal1 to Metal3 over a substrate tie along the whole core
NMOS driver     1.8 to 6.52     the inverter's NMOS, or the NAND's series pair (``M4`` under
                                ``M3``)
N band rows     7.42 to 12.9    two rows, 1.895 and 1.225 um high
channel         13.2 to 17.5    buses ``a2``, ``a3`` and ``fb`` 1.1 um apart between two vss
                                shields, so every bus has two neighbours 0.8 um away
P band rows     17.35 to 23.53  two rows, 1.98 and 1.84 um high
PMOS driver     24.48 to 26.42  the inverter's PMOS, or the NAND's ``M1`` and ``M2`` side by side
vdd rail        26.67 to 28.27  Metal1 to Metal3 over a well tie
==============  ==============  =================================================================

A stage's output node (``n1``, ``n2``, ``n3``) joins its driver's drains to one side of its band
paths on a Metal3 spine, so it stays inside its column. The other side of the band paths is the
next stage's input, which drops into the channel and runs as a bus to the banks. The Metal2 straps
between band rows alternate between the two nodes, with ``n`` next to each driver, so each side has
two ``n`` straps and one between them on the next stage's input. Where two rows meet on a strap and
their strips fall closer than two cuts allow, the strips share one cut under a Metal1 bar.

Every band path is the schematic's own device, one PCell with its fingers, so a row holds devices
of different finger widths, 0.25 um apart and aligned at the bottom. A row is as high as its
tallest device. The rows, bottom up, with each band's x from the column's left edge:

====  ======  ==================================================================================
side  row     bands (band at x, um)
====  ======  ==================================================================================
N     0       0 at 0, 1 at 6.67, 3 at 8.75, 7 at 9.81
N     1       2 at 0, 4 at 1.99, 5 at 3.05, 6 at 4.11
P     0       0 at 0 (23 fingers, 12.03 um, the column's width)
P     1       1 at 0, 2 at 3.61, 3 at 5.69, 7 at 7.26, 4 at 8.83, 5 at 9.89, 6 at 10.95
====  ======  ==================================================================================

A device's gates are joined by a poly bar over their upper ends with one contact, above an even
strip, whose Metal1 ends at the diffusion. A stack and a short Metal3 jog lift it to the band's
Metal4 gate line. Each band has one N line and one P line, placed as near its bars as a 0.48 um
pitch allows, and the lines cross all three columns into the left strip. The N line passes its band
inverter's input (``band_sel``) and runs on to the left edge as the port, and the P line ends on
the inverter's output (``band_n``). The script takes the first even strip that keeps the jog clear
of the column's Metal3 spines and moves a device right where none does, which is why bands 4 of N
row 1 and 7 of P row 1 sit a little apart.

Banks and buffer
----------------

The fine bank stands under the channel. From the vss rail up, it has the inverters' NMOS, their
PMOS in a well of their own with its vdd line, then the varactors on ``a2`` and those on ``a3``
next to the channel. Every bit holds one x range, and a Metal3 line in it joins the inverter drains
and the varactors' sources and drains (``fine_s0`` to ``fine_s6``). The varactors' gate bars are
tied to their bus by Metal3 stubs, one for every 32 fingers and at least one a bit.

The tracking bank stands over the channel, with the varactors on ``fb`` next to it and one row of
switches above them, the NMOS over their own vss line and the PMOS under the vdd rail. The bits
stand in reverse order, bit 6 first, so that bit 0 is next to the drivers. Each bit's x range is
as wide as its varactor, and a Metal3 line in it joins the switch drains and the varactor's
sources and drains (``track_s0`` to ``track_s6``).

The ``dco_clk`` buffer stands right of the tracking bank and takes ``fb`` from its bus by a 1.6 um
stub. Its output drops into the channel and runs to the right edge on ``fb``'s track, past the
bus's end. Each bus runs only from its first tap to its last, ``a2`` from the first stage's output
spine to the second stub of fine bit 6 (119.7 um), ``a3`` from the second stage's (106.1 um), and
``fb`` from the NAND's ``fb`` spine to the buffer (121.5 um). The shields run the whole channel,
tied to vss at both ends.

The tracking drivers follow the buffer in the switches' row, off the path of ``fb``, one block
11.93 um wide for each bit, bit 0 first. Each block holds, from the left, the predriver, the dummy
gates and the input inverter, on which ``track<k>`` lands from the top edge. The gates of every
device are joined by a poly bar at one height across the row, so a Metal1 line there carries
``track_i<k>`` across the predriver and dummy gates. Each driver's drains meet on a Metal2 line in
the gap to its left. The predriver and dummy gates of every bit sit in a slot as wide as bit 5's
pair (9.01 um), and the ``track_i`` line spans the slot, so every ``track_i`` has the same wire.
Each ``track_p<k>`` runs on a Metal4 line of its own from its predriver to its switch's gate bar,
seven lines 0.48 um apart between the varactors and the switches. A line runs from 6.7 um for bit
0 to 135.9 um for bit 6.

In the extracted layout of commit cf37633 the ``track_i`` lines differ by up to 1.32 fF, following
the number of gate fingers on each line, which the schematic sets. The ``track_p`` lines carry
far more than the drawing of commit e7e9a14 put on them, mostly to their neighbouring lines:

===  ======================  ================  ================  ==================
bit  predriver and dummy     ``track_i``       ``track_p``       ``track_p``,
     fingers, each kind      (fF)              (fF)              e7e9a14 (fF)
===  ======================  ================  ================  ==================
0    10                      4.64              3.78              0.90
1    7                       4.24              8.53              1.14
2    7                       4.23              14.90             1.76
3    10                      4.62              22.43             2.88
4    12                      4.93              32.58             5.46
5    16                      5.54              47.43             10.63
6    16                      5.56              47.74             20.97
===  ======================  ================  ================  ==================

Neighbouring ``track_p`` lines share 1.45 fF between bits 0 and 1 and 20.17 fF between bits 5 and
6. The predrivers are sized for the schematic's loads, so bits 0 to 3 carry more wire against
their switch gates than bits 5 and 6. The carry bench below reads no worse for it.

Supply
------

The rails are 1.6 um wide on Metal1, Metal2 and Metal3 with two rows of cuts, which carries 8 mA at
the average current densities in the kit's technology LEF (``sg13g2_tech.lef``: 1 mA/um on Metal1,
2 mA/um on Metal2 and Metal3). At code 0 at the fast corner the extracted core of the earlier,
resized drawing drew 4.58 mA on average and 5.77 mA at its peak (a run of
``benches/dco_core_tune.py``'s deck with a peak measure, commit 33bc012). The supply current of
this drawing's extracted core has not been measured. From the LEF's sheet resistances we estimate about 4 mV of drop
along each rail from its pin to the far column. The fine bank's vdd line, the tracking bank's vss
line, the drivers' vss line and the buffer's vss line are tied to the rails by Metal3 straps at
the left end of the banks and the right edge. The buffer's vdd line has a strap of its own between
the buffer and the drivers, and the band inverters' lines have straps at the left edge.

Ports
-----

================  =======  ======================================================
port              layer    place
================  =======  ======================================================
en                Metal2   left edge, into ``R1``
band_sel0 to 7    Metal4   left edge, on each band's N gate line
fine0 to 6        Metal4   bottom edge, over each fine bit
track0 to 6       Metal4   top edge, over each tracking bit's input inverter
dco_clk           Metal4   right edge, in the channel on ``fb``'s track
vdd, vss          Metal2   left end of each rail
================  =======  ======================================================

Checks
------

LVS refuses ideal elements, so ``make layout`` writes ``build/netlist/dco_core_lvs.spice``, the
schematic's netlist with its ``C_wire_`` lines removed, and ``signoff/dco_core.toml`` names it. CI
runs ``signoff run signoff/dco_core.toml`` whole. On the drawing of commit cf37633 the kit's deck
finds no DRC violation, and 166 devices and 26 ports match, ``R1`` at 1.1 by 0.5 um included. The
24 devices whose finger width is off the grid are drawn narrower than the schematic by the PCell's
floor:

==========================================  ===========  ==========  =========
devices                                     schematic    drawn       change
==========================================  ===========  ==========  =========
``M1``, ``M2``, ``M4``, ``M6``, ``M8``      16.5 um/9    16.47 um    -0.18 %
``M3``, ``M5``, ``M7``                      33 um/17     32.98 um    -0.06 %
band 0 NMOS, each stage                     22.79 um/12  22.74 um    -0.22 %
band 0 PMOS, each stage                     45.58 um/23  45.54 um    -0.09 %
band 2 PMOS, each stage                     4.9 um/3     4.89 um     -0.20 %
tracking varactors                          0.511 um a   0.51 um a   -0.20 %
                                            finger       finger
==========================================  ===========  ==========  =========

The configuration's one row, the ``dco`` bench on the extracted core, is not built yet and stands
on the pending list, so the run ends in SIGNOFF OPEN.

Extracted core
--------------

``signoff extract signoff/dco_core.toml dco_core`` writes ``build/extracted/dco_core.spice`` with
capacitance only. The figures in this section come from the extracted layout of commit cf37633
(1,373 devices, 583 capacitors). Each ring node's extracted capacitance, summed over every
capacitor on the node, against the schematic's wire-load estimate:

=====  =========  ====================  =====================  ===============
node   extracted  of it, across its     of it, to the other    schematic
       (fF)       band path (fF)        ring nodes (fF)        estimate (fF)
=====  =========  ====================  =====================  ===============
n1     32.7       13.1                  1.8                    5.4
n2     29.6       13.1                  2.3                    5.4
n3     29.4       13.2                  2.1                    5.4
a2     95.7       13.1                  23.3                   19.6
a3     89.6       13.1                  29.8                   19.6
fb     73.7       13.2                  10.5                   23.8
=====  =========  ====================  =====================  ===============

The buses into the banks carry most of it, 32 to 39 fF to vss each and 20.2 fF between ``a2`` and
``a3``, whose buses are neighbours and whose varactor rows lie side by side along the fine bank.
``a3`` and ``fb`` share 7.6 fF, and ``fb`` and ``dco_clk`` 0.1 fF. ``fb`` has no neighbouring varactor row. ``n1`` carries 4.7 fF to ``s1`` inside the NAND's series pair, which
the other stages do not have. The earlier, resized drawing (commit 33bc012) read 43.2, 39.0 and
38.4 fF on the ``n`` nodes and 122.9, 117.8 and 94.4 fF on ``a2``, ``a3`` and ``fb``, with its
buses running to the core's right end. The drawing of commit e7e9a14, with the drivers in each
tracking bit's row, ran ``fb`` 186.0 um and read 79.9 fF on it.

The tuning bench ran on the extracted netlist, band edges only, one ngspice thread per run
(``python3 benches/dco_core_tune.py --corner C --quick --netlist build/extracted/dco_core.spice``).
The schematic column is the model bench on the schematic with its estimated wire loads
(``signoff sim signoff/tulvane.toml model --corner C``, the schematic of commit 6d067b1).

=======  ==================  ==========  =========  =======  ===========
corner   code                extracted   schematic  target   CPU (s)
                             (MHz)       (MHz)               extracted
=======  ==================  ==========  =========  =======  ===========
slow     0                   990.7       1118.7     >= 990   1217
fast     band 7, fine 127    330.8       352.9      <= 410   1260
=======  ==================  ==========  =========  =======  ===========

Code 0 at slow meets the 990 MHz that the design review asks for in DR30 by 0.7 MHz. The drawing
of commit e7e9a14 read 987.1 MHz there. The same runs read code 0 at fast as 1982.1 MHz and the
last code at slow as 168.3 MHz, so the extracted core spans 450 to 900 MHz at both corners, with
code 0 at slow 10.1 % above 900 MHz. From the band edges alone they put the widest gap between 450
and 900 MHz at 1.15 fine steps at slow and 0.97 at fast, where the specification allows one, so
the extracted core would miss the gap row at slow. The band steps read 17.8 to 18.7 % at slow and 17.0 to 18.5 % at fast, against a fine LSB of
0.22 to 0.24 % and 0.25 to 0.27 %.

The carry bench steps the tracking code from 63 to 64 and back three periods later, at 24 phases
over one DCO period, at the code nearest 900 MHz (``python3 benches/track_carry.py --corner C
--netlist build/extracted/dco_core.spice``, the bench of b1c978b on the extracted layout of commit
cf37633, deterministic). The widest spread is the largest peak-to-peak of any run's periods, from
two periods before the first step to three after the second, and its phase is that run's step
after the last rising edge of ``dco_clk``. The drawing of commit e7e9a14 read 4.49, 5.35 and
6.65 ps.

=======  ================  =====  ==============  ============  ==========  =======
corner   code              MHz    spread, no      widest        its phase   CPU (s)
                                  step (ps)       spread (ps)   (ps)
=======  ================  =====  ==============  ============  ==========  =======
typical  band 2, fine 18   897.7  0.39            4.34          1067.5      958
slow     band 0, fine 33   897.3  1.13            5.63          975.1       910
fast     band 4, fine 6    898.7  0.62            3.81          1020.0      950
=======  ================  =====  ==============  ============  ==========  =======

Still open
----------

- the ``dco`` bench row of ``signoff/dco_core.limits.toml`` on the extracted core, at three corners
- the extracted core in the loop, in place of the schematic
- the planted layout fault

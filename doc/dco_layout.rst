DCO core layout
===============

``layout/dco_core.py`` draws the whole of ``dco_core`` with KLayout's Python module and the kit's
PCells. ``make layout`` writes ``build/layout/dco_core.gds`` and the netlist that LVS compares it
with, and ``make layout-plot`` redraws the picture below. Every device is placed at coordinates
chosen by hand and every wire is drawn as explicit segments and vias. The device sizes sit in one
table at the top of the script and are those of the resized core on the kit's 5 nm grid, a
schematic change (commit b1d9af8) that is not merged yet, because with it the relock reads 41 cycles
at slow and the divider miscounts at 1430 MHz at slow. ``cells/dco_core.sch`` on this branch still
has the older sizes, so LVS fails against it. The drawn sizes are ring fingers of 1.65 um, band paths built of one 0.21 um NMOS and one 0.42 um PMOS unit repeated 67, 19,
12, 7, 4, 3, 2 and 6 times, fine units of 0.8 by 0.56 um and tracking units of 0.51 by 0.28 um. A
changed count or width moves only the rows that hold it.

.. image:: plots/dco_core_layout.png

The core measures 190.1 by 30.25 um (5,749 um2). From the left it holds a strip with ``R1`` and the
eight band inverters, the three ring stages as equal columns 16.16 um apart with the NAND first,
and the fine and tracking banks. A channel across the middle carries the stage inputs ``a2``,
``a3`` and ``fb`` on Metal4 from the columns to the banks.

Ring stages
-----------

In each column, from the bottom:

==============  ============  ===================================================================
part            y (um)        contents
==============  ============  ===================================================================
vss rail        0 to 1.6      Metal1 to Metal3 over a substrate tie along the whole core
NMOS driver     1.8 to 6.05   the inverter's NMOS, or the NAND's series pair (``M4`` under ``M3``)
N band rows     7.25 to 14.45 six rows 1.2 um apart
channel         14.25 to      buses ``a2``, ``a3`` and ``fb`` 1.1 um apart between two vss
                18.55         shields, so every bus has two neighbours 0.8 um away
P band rows     18.75 to 26.0 five rows 1.45 um apart
PMOS driver     26.5 to 28.15 the inverter's PMOS, or the NAND's ``M1`` and ``M2`` side by side
vdd rail        28.4 to 30.0  Metal1 to Metal3 over a well tie
==============  ============  ===================================================================

A stage's output node (``n1``, ``n2``, ``n3``) joins its driver's drains to one side of its band
paths on a Metal3 spine, so it stays inside its column. The other side of the band paths is the
next stage's input, which drops into the channel and runs as a bus to the right end of the core.
The straps between band rows alternate between the two nodes, with ``n`` next to each driver.

A band row is one PCell device of unit fingers holding at most two bands. The first band's gates
are joined by a poly bar that ends in a contact left of the row, the second band's by one that
ends right of it. Each bar's Metal1 runs into the column's margin, where a stack lifts it to a
Metal4 gate line kept for that row and end. The lines cross all three columns into the left strip:
the N rows' lines end on their band inverter's input (``band_sel``), the P rows' lines on its
output (``band_n``). The script packs the units by a small search into as few rows as it finds:

====  ===========================================================================================
side  rows, bottom up (band: units)
====  ===========================================================================================
N     0: 21 and 6: 2, 0: 23, 0: 23, 1: 19 and 4: 4, 2: 12 and 3: 7, 7: 6 and 5: 3
P     0: 20 and 7: 6, 0: 23 and 5: 3, 0: 24 and 6: 2, 1: 19 and 3: 7, 2: 12 and 4: 4
====  ===========================================================================================

The rows get shorter going up, because a gate wire that leaves a row to the right passes over the
bar side of that row, where only a longer row above would reach down with its strips.

Banks and buffer
----------------

The fine bank stands under the channel. From the vss rail up, it has the inverters' NMOS, their
PMOS in a well of their own with its vdd line, then the varactors on ``a2`` and those on ``a3``
next to the channel. Every bit holds one x range, and a Metal3 line in it joins the inverter drains
and the varactors' sources and drains (``fine_s0`` to ``fine_s6``). The varactors' gate bars are
tied to their bus by Metal3 stubs, one for every 32 units and at least one a bit. The tracking bank
is the mirror image over the channel: varactors on ``fb`` next to it, the inverters' NMOS over their
own vss line, and their PMOS under the vdd rail. The ``dco_clk`` buffer stands right of the tracking
bank and takes ``fb`` from its bus by a 1.6 um stub.

Supply
------

The rails are 1.6 um wide on Metal1, Metal2 and Metal3 with two rows of cuts, which carries 8 mA at
the average current densities in the kit's technology LEF (``sg13g2_tech.lef``: 1 mA/um on Metal1,
2 mA/um on Metal2 and Metal3). At code 0 at the fast corner the extracted core draws 4.58 mA on
average and 5.77 mA at its peak (a run of ``benches/dco_core_tune.py``'s deck with a peak measure,
commit 33bc012). From the LEF's sheet resistances we estimate about 4 mV of drop along each rail
from its pin to the far column. The fine bank's vdd
line, the tracking bank's vss line and the buffer's two lines are tied to the rails by Metal3 straps
at both ends of the banks, and the band inverters' lines by straps at the left edge.

Ports
-----

================  =======  ======================================================
port              layer    place
================  =======  ======================================================
en                Metal2   left edge, into ``R1``
band_sel0 to 7    Metal4   left edge, on one N row line of each band
fine0 to 6        Metal4   bottom edge, over each fine bit
track0 to 6       Metal4   top edge, over each tracking bit
dco_clk           Metal4   right edge
vdd, vss          Metal2   left end of each rail
================  =======  ======================================================

Checks
------

LVS refuses ideal elements, so ``make layout`` writes ``build/netlist/dco_core_lvs.spice``, the
schematic's netlist with its ``C_wire_`` lines removed, and ``signoff/dco_core.toml`` names it.
``signoff run signoff/dco_core.toml --only drc,lvs`` passes both on commit 33bc012 with the
schematic of commit b1d9af8 and ``R1`` at 0.5 um: no DRC violation in the kit's deck, and 126
devices and 26 ports match. ``R1`` is drawn 0.5 um long, the kit's shortest body (Rppd.e), and LVS
compares resistor sizes, so the schematic's 0.45 um is the one difference left in that commit.

Extracted core
--------------

``signoff extract signoff/dco_core.toml dco_core`` writes ``build/extracted/dco_core.spice`` with
capacitance only (1,764 devices, 443 capacitors). Each ring node's extracted capacitance, summed
over every capacitor on the node, against the schematic's wire-load estimate:

=====  =========  ====================  =====================  ===============
node   extracted  of it, across its     of it, to the other    schematic
       (fF)       band path (fF)        ring nodes (fF)        estimate (fF)
=====  =========  ====================  =====================  ===============
n1     43.2       18.8                  2.8                    5.4
n2     39.0       18.8                  2.5                    5.4
n3     38.4       18.8                  2.5                    5.4
a2     122.9      18.8                  31.2                   19.6
a3     117.8      18.8                  41.9                   19.6
fb     94.4       18.8                  15.6                   23.8
=====  =========  ====================  =====================  ===============

The buses into the banks carry most of it: 32 to 37 fF to vss each, and 27.7 fF between ``a2`` and
``a3``, whose buses are neighbours and whose varactor rows lie side by side along the fine bank.
``fb`` is lighter because the tracking bank is smaller than the fine bank.

The tuning bench ran on the extracted netlist, band edges only, one ngspice thread per run
(``python3 benches/dco_core_tune.py --corner C --quick --netlist build/extracted/dco_core.spice``,
commit 33bc012). The schematic column is the same deck on the netlist of commit b1d9af8 with its
estimated wire loads.

=======  ==================  ==========  =========  =======  ===========
corner   code                extracted   schematic  target   CPU (s)
                             (MHz)       (MHz)               extracted
=======  ==================  ==========  =========  =======  ===========
slow     0                   1110.9      1370.5     >= 990   1073
fast     band 7, fine 127    315.1       345.2      <= 410   1134
=======  ==================  ==========  =========  =======  ===========

The same runs read code 0 at fast as 2273.0 MHz and the last code at slow as 153.0 MHz. From the
band edges alone they put the widest gap between 450 and 900 MHz at 1.12 fine steps at slow and
0.94 at fast.

Still open
----------

- ``R1`` at 0.5 um in the schematic
- the ``dco`` bench row of ``signoff/dco_core.limits.toml`` on the extracted core, at three corners
- the planted layout fault

Cell template
=============

Every glueswitch cell is two kit rows tall (7.56 um). The lower half is a kit row in R0 and the upper half the same row mirrored about its VDD rail, so the rails read VSS, VDD and VSS from bottom to top and a cell also fits mirrored. ``glueswitch/template.py`` computes each edge from the rule table ``tech/sg13g2_rules.json``, and ``template_violations`` checks every edge against the rule it comes from. ``tests/test_template.py`` moves each edge 5 nm either way and expects exactly that rule to trip.

Four numbers are facts of the kit's row rather than rules, so that a kit cell can stand on either side of ours: the row height of 3.78 um, the rail width of 0.44 um, the tie strip height of 0.30 um with contacts on a 0.48 um pitch, and the NWell edge at 1.75 um.

Lower half
----------

The upper half mirrors every number about y = 3.78 um (y' = 7.56 um - y).

================================ ========= ==============================================
edge                             y (um)    made from
================================ ========= ==============================================
VSS rail, Metal1                 -0.22 to 0.22 kit row
substrate tie Activ              -0.15 to 0.15 kit row
pSD over the substrate tie       -0.18 to 0.18 tie + pSD.c1 (0.03)
NMOS Activ bottom                0.48      tie pSD + pSD.j (0.30)
NMOS Activ top                   1.44      NWell edge - NW.d (0.31)
NWell bottom                     1.75      kit row; NMOS top + NW.d, PMOS bottom - NW.c
pSD over PMOS, bottom            1.76      PMOS bottom - pSD.i (0.30); NMOS top + pSD.j holds with 0.02 to spare
PMOS Activ bottom                2.06      NWell edge + NW.c (0.31)
PMOS Activ top                   3.30      pSD top - pSD.i (0.30)
pSD over PMOS, top               3.60      well tie - pSD.d1 (0.03)
well tie Activ                   3.63 to 3.93 kit row, no pSD
VDD rail, Metal1                 3.56 to 4.00 kit row
gate contact row                 1.75      middle of the gap; pad clears both rows by Gat.d, the contact by Cnt.e
================================ ========= ==============================================

So a single NMOS finger is at most 0.96 um wide and a PMOS finger at most 1.24 um. NMOS fingers are drawn from the edge next to their VSS rail and PMOS fingers from the edge next to the VDD rail, which leaves the rows beside the gap free for Metal1.

Sides
-----

================================ ========= ==============================================
item                             um        made from
================================ ========= ==============================================
NWell past each side             0.24      NW.e, because the well tie runs to the side
pSD past each side               0.03      pSD.c1, because the substrate tie runs to the side
Activ of a device to the side    0.18      pSD.c (also more than half of Act.b)
GatPoly to the side              0.09      half of Gat.b
Metal1 to the side               0.09      half of M1.b
poly crossing of the VDD rail    0.60      from either side, so that the cut well tie keeps a piece at each end
================================ ========= ==============================================

Metal2
------

Where a TopMetal1 stripe of the block's grid crosses a rail, the flow drops a Via1 and a 2.2 by 0.44 um Metal2 pad on the rail before placement (design review, R3). No cell Metal2 comes within 0.43 um of a rail's centre line, which is half the pad height (0.22 um) plus Mn.b (0.21 um). Metal2 therefore lies between 0.43 and 3.35 um in each half, and nets that join the halves cross the VDD rail in GatPoly through cuts in the well tie.

Site
----

``lef/glueswitch_site.lef`` defines GlueSite, CLASS CORE, SYMMETRY X Y, 0.48 by 7.56 um. Every cell is a whole number of sites wide, and its prBoundary (189/0 and 189/4) equals its LEF size.

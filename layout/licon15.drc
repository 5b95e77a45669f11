# ----------------------------------------------------------------------------
# layout/licon15.drc  the kit's rule licon.15 on one drawn cell (KLayout DRC)
# ----------------------------------------------------------------------------
# SKY130 periphery rules, licon section, licon.15: npc (95/20) encloses every
# licon on poly by at least 0.1 um. signoff's KLayout deck (the kit's
# sky130A_mr.drc) does not hold this rule, so this script stands in for it;
# layout/rules.py runs it on each cell and judges the report.
#   klayout -b -r layout/licon15.drc -rd input=CELL.gds -rd report=OUT.lyrdb

source($input)
report("licon.15", $report)
deep

poly  = input(66, 20)
licon = input(66, 44)
npc   = input(95, 20)
poly_licon = licon.and(poly)

# an npc edge nearer than 0.1 um to a poly licon's edge (the kit's own form)
npc.enclosing(poly_licon, 0.1, euclidian).output("licon.15", "licon.15: min. npc enclosure of poly licon: 0.1 um")
# a poly licon not wholly inside npc, which the enclosure test alone passes
poly_licon.not(npc).output("licon.15", "licon.15: poly licon outside npc")

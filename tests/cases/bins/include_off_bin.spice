* a top cell whose off-bin finger sits in an included file
.include "included/pair_cells.spice"
.subckt top d1 d2 g1 g2 s vss
Xpair d1 d2 g1 g2 s vss pair
.ends top

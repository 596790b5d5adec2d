* Starting guess for the schematic rf bench's operating point

* The gain switch's nodes MID and DRAIN sit at half supply for DC, behind a
* MIM and held only by 30 kohm. From ngspice's default guess the first cut's
* operating point at ff_cold warned of a singular matrix at MID and took 55 s
* with Sparse 1.3, and each analysis solves it again. 0.6 V only sets where
* Newton starts, at every corner. The transient decks, which use KLU, start
* from the default guess: with a guess at the supply, their operating point
* at ss_cold fell back to ngspice's transient op.
.nodeset v(xdut.xswitch.mid)=0.6 v(xdut.xswitch.drain)=0.6

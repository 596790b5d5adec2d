* Starting guess for the schematic rf bench's operating point

* The gain switch's nodes MID and DRAIN sit at the supply for DC. From
* ngspice's default guess the operating point at ff_cold warned of a singular
* matrix at MID and took 55 s with Sparse 1.3, against 3 s from this guess,
* and each analysis solves it again. 1.2 V only sets where Newton starts, at
* every corner. The transient decks, which use KLU, start from the default
* guess: with this one, their operating point at ss_cold fell back to
* ngspice's transient op.
.nodeset v(xdut.xswitch.mid)=1.2 v(xdut.xswitch.drain)=1.2

.subckt divider fin fbclk p0 p1 p2 p3 p4 vdd vss

* CHAIN
* P = 16 p4 + 8 p3 + 4 p2 + 2 p1 + p0. Below 16 the fourth cell is held and the third
* cell ends every cycle. fbclk is the third cell's modout, buffered.
* The chain first reads p (cell 0's swallow) 4 fin periods after the fin edge that
* launches fbclk, so new p bits must settle by then, about 2.6 ns after fbclk at
* 1.1 GHz and the slow corner. p may change right at fbclk.
x0 fin f1 mod1 mod0 p0 vdd vdd vss tspc23
x1 f1 f2 mod2 mod1 p1 vdd vdd vss tspc23
x2 f2 f3 modsel mod2 p2 vdd vdd vss tspc23
x3 f3 f4 vdd mod3 p3cell p4 vdd vss tspc23
xext p3 p4 mod2 mod3 p3cell modsel fbclk vdd vss div_ext

* WIRE LOAD ESTIMATES
* The cells carry the wiring of their own terminals on every net, port nets included. They
* sit side by side in the chain, so a net between two of them takes no run beyond that. The
* divider's port nets take their run in the level above.
.ends divider

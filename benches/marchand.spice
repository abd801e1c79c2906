* marchand: lossless Marchand balun models for the testbenches
*------------------------------------------------------------------------------
* marchand.spice  Coupled-line sections and Type I and IV baluns
*------------------------------------------------------------------------------
* Bench model only: ideal lines and mode converters, never in a signed-off
* block. Each section is a pair of equal coupled lines, a quarter wave at
* f0, split into its even and odd modes. The converters set va = ve + vo and
* vb = ve - vo and feed the mode lines ia + ib and ia - ib, so the lines are
* Z0e/2 and Z0o/2 for the port power to balance.

*---------------------------------------------------------------- section ----
.subckt cpl_section an af bn bf c=0.57735 z0=50 f0=1e9
.param ze = {z0 * sqrt((1 + c) / (1 - c))}
.param zo = {z0 * sqrt((1 - c) / (1 + c))}
.param td = {0.25 / f0}

* near end
Vsan an an1 0
Vsbn bn bn1 0
Ean an1 xan en 0 1
Eon xan 0 on 0 1
Ebn bn1 xbn en 0 1
Eob xbn 0 on 0 -1
Fean 0 en Vsan 1
Febn 0 en Vsbn 1
Foan 0 on Vsan 1
Fobn 0 on Vsbn -1

* far end
Vsaf af af1 0
Vsbf bf bf1 0
Eaf af1 xaf ef 0 1
Eof xaf 0 of 0 1
Ebf bf1 xbf ef 0 1
Eobf xbf 0 of 0 -1
Feaf 0 ef Vsaf 1
Febf 0 ef Vsbf 1
Foaf 0 of Vsaf 1
Fobf 0 of Vsbf -1

* mode lines
* REL is raised from its default so that a smooth wave sets no breakpoints.
* Otherwise each bend of a delayed wave sets a breakpoint one delay later,
* which sets another, and after about 10 ns the transient step falls to
* fractions of a ps (a two-tone run at -20 dBm stalled at 12 ns). The
* benches' sources are sines and their step is held at 10 ps.
Teven en 0 ef 0 Z0={ze / 2} TD={td} REL=10
Todd on 0 of 0 Z0={zo / 2} TD={td} REL=10
.ends

*----------------------------------------------------------------- type I ----
* Input line open at its far end; each coupled line shorted at the outer
* end, the outputs at the inner ends. Matched at c = sqrt(1/3).
.subckt marchand_t1 in op on c=0.57735 z0=50 f0=1e9
Xs1 in mid 0 op cpl_section c={c} z0={z0} f0={f0}
Xs2 mid open on 0 cpl_section c={c} z0={z0} f0={f0}
.ends

*---------------------------------------------------------------- type IV ----
* Input line shorted at its far end; its coupled line runs on into the far
* end of the second section's coupled line, whose partner is shorted at
* both ends. Matched at c = sqrt(2/3).
.subckt marchand_t4 in op on c=0.8165 z0=50 f0=1e9
Xs1 in 0 join op cpl_section c={c} z0={z0} f0={f0}
Xs2 0 0 on join cpl_section c={c} z0={z0} f0={f0}
.ends

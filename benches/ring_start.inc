* RING START
* Included by every ring deck that starts from the operating point (model/ring.sp, vco_trim.sp,
* vco_linearity.sp, vco_core_trim.sp), each with the ring as xvco. The operating point holds the
* ring's nodes at one instant of its oscillation, one edge in its first stage (n0 and n5 to n7 high,
* n1 to n4 low), so the ring starts in its first period. Held by ph0 alone, it could sit at its
* metastable point for up to 24 ns (doc/notes.md, Ring decks from the operating point).
.ic v(xvco.n0)={vdd} v(xvco.n1)=0 v(xvco.n2)=0 v(xvco.n3)=0 v(xvco.n4)=0 v(xvco.n5)={vdd} v(xvco.n6)={vdd} v(xvco.n7)={vdd}

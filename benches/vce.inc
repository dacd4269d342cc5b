* V_CE of every npn13G2 of vco, included in the .control block of a bench
* switch pair
let vce_qa = v(xdut.ctim) - v(xdut.tail)
let vce_qb = v(xdut.dump) - v(xdut.tail)

* comparator
let vce_p1a = v(xdut.xcmp.p1a) - v(xdut.xcmp.pe1)
let vce_p1b = v(xdut.xcmp.p1b) - v(xdut.xcmp.pe1)
let vce_ba = v(xdut.bb) - v(xdut.xcmp.be)
let vce_bb = v(xdut.ba) - v(xdut.xcmp.be)
let vce_p2a = v(xdut.xcmp.p2a) - v(xdut.xcmp.pe2)
let vce_p2b = v(xdut.xcmp.p2b) - v(xdut.xcmp.pe2)
let vce_sa = v(xdut.xcmp.sca) - v(xdut.xcmp.se)
let vce_sb = v(xdut.xcmp.scb) - v(xdut.xcmp.se)

* bias
let vce_q8 = v(xdut.xbias.c8) - v(xdut.xbias.e8)
let vce_q1 = v(xdut.xbias.bq)
let vce_q5 = v(xdut.xbias.c5)
let vce_qs2 = v(xdut.xbias.s2) - v(xdut.xbias.s1)
let vce_qs1 = v(xdut.xbias.s1)

set vce_list = ( vce_qa vce_qb vce_p1a vce_p1b vce_ba vce_bb vce_p2a vce_p2b vce_sa vce_sb vce_q8 vce_q1 vce_q5 vce_qs2 vce_qs1 )

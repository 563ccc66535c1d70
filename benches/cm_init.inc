* The common-mode feedback node of the ota has no dc path, so the operating point leaves it where leakage
* would after a long reset, with the outputs at the rail. This servo, opened 2 ns into the transient, starts
* the benches that measure the settled reference from the state that the loop settles to.
Scm_init xmacro.xcore.xota.cmc cm_init cm_hold 0 cm_switch
Bcm_init cm_init 0 v = 0.9 + 10*(0.5*(v(vrefp)+v(vrefn)) - v(vcm))
Vcm_hold cm_hold 0 pwl(0 1 2n 1 2.5n 0)
.model cm_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e15)
